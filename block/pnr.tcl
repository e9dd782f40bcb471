# The demonstrator's physical flow in plain OpenROAD Tcl (docs/block.md,
# Physical flow): floorplan on the MCML site with kit CMOS rows, tap
# columns, bias cell, power grid, bias nets as special nets, placement
# with mirroring, fill, global and detailed routing. Writes OUT/TOP.def,
# OUT/TOP.odb and OUT/pnr.json (the figures the report reads) and exits 1
# on a routing violation, an unrouted net or a cell that failed to place.
#
# usage: openroad -no_init -threads N -exit block/pnr.tcl
# env:   TECH_LEF KIT_LEF SITE_LEF LEFS LIBS NETLIST TOP BIAS TAPS OUT
#        TAP_PITCH   tap column pitch, in pemsyn_mcml sites
#        UTIL        target utilisation of the rows (0..1)
#        KIT_GAP_UM  least clearance between a kit row and an MCML row
#                    (from the rule table: make computes it)
#        KIT_ROWS    apart: kit rows in their own region, KIT_GAP_UM away
#                    from the MCML rows; mixed: kit row pairs abut MCML rows
#                    (for a slice whose rails match the kit's)
foreach v {TECH_LEF KIT_LEF SITE_LEF LEFS LIBS NETLIST TOP BIAS TAPS OUT TAP_PITCH UTIL KIT_GAP_UM KIT_ROWS} {
    if {![info exists ::env($v)]} {
        puts "pnr: error: environment variable $v not set"
        exit 1
    }
}
set out $::env(OUT)
file mkdir $out
source $::env(TAPS)

proc stage {name} {
    set now [clock milliseconds]
    if {[info exists ::stage_name]} {
        dict set ::times $::stage_name [expr {($now - $::stage_t0) / 1000.0}]
    }
    set ::stage_name $name
    set ::stage_t0 $now
}
set times [dict create]

stage read
read_lef $::env(TECH_LEF)
read_lef $::env(KIT_LEF)
read_lef $::env(SITE_LEF)
foreach f $::env(LEFS) {
    read_lef $f
}
foreach f $::env(LIBS) {
    read_liberty $f
}
read_verilog $::env(NETLIST)
link_design $::env(TOP)
set db [ord::get_db]
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
proc um {v} { return [expr {double($v) / $::dbu}] }
proc dbu {v} { return [expr {round($v * $::dbu)}] }

# Supplies as the platform joins them; bias nets by the library's convention.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
source $::env(BIAS)

# ---------------------------------------------------------------- sites
proc find_site {name} {
    foreach lib [[ord::get_db] getLibs] {
        set s [$lib findSite $name]
        if {$s ne "NULL"} {
            return $s
        }
    }
    puts "pnr: error: no SITE $name in the LEFs read"
    exit 1
}
set msite [find_site pemsyn_mcml]
set tap_master [$db findMaster mcml_tap]
# The kit's site: the one its cells stand on (read from a kit cell).
set ksite NULL
set mcml_w 0
set mcml_longest 0
set kit_w 0
set bias_inst NULL
foreach inst [$block getInsts] {
    set m [$inst getMaster]
    set s [$m getSite]
    if {$s eq "NULL"} {
        puts "pnr: error: [$inst getName] ([$m getName]) has no SITE"
        exit 1
    }
    if {[$s getName] eq [$msite getName]} {
        incr mcml_w [$m getWidth]
        set mcml_longest [expr {max($mcml_longest, [$m getWidth])}]
    } else {
        if {$ksite eq "NULL"} {
            set ksite $s
        } elseif {[$s getName] ne [$ksite getName]} {
            puts "pnr: error: kit cells on two sites, [$s getName] and [$ksite getName]"
            exit 1
        }
        incr kit_w [$m getWidth]
    }
    if {[$m getName] eq "mcml_bias"} {
        set bias_inst $inst
    }
}
if {$ksite eq "NULL" || $bias_inst eq "NULL"} {
    puts "pnr: error: the netlist needs kit cells and one mcml_bias"
    exit 1
}
set mw [$msite getWidth]
set mh [$msite getHeight]
set kh [$ksite getHeight]
set kw [$ksite getWidth]
if {$mh % $kh != 0 || $mw % $kw != 0} {
    puts "pnr: error: the MCML site [um $mw] x [um $mh] is not a whole number of kit sites [um $kw] x [um $kh]"
    exit 1
}
set pair [expr {$mh / $kh}]

