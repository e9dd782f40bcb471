# Extract one cell with parasitics: Magic with the kit's ihp-sg13g2 tech,
# device extraction and the coupling and ground capacitance of every net
# (no threshold), written as a SPICE subckt with the fingers of a device
# merged into one instance (M=). Wire resistance is left out: see
# docs/characterization.md, "Extraction", for the measurement behind it.
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
#      char/extract.tcl   with env CHAR_GDS, CHAR_CELL, CHAR_DIR, CHAR_OUT.
set gds  $env(CHAR_GDS)
set cell $env(CHAR_CELL)
set dir  $env(CHAR_DIR)
file mkdir $dir
cd $dir
gds read $gds
if {[lsearch [cellname list allcells] $cell] < 0} {
    puts stderr "extract: $gds has no cell $cell"
    exit 2
}
load $cell
select top cell
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o $env(CHAR_OUT)
quit -noprompt
