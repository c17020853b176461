# vco_buffer: degenerated NMOS pair with rsil loads, AC-coupled inputs and the common-mode bias

# input pair: two cells of pair_nf fingers a side, dummy A B B A dummy
set pair_finger_w 2
set pair_l 0.13
set pair_nf 8
set dummy_nf 2

# tails: two cells of tail_nf fingers a side, A B B A
set tail_finger_w 2
set tail_l 0.5
set tail_nf 15

# loads and degeneration in two series halves each
set load_w 2
set load_l 24
set degeneration_w 1
set degeneration_l 12.3

# coupling caps, gate resistors in two series halves, common-mode bias
set coupling_side 12
set gate_res_w 0.5
set gate_res_l 20
set bias_cap_side 20
set bias_res_l 20
set bias_finger_w 3

# floorplan: inputs under the core's spines, rows upwards from the caps
set input_x 26
set caps_y 10.6
set tail_y 23.6
set edge_x 36.5

source [file join [file dirname [info script]] paint.tcl]

# m1 pad over a resistor head at x y; for a strip turned on its side the pad is as tall as the strip
proc head {x y {tall 0}} {
    set half [expr {$tall > 0 ? $tall / 2.0 - 0.05 : 0.23}]
    set side [expr {$tall > 0 ? 0.2 : 0.3}]
    rect m1 [expr {$x - $side}] [expr {$y - $half}] [expr {$x + $side}] [expr {$y + $half}]
}