# ---------------------------------------------------------------- floorplan
stage floorplan
set util $::env(UTIL)
set tw [$tap_master getWidth]
# The tap columns stand TAP_PITCH sites apart, or further where the longest
# MCML cell of the netlist would not fit between two of them (the pitch has
# no electrical limit below 1728 sites, docs/block.md).
set tap_pitch [expr {max($::env(TAP_PITCH), int(ceil(double($mcml_longest + $tw) / $mw)))}]
set pitch [expr {$tap_pitch * $mw}]
set bias_w [[$bias_inst getMaster] getWidth]
# Row width: a whole number of tap pitches plus the last tap, about square
# over the MCML rows, at least the bias cell and a tap on each side.
set area [expr {double($mcml_w) * $mh / $util}]
set n [expr {max(1, round(sqrt($area) / $pitch))}]
while {$n * $pitch < $bias_w + $tw} {
    incr n
}
set row_w [expr {$n * $pitch + $tw}]
set taps_per_row [expr {$n + 1}]
set free_w [expr {$row_w - $taps_per_row * $tw}]
set n_mcml [expr {int(ceil(double($mcml_w) / $util / $free_w))}]
# Kit rows: whole pairs (an MCML row's height). apart: full-width kit rows
# below the MCML rows, the clearance away; mixed: the kit cells share the
# lowest MCML row slots, kit row pairs on the left of each, the MCML row on
# the right, no gap.
if {$::env(KIT_ROWS) eq "apart"} {
    set n_kit [expr {int(ceil(double($kit_w) / $util / $row_w))}]
    set n_kit [expr {$pair * int(ceil(double($n_kit) / $pair))}]
    set kit_row_w $row_w
    set gap_rows [expr {int(ceil($::env(KIT_GAP_UM) * $dbu / double($kh)))}]
    set gap_rows [expr {$pair * int(ceil(double($gap_rows) / $pair))}]
} elseif {$::env(KIT_ROWS) eq "mixed"} {
    set gap_rows 0
    set n_kit $pair
    while {1} {
        set kit_row_w [expr {$mw * int(ceil(double($kit_w) / $util / $n_kit / $mw))}]
        if {$kit_row_w <= $row_w / 2} {
            break
        }
        incr n_kit $pair
    }
} else {
    puts "pnr: error: KIT_ROWS=$::env(KIT_ROWS): apart or mixed"
    exit 1
}

# The rails of a cell: {y net} of every Metal1 supply shape across its width.
proc rails_of {master} {
    set out {}
    foreach p [$master getMTerms] {
        if {[$p getSigType] ni {POWER GROUND}} {
            continue
        }
        foreach mp [$p getMPins] {
            foreach g [$mp getGeometry] {
                if {[[$g getTechLayer] getName] eq "Metal1" && [$g xMin] <= 0 && [$g xMax] >= [$master getWidth]} {
                    lappend out [list [expr {([$g yMin] + [$g yMax]) / 2}] [$p getSigType]]
                }
            }
        }
    }
    return [lsort -unique -integer -index 0 $out]
}
# Kit-compatible slice: the MCML cells have a rail wherever a stack of kit
# rows (R0, MX, ...) has one, of the same net. Then one rail grid serves both
# kinds of row and the power grid follows the kit rows everywhere.
set kit_master NULL
foreach inst [$block getInsts] {
    if {[[[$inst getMaster] getSite] getName] eq [$ksite getName]} {
        set kit_master [$inst getMaster]
        break
    }
}
set kit_rails {}
foreach r [rails_of $kit_master] {
    lassign $r ry net
    if {$ry == 0} {
        set bottom_net $net
    } else {
        set top_net $net
    }
}
for {set k 0} {$k <= $pair} {incr k} {
    lappend kit_rails [list [expr {$k * $kh}] [expr {$k % 2 ? $top_net : $bottom_net}]]
}
set kit_compatible 1
foreach r $kit_rails {
    if {$r ni [rails_of $tap_master]} {
        set kit_compatible 0
    }
}
if {$::env(KIT_ROWS) eq "mixed" && !$kit_compatible} {
    puts "pnr: error: KIT_ROWS=mixed: the MCML rails [rails_of $tap_master] lack rails of a stack of kit rows, $kit_rails"
    exit 1
}

