# Read the kit's technology LEF, the slice site and every cell LEF into
# OpenROAD; exit 1 on any LEF error or if a macro is missing.
# usage: openroad -no_init -exit scripts/read_lefs.tcl   (LEFS, SITE, TECH from env)
read_lef $::env(TECH)
read_lef $::env(SITE)
set n 0
foreach f $::env(LEFS) {
    read_lef $f
    incr n
}
set masters 0
foreach lib [[ord::get_db] getLibs] {
    incr masters [llength [$lib getMasters]]
}
# The kit technology LEF has no macros; every cell LEF has one.
if {$masters != $n} {
    puts "read_lefs: $n cell LEFs but $masters macros"
    exit 1
}
puts "read_lefs: $n cell LEFs read, $masters macros"
