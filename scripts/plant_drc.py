"""Planted fault for the DRC flow: copy a cell and put a Metal1 rectangle
95 nm above its VSS rail, below the 0.18 um Metal1 space (M1.b).

Run: klayout -zz -r scripts/plant_drc.py -rd src=build/cells/CELL/CELL.gds -rd dst=OUT.gds -rd cell=CELL
"""
import pya

ly = pya.Layout()
ly.read(src)  # noqa: F821 (src, dst, cell from -rd)
ly.cell(cell).shapes(ly.layer(8, 0)).insert(pya.Box(1000, 200, 1300, 400))  # noqa: F821
ly.write(dst)  # noqa: F821