# Power ring around the core: Metal3 across, Metal4 up. Each side carries the
# current of every row's rails, so it is as wide as all of them together.
set rail_w 0
foreach p [$tap_master getMTerms] {
    if {[$p getName] eq "VSS"} {
        foreach mp [$p getMPins] {
            foreach g [$mp getGeometry] {
                if {[$g yMin] <= 0 && [$g yMax] >= 0 && [$g xMin] <= 0 && [$g xMax] >= [$tap_master getWidth]} {
                    set rail_w [expr {max($rail_w, [$g yMax] - [$g yMin])}]
                }
            }
        }
    }
}
set n_rows [expr {$n_kit + $n_mcml}]
set ring_layer_h [[$db getTech] findLayer Metal3]
set ring_layer_v [[$db getTech] findLayer Metal4]
set ring_w [expr {$n_rows * $rail_w}]
if {$::env(KIT_ROWS) eq "apart"} {
    set core_h [expr {($n_kit + $gap_rows) * $kh + $n_mcml * $mh}]
} else {
    set core_h [expr {$n_kit * $kh + $n_mcml * $mh}]
}
# The ring is wide metal: its spacing (to itself and to the core, whose
# bias tracks and tap straps run beside it) is the LEF's spacing for its
# width over a run as long as a side.
set ring_run [expr {max($row_w, $core_h) + 2 * $ring_w}]
set ring_s [expr {max([$ring_layer_h getSpacing $ring_w $ring_run], [$ring_layer_v getSpacing $ring_w $ring_run])}]
# The margin holds the ring (offset, two rings, their space) and room for the
# pins' wires to cross it, rounded to the kit's site grid.
set margin [expr {3 * $ring_s + 2 * $ring_w + 10 * $pitch / $tap_pitch}]
# The placer aligns sites to the die's origin: the core starts on the MCML
# site grid.
set x0 [expr {$mw * int(ceil(double($margin) / $mw))}]
set y0 [expr {$mh * int(ceil(double($margin) / $mh))}]
initialize_floorplan -site [$ksite getName] \
    -die_area "0 0 [um [expr {$row_w + 2 * $x0}]] [um [expr {$core_h + 2 * $y0}]]" \
    -core_area "[um $x0] [um $y0] [um [expr {$x0 + $row_w}]] [um [expr {$y0 + $core_h}]]"
