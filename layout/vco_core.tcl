# vco_core: cross-coupled pair with its divider caps, varactors and band bank

# pair: two cells of pair_nf fingers a half
set pair_finger_w 5
set pair_l 0.13
set pair_nf 12
set dummy_nf 2
set cds_side 13.7
set cs_side 27.7

# varactors: two groups a side, low inside and high outside, each a cap and a PMOS of varactor_nf fingers
set varactor_cap_w 14
set varactor_cap_h 28
set varactor_finger_w 2
set varactor_l 0.5
set varactor_nf 12
set gate_res_w 1
set gate_res_l 6

# band bank: two mirrored switch cells of switch_nf fingers a unit; unit_bits from the top
set bank_cap_side 6.3
set switch_finger_w 5
set switch_l 0.13
set switch_nf 6
set bias_w 0.3
set bias_l 0.5
set unit_bits {2 1 2 0 2 1 2}
set unit_h 9

# floorplan
set tank_x 21
set spine_w 4
set pin_y 8

source [file join [file dirname [info script]] paint.tcl]

# pair: A (drain tankp, gate tankn, source srcp) and B (drain tankn, gate tankp, source srcn) in one
# row, dummy A B B A dummy; strips of even index are sources. Metal2 buses across the strips, top
# down: tankp, srcp, srcn, tankn. The strips stay in metal1 only: metal2 strips under metal3 buses
# gave the drains 1.7 times the coupling to the sources.
proc draw_pair {} {
    global pair_finger_w pair_l pair_nf dummy_nf cds_side cs_side tank_x
    load vco_pair
    lassign [pair_row $pair_l $pair_nf $dummy_nf] pitch cell_w b_x a_x dummy_x row_half
    set strip_h [expr {$pair_finger_w / 2.0 - 0.07}]
    set band_gap 0.31
    set band_h [expr {(2 * $strip_h - 3 * $band_gap) / 4.0}]
    set bands [dict create \
        tankp [list [expr {$strip_h - $band_h}] $strip_h] \
        srcp [list [expr {$strip_h - 2 * $band_h - $band_gap}] [expr {$strip_h - $band_h - $band_gap}]] \
        srcn [list [expr {-$strip_h + $band_h + $band_gap}] [expr {-$strip_h + 2 * $band_h + $band_gap}]] \
        tankn [list [expr {-$strip_h}] [expr {-$strip_h + $band_h}]]]
    # the gate contact row makes the generator's box 0.19 um taller on its side
    set bar_shift 0.095
    set bar_lo [expr {$pair_finger_w / 2.0 + 0.075}]
    set bar_hi [expr {$pair_finger_w / 2.0 + 0.365}]

    set common [list w $pair_finger_w l $pair_l nf $pair_nf conn_gates 1 viasrc 0 viadrn 0]
    set cells [list \
        a_left [expr {-$a_x}] a b_left [expr {-$b_x}] b b_right $b_x b a_right $a_x a]
    foreach {name x half} $cells {
        if {$half eq "a"} {
            device $name sg13_lv_nmos $x -$bar_shift [concat $common topc 0 botc 1]
            set drain tankp
            set source srcp
            set gate tankn
            set gate_y [list [expr {-$bar_hi}] [expr {-$bar_lo}]]
        } else {
            device $name sg13_lv_nmos $x $bar_shift [concat $common topc 1 botc 0]
            set drain tankn
            set source srcn
            set gate tankp
            set gate_y [list $bar_lo $bar_hi]
        }
        for {set k 0} {$k <= $pair_nf} {incr k} {
            set sx [strip_x $x $pair_nf $pitch $k]
            lassign [dict get $bands [expr {$k % 2 ? $drain : $source}]] y1 y2
            rect via1 [expr {$sx - 0.1}] [expr {$y1 + 0.06}] [expr {$sx + 0.1}] [expr {$y2 - 0.06}]
        }
        lassign $gate_y y1 y2
        lassign [dict get $bands $gate] b1 b2
        set x1 [expr {$x - $cell_w / 2}]
        set x2 [expr {$x + $cell_w / 2}]
        rect m2 $x1 [expr {min($y1, $b1)}] $x2 [expr {max($y2, $b2)}]
    }

    lassign [dummies_and_ring 0 $dummy_x $pair_finger_w $pair_l $dummy_nf $row_half] tie_in tie_out ring_out

    # buses, and their ends: tanks up to the spines, sources down to Cds
    foreach net {tankp srcp srcn tankn} {
        lassign [dict get $bands $net] y1 y2
        rect m2 -$ring_out $y1 $ring_out $y2
    }
    set exit_x [expr {$ring_out + 1.2}]
    foreach net {tankp tankn} side {-1 1} {
        lassign [dict get $bands $net] y1 y2
        set x [expr {$side * $tank_x}]
        rect m2 [expr {min($x, $side * $ring_out)}] $y1 [expr {max($x, $side * $ring_out)}] $y2
        set y [expr {($y1 + $y2) / 2}]
        stack 2 7 $x $y
    }

    # Cds under each spine, Cs below them; the sources drop in metal4 onto Cds's bottom plate, and go on
    # to the core's edge. Both metal5 tabs reach Cds's centre, so that a cap of any size stays joined.
    set cds_box [expr {$cds_side + 1.2}]
    set cs_box [expr {$cs_side + 1.2}]
    set cds_top [expr {-$tie_out - 2.5}]
    set cds_y [expr {$cds_top - $cds_box / 2}]
    set cds_bottom [expr {$cds_top - $cds_box}]
    set cs_top [expr {$cds_bottom - 3.0}]
    set cs_y [expr {$cs_top - $cs_box / 2}]
    set cs_x [expr {1.5 + $cs_box / 2}]
    set edge_x [expr {$cs_x + $cs_box / 2}]
    foreach net {srcp srcn} side {-1 1} {
        set x [expr {$side * $tank_x}]
        device cds_$net cap_cmim $x $cds_y [list w $cds_side l $cds_side]
        device cs_$net cap_cmim [expr {$side * $cs_x}] $cs_y [list w $cs_side l $cs_side]

        lassign [dict get $bands $net] y1 y2
        set x [expr {$side * $exit_x}]
        rect m2 [expr {min($x, $side * $ring_out)}] $y1 [expr {max($x, $side * $ring_out)}] $y2
        via 2 [expr {$x - 0.35}] [expr {$y1 + 0.1}] [expr {$x + 0.35}] [expr {$y2 - 0.1}]
        via 3 [expr {$x - 0.35}] [expr {$y1 + 0.1}] [expr {$x + 0.35}] [expr {$y2 - 0.1}]
        set drop_y [expr {$cds_top + 0.7}]
        rect m4 [expr {$x - 0.4}] [expr {$drop_y - 0.4}] [expr {$x + 0.4}] $y2
        rect m5 [expr {$x - 0.4}] $cds_y [expr {$x + 0.4}] [expr {$drop_y + 0.35}]
        via 4 [expr {$x - 0.35}] [expr {$drop_y - 0.35}] [expr {$x + 0.35}] [expr {$drop_y + 0.35}]
        rect m4 [expr {min($x, $side * $edge_x)}] [expr {$drop_y - 0.4}] [expr {max($x, $side * $edge_x)}] [expr {$drop_y + 0.4}]
        dict set ::pins $net [list m4 [expr {min($side * ($edge_x - 1), $side * $edge_x)}] [expr {$drop_y - 0.4}] [expr {max($side * ($edge_x - 1), $side * $edge_x)}] [expr {$drop_y + 0.4}]]

        # Cds bottom plate to Cs top plate, 1.64 um of TopMetal1 clear of Cds's top plate
        set x [expr {$side * ($cs_x - 1.0)}]
        set via_y [expr {$cds_bottom - 1.6}]
        rect m5 [expr {$x - 1}] [expr {$via_y - 0.45}] [expr {$x + 1}] $cds_y
        via 5 [expr {$x - 0.31}] [expr {$via_y - 0.31}] [expr {$x + 0.31}] [expr {$via_y + 0.31}]
        rect m6 [expr {$x - 1}] [expr {$cs_top - 2}] [expr {$x + 1}] [expr {$via_y + 0.63}]

        # Cs bottom plate to the vss spine
        rect m5 [expr {min(0, $side * 2)}] [expr {$cs_y - 2}] [expr {max(0, $side * 2)}] [expr {$cs_y + 2}]
    }

    # ring to the vss spine
    set y [expr {-$tie_out - 0.9}]
    rect m1 -0.5 $y 0.5 -$tie_in
    stack 1 5 0 $y
    rect m5 -0.5 [expr {$cs_y - $cs_box / 2}] 0.5 [expr {$y + 0.41}]

    dict set ::pair cds_y $cds_y
    dict set ::pair bottom [expr {$cs_y - $cs_box / 2}]
}

