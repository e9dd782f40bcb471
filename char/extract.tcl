# Extract one cell with parasitics: Magic with the kit's ihp-sg13g2 tech,
# device extraction, coupling and ground capacitance of every net, and
# wire resistance of every net (extresist), written as a SPICE subckt.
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
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o $env(CHAR_OUT)
quit -noprompt