# Kit rows from the bottom, R0 then MX (rails shared), so the region's top
# edge is a VSS rail; then the gap; then the MCML rows, R0 first (VSS at the
# bottom, facing the kit region's VSS), alternating so rows share rails.
# OpenROAD's detailed placer takes rows of one site width at a time, so the
# row plan is kept (row_specs) and the rows of one kind are made at a time.
set row_specs {}
set y $y0
set mcml_i 0
for {set i 0} {$i < $n_kit} {incr i} {
    lappend row_specs [list KIT "KIT_ROW_$i" $ksite $x0 $y [expr {$i % 2 ? "MX" : "R0"}] $kit_row_w]
    if {$::env(KIT_ROWS) eq "mixed" && $i % $pair == 0} {
        lappend row_specs [list MCML "MCML_ROW_$mcml_i" $msite [expr {$x0 + $kit_row_w}] $y \
            [expr {$mcml_i % 2 ? "MX" : "R0"}] [expr {$row_w - $kit_row_w}]]
        incr mcml_i
    }
    incr y $kh
}
incr y [expr {$gap_rows * $kh}]
for {set i 0} {$i < $n_mcml} {incr i} {
    lappend row_specs [list MCML "MCML_ROW_$mcml_i" $msite $x0 $y [expr {$mcml_i % 2 ? "MX" : "R0"}] $row_w]
    incr mcml_i
    incr y $mh
}
# The rows the power grid follows: every row as built, or with a
# kit-compatible slice kit rows over the whole core (their edges are every
# rail, the MCML rows' middle rails included).
set pdn_specs {}
if {$kit_compatible} {
    for {set yy $y0} {$yy < $y0 + $core_h} {incr yy $kh} {
        set k [expr {($yy - $y0) / $kh}]
        lappend pdn_specs [list PDN "PDN_ROW_$k" $ksite $x0 $yy [expr {$k % 2 ? "MX" : "R0"}] $row_w]
    }
}
set rows_now {}
proc make_rows {kinds} {
    if {$kinds eq $::rows_now} {
        return
    }
    set ::rows_now $kinds
    set block [ord::get_db_block]
    foreach row [$block getRows] {
        odb::dbRow_destroy $row
    }
    foreach spec [concat $::row_specs $::pdn_specs] {
        lassign $spec kind name site x y orient width
        if {$kind in $kinds} {
            set w [$site getWidth]
            odb::dbRow_create $block $name $site $x $y $orient HORIZONTAL [expr {$width / $w}] $w
        }
    }
}
make_rows {KIT MCML}
make_tracks
puts [format "pnr: core %.2f x %.2f um: %d kit rows, gap %d kit rows (%.2f um >= %.2f), %d MCML rows of %.2f um" \
    [um $row_w] [um $core_h] $n_kit $gap_rows [um [expr {$gap_rows * $kh}]] $::env(KIT_GAP_UM) $n_mcml [um $row_w]]

# The bias cell: top MCML row, after its first tap; then the tap columns.
lassign [lindex $row_specs end] kind name site top_x top_y top_orient
$bias_inst setOrient $top_orient
$bias_inst setLocation [expr {$top_x + $tw}] $top_y
$bias_inst setPlacementStatus FIRM
set n_taps [place_tap_columns mcml_tap [$msite getName] $tap_pitch $x0]
puts "pnr: $n_taps taps in columns every $tap_pitch sites ([um $pitch] um)"
global_connect

# ---------------------------------------------------------------- power grid
stage pdn
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins [$ring_layer_v getName]
add_pdn_ring -grid grid -layers "[$ring_layer_h getName] [$ring_layer_v getName]" \
    -widths [um $ring_w] -spacings [um $ring_s] -core_offsets [um $ring_s]
add_pdn_stripe -grid grid -layer Metal1 -width [um $rail_w] -followpins -extend_to_core_ring
add_pdn_connect -grid grid -layers "Metal1 [$ring_layer_v getName]"
add_pdn_connect -grid grid -layers "[$ring_layer_h getName] [$ring_layer_v getName]"
if {$kit_compatible} {
    make_rows PDN
}
pdngen
make_rows {KIT MCML}

# The placement check check_placement would make, for rows of two site
# widths: every instance inside a row of its own site, on that row's site
# grid, in the row's orientation or its mirror about y, and no two
# instances overlapping.
proc check_rows {} {
    set block [ord::get_db_block]
    set bad 0
    set per_row [dict create]
    foreach inst [$block getInsts] {
        set b [$inst getBBox]
        set site [[$inst getMaster] getSite]
        set home NULL
        foreach row [$block getRows] {
            set r [$row getBBox]
            if {[$row getSite] eq $site && [$r yMin] == [$b yMin] && [$r yMax] == [$b yMax] \
                    && [$r xMin] <= [$b xMin] && [$b xMax] <= [$r xMax]} {
                set home $row
            }
        }
        if {$home eq "NULL"} {
            puts "pnr: placement: [$inst getName] ([[$inst getMaster] getName]) is in no row of its site"
            incr bad
            continue
        }
        set ok_orient [dict get {R0 {R0 MY} MX {MX R180}} [$home getOrient]]
        if {([$b xMin] - [[$home getBBox] xMin]) % [$site getWidth] != 0 || [$inst getOrient] ni $ok_orient} {
            puts "pnr: placement: [$inst getName] off the site grid or orientation [$inst getOrient] in [$home getName] ([$home getOrient]) x [$b xMin] row x [[$home getBBox] xMin] site [$site getWidth]"
            incr bad
        }
        dict lappend per_row [$home getName] [list [$b xMin] [$b xMax] [$inst getName]]
    }
    dict for {row list} $per_row {
        set last_x1 -1
        set last ""
        foreach e [lsort -integer -index 0 $list] {
            lassign $e x0 x1 name
            if {$x0 < $last_x1} {
                puts "pnr: placement: $name overlaps $last in $row"
                incr bad
            }
            set last_x1 $x1
            set last $name
        }
    }
    if {$bad > 0} {
        puts "pnr: error: $bad placement fault(s)"
        exit 1
    }
    puts "pnr: placement: [llength [$block getInsts]] instances legal in [llength [$block getRows]] rows"
}