proc via1_at {x y} {
    via 1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# pair: A (drain outn, gate gp, source sp) and B (drain outp, gate gn, source sn). The strips stay in
# metal1; over each cell a metal2 band takes its drains (upper) and one its sources (lower), and metal3
# risers carry them to metal4 buses: drains above the row, sources below it. The gates leave in metal2
# along their bars, gp to the left and gn to the right. Drain and source strips in metal2 and metal3 over
# the fingers had given each drain 17 fF to its source.
proc draw_pair {y} {
    global pair_finger_w pair_l pair_nf dummy_nf
    lassign [pair_row $pair_l $pair_nf $dummy_nf] pitch cell_w b_x a_x dummy_x row_half
    set strip_h [expr {$pair_finger_w / 2.0 - 0.07}]
    set bar_shift 0.095
    set bar_lo [expr {$pair_finger_w / 2.0 + 0.115}]
    set bar_hi [expr {$pair_finger_w / 2.0 + 0.325}]
    set buses [dict create \
        outn [list [expr {$y + 2.0}] [expr {$y + 2.5}]] \
        outp [list [expr {$y + 4.0}] [expr {$y + 4.5}]] \
        sp [list [expr {$y - 2.5}] [expr {$y - 2.0}]] \
        sn [list [expr {$y - 3.5}] [expr {$y - 3.0}]]]

    set common [list w $pair_finger_w l $pair_l nf $pair_nf conn_gates 1 viasrc 0 viadrn 0]
    foreach {name x half} [list a_left [expr {-$a_x}] a b_left [expr {-$b_x}] b b_right $b_x b a_right $a_x a] {
        if {$half eq "a"} {
            device $name sg13_lv_nmos $x [expr {$y - $bar_shift}] [concat $common topc 0 botc 1]
            set drain outn
            set source sp
        } else {
            device $name sg13_lv_nmos $x [expr {$y + $bar_shift}] [concat $common topc 1 botc 0]
            set drain outp
            set source sn
        }
        set x1 [expr {[strip_x $x $pair_nf $pitch 0] - 0.13}]
        set x2 [expr {[strip_x $x $pair_nf $pitch $pair_nf] + 0.13}]
        set drain_band [list [expr {$y + 0.12}] [expr {$y + $strip_h - 0.1}]]
        set source_band [list [expr {$y - $strip_h + 0.1}] [expr {$y - 0.12}]]
        foreach band [list $drain_band $source_band] {
            rect m2 $x1 [lindex $band 0] $x2 [lindex $band 1]
        }
        for {set k 0} {$k <= $pair_nf} {incr k} {
            set sx [strip_x $x $pair_nf $pitch $k]
            lassign [expr {$k % 2 ? $drain_band : $source_band}] y1 y2
            rect via1 [expr {$sx - 0.1}] [expr {$y1 + 0.1}] [expr {$sx + 0.1}] [expr {$y2 - 0.1}]
        }

        # two risers a band, between the strips
        foreach k {2 6} {
            set rx [expr {[strip_x $x $pair_nf $pitch $k] + $pitch / 2}]
            lassign [dict get $buses $drain] b1 b2
            lassign $drain_band y1 y2
            rect m3 [expr {$rx - 0.15}] $y1 [expr {$rx + 0.15}] $b2
            rect via2 [expr {$rx - 0.1}] [expr {$y1 + 0.1}] [expr {$rx + 0.1}] [expr {$y2 - 0.1}]
            rect via3 [expr {$rx - 0.1}] [expr {$b1 + 0.1}] [expr {$rx + 0.1}] [expr {$b2 - 0.1}]
            lassign [dict get $buses $source] b1 b2
            lassign $source_band y1 y2
            rect m3 [expr {$rx - 0.15}] $b1 [expr {$rx + 0.15}] $y2
            rect via2 [expr {$rx - 0.1}] [expr {$y1 + 0.1}] [expr {$rx + 0.1}] [expr {$y2 - 0.1}]
            rect via3 [expr {$rx - 0.1}] [expr {$b1 + 0.1}] [expr {$rx + 0.1}] [expr {$b2 - 0.1}]
        }
    }

    # gate lines over the generator's gate vias, out to the gate columns
    set gate_x [dict get $::floor gate_x]
    rect m2 [expr {-$gate_x - 0.41}] [expr {$y - $bar_hi}] [expr {$a_x + $cell_w / 2 - 0.3}] [expr {$y - $bar_lo}]
    rect m2 [expr {-$a_x - $cell_w / 2 + 0.3}] [expr {$y + $bar_lo}] [expr {$gate_x + 0.41}] [expr {$y + $bar_hi}]

    set ring_in [lindex [dummies_and_ring $y $dummy_x $pair_finger_w $pair_l $dummy_nf $row_half] 3]

    # source buses out to the degeneration's straps, sp left and sn right; drain buses out to the loads'
    # output ends, outn right and outp left
    set strap_x [dict get $::floor strap_x]
    set cell_end [expr {$a_x + $cell_w / 2}]
    set load_x [dict get $::floor load_x]
    foreach net {sp sn outp outn} side {-1 1 -1 1} reach [list $strap_x $strap_x $load_x $load_x] inner [list $cell_end $cell_end [expr {$b_x + $cell_w / 2}] $cell_end] {
        lassign [dict get $buses $net] y1 y2
        set far [expr {$side * ($reach + 0.4)}]
        rect m4 [expr {min($far, -$side * $inner)}] $y1 [expr {max($far, -$side * $inner)}] $y2
    }

    # ring to the tails' tie rail, left of the gate column
    set x [dict get $::floor ring_link_x]
    rect m1 $x [expr {$y - 0.3}] -$ring_in [expr {$y + 0.3}]
    dict set ::floor ring_link_y $y
    dict set ::floor buses $buses
}

# tails: gates on a metal1 bar over the top, drains up in metal2 to metal3 bands, sources down to the
# tie rail; the right cells take their drains on the other strips, so that the row is mirrored
proc draw_tails {y} {
    global tail_finger_w tail_l tail_nf
    set pitch [expr {$tail_l + 0.38}]
    set gap 0.5
    set cell_w [expr {$tail_nf * $pitch + 0.3}]
    set strip_h [expr {$tail_finger_w / 2.0 - 0.07}]
    set bar_lo [expr {$y + $tail_finger_w / 2.0 + 0.14}]
    set bar_hi [expr {$bar_lo + 0.16}]
    set b_x [expr {$gap / 2 + $cell_w / 2}]
    set a_x [expr {$gap / 2 + $cell_w + $gap + $cell_w / 2}]
    set row_half [expr {$gap / 2 + 2 * $cell_w + $gap}]
    set tie_top [expr {$y - $tail_finger_w / 2.0 - 0.5}]
    set tie_bottom [expr {$tie_top - 0.3}]
    set bands [dict create \
        sp [list [expr {$bar_hi + 1.1}] [expr {$bar_hi + 1.6}]] \
        sn [list [expr {$bar_hi + 1.9}] [expr {$bar_hi + 2.4}]]]

    foreach {name x half side} [list tail_a_left [expr {-$a_x}] a -1 tail_b_left [expr {-$b_x}] b -1 tail_b_right $b_x b 1 tail_a_right $a_x a 1] {
        device $name sg13_lv_nmos $x [expr {$y + 0.095}] [list w $tail_finger_w l $tail_l nf $tail_nf conn_gates 1 viagate 0 topc 1 botc 0 viasrc 0 viadrn 0]
        set drain [expr {$half eq "a" ? "sp" : "sn"}]
        lassign [dict get $bands $drain] y1 y2
        for {set k 0} {$k <= $tail_nf} {incr k} {
            set sx [strip_x $x $tail_nf $pitch $k]
            if {($k % 2) == ($side < 0)} {
                rect m2 [expr {$sx - 0.15}] [expr {$y - $strip_h + 0.1}] [expr {$sx + 0.15}] $y2
                rect via1 [expr {$sx - 0.1}] [expr {$y - $strip_h + 0.2}] [expr {$sx + 0.1}] [expr {$y + $strip_h - 0.2}]
                rect via2 [expr {$sx - 0.1}] [expr {$y1 + 0.1}] [expr {$sx + 0.1}] [expr {$y2 - 0.1}]
            } else {
                rect m1 [expr {$sx - 0.13}] $tie_bottom [expr {$sx + 0.13}] [expr {$y - $strip_h + 0.1}]
            }
        }
    }
    foreach net {sp sn} {
        lassign [dict get $bands $net] y1 y2
        rect m3 -$row_half $y1 $row_half $y2
    }

    # gate bar out to the nbias pin on the right, tie rail out to the vss pin on the left
    rect m1 -$row_half $bar_lo [expr {$row_half + 0.4}] $bar_hi
    rect m1 [expr {$row_half + 0.4}] [expr {$bar_lo - 0.17}] $::edge_x [expr {$bar_hi + 0.17}]
    label_pin nbias m1 [expr {$::edge_x - 1}] [expr {$bar_lo - 0.17}] $::edge_x [expr {$bar_hi + 0.17}]
    tie -$row_half $tie_bottom $row_half $tie_top
    rect m1 -$::edge_x $tie_bottom -$row_half $tie_top
    label_pin vss m1 -$::edge_x $tie_bottom [expr {1 - $::edge_x}] $tie_top
    dict set ::floor tail_bands $bands
    dict set ::floor tail_tie [expr {($tie_top + $tie_bottom) / 2}]
}

# degeneration: two mirrored halves in a row, joined in the middle; their outer ends take the
# straps that join the pair's source bands to the tails' bands
proc draw_degeneration {y} {
    global degeneration_w degeneration_l
    set reach [expr {$degeneration_l / 2.0 + 0.2}]
    set strap_x [dict get $::floor strap_x]
    set inner [expr {$strap_x - 2 * $reach}]
    foreach side {-1 1} name {degeneration_left degeneration_right} net {sp sn} {
        set x [expr {$side * ($strap_x - $reach)}]
        device $name rsil $x $y [list w $degeneration_w l $degeneration_l bar 0 vias 0 guard 0] 90
        head [expr {$side * $inner}] $y 1
        head [expr {$side * $strap_x}] $y 1
        set sx [expr {$side * $strap_x}]
        rect m1 [expr {$sx - 0.41}] [expr {$y - 0.5}] [expr {$sx + 0.41}] [expr {$y + 0.5}]
        stack 1 4 $sx $y
        lassign [dict get [dict get $::floor buses] $net] band_lo band_hi
        lassign [dict get [dict get $::floor tail_bands] $net] tail_lo tail_hi
        rect m4 [expr {$sx - 0.4}] $tail_lo [expr {$sx + 0.4}] $band_hi
        via 3 [expr {$sx - 0.3}] [expr {$tail_lo + 0.1}] [expr {$sx + 0.3}] [expr {$tail_hi - 0.1}]
    }
    rect m1 -$inner [expr {$y - 0.2}] $inner [expr {$y + 0.2}]
}

# loads: each in two halves on their sides, R1 from the upper left to the lower right and R2 mirrored,
# so that each has its centroid in the middle; the halves join across the middle, R1 in metal1 and R2 in
# metal2. The upper row's outer ends take vdd, the lower row's the outputs: outp left and outn right.
proc draw_loads {y} {
    global load_w load_l
    set reach [expr {$load_l / 2.0 + 0.2}]
    set inner 0.6
    set outer [expr {$inner + 2 * $reach}]
    set pitch [expr {$load_w + 1.2}]
    set low $y
    set high [expr {$y + $pitch}]
    set middle [expr {($low + $high) / 2}]
    set params [list w $load_w l $load_l bar 0 vias 0 guard 0]
    foreach side {-1 1} {
        set x [expr {$side * ($inner + $reach)}]
        device load_high_$side rsil $x $high $params 90
        device load_low_$side rsil $x $low $params 90
        foreach ry [list $low $high] {
            head [expr {$side * $inner}] $ry $load_w
            head [expr {$side * $outer}] $ry $load_w
        }
    }

    # R1 links the upper left to the lower right in metal1
    rect m1 -0.8 $middle -0.4 $high
    rect m1 -0.8 [expr {$middle - 0.15}] 0.8 [expr {$middle + 0.15}]
    rect m1 0.4 $low 0.8 $middle

    # R2 links the upper right to the lower left in metal2
    via1_at $inner $high
    via1_at -$inner $low
    rect m2 0.4 $middle 0.8 [expr {$high + 0.2}]
    rect m2 -0.8 [expr {$middle - 0.15}] 0.8 [expr {$middle + 0.15}]
    rect m2 -0.8 [expr {$low - 0.2}] -0.4 $middle

    # outputs down to their buses; vdd up to a metal5 rail
    set buses [dict get $::floor buses]
    foreach net {outp outn} side {-1 1} {
        set x [expr {$side * $outer}]
        lassign [dict get $buses $net] y1 y2
        stack 1 4 $x $low
        rect m4 [expr {$x - 0.4}] $y1 [expr {$x + 0.4}] $low
        label_pin $net m4 [expr {$x - 0.4}] $y1 [expr {$x + 0.4}] $y2
    }
    set rail [expr {$high + $load_w / 2.0 + 1.2}]
    foreach side {-1 1} {
        set x [expr {$side * $outer}]
        stack 1 5 $x $high
        rect m5 [expr {$x - 0.4}] $high [expr {$x + 0.4}] $rail
    }
    rect m5 [expr {-$outer - 0.4}] [expr {$rail - 0.4}] [expr {$outer + 0.4}] [expr {$rail + 0.4}]
    dict set ::floor vdd_rail $rail
}

# caps row: coupling caps under the inputs, bottom plates on the inputs so that their substrate
# capacitance loads the tank and not the gates, each with its gate resistor outside it, and the common-mode
# bias between them: its feed resistor left of its cap and the diode stack and switch right of it
proc draw_caps {} {
    global coupling_side gate_res_w gate_res_l bias_cap_side bias_res_l input_x caps_y
    set coupling_half [expr {$coupling_side / 2.0 + 0.6}]
    set bias_half [expr {$bias_cap_side / 2.0 + 0.6}]
    set res_reach [expr {$gate_res_l / 2.0 + 0.28}]
    set low [expr {$caps_y - $res_reach}]
    set high [expr {$caps_y + $res_reach}]
    set gate_x [dict get $::floor gate_x]
    set res_x [dict get $::floor res_x]
    set line_lo -2.6
    set line_hi -2.0
    set line_y -2.3

    foreach side {-1 1} input {inp inn} gate {gp gn} {
        set x [expr {$side * $input_x}]
        device coupling_$input cap_cmim $x $caps_y [list w $coupling_side l $coupling_side]

        # input on the bottom plate: the pin in TopMetal2 down onto a TopMetal1 pad under the cap, and a
        # metal5 tab up into the plate
        set pad_y [expr {$caps_y - $coupling_half - 3.1}]
        rect m7 [expr {$x - 2}] [expr {$line_lo - 1}] [expr {$x + 2}] [expr {$pad_y + 1.2}]
        rect m6 [expr {$x - 1.4}] [expr {$pad_y - 1.4}] [expr {$x + 1.4}] [expr {$pad_y + 1.4}]
        via 6 [expr {$x - 0.95}] [expr {$pad_y - 0.95}] [expr {$x + 0.95}] [expr {$pad_y + 0.95}]
        via 5 [expr {$x - 0.31}] [expr {$pad_y - 0.31}] [expr {$x + 0.31}] [expr {$pad_y + 0.31}]
        rect m5 [expr {$x - 0.5}] [expr {$pad_y - 0.41}] [expr {$x + 0.5}] [expr {$caps_y - $coupling_half + 0.5}]
        label_pin $input m7 [expr {$x - 2}] [expr {$line_lo - 1}] [expr {$x + 2}] $line_lo

        # gate resistor halves: the inner one's low end up to the top plate, the outer one's on vcm
        set inner [expr {$side * $res_x}]
        set outer [expr {$side * ($res_x + 1.2)}]
        device gate_${gate}_inner rppd $inner $caps_y [list w $gate_res_w l $gate_res_l bar 0 vias 0 guard 0]
        device gate_${gate}_outer rppd $outer $caps_y [list w $gate_res_w l $gate_res_l bar 0 vias 0 guard 0]
        rect m1 [expr {min($inner, $outer) - 0.3}] [expr {$high - 0.23}] [expr {max($inner, $outer) + 0.3}] [expr {$high + 0.23}]
        rect m1 [expr {$inner - 0.41}] [expr {$low - 0.41}] [expr {$inner + 0.41}] [expr {$low + 0.41}]
        stack 1 5 $inner $low
        rect m5 [expr {$inner - 0.41}] $low [expr {$inner + 0.41}] $caps_y
        via 5 [expr {$inner - 0.31}] [expr {$caps_y - 0.31}] [expr {$inner + 0.31}] [expr {$caps_y + 0.31}]
        set plate [expr {$x + $side * ($coupling_side / 2.0 - 2)}]
        rect m6 [expr {min($inner, $plate) - 0.82}] [expr {$caps_y - 0.82}] [expr {max($inner, $plate) + 0.82}] [expr {$caps_y + 0.82}]
        head $outer $low
        via1_at $outer $low
        rect m2 [expr {$outer - 0.25}] $line_lo [expr {$outer + 0.25}] [expr {$low + 0.26}]

        # gate column: TopMetal1 from the top plate's inner side, metal5 up to the pair's gate line
        set column [expr {$side * $gate_x}]
        set plate [expr {$x - $side * ($coupling_side / 2.0 - 2)}]
        set tab_y [expr {$caps_y + $coupling_side / 2.0 - 2}]
        set top [dict get $::floor gate_y_$gate]
        rect m6 [expr {min($plate, $column) - 0.82}] [expr {$tab_y - 0.82}] [expr {max($plate, $column) + 0.82}] [expr {$tab_y + 0.82}]
        via 5 [expr {$column - 0.31}] [expr {$tab_y - 0.31}] [expr {$column + 0.31}] [expr {$tab_y + 0.31}]
        rect m5 [expr {$column - 0.41}] $tab_y [expr {$column + 0.41}] $top
        stack 2 5 $column $top
    }

    # vcm line along the bottom edge, and the bias cap's top plate down onto it
    set reach [expr {$res_x + 1.6}]
    rect m2 -$reach $line_lo $reach $line_hi
    label_pin vcm m2 -$reach $line_lo [expr {1 - $reach}] $line_hi
    device bias_cap cap_cmim 0 $caps_y [list w $bias_cap_side l $bias_cap_side]
    rect m6 -1 [expr {$line_y - 0.63}] 1 [expr {$caps_y - $bias_cap_side / 2.0 + 2}]
    stack 2 5 0 $line_y
    via 5 -0.31 [expr {$line_y - 0.31}] 0.31 [expr {$line_y + 0.31}]

    # bias cap's bottom plate up to the tails' tie rail
    set tie_y [dict get $::floor tail_tie]
    rect m5 -0.5 [expr {$caps_y + $bias_half - 0.5}] 0.5 $tie_y
    rect m1 -0.41 [expr {$tie_y - 0.41}] 0.41 [expr {$tie_y + 0.41}]
    stack 1 5 0 $tie_y

    # feed resistor: vcm at its low end, vdd at its high end up to the loads' rail in metal5
    set x -17.0
    device bias_res rppd $x $caps_y [list w 0.5 l $bias_res_l bar 0 vias 0 guard 0]
    head $x $low
    via1_at $x $low
    rect m2 [expr {$x - 0.25}] $line_lo [expr {$x + 0.25}] [expr {$low + 0.26}]
    rect m1 [expr {$x - 0.41}] [expr {$high - 0.41}] [expr {$x + 0.41}] [expr {$high + 0.41}]
    stack 1 5 $x $high
    set rail [dict get $::floor vdd_rail]
    rect m5 [expr {$x - 0.4}] $high [expr {$x + 0.4}] $rail

    draw_bias_stack [expr {($bias_half + $input_x - $coupling_half) / 2}] $line_lo
}

# diode stack and switch side by side: M5 (vcm to vd), M6 (vd to off), M7 (off to vss, gate en);
# strip 0 of each is its drain
proc draw_bias_stack {x line_lo} {
    global bias_finger_w
    set y 3.0
    set top [expr {$y + 1.545}]
    set bottom [expr {$y - 1.525}]
    set devices [list m5 0.5 [expr {$x - 2.0}] m6 0.5 [expr {$x - 0.2}] m7 0.13 [expr {$x + 1.5}]]
    foreach {name l dx} $devices {
        set half [expr {($l + 0.38) / 2}]
        set gate_half [expr {$l / 2 + 0.1}]
        device $name sg13_lv_nmos $dx $y [list w $bias_finger_w l $l nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
        dict set strips $name drain [expr {$dx - $half}]
        dict set strips $name source [expr {$dx + $half}]
        dict set strips $name gate $dx
        rect m1 [expr {$dx - $gate_half}] $top [expr {$dx + $gate_half}] [expr {$top + 0.45}]
        if {$name ne "m7"} {
            set drain [expr {$dx - $half}]
            rect m1 [expr {$drain - 0.13}] [expr {$y + 1.2}] [expr {$drain + 0.13}] [expr {$top + 0.45}]
            rect m1 [expr {$drain - 0.13}] [expr {$top + 0.25}] $dx [expr {$top + 0.45}]
        }
    }

    # vd and off joined under the devices
    foreach {from to} {m5 m6 m6 m7} {
        set x1 [dict get $strips $from source]
        set x2 [dict get $strips $to drain]
        foreach sx [list $x1 $x2] {
            rect m1 [expr {$sx - 0.13}] [expr {$bottom - 0.45}] [expr {$sx + 0.13}] [expr {$bottom + 0.1}]
        }
        rect m1 [expr {$x1 - 0.13}] [expr {$bottom - 0.45}] [expr {$x2 + 0.13}] [expr {$bottom - 0.15}]
    }

    # vcm down from M5's drain in metal2
    set drain [dict get $strips m5 drain]
    rect m2 [expr {$drain - 0.15}] $line_lo [expr {$drain + 0.15}] [expr {$y - 0.4}]
    rect via1 [expr {$drain - 0.1}] [expr {$y - 1.2}] [expr {$drain + 0.1}] [expr {$y - 0.5}]

    # M7: source to a tie under it, joined to the bias cap's bottom plate; gate to the en pin
    set source [dict get $strips m7 source]
    set tie_top [expr {$bottom - 0.75}]
    tie [expr {$source - 0.4}] [expr {$tie_top - 0.3}] [expr {$source + 1.2}] $tie_top
    rect m1 [expr {$source - 0.13}] $tie_top [expr {$source + 0.13}] [expr {$bottom + 0.1}]
    set sx [expr {$source + 0.8}]
    set sy [expr {$tie_top - 0.15}]
    rect m1 [expr {$sx - 0.41}] [expr {$sy - 0.41}] [expr {$sx + 0.41}] [expr {$sy + 0.41}]
    stack 1 5 $sx $sy
    rect m5 [expr {$::bias_cap_side / 2.0}] [expr {$sy - 0.41}] [expr {$sx + 0.41}] [expr {$sy + 0.41}]
    set gx [dict get $strips m7 gate]
    set gy [expr {$top + 0.3}]
    via1_at $gx $gy
    rect m2 [expr {$gx - 0.2}] [expr {$gy - 0.2}] $::edge_x [expr {$gy + 0.2}]
    label_pin en m2 [expr {$::edge_x - 1}] [expr {$gy - 0.2}] $::edge_x [expr {$gy + 0.2}]
}

proc draw_buffer {} {
    global tail_y caps_y
    load vco_buffer
    set degeneration_y [expr {$tail_y + 4.6}]
    set pair_y [expr {$degeneration_y + 4.4}]
    dict set ::floor gate_x 12.5
    dict set ::floor res_x 34.0
    dict set ::floor strap_x 15.0
    dict set ::floor load_x [expr {0.6 + $::load_l + 0.4}]
    dict set ::floor ring_link_x -29.0
    dict set ::floor gate_y_gp [expr {$pair_y - 1.22}]
    dict set ::floor gate_y_gn [expr {$pair_y + 1.22}]
    draw_tails $tail_y
    draw_pair $pair_y
    draw_degeneration $degeneration_y
    draw_loads [expr {$pair_y + 6.3}]
    draw_caps

    # the pair's tie ring down to the tails' tie rail, and vdd on the loads' rail
    set x [dict get $::floor ring_link_x]
    rect m1 [expr {$x - 0.3}] [dict get $::floor tail_tie] [expr {$x + 0.3}] [dict get $::floor ring_link_y]
    set rail [dict get $::floor vdd_rail]
    set end [expr {-[dict get $::floor load_x] - 0.4}]
    label_pin vdd m5 $end [expr {$rail - 0.4}] [expr {$end + 1}] [expr {$rail + 0.4}]
}

draw_buffer
save vco_buffer
writeall force
gds write vco_buffer_magic.gds
quit -noprompt
