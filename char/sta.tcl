# OpenSTA reads the PEMSYN Liberty files (env CHAR_LIBS), each a library
# named as its file, finds in each the cells of its slice height (env
# CHAR_SETS: groups "file cell cell ... ;", one a file), and times a
# two-buffer chain whose path enters on one rail and leaves on the other, so
# both rails of a pair carry arcs.
# Prints PASS when all holds; the make target also fails on any warning.
set ok 1
foreach f $::env(CHAR_LIBS) {
    read_liberty $f
    # named as its file, the kit's way (sg13g2_stdcell_typ_1p20V_25C)
    set want [file rootname [file tail $f]]
    if {[llength [get_libs -quiet $want]] != 1} {
        puts "FAIL: $f holds no library $want"
        set ok 0
    }
}
if {[llength [get_libs *]] != [llength $::env(CHAR_LIBS)]} {
    puts "FAIL: [llength [get_libs *]] libraries read from [llength $::env(CHAR_LIBS)] files"
    set ok 0
}
set n_cells 0
foreach set [split $::env(CHAR_SETS) ";"] {
    if {[llength $set] == 0} {
        continue
    }
    set name [file rootname [file tail [lindex $set 0]]]
    foreach cell [lrange $set 1 end] {
        incr n_cells
        if {[llength [get_lib_cells $name/$cell]] != 1} {
            puts "FAIL: $cell missing from $name"
            set ok 0
        }
    }
}
read_verilog char/sta_chain.v
link_design sta_chain
set_input_transition 0.15 [all_inputs]
set_load 0.004 [all_outputs]
foreach {from to} {a_n z_p a_p z_n a_p z_p a_n z_n} {
    set paths [find_timing_paths -unconstrained -from [get_ports $from] -to [get_ports $to]]
    if {[llength $paths] != 1} {
        puts "FAIL: no timed path $from -> $to"
        set ok 0
        continue
    }
    set t [get_property [get_property [lindex $paths 0] endpoint] arrival_max_rise]
    if {!($t > 0)} {
        puts "FAIL: path $from -> $to arrives at $t"
        set ok 0
    }
}
if {$ok} {
    puts "PASS: OpenSTA read [llength [get_libs *]] libraries, $n_cells cells over them, each in the files of its height, timed paths across both rails"
}