# varactors: two groups a side, each a coupling cap, a PMOS under it (S, D and well on vtune) and the
# rppd from its gate to its bias line; the gate routes and the rppd run down between the two PMOS of a
# side, so that the cell grows with gate_res_l
proc draw_varactor {} {
    global varactor_cap_w varactor_cap_h varactor_finger_w varactor_l varactor_nf gate_res_w gate_res_l
    load vco_varactor
    set cap_box_w [expr {$varactor_cap_w + 1.2}]
    set cap_box_h [expr {$varactor_cap_h + 1.2}]
    set cap_gap 0.6
    set caps [dict create \
        low [expr {1.5 + $cap_box_w / 2}] \
        high [expr {1.5 + $cap_gap + 1.5 * $cap_box_w}]]
    set pitch [expr {$varactor_l + 0.38}]
    set cell_w [expr {$varactor_nf * $pitch + 0.3}]
    set row_half [expr {[dict get $caps high] + $cell_w / 2}]
    set plate_bottom [expr {-$cap_box_h / 2}]
    set mos_y [expr {$plate_bottom - 3.6}]
    set diff_top [expr {$mos_y + $varactor_finger_w / 2 - 0.095}]
    set diff_bottom [expr {$diff_top - $varactor_finger_w}]
    set bar_y [expr {$diff_top + 0.14}]
    set tap_top [expr {$diff_bottom - 0.5}]
    set tap_bottom [expr {$tap_top - 0.3}]
    set res_y [expr {$tap_bottom - 1.25}]
    set res_far [expr {$res_y - $gate_res_l - 0.56}]
    set lines [dict create low [expr {$res_far - 1.0}] high [expr {$res_far - 2.0}]]
    set tie_top [expr {[dict get $lines high] - 1.0}]
    set stack_y [expr {$plate_bottom - 1.2}]
    set top_half [expr {$varactor_cap_h / 2.0 - 0.2}]

    foreach net {gatep gaten} side {-1 1} {
        foreach group {low high} inward {-1 1} {
            set name ${net}_$group
            set x [expr {$side * [dict get $caps $group]}]
            device cv_$name cap_cmim $x 0 [list w $varactor_cap_w l $varactor_cap_h]
            device mv_$name sg13_lv_pmos $x $mos_y [list w $varactor_finger_w l $varactor_l nf $varactor_nf conn_gates 1 viagate 0 topc 1 botc 0]
            rect m5 [expr {$x - 0.5}] $stack_y [expr {$x + 0.5}] $plate_bottom
            stack 1 5 $x $stack_y
            rect m1 [expr {$x - 0.41}] $bar_y [expr {$x + 0.41}] $stack_y
            for {set k 0} {$k <= $varactor_nf} {incr k} {
                set sx [strip_x $x $varactor_nf $pitch $k]
                rect via2 [expr {$sx - 0.1}] [expr {$diff_bottom + 0.2}] [expr {$sx + 0.1}] [expr {$diff_top - 0.2}]
                rect m1 [expr {$sx - 0.15}] $tap_bottom [expr {$sx + 0.15}] [expr {$diff_bottom + 0.1}]
            }

            # gate in metal2 past the PMOS's end, down through the rppd to the line
            set route [expr {$x - $inward * $side * ($cell_w / 2 + 0.8)}]
            device r_$name rppd $route [expr {($res_y + $res_far) / 2}] [list w $gate_res_w l $gate_res_l bar 0 vias 0 guard 0]
            rect m1 [expr {$route - 0.3}] [expr {$res_y - 0.23}] [expr {$route + 0.3}] [expr {$res_y + 0.23}]
            via 1 [expr {$route - 0.2}] [expr {$res_y - 0.2}] [expr {$route + 0.2}] [expr {$res_y + 0.2}]
            rect m2 [expr {$route - 0.25}] [expr {$res_y - 0.26}] [expr {$route + 0.25}] [expr {$stack_y + 0.41}]
            rect m2 [expr {min($route, $x)}] [expr {$stack_y - 0.25}] [expr {max($route, $x)}] [expr {$stack_y + 0.25}]
            set line_y [dict get $lines $group]
            rect m1 [expr {$route - 0.3}] [expr {$line_y - 0.3}] [expr {$route + 0.3}] [expr {$res_far + 0.23}]
            via 1 [expr {$route - 0.2}] [expr {$line_y - 0.2}] [expr {$route + 0.2}] [expr {$line_y + 0.2}]
        }

        # top plates joined across the gap, where the spine drops
        set inner [expr {$side * ([dict get $caps low] + $varactor_cap_w / 2.0 - 1)}]
        set outer [expr {$side * ([dict get $caps high] - $varactor_cap_w / 2.0 + 1)}]
        rect m6 [expr {min($inner, $outer)}] -$top_half [expr {max($inner, $outer)}] $top_half
    }

    rect m3 -$row_half $diff_bottom $row_half $diff_top
    rect m1 -$row_half $tap_bottom $row_half $tap_top
    ntap [expr {-$row_half + 0.2}] $tap_bottom [expr {$row_half - 0.2}] $tap_top
    rect nwell [expr {-$row_half - 0.31}] [expr {$tap_bottom - 0.4}] [expr {$row_half + 0.31}] [expr {$diff_top + 0.31}]
    tie [expr {-$row_half - 0.8}] [expr {$tie_top - 0.3}] [expr {$row_half + 0.8}] $tie_top
    rect m1 -0.41 [expr {$tie_top - 0.3}] 0.41 $res_y
    stack 1 5 0 $res_y

    set pin_x [expr {[dict get $caps high] + $cap_box_w / 2}]
    rect m3 -$pin_x $diff_bottom -$row_half $diff_top
    dict set ::pins vtune [list m3 -$pin_x $diff_bottom [expr {1 - $pin_x}] $diff_top]
    foreach group {low high} {
        set y [dict get $lines $group]
        rect m2 -$pin_x [expr {$y - 0.3}] $pin_x [expr {$y + 0.3}]
        dict set ::pins gate_$group [list m2 [expr {$pin_x - 1}] [expr {$y - 0.3}] $pin_x [expr {$y + 0.3}]]
    }
    dict set ::varactor top [expr {$cap_box_h / 2}]
    dict set ::varactor bottom [expr {$tie_top - 0.8}]
    dict set ::varactor cap_half [expr {$varactor_cap_h / 2.0}]
}