# ---------------------------------------------------------------- pins, placement
stage place
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density $util -skip_io
# Legalise one kind of row at a time: the other kind's cells stand still
# (FIRM) meanwhile. Taps and the bias cell are FIRM throughout.
set kit_insts {}
set mcml_insts {}
foreach inst [$block getInsts] {
    if {[$inst getPlacementStatus] ne "FIRM"} {
        if {[[[$inst getMaster] getSite] getName] eq [$msite getName]} {
            lappend mcml_insts $inst
        } else {
            lappend kit_insts $inst
        }
    }
}
proc set_status {insts status} {
    foreach i $insts {
        $i setPlacementStatus $status
    }
}
# The kit cells first: legalised into the kit rows, then the MCML cells
# placed again around them (global placement with the kit cells standing),
# then legalised into the MCML rows. The placer's own check wants one site
# width too; the placement is checked once all rows are back.
# While the kit cells are legalised, the MCML cells wait at the top MCML
# row, clear of the kit rows (global placement puts some over them).
foreach inst $mcml_insts {
    $inst setLocation $x0 $top_y
}
foreach {kind mine others} [list KIT $kit_insts $mcml_insts MCML $mcml_insts $kit_insts] {
    set_status $others FIRM
    set_status $mine PLACED
    if {$kind eq "MCML"} {
        make_rows {KIT MCML}
        global_placement -density $util -skip_io
    }
    make_rows $kind
    detailed_placement
    optimize_mirroring
}
# Fill each kind of row with its own fill cells, the other kind standing.
foreach {kind mine others fills} [list \
        MCML $mcml_insts $kit_insts {mcml_fill4 mcml_fill2 mcml_fill1} \
        KIT $kit_insts $mcml_insts {sg13g2_fill_2 sg13g2_fill_1}] {
    set_status $others FIRM
    set_status $mine PLACED
    make_rows $kind
    # (the placer's grid is rebuilt by a legalisation pass; filler_placement
    # alone on rows made anew crashes OpenROAD 26Q2)
    detailed_placement
    filler_placement -prefix FILL_${kind}_ $fills
    foreach inst [$block getInsts] {
        if {[string match FILL_${kind}_* [$inst getName]]} {
            $inst setPlacementStatus FIRM
        }
    }
}
set_status $kit_insts PLACED
set_status $mcml_insts PLACED
make_rows {KIT MCML}
check_rows


