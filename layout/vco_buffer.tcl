# vco_buffer: degenerated NMOS pair with rsil loads, AC-coupled inputs and the common-mode bias

# input pair: two cells of pair_nf fingers a side, dummy A B B A dummy
set pair_finger_w 4
set pair_l 0.13
set pair_nf 4
set dummy_nf 1

# tails: two cells of tail_nf fingers a side, A B B A
set tail_finger_w 6
set tail_l 0.5
set tail_nf 5

# loads: two parallel strips each, R1 R2 R2 R1 from the bottom; degeneration in one strip
set load_w 1
set load_l 48
set degeneration_w 1
set degeneration_l 27.8

# coupling caps, gate resistors, common-mode bias
set coupling_side 12
set gate_res_w 0.5
set gate_res_l 40
set bias_cap_side 20
set bias_res_l 20
set bias_finger_w 3

# floorplan: inputs under the core's spines, rows upwards from the caps
set input_x 26
set caps_y 10.6
set tail_y 25.6
set edge_x 36.5

source [file join [file dirname [info script]] paint.tcl]

# metal1 pad over a resistor head; tall for a strip on its side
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
    set edge [expr {$pair_finger_w / 2.0}]
    set buses [dict create \
        outn [list [expr {$y + $edge + 1.0}] [expr {$y + $edge + 1.5}]] \
        outp [list [expr {$y + $edge + 3.0}] [expr {$y + $edge + 3.5}]] \
        sp [list [expr {$y - $edge - 1.5}] [expr {$y - $edge - 1.0}]] \
        sn [list [expr {$y - $edge - 2.5}] [expr {$y - $edge - 2.0}]]]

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
        set drain_band [list [expr {$y + 0.12}] [expr {$y + $strip_h - 0.1}]]
        set source_band [list [expr {$y - $strip_h + 0.1}] [expr {$y - 0.12}]]
        strip_bands $x $pair_nf $pitch $drain_band $source_band

        # two risers a band, between the strips
        foreach k {0 2} {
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

    # buses out to the straps and the loads' ends
    set strap_x [dict get $::floor strap_x]
    set cell_end [expr {$a_x + $cell_w / 2}]
    set loads [list [dict get $::floor load_inner_x] [dict get $::floor load_outer_x]]
    foreach net {sp sn outp outn} side {-1 1 -1 1} reach [concat $strap_x $strap_x $loads] inner [list $cell_end $cell_end [expr {$b_x + $cell_w / 2}] $cell_end] {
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
    set reach [expr {[dict get $::floor strap_x] + 0.4}]
    foreach net {sp sn} {
        lassign [dict get $bands $net] y1 y2
        rect m3 -$reach $y1 $reach $y2
    }

    # nbias pin right, vss pin left
    rect m1 -$row_half $bar_lo [expr {$row_half + 0.4}] $bar_hi
    rect m1 [expr {$row_half + 0.4}] [expr {$bar_lo - 0.17}] $::edge_x [expr {$bar_hi + 0.17}]
    label_pin nbias m1 [expr {$::edge_x - 1}] [expr {$bar_lo - 0.17}] $::edge_x [expr {$bar_hi + 0.17}]
    tie -$row_half $tie_bottom $row_half $tie_top
    rect m1 -$::edge_x $tie_bottom -$row_half $tie_top
    label_pin vss m1 -$::edge_x $tie_bottom [expr {1 - $::edge_x}] $tie_top
    dict set ::floor tail_bands $bands
    dict set ::floor tail_tie [expr {($tie_top + $tie_bottom) / 2}]
}

# degeneration: one strip across the middle; its ends take the straps that join the pair's source
# buses to the tails' bands
proc draw_degeneration {y} {
    global degeneration_w degeneration_l
    set strap_x [dict get $::floor strap_x]
    device degeneration rsil 0 $y [list w $degeneration_w l $degeneration_l bar 0 vias 0 guard 0] 90
    foreach side {-1 1} net {sp sn} {
        set sx [expr {$side * $strap_x}]
        head $sx $y $degeneration_w
        rect m1 [expr {$sx - 0.41}] [expr {$y - 0.5}] [expr {$sx + 0.41}] [expr {$y + 0.5}]
        stack 1 4 $sx $y
        lassign [dict get [dict get $::floor buses] $net] band_lo band_hi
        lassign [dict get [dict get $::floor tail_bands] $net] tail_lo tail_hi
        rect m4 [expr {$sx - 0.4}] $tail_lo [expr {$sx + 0.4}] $band_hi
        via 3 [expr {$sx - 0.3}] [expr {$tail_lo + 0.1}] [expr {$sx + 0.3}] [expr {$tail_hi - 0.1}]
    }
}

# loads: four strips on their sides, R1 in the outer two and R2 in the inner two, so that both have
# their centroid in the middle. R1 takes vdd at its left ends and outn at its right ends, R2 the mirror,
# so that the outputs leave at opposite ends. At each end the outer strips join in metal2 outside the
# inner ones' heads, and the inner ones in metal2 at their heads and metal3 past the outer ones.
proc draw_loads {y} {
    global load_w load_l
    set reach [expr {$load_l / 2.0 + 0.2}]
    set pitch [expr {$load_w + 0.6}]
    set outer_x [expr {$reach + 1.4}]
    set top [expr {$y + 3 * $pitch}]
    set rail [expr {$top + 1.6}]
    set params [list w $load_w l $load_l bar 0 vias 0 guard 0]
    foreach index {0 1 2 3} {
        set ry [expr {$y + $index * $pitch}]
        device load_$index rsil 0 $ry $params 90
        foreach side {-1 1} {
            set hx [expr {$side * $reach}]
            head $hx $ry $load_w
            if {$index == 0 || $index == 3} {
                set ox [expr {$side * $outer_x}]
                rect m1 [expr {min($hx, $ox)}] [expr {$ry - 0.2}] [expr {max($hx, $ox)}] [expr {$ry + 0.2}]
                rect m1 [expr {$ox - 0.2}] [expr {$ry - 0.3}] [expr {$ox + 0.2}] [expr {$ry + 0.3}]
                via1_at $ox $ry
            } else {
                via1_at $hx $ry
            }
        }
    }

    set buses [dict get $::floor buses]
    set middle [expr {$y + 1.5 * $pitch}]
    foreach side {-1 1} inner {outp vdd} outer {vdd outn} {
        set hx [expr {$side * $reach}]
        set ox [expr {$side * $outer_x}]
        rect m2 [expr {$hx - 0.2}] [expr {$y + $pitch - 0.3}] [expr {$hx + 0.2}] [expr {$y + 2 * $pitch + 0.3}]
        via 2 [expr {$hx - 0.1}] [expr {$middle - 0.1}] [expr {$hx + 0.1}] [expr {$middle + 0.1}]
        if {$inner eq "outp"} {
            lassign [dict get $buses outp] y1 y2
            rect m3 [expr {$hx - 0.2}] $y1 [expr {$hx + 0.2}] [expr {$middle + 0.16}]
            via 3 [expr {$hx - 0.1}] [expr {$y1 + 0.15}] [expr {$hx + 0.1}] [expr {$y2 - 0.15}]
            label_pin outp m3 [expr {$hx - 0.2}] $y1 [expr {$hx + 0.2}] $y2
        } else {
            rect m3 [expr {$hx - 0.2}] [expr {$middle - 0.16}] [expr {$hx + 0.2}] $rail
            stack 3 5 $hx $rail
        }
        if {$outer eq "outn"} {
            lassign [dict get $buses outn] y1 y2
            set band_y [expr {($y1 + $y2) / 2}]
            rect m2 [expr {$ox - 0.2}] [expr {$band_y - 0.2}] [expr {$ox + 0.2}] [expr {$top + 0.3}]
            stack 2 4 $ox $band_y
            label_pin outn m4 [expr {$ox - 0.41}] $y1 [expr {$ox + 0.41}] $y2
        } else {
            rect m2 [expr {$ox - 0.2}] [expr {$y - 0.3}] [expr {$ox + 0.2}] $rail
            stack 2 5 $ox $rail
        }
    }
    rect m5 [expr {-$outer_x - 0.41}] [expr {$rail - 0.41}] [expr {$outer_x + 0.41}] [expr {$rail + 0.41}]
    dict set ::floor vdd_rail $rail
}

# caps row: coupling caps under the inputs, bottom plates on the inputs so that their substrate
# capacitance loads the tank and not the gates, each with its gate resistor outside it, and the common-mode
# bias between them: its feed resistor left of its cap and the diode stack and switch right of it
proc draw_caps {} {
    global coupling_side gate_res_w gate_res_l bias_cap_side bias_res_l input_x caps_y
    set coupling_half [expr {$coupling_side / 2.0 + 0.6}]
    set bias_half [expr {$bias_cap_side / 2.0 + 0.6}]
    set res_reach [expr {$bias_res_l / 2.0 + 0.28}]
    set low [expr {$caps_y - $res_reach}]
    set high [expr {$caps_y + $res_reach}]
    set gate_y [expr {$low + $gate_res_l / 2.0 + 0.28}]
    set gate_high [expr {$gate_y + $gate_res_l / 2.0 + 0.28}]
    set gate_x [dict get $::floor gate_x]
    set res_x [dict get $::floor res_x]
    set line_lo -2.6
    set line_hi -2.0
    set line_y -2.3

    foreach side {-1 1} input {inp inn} gate {gp gn} {
        set x [expr {$side * $input_x}]
        device coupling_$input cap_cmim $x $caps_y [list w $coupling_side l $coupling_side]

        # input pin down to the bottom plate
        set pad_y [expr {$caps_y - $coupling_half - 3.1}]
        rect m7 [expr {$x - 2}] [expr {$line_lo - 1}] [expr {$x + 2}] [expr {$pad_y + 1.2}]
        rect m6 [expr {$x - 1.4}] [expr {$pad_y - 1.4}] [expr {$x + 1.4}] [expr {$pad_y + 1.4}]
        via 6 [expr {$x - 0.95}] [expr {$pad_y - 0.95}] [expr {$x + 0.95}] [expr {$pad_y + 0.95}]
        via 5 [expr {$x - 0.31}] [expr {$pad_y - 0.31}] [expr {$x + 0.31}] [expr {$pad_y + 0.31}]
        rect m5 [expr {$x - 0.5}] [expr {$pad_y - 0.41}] [expr {$x + 0.5}] [expr {$caps_y - $coupling_half + 0.5}]
        label_pin $input m7 [expr {$x - 2}] [expr {$line_lo - 1}] [expr {$x + 2}] $line_lo

        # gate resistor: low end up to the top plate, high end on a vcm column in metal3
        set inner [expr {$side * $res_x}]
        set outer [expr {$side * ($res_x + 1.2)}]
        device gate_$gate rppd $inner $gate_y [list w $gate_res_w l $gate_res_l bar 0 vias 0 guard 0]
        rect m1 [expr {$inner - 0.41}] [expr {$low - 0.41}] [expr {$inner + 0.41}] [expr {$low + 0.41}]
        stack 1 5 $inner $low
        rect m5 [expr {$inner - 0.41}] $low [expr {$inner + 0.41}] $caps_y
        via 5 [expr {$inner - 0.31}] [expr {$caps_y - 0.31}] [expr {$inner + 0.31}] [expr {$caps_y + 0.31}]
        set plate [expr {$x + $side * ($coupling_side / 2.0 - 2)}]
        rect m6 [expr {min($inner, $plate) - 0.82}] [expr {$caps_y - 0.82}] [expr {max($inner, $plate) + 0.82}] [expr {$caps_y + 0.82}]
        rect m1 [expr {$inner - 0.41}] [expr {$gate_high - 0.41}] [expr {$inner + 0.41}] [expr {$gate_high + 0.41}]
        stack 1 3 $inner $gate_high
        rect m3 [expr {min($inner, $outer) - 0.2}] [expr {$gate_high - 0.2}] [expr {max($inner, $outer) + 0.2}] [expr {$gate_high + 0.2}]
        rect m3 [expr {$outer - 0.2}] $line_y [expr {$outer + 0.2}] [expr {$gate_high + 0.2}]
        stack 2 3 $outer $line_y

        # gate column
        set column [expr {$side * $gate_x}]
        set plate [expr {$x - $side * ($coupling_side / 2.0 - 2)}]
        set tab_y [expr {$caps_y + $coupling_side / 2.0 - 2}]
        set top [dict get $::floor gate_y_$gate]
        rect m6 [expr {min($plate, $column) - 0.82}] [expr {$tab_y - 0.82}] [expr {max($plate, $column) + 0.82}] [expr {$tab_y + 0.82}]
        via 5 [expr {$column - 0.31}] [expr {$tab_y - 0.31}] [expr {$column + 0.31}] [expr {$tab_y + 0.31}]
        rect m5 [expr {$column - 0.41}] $tab_y [expr {$column + 0.41}] $top
        stack 2 5 $column $top
    }

    # vcm line and the bias cap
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

    # feed resistor up to the vdd rail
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

    # M7's source tie and the en pin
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
    global tail_y
    load vco_buffer
    set degeneration_y [expr {$tail_y + $::tail_finger_w / 2.0 + 3.5}]
    set pair_y [expr {$degeneration_y + $::pair_finger_w / 2.0 + 3.3}]
    dict set ::floor gate_x 14.5
    dict set ::floor res_x 34.0
    dict set ::floor strap_x [expr {$::degeneration_l / 2.0 + 0.2}]
    dict set ::floor load_inner_x [expr {$::load_l / 2.0 + 0.2}]
    dict set ::floor load_outer_x [expr {$::load_l / 2.0 + 1.6}]
    dict set ::floor ring_link_x -29.0
    dict set ::floor gate_y_gp [expr {$pair_y - $::pair_finger_w / 2.0 - 0.22}]
    dict set ::floor gate_y_gn [expr {$pair_y + $::pair_finger_w / 2.0 + 0.22}]
    draw_tails $tail_y
    draw_pair $pair_y
    draw_degeneration $degeneration_y
    draw_loads [expr {$pair_y + $::pair_finger_w / 2.0 + 5.3}]
    draw_caps

    # ring link and vdd pin
    set x [dict get $::floor ring_link_x]
    rect m1 [expr {$x - 0.3}] [dict get $::floor tail_tie] [expr {$x + 0.3}] [dict get $::floor ring_link_y]
    set rail [dict get $::floor vdd_rail]
    set end [expr {-[dict get $::floor load_outer_x] - 0.41}]
    label_pin vdd m5 $end [expr {$rail - 0.4}] [expr {$end + 1}] [expr {$rail + 0.4}]
}

draw_buffer
save vco_buffer
writeall force
gds write vco_buffer_magic.gds
quit -noprompt
