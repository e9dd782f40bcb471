# Tap cells in stacked columns (docs/block.md, Taps).
#
# OpenROAD's tapcell staggers taps row by row (a checkerboard), so the
# taps' Metal4 VN and VP straps would not meet from row to row. Here every
# row of SITE gets a tap at the same x positions: x0 + k * pitch for k =
# 0, 1, ..., those that fall wholly inside the row (x0: the core's left
# edge, so that rows starting further right keep the columns). A row keeps
# its orientation (R0 or MX): a flip about x leaves the straps' x
# unchanged, so the taps of a column join end to end through the rows.
# Positions already taken by a FIXED instance (the bias cell) are skipped:
# the column stops at that row.
#
#   place_tap_columns MASTER SITE PITCH_SITES X0
#
# returns the number of taps placed. Taps are named TAP_<row>_<column>.
proc place_tap_columns {master_name site_name pitch_sites x0} {
    set block [ord::get_db_block]
    set master [[ord::get_db] findMaster $master_name]
    if {$master eq "NULL"} {
        error "taps: no master $master_name in the LEFs read"
    }
    set placed 0
    set ri 0
    foreach row [$block getRows] {
        set site [$row getSite]
        if {[$site getName] ne $site_name} {
            continue
        }
        set pitch [expr {$pitch_sites * [$site getWidth]}]
        set box [$row getBBox]
        set y [$box yMin]
        set orient [$row getOrient]
        set ci 0
        for {set x $x0} {$x + [$master getWidth] <= [$box xMax]} {incr x $pitch} {
            if {$x < [$box xMin]} {
                continue
            }
            if {[tap_slot_taken $block $x $y [expr {$x + [$master getWidth]}] [$box yMax]]} {
                incr ci
                continue
            }
            set inst [odb::dbInst_create $block $master "TAP_${ri}_${ci}"]
            $inst setOrient $orient
            $inst setLocation $x $y
            $inst setPlacementStatus FIRM
            incr placed
            incr ci
        }
        incr ri
    }
    return $placed
}

# True when a placed instance overlaps the box (x0 y0 x1 y1), edges excluded.
proc tap_slot_taken {block x0 y0 x1 y1} {
    foreach inst [$block getInsts] {
        if {![$inst isPlaced]} {
            continue
        }
        set b [$inst getBBox]
        if {[$b xMin] < $x1 && [$b xMax] > $x0 && [$b yMin] < $y1 && [$b yMax] > $y0} {
            return 1
        }
    }
    return 0
}