# TopVia2s down from a spine onto a TopMetal1 plate between y1 and y2
proc drop {x y1 y2} {
    for {set y [expr {$y1 + 0.95}]} {$y <= $y2 - 0.95} {set y [expr {$y + 3.0}]} {
        via 6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
    }
}

# band bank unit: CA and CB under the spines, the switch as two mirrored cells (a at the ends of the
# left one, b at the ends of the right one, so that a and b get the same junctions), pull-downs and
# pull-ups at the sides; a's strap in metal2 above the middle, b's below it. Vertical metal3 tracks
# run through every unit: band2 band1 band0 in the middle, vbank and vdd over the pull-up wells.
proc draw_bank_unit {} {
    global bank_cap_side switch_finger_w switch_l switch_nf bias_w bias_l tank_x unit_h
    load vco_bank_unit
    set pitch [expr {$switch_l + 0.38}]
    set cell_w [expr {$switch_nf * $pitch + 0.3}]
    set switch_x [expr {0.5 + $cell_w / 2}]
    set y 0.3
    set bar_lo [expr {$y + $switch_finger_w / 2.0 + 0.075}]
    set bar_hi [expr {$bar_lo + 0.29}]
    set a_lo [expr {$y + 0.35}]
    set a_hi [expr {$bar_lo - 0.425}]
    set b_lo [expr {2 * $y - $a_hi}]
    set b_hi [expr {2 * $y - $a_lo}]
    set a_y [expr {($a_lo + $a_hi) / 2}]
    set b_y [expr {($b_lo + $b_hi) / 2}]
    set tie_top [expr {-$unit_h / 2 + 0.6}]
    set cap_edge [expr {$tank_x - ($bank_cap_side + 1.2) / 2}]
    set pulldown_x 7.5
    set pullup_x 12.0
    set vdd_x 13.45
    set well_in 10.5
    set well_out 14.3

    # switch
    foreach side {-1 1} name {switch_left switch_right} {
        set x [expr {$side * $switch_x}]
        device $name sg13_lv_nmos $x [expr {$y + 0.095}] [list w $switch_finger_w l $switch_l nf $switch_nf conn_gates 1 topc 1 botc 0 viasrc 0 viadrn 0]
        for {set k 0} {$k <= $switch_nf} {incr k} {
            set sx [strip_x $x $switch_nf $pitch $k]
            if {($k % 2 == 0) == ($side < 0)} {
                rect via1 [expr {$sx - 0.1}] [expr {$a_lo + 0.1}] [expr {$sx + 0.1}] [expr {$a_hi - 0.1}]
            } else {
                rect via1 [expr {$sx - 0.1}] [expr {$b_lo + 0.1}] [expr {$sx + 0.1}] [expr {$b_hi - 0.1}]
            }
        }
    }
    set bar_x [expr {$switch_x + $switch_nf * $pitch / 2}]
    rect m2 -$bar_x $bar_lo $bar_x $bar_hi
    set gate_x [expr {$pullup_x + 0.23}]
    rect m1 -$gate_x [expr {$bar_lo + 0.04}] $gate_x [expr {$bar_hi - 0.04}]

    # caps and straps: a from CA to the right cell's a strips, b mirrored
    set stack_x [expr {$cap_edge - 0.8}]
    set strap_end [expr {$stack_x + 0.2}]
    foreach side {-1 1} cap {ca cb} lo [list $a_lo $b_lo] hi [list $a_hi $b_hi] sy [list $a_y $b_y] {
        device $cap cap_cmim [expr {$side * $tank_x}] 0 [list w $bank_cap_side l $bank_cap_side]
        set far [expr {-$side * ($bar_x - $pitch + 0.2)}]
        set near [expr {$side * $strap_end}]
        rect m2 [expr {min($far, $near)}] $lo [expr {max($far, $near)}] $hi
        set x [expr {$side * $stack_x}]
        stack 2 5 $x $sy
        rect m5 [expr {min($x, $side * ($cap_edge + 0.1))}] [expr {$sy - 0.41}] [expr {max($x, $side * ($cap_edge + 0.1))}] [expr {$sy + 0.41}]
    }

    # pull-downs and pull-ups: at b's height on the left, where only a's strap passes, and mirrored
    foreach side {-1 1} own [list $a_y $b_y] row [list $b_y $a_y] suffix {a b} {
        set pad_y [expr {$row - 0.095}]
        foreach kind {pulldown pullup} {
            set x [expr {$side * [set ${kind}_x]}]
            set generator [expr {$kind eq "pulldown" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
            device ${kind}_$suffix $generator $x $row [list w $bias_w l $bias_l nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
            # gate up to the gate line
            rect m1 [expr {$x - 0.23}] [expr {$row + 0.2}] [expr {$x + 0.23}] [expr {$bar_hi - 0.04}]
            # drain towards the switch, then to its own strap
            set inner [expr {$x - $side * 0.31}]
            set jog [expr {$x - $side * 1.05}]
            rect m1 [expr {min($inner, $jog)}] [expr {$pad_y - 0.08}] [expr {max($inner, $jog)}] [expr {$pad_y + 0.08}]
            rect m1 [expr {$jog - 0.15}] [expr {min($pad_y, $own) - 0.15}] [expr {$jog + 0.15}] [expr {max($pad_y, $own) + 0.15}]
            via 1 [expr {$jog - 0.1}] [expr {$own - 0.1}] [expr {$jog + 0.1}] [expr {$own + 0.1}]
            set outer [expr {$x + $side * 0.44}]
            if {$kind eq "pulldown"} {
                rect m1 [expr {$outer - 0.13}] $tie_top [expr {$outer + 0.13}] [expr {$pad_y + 0.08}]
            } else {
                set vy [expr {$pad_y - 0.5}]
                rect m1 [expr {$outer - 0.13}] [expr {$vy - 0.16}] [expr {$outer + 0.13}] [expr {$pad_y + 0.08}]
                via 1 [expr {$outer - 0.1}] [expr {$vy - 0.1}] [expr {$outer + 0.1}] [expr {$vy + 0.1}]
                rect m2 [expr {$outer - 0.2}] [expr {$vy - 0.2}] [expr {$outer + 0.2}] [expr {$vy + 0.2}]
                via 2 [expr {$outer - 0.1}] [expr {$vy - 0.1}] [expr {$outer + 0.1}] [expr {$vy + 0.1}]
                rect m3 [expr {$outer - 0.2}] [expr {-$unit_h / 2}] [expr {$outer + 0.2}] [expr {$unit_h / 2}]
            }
        }
        set x [expr {$side * $vdd_x}]
        set inner [expr {$side * $well_in}]
        set outer [expr {$side * $well_out}]
        rect nwell [expr {min($inner, $outer)}] [expr {-$unit_h / 2}] [expr {max($inner, $outer)}] [expr {$unit_h / 2}]
        ntap [expr {$x - 0.15}] [expr {$row - 0.5}] [expr {$x + 0.15}] [expr {$row + 0.5}]
        via 1 [expr {$x - 0.1}] [expr {$row - 0.1}] [expr {$x + 0.1}] [expr {$row + 0.1}]
        rect m2 [expr {$x - 0.2}] [expr {$row - 0.2}] [expr {$x + 0.2}] [expr {$row + 0.2}]
        via 2 [expr {$x - 0.1}] [expr {$row - 0.1}] [expr {$x + 0.1}] [expr {$row + 0.1}]
        rect m3 [expr {$x - 0.2}] [expr {-$unit_h / 2}] [expr {$x + 0.2}] [expr {$unit_h / 2}]
    }

    # band tracks
    foreach x {-1.0 0 1.0} {
        rect m3 [expr {$x - 0.2}] [expr {-$unit_h / 2}] [expr {$x + 0.2}] [expr {$unit_h / 2}]
    }

    # substrate tie to the vss spine
    set tie_x [expr {$pulldown_x + 1.3}]
    tie -$tie_x [expr {$tie_top - 0.3}] $tie_x $tie_top
    set vss_x [expr {$switch_x + $cell_w / 2 + 0.6}]
    foreach x [list -$vss_x $vss_x] {
        set sy [expr {$tie_top + 0.7}]
        rect m1 [expr {$x - 0.41}] $tie_top [expr {$x + 0.41}] $sy
        stack 1 5 $x $sy
    }
    rect m5 [expr {-$vss_x - 0.41}] [expr {$tie_top + 0.29}] [expr {$vss_x + 0.41}] [expr {$tie_top + 1.11}]

    dict set ::bank gate_y [expr {($bar_lo + $bar_hi) / 2}]
    dict set ::bank track_x {2 -1.0 1 0 0 1.0}
    dict set ::bank vbank_x [expr {$pullup_x + 0.44}]
    dict set ::bank vdd_x $vdd_x
}

# bank: units stacked downwards, each tapping its band track; vbank and vdd tracks joined below
proc draw_bank {} {
    global unit_bits unit_h
    draw_bank_unit
    load vco_bank
    set index 0
    foreach bit $unit_bits {
        set y [expr {-($index + 0.5) * $unit_h}]
        box values 0 $y 0 $y
        getcell vco_bank_unit child 0 0 parent 0 $y
        identify unit$index
        set x [dict get [dict get $::bank track_x] $bit]
        set gy [expr {$y + [dict get $::bank gate_y]}]
        rect via2 [expr {$x - 0.1}] [expr {$gy - 0.1}] [expr {$x + 0.1}] [expr {$gy + 0.1}]
        incr index
    }
    set bottom [expr {-$index * $unit_h}]
    foreach net {vbank vdd} offset {1.0 2.2} {
        set x [dict get $::bank ${net}_x]
        set y [expr {$bottom - $offset}]
        foreach side {-1 1} {
            set tx [expr {$side * $x}]
            rect m3 [expr {$tx - 0.2}] [expr {$y - 0.4}] [expr {$tx + 0.2}] $bottom
            via 3 [expr {$tx - 0.2}] [expr {$y - 0.3}] [expr {$tx + 0.2}] [expr {$y + 0.3}]
        }
        rect m4 [expr {-$x - 0.26}] [expr {$y - 0.36}] [expr {$x + 0.26}] [expr {$y + 0.36}]
        dict set ::pins $net [list m4 -2.0 [expr {$y - 0.36}] 2.0 [expr {$y + 0.36}]]
    }
    set end [expr {$bottom - 3.2}]
    foreach bit {2 1 0} {
        set x [dict get [dict get $::bank track_x] $bit]
        rect m3 [expr {$x - 0.2}] $end [expr {$x + 0.2}] $bottom
        dict set ::pins band$bit [list m3 [expr {$x - 0.2}] $end [expr {$x + 0.2}] [expr {$end + 0.6}]]
    }
    dict set ::bank bottom $end
    dict set ::bank cap_y [lmap i [lsearch -all $unit_bits *] {expr {-($i + 0.5) * $unit_h}}]
}

proc shifted {pin dy} {
    lassign $pin layer x1 y1 x2 y2
    return [list $layer $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]]
}

proc draw_core {} {
    global tank_x spine_w pin_y cds_side
    draw_pair
    draw_varactor
    draw_bank
    load vco_core
    box values 0 0 0 0
    getcell vco_pair child 0 0 parent 0 0
    set varactor_y [expr {[dict get $::pair bottom] - 2.0 - [dict get $::varactor top]}]
    getcell vco_varactor child 0 0 parent 0 $varactor_y
    set bank_y [expr {$varactor_y + [dict get $::varactor bottom] - 0.5}]
    getcell vco_bank child 0 0 parent 0 $bank_y

    set bottom [expr {$bank_y + [dict get $::bank bottom]}]
    set half [expr {$spine_w / 2.0}]
    foreach net {tankp tankn} side {-1 1} {
        set x [expr {$side * $tank_x}]
        rect m7 [expr {$x - $half}] [expr {$bank_y + [lindex [dict get $::bank cap_y] end] - 3}] [expr {$x + $half}] $pin_y
        set y [dict get $::pair cds_y]
        drop $x [expr {$y - $cds_side / 2 + 1.5}] [expr {$y + $cds_side / 2 - 1.5}]
        set cap_half [dict get $::varactor cap_half]
        drop $x [expr {$varactor_y - $cap_half + 0.5}] [expr {$varactor_y + $cap_half - 0.5}]
        foreach y [dict get $::bank cap_y] {
            set y [expr {$bank_y + $y}]
            via 6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
        }
        label_pin $net m7 [expr {$x - $half}] [expr {$pin_y - $half}] [expr {$x + $half}] $pin_y
    }
    rect m5 -0.5 $bottom 0.5 [dict get $::pair bottom]
    foreach net {srcp srcn} {
        label_pin $net {*}[dict get $::pins $net]
    }
    foreach net {vtune gate_low gate_high} {
        label_pin $net {*}[shifted [dict get $::pins $net] $varactor_y]
    }
    foreach net {band2 band1 band0 vbank vdd} {
        label_pin $net {*}[shifted [dict get $::pins $net] $bank_y]
    }
    label_pin vss m5 -0.5 $bottom 0.5 [expr {$bottom + 1}]
}

draw_core
save vco_core
writeall force
gds write vco_core_magic.gds
quit -noprompt