# ---------------------------------------------------------------- routing
stage groute
set_routing_layers -signal Metal2-Metal5
# The rails of every storage node (STORAGE: cell, P rail, N rail, separation
# in nm, from the views' `storage` lists) keep the storage separation from
# every other net's wires on Metal3-Metal5 (a non-default spacing rule on
# the storage nets). Metal2 is left out: the readers' input stubs of one
# pair are 0.28 um apart there, and with Metal2 in the rule the detailed
# router does not converge (docs/block.md, Pairs). A same-layer rule cannot
# forbid one rail crossing the other on the next metal.
set storage_ndr {}
foreach {cell p n sep_nm} $::env(STORAGE) {
    foreach inst [$block getInsts] {
        if {[[$inst getMaster] getName] ne $cell} {
            continue
        }
        foreach rail [list $p $n] {
            set it [$inst findITerm $rail]
            if {$it ne "NULL" && [$it getNet] ne "NULL"} {
                dict lappend storage_ndr $sep_nm [[$it getNet] getName]
            }
        }
    }
}
dict for {sep_nm nets} $storage_ndr {
    create_ndr -name storage_$sep_nm -spacing [list Metal3:Metal5 [expr {$sep_nm / 1000.0}]]
    foreach net [lsort -unique $nets] {
        assign_ndr -ndr storage_$sep_nm -net $net
    }
    puts "pnr: [llength [lsort -unique $nets]] storage rails with a $sep_nm nm spacing on Metal3-Metal5"
}
global_route -verbose
stage droute
set drc $out/droute.rpt
file delete $drc
detailed_route -output_drc $drc -verbose 1
# ---------------------------------------------------------------- checks
stage check
# (the fill cells' supply and bias pins too)
global_connect
set failures {}
set violations 0
if {[file exists $drc]} {
    set f [open $drc]
    set violations [regexp -all -line {^violation type} [read $f]]
    close $f
}
if {$violations > 0} {
    lappend failures "$violations routing violation(s), see $drc"
}
set signal_nets {}
foreach net [$block getNets] {
    set name [$net getName]
    if {[$net isSpecial]} {
        if {$name in {VN VP}} {
            if {[llength [$net getGuides]] > 0 || [$net getWire] ne "NULL"} {
                lappend failures "$name: routed as a signal"
            }
        }
        continue
    }
    lappend signal_nets $name
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] > 1 && [$net getWire] eq "NULL"} {
        lappend failures "$name: not routed"
    }
}
# Every instance with bias pins is on VN and VP (fills and taps included).
foreach name {VN VP} {
    set on [llength [[$block findNet $name] getITerms]]
    set want 0
    foreach inst [$block getInsts] {
        if {[$inst findITerm $name] ne "NULL"} {
            incr want
        }
    }
    if {$on != $want} {
        lappend failures "$name: on $on of $want instances with a $name pin"
    }
}
report_wire_length -net $signal_nets -detailed_route -verbose -file $out/wirelength.csv

stage write
write_def $out/$::env(TOP).def
write_db $out/$::env(TOP).odb
stage done

# Figures for the report (block/report.py).
set die [$block getDieArea]
set counts [dict create]
set cell_area 0
foreach inst [$block getInsts] {
    set m [$inst getMaster]
    dict incr counts [$m getName]
    if {![string match *fill* [$m getName]]} {
        incr cell_area [expr {[$m getWidth] * [$m getHeight]}]
    }
}
set row_area 0
foreach row [$block getRows] {
    set b [$row getBBox]
    incr row_area [expr {[$b dx] * [$b dy]}]
}
set f [open $out/pnr.json w]
puts $f "\{"
puts $f "  \"die_um\": \[[um [$die dx]], [um [$die dy]]\],"
puts $f "  \"core_um\": \[[um $row_w], [um $core_h]\],"
puts $f "  \"rows\": \{\"kit\": $n_kit, \"gap_kit_rows\": $gap_rows, \"mcml\": $n_mcml\},"
puts $f "  \"tap_pitch_um\": [um $pitch],"
puts $f "  \"taps\": $n_taps,"
puts $f "  \"utilisation\": [format %.3f [expr {double($cell_area) / $row_area}]],"
puts $f "  \"routing_violations\": $violations,"
set cl {}
dict for {k v} $counts {
    lappend cl "\"$k\": $v"
}
puts $f "  \"cells\": \{[join $cl {, }]\},"
set tl {}
dict for {k v} $times {
    lappend tl "\"$k\": $v"
}
puts $f "  \"times_s\": \{[join $tl {, }]\}"
puts $f "\}"
close $f

foreach m $failures {
    puts "pnr: $m"
}
if {[llength $failures] > 0} {
    puts "pnr: FAIL"
    exit 1
}
puts "pnr: [llength $signal_nets] signal nets routed, $violations violations; VN and VP special on every instance"
