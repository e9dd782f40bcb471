# Adding a cell

A function lives in one folder, `cells/<function>/`; its drives are rows of
the sizing table. This page walks through both kinds of addition, the way
`mcml_or3` (level 3, `Z = A | B | C`) was added to the library.

## A new function

1. **Description**, `cells/or3/mcml_or3.cell` (format: `docs/description.md`).
   Name the function (`cell mcml_or3`), list the drives (`drives X1 X2 X4 X8`),
   pick the sizing entry of its stack depth (`sizes 3`), declare the signals
   and pin order, draw the stack with `tail`, `pair`, `dummy`, `load`, and
   state the function (`logic Z = A | B | C`; a latch or flip-flop says
   `latch Q D CK` or `flipflop Q D CK`). The OR3 is the AND3 stack with
   every input and the output taken on the other rail (De Morgan: inverting
   a differential signal is swapping its rails), so its `pair` and `dummy`
   lines are the AND3's with drains exchanged.
2. **Behavioural model**, `cells/or3/mcml_or3.v`, by hand: module `mcml_or3`,
   one port a rail in pin order, an unknown pair (rails not complementary)
   giving X, as every model in `cells/` does.
3. **Schematics**, `cells/or3/mcml_or3_x1.cdl` ... `_x8.cdl`, by hand: one
   subcircuit a drive with the devices named as `docs/description.md` says
   and sized from `tech/sizes.json` (entry `3`, each drive's row). LVS
   compares the layout with these; they are never derived from the layout
   or the description.
4. **Build and commit the generated views**:

       make -j$(nproc) lib        # build/cells/mcml_or3_x*/: GDS, LEF, wrapper, view
       make lef-update            # copies the LEF and Verilog wrappers into cells/or3/

   pemsyn stops with the file and line if the description is inconsistent
   (an unknown net, a pair with one side, a level not standing on the one
   below, an output without `logic`, a drive without a row in the table).
5. **Characterize** (about 4 minutes a level-3 cell and Liberty corner on
   one core; the summary at sf and fs takes seconds) and write the library
   views:

       make -j$(nproc) $(for x in 1 2 4 8; do for k in tt ss ff; do echo build/char/mcml_or3_x$x/$k.full.ok; done; \
         for k in sf fs; do echo build/char/mcml_or3_x$x/$k.summary.ok; done; done)
       make char-views            # lib/*.lib and docs/datasheet/ for every cell

   Commit `char/data/mcml_or3_*.json`, `lib/` and `docs/datasheet/mcml_or3_*.md`.
6. **Sizing**: a function with the same stack as a verified template needs
   no sizing work (the OR3 is electrically the AND3: the same devices,
   relabelled). A new topology needs a template in `spice/mcml_cells.sp` and
   an entry in the sizing benches, then `make -C spice blocks` (or `all`),
   which verifies it at all five corners and adds its row to
   `tech/sizes.json`.

That is five hand-written files (description, model, four CDL) and the
generated ones. `make test` then checks the new cells like every other:
kit DRC and LVS, abutment in the array, the cell view and LEF read back
against the GDS, committed LEF and wrappers equal to regenerated ones,
extraction and the model check at all five corners, Liberty and datasheets equal
to what `char/data` gives, OpenSTA reading the Liberty, and the sampled
Liberty points re-simulated.

## A new drive

A drive is a row of the sizing table. To add X16:

1. add `X16` to the `drives` line of each description that should have it;
2. add the row: run the sizing with the new drive in the table
   (`make -C spice blocks` sizes every entry at every drive the table lists,
   scaling tail current and devices together), and check `reports/sizing.md`;
3. write the CDL of each new cell (`cells/<function>/mcml_<function>_x16.cdl`);
4. `make lib lef-update`, characterize the new cells as above, commit.

pemsyn names the cells `mcml_<function>_x16` and sizes them from the rows
`levels.<entry>.X16` of `tech/sizes.json`; nothing else changes.
