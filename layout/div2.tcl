# div2: static CML divide-by-two, master and slave latches mirrored about the clock pins, a buffer outside each

# latch pairs: two cells of nf fingers a side, dummy A B B A dummy
set clock_finger_w 2
set clock_l 0.13
set clock_nf 2
set track_finger_w 2
set track_l 0.13
set track_nf 2
set hold_finger_w 2
set hold_l 0.13
set hold_nf 2
set dummy_nf 1

# latch tail: two cells of tail_nf fingers
set tail_finger_w 4
set tail_l 0.5
set tail_nf 2

# latch loads: each as two parallel strips of half the width
set load_w 1
set load_l 40

# buffers: pair as the latch's, tail and loads likewise
set buffer_finger_w 2
set buffer_l 0.13
set buffer_nf 2
set buffer_tail_finger_w 4
set buffer_tail_l 0.5
set buffer_tail_nf 2
set buffer_load_w 1
set buffer_load_l 30

# bias: enable inverter, switch from iref_div, diode, pull-down
set inverter_p_w 1
set inverter_n_w 0.5
set inverter_l 0.13
set switch_w 2
set switch_l 0.13
set diode_w 4
set diode_l 0.5
set pulldown_w 1
set pulldown_l 0.13
set bias_devices [list \
    inverter_n sg13_lv_nmos $inverter_n_w $inverter_l enb vss en_div \
    pulldown sg13_lv_nmos $pulldown_w $pulldown_l nbias vss enb \
    diode sg13_lv_nmos $diode_w $diode_l nbias vss nbias \
    switch sg13_lv_nmos $switch_w $switch_l iref_div nbias en_div \
    inverter_p sg13_lv_pmos $inverter_p_w $inverter_l enb vdd en_div]
set bias_tracks {enb en_div nbias iref_div vss vdd}

# floorplan: channel between the latches, gap between a latch and its buffer
set channel_half 3.0
set gap 3.0

source [file join [file dirname [info script]] paint.tcl]

# Every cell is drawn about its own centre with x growing outwards, away from the clock pins; the left
# half is placed mirrored.

# gate bar and band offsets of a row of finger width w
proc bars {w} {
    return [list [expr {$w / 2.0 + 0.115}] [expr {$w / 2.0 + 0.325}]]
}

proc gate_line_y {y w below} {
    lassign [bars $w] lo hi
    return [expr {$below ? $y - ($lo + $hi) / 2 : $y + ($lo + $hi) / 2}]
}

# one row dummy A B B A dummy centred on y: A cells take their gate bar below and B cells above (the other
# way round with flip); strips of odd index are drains. Draws the devices, their bands, the gate lines
# across the row and the dummies' sheets out to ring_out. risers: strip indices k whose gap to strip k+1
# carries a metal3 riser. drain_a, drain_b and source: a metal4 bus's bottom and top; source may also be
# a metal3 band, as bottom, top and m3.
proc draw_row {name y w l nf risers drain_a drain_b source ring_out {flip 0}} {
    global dummy_nf
    lassign [pair_row $l $nf $dummy_nf] pitch cell_w b_x a_x dummy_x row_half
    lassign [bars $w] bar_lo bar_hi
    set strip_h [expr {$w / 2.0 - 0.07}]
    set drain_band [list [expr {$y + 0.12}] [expr {$y + $strip_h - 0.1}]]
    set source_band [list [expr {$y - $strip_h + 0.1}] [expr {$y - 0.12}]]
    set common [list w $w l $l nf $nf conn_gates 1 viasrc 0 viadrn 0]
    foreach {cell x half} [list a_left [expr {-$a_x}] a b_left [expr {-$b_x}] b b_right $b_x b a_right $a_x a] {
        set below [expr {($half eq "a") != $flip}]
        if {$below} {
            device ${name}_$cell sg13_lv_nmos $x [expr {$y - 0.095}] [concat $common topc 0 botc 1]
        } else {
            device ${name}_$cell sg13_lv_nmos $x [expr {$y + 0.095}] [concat $common topc 1 botc 0]
        }
        set x1 [expr {[strip_x $x $nf $pitch 0] - 0.13}]
        set x2 [expr {[strip_x $x $nf $pitch $nf] + 0.13}]
        foreach band [list $drain_band $source_band] {
            rect m2 $x1 [lindex $band 0] $x2 [lindex $band 1]
        }
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [strip_x $x $nf $pitch $k]
            lassign [expr {$k % 2 ? $drain_band : $source_band}] y1 y2
            rect via1 [expr {$sx - 0.1}] [expr {$y1 + 0.1}] [expr {$sx + 0.1}] [expr {$y2 - 0.1}]
        }

        set drain [expr {$half eq "a" ? $drain_a : $drain_b}]
        foreach k $risers {
            set rx [expr {[strip_x $x $nf $pitch $k] + $pitch / 2}]
            lassign $drain b1 b2
            lassign $drain_band y1 y2
            rect m3 [expr {$rx - 0.15}] $y1 [expr {$rx + 0.15}] $b2
            rect via2 [expr {$rx - 0.1}] [expr {$y1 + 0.1}] [expr {$rx + 0.1}] [expr {$y2 - 0.1}]
            rect via3 [expr {$rx - 0.1}] [expr {$b1 + 0.1}] [expr {$rx + 0.1}] [expr {$b2 - 0.1}]
            lassign $source b1 b2
            lassign $source_band y1 y2
            rect m3 [expr {$rx - 0.15}] $b1 [expr {$rx + 0.15}] $y2
            rect via2 [expr {$rx - 0.1}] [expr {$y1 + 0.1}] [expr {$rx + 0.1}] [expr {$y2 - 0.1}]
            if {[llength $source] == 2} {
                rect via3 [expr {$rx - 0.1}] [expr {$b1 + 0.1}] [expr {$rx + 0.1}] [expr {$b2 - 0.1}]
            }
        }
    }

    rect m2 -$ring_out [expr {$y - $bar_hi}] $ring_out [expr {$y - $bar_lo}]
    rect m2 -$ring_out [expr {$y + $bar_lo}] $ring_out [expr {$y + $bar_hi}]

    set dummy_w [expr {$dummy_nf * $pitch + 0.3}]
    foreach side {-1 1} cell {dummy_left dummy_right} {
        set x [expr {$side * $dummy_x}]
        device ${name}_$cell sg13_lv_nmos $x [expr {$y + 0.095}] [list w $w l $l nf $dummy_nf conn_gates 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
        set inner [expr {$x - $side * ($dummy_w / 2 - 0.02)}]
        rect m1 [expr {min($inner, $side * $ring_out)}] [expr {$y - $strip_h}] [expr {max($inner, $side * $ring_out)}] [expr {$y + $strip_h}]
        rect m1 [expr {$x - $dummy_w / 2 + 0.02}] $y [expr {$x + $dummy_w / 2 - 0.02}] [expr {$y + $w / 2.0 + 0.325}]
    }
    return $row_half
}

# tail: two cells about the middle, gates on a metal1 bar that runs to the cell's edges as nbias, drains up
# in metal2 to a metal3 band band_half either side, sources down to the tie rail that runs to the edges as
# vss; gives the band
proc draw_tail {w l nf edge band_half} {
    set pitch [expr {$l + 0.38}]
    set gap 0.5
    set cell_w [expr {$nf * $pitch + 0.3}]
    set strip_h [expr {$w / 2.0 - 0.07}]
    set bar_lo [expr {$w / 2.0 + 0.14}]
    set bar_hi [expr {$bar_lo + 0.16}]
    set tie_top [expr {-$w / 2.0 - 0.5}]
    set tie_bottom [expr {$tie_top - 0.3}]
    set band [list [expr {$bar_hi + 1.1}] [expr {$bar_hi + 1.6}] m3]
    lassign $band y1 y2
    foreach cell {tail_left tail_right} side {-1 1} {
        set x [expr {$side * ($gap / 2 + $cell_w / 2)}]
        device $cell sg13_lv_nmos $x 0.095 [list w $w l $l nf $nf conn_gates 1 viagate 0 topc 1 botc 0 viasrc 0 viadrn 0]
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [strip_x $x $nf $pitch $k]
            if {($k % 2) == ($side < 0)} {
                rect m2 [expr {$sx - 0.15}] [expr {-$strip_h + 0.1}] [expr {$sx + 0.15}] $y2
                rect via1 [expr {$sx - 0.1}] [expr {-$strip_h + 0.2}] [expr {$sx + 0.1}] [expr {$strip_h - 0.2}]
                rect via2 [expr {$sx - 0.1}] [expr {$y1 + 0.1}] [expr {$sx + 0.1}] [expr {$y2 - 0.1}]
            } else {
                rect m1 [expr {$sx - 0.13}] $tie_bottom [expr {$sx + 0.13}] [expr {-$strip_h + 0.1}]
            }
        }
    }
    rect m3 -$band_half $y1 $band_half $y2
    rect m1 -$edge $bar_lo $edge $bar_hi
    tie -$edge $tie_bottom $edge $tie_top
    return [list $band [list $bar_lo $bar_hi] [list $tie_bottom $tie_top]]
}

# loads: four strips on their sides from y up, R_a in the outer two and R_b in the inner two. R_a takes its
# output at the outer ends (+x) and vdd at the inner ones, R_b the mirror. Each output drops in metal3 or
# metal2 onto its bus; vdd rises to a metal5 rail across the cell at rail.
proc draw_loads {y w l bus_a bus_b edge rail} {
    set strip_w [expr {$w / 2.0}]
    set reach [expr {$l / 2.0 + 0.2}]
    set pitch [expr {$strip_w + 0.6}]
    set outer_x [expr {$reach + 1.4}]
    set top [expr {$y + 3 * $pitch}]
    set params [list w $strip_w l $l bar 0 vias 0 guard 0]
    foreach index {0 1 2 3} {
        set ry [expr {$y + $index * $pitch}]
        device load_$index rsil 0 $ry $params 90
        foreach side {-1 1} {
            set hx [expr {$side * $reach}]
            rect m1 [expr {$hx - 0.2}] [expr {$ry - $strip_w / 2 + 0.05}] [expr {$hx + 0.2}] [expr {$ry + $strip_w / 2 - 0.05}]
            if {$index == 0 || $index == 3} {
                set ox [expr {$side * $outer_x}]
                rect m1 [expr {min($hx, $ox)}] [expr {$ry - 0.2}] [expr {max($hx, $ox)}] [expr {$ry + 0.2}]
                rect m1 [expr {$ox - 0.2}] [expr {$ry - 0.3}] [expr {$ox + 0.2}] [expr {$ry + 0.3}]
                via 1 [expr {$ox - 0.1}] [expr {$ry - 0.1}] [expr {$ox + 0.1}] [expr {$ry + 0.1}]
            } else {
                via 1 [expr {$hx - 0.1}] [expr {$ry - 0.1}] [expr {$hx + 0.1}] [expr {$ry + 0.1}]
            }
        }
    }

    set middle [expr {$y + 1.5 * $pitch}]
    foreach side {-1 1} inner {out vdd} outer {vdd out} {
        set hx [expr {$side * $reach}]
        set ox [expr {$side * $outer_x}]
        rect m2 [expr {$hx - 0.2}] [expr {$y + $pitch - 0.3}] [expr {$hx + 0.2}] [expr {$y + 2 * $pitch + 0.3}]
        via 2 [expr {$hx - 0.1}] [expr {$middle - 0.1}] [expr {$hx + 0.1}] [expr {$middle + 0.1}]
        if {$inner eq "out"} {
            lassign $bus_b y1 y2
            rect m3 [expr {$hx - 0.2}] $y1 [expr {$hx + 0.2}] [expr {$middle + 0.16}]
            via 3 [expr {$hx - 0.1}] [expr {$y1 + 0.15}] [expr {$hx + 0.1}] [expr {$y2 - 0.15}]
        } else {
            rect m3 [expr {$hx - 0.2}] [expr {$middle - 0.16}] [expr {$hx + 0.2}] $rail
            stack 3 5 $hx $rail
        }
        if {$outer eq "out"} {
            lassign $bus_a y1 y2
            set band_y [expr {($y1 + $y2) / 2}]
            rect m2 [expr {$ox - 0.2}] [expr {$band_y - 0.2}] [expr {$ox + 0.2}] [expr {$top + 0.3}]
            stack 2 4 $ox $band_y
        } else {
            rect m2 [expr {$ox - 0.2}] [expr {$y - 0.3}] [expr {$ox + 0.2}] $rail
            stack 2 5 $ox $rail
        }
    }
    rect m5 -$edge [expr {$rail - 0.41}] $edge [expr {$rail + 0.41}]
}

# tie strip across a ring, y1 to y2
proc ring_tie {x y1 y2} {
    tie -$x $y1 $x $y2
}

proc bus {x1 x2 band} {
    lassign $band y1 y2
    rect m4 [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
}

proc mid {band} {
    return [expr {([lindex $band 0] + [lindex $band 1]) / 2}]
}

# row heights and bus bands of a latch, shared with the buffer and the top cell
proc latch_plan {} {
    global clock_finger_w track_finger_w hold_finger_w tail_finger_w
    set tail_band_top [expr {$tail_finger_w / 2.0 + 0.3 + 1.6}]
    set y_clock [expr {$tail_band_top + $clock_finger_w / 2.0 + 0.9}]
    set clock_top [expr {$y_clock + $clock_finger_w / 2.0}]
    set y_track [expr {$clock_top + $track_finger_w / 2.0 + 2.5}]
    set track_top [expr {$y_track + $track_finger_w / 2.0}]
    set y_hold [expr {$track_top + $hold_finger_w / 2.0 + 4.5}]
    set hold_top [expr {$y_hold + $hold_finger_w / 2.0}]
    dict set plan y_clock $y_clock
    dict set plan y_track $y_track
    dict set plan y_hold $y_hold
    dict set plan st [list [expr {$clock_top + 1.0}] [expr {$clock_top + 1.5}]]
    dict set plan sh_low [list [expr {$clock_top + 2.0}] [expr {$clock_top + 2.5}]]
    dict set plan track_qn [list [expr {$track_top + 1.0}] [expr {$track_top + 1.5}]]
    dict set plan track_qp [list [expr {$track_top + 2.0}] [expr {$track_top + 2.5}]]
    dict set plan sh_high [list [expr {$track_top + 3.0}] [expr {$track_top + 3.5}]]
    dict set plan qn [list [expr {$hold_top + 1.0}] [expr {$hold_top + 1.5}]]
    dict set plan qp [list [expr {$hold_top + 2.0}] [expr {$hold_top + 2.5}]]
    dict set plan clock_below [gate_line_y $y_clock $clock_finger_w 1]
    dict set plan clock_above [gate_line_y $y_clock $clock_finger_w 0]
    dict set plan track_below [gate_line_y $y_track $track_finger_w 1]
    dict set plan track_above [gate_line_y $y_track $track_finger_w 0]
    dict set plan loads_y [expr {$hold_top + 4.0}]
    return $plan
}

proc latch_ring_in {} {
    global clock_l clock_nf track_l track_nf hold_l hold_nf dummy_nf
    set half 0
    foreach {l nf} [list $clock_l $clock_nf $track_l $track_nf $hold_l $hold_nf] {
        set half [expr {max($half, [lindex [pair_row $l $nf $dummy_nf] end])}]
    }
    return [expr {$half + 0.5}]
}

proc latch_edge {} {
    return [expr {$::load_l / 2.0 + 2.4}]
}

proc buffer_edge {} {
    return [expr {$::buffer_load_l / 2.0 + 2.4}]
}

# latch: tail, clock row (A track, B hold), track row (A gate dp drain qn, B gate dn drain qp), hold row
# (A gate qp drain qn, B gate qn drain qp), loads. One tie ring holds the three rows. Straps in metal5
# beside the rows: qp inward, qn and the hold sources outward. The slave's clock row has its bars the
# other way up, so that clkp runs below both clock rows and clkn above them.
proc draw_latch {cell flip} {
    global clock_finger_w clock_l clock_nf track_finger_w track_l track_nf hold_finger_w hold_l hold_nf
    global tail_finger_w tail_l tail_nf load_w load_l dummy_nf
    load $cell
    set plan [latch_plan]
    set edge [latch_edge]
    set ring_in [latch_ring_in]
    set ring_out [expr {$ring_in + 0.3}]
    set strap [expr {$ring_out + 1.0}]
    set sh_strap [expr {$strap + 1.2}]

    lassign [draw_tail $tail_finger_w $tail_l $tail_nf $edge $ring_out] t_band bar tie_rail
    set y_clock [dict get $plan y_clock]
    set y_track [dict get $plan y_track]
    set y_hold [dict get $plan y_hold]
    draw_row clock $y_clock $clock_finger_w $clock_l $clock_nf {1} \
        [dict get $plan st] [dict get $plan sh_low] $t_band $ring_out $flip
    draw_row track $y_track $track_finger_w $track_l $track_nf {0} \
        [dict get $plan track_qn] [dict get $plan track_qp] [dict get $plan st] $ring_out
    draw_row hold $y_hold $hold_finger_w $hold_l $hold_nf {0} \
        [dict get $plan qn] [dict get $plan qp] [dict get $plan sh_high] $ring_out

    # tie ring: strips below, between and above the rows, and the sides
    set bottom [expr {$y_clock - $clock_finger_w / 2.0 - 1.215}]
    set top [expr {$y_hold + $hold_finger_w / 2.0 + 1.215}]
    ring_tie $ring_out $bottom [expr {$bottom + 0.3}]
    set y [expr {$y_clock + $clock_finger_w / 2.0 + 1.1}]
    ring_tie $ring_out $y [expr {$y + 0.3}]
    set y [expr {$y_track + $track_finger_w / 2.0 + 2.6}]
    ring_tie $ring_out $y [expr {$y + 0.3}]
    ring_tie $ring_out [expr {$top - 0.3}] $top
    tie -$ring_out $bottom -$ring_in $top
    tie $ring_in $bottom $ring_out $top

    # ring down to the tie rail in metal2, across the nbias bar
    foreach side {-1 1} {
        set x [expr {$side * ($ring_in + 0.15)}]
        set y1 [mid $tie_rail]
        set y2 [expr {$bottom + 0.15}]
        rect m2 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
        rect m1 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [lindex $tie_rail 1]
        foreach vy [list $y1 $y2] {
            rect via1 [expr {$x - 0.1}] [expr {$vy - 0.1}] [expr {$x + 0.1}] [expr {$vy + 0.1}]
        }
    }

    # buses: tracking sources, hold sources, outputs; outputs run to both edges
    set reach [expr {$ring_out}]
    bus -$reach $reach [dict get $plan st]
    bus -$reach $sh_strap [dict get $plan sh_low]
    bus -$reach $sh_strap [dict get $plan sh_high]
    bus -$edge $strap [dict get $plan track_qn]
    bus -$edge $reach [dict get $plan track_qp]
    bus -$edge $edge [dict get $plan qn]
    bus -$edge $edge [dict get $plan qp]
    set strap_top [expr {[lindex [dict get $plan qp] 1]}]
    foreach net {sh_low sh_high} {
        set y [mid [dict get $plan $net]]
        via 4 [expr {$sh_strap - 0.35}] [expr {$y - 0.15}] [expr {$sh_strap + 0.35}] [expr {$y + 0.15}]
    }
    rect m5 [expr {$sh_strap - 0.41}] [lindex [dict get $plan sh_low] 0] [expr {$sh_strap + 0.41}] [lindex [dict get $plan sh_high] 1]
    foreach net {track_qn qn} {
        set y [mid [dict get $plan $net]]
        via 4 [expr {$strap - 0.35}] [expr {$y - 0.15}] [expr {$strap + 0.35}] [expr {$y + 0.15}]
    }
    rect m5 [expr {$strap - 0.41}] [lindex [dict get $plan track_qn] 0] [expr {$strap + 0.41}] [lindex [dict get $plan qn] 1]
    foreach net {track_qp qp} {
        set y [mid [dict get $plan $net]]
        via 4 [expr {-$strap - 0.35}] [expr {$y - 0.15}] [expr {-$strap + 0.35}] [expr {$y + 0.15}]
    }
    rect m5 [expr {-$strap - 0.41}] [lindex [dict get $plan track_qp] 0] [expr {-$strap + 0.41}] [lindex [dict get $plan qp] 1]

    # hold gates: qp below the row to the inner strap, qn above it to the outer one
    set below [gate_line_y $y_hold $hold_finger_w 1]
    set above [gate_line_y $y_hold $hold_finger_w 0]
    lassign [bars $hold_finger_w] lo hi
    rect m2 [expr {-$strap - 0.41}] [expr {$y_hold - $hi}] -$reach [expr {$y_hold - $lo}]
    stack 2 5 -$strap $below
    rect m2 $reach [expr {$y_hold + $lo}] [expr {$strap + 0.41}] [expr {$y_hold + $hi}]
    stack 2 5 $strap $above
    rect m5 [expr {-$strap - 0.41}] [expr {$below - 0.41}] [expr {-$strap + 0.41}] [lindex [dict get $plan track_qp] 1]

    # clock and track gate lines out to the inner edge
    foreach {y_row w} [list $y_clock $clock_finger_w $y_track $track_finger_w] {
        lassign [bars $w] lo hi
        rect m2 -$edge [expr {$y_row - $hi}] -$reach [expr {$y_row - $lo}]
        rect m2 -$edge [expr {$y_row + $lo}] -$reach [expr {$y_row + $hi}]
    }

    draw_loads [dict get $plan loads_y] $load_w $load_l [dict get $plan qn] [dict get $plan qp] $edge [rail_y]
}

# buffer: tail, pair at the hold row's height (A gate inp drain outn, B gate inn drain outp) in its own
# tie ring, loads. The sources drop in metal3 straight onto the tail's band; the gate lines run to the
# inner edge, the output buses to both edges.
proc draw_buffer {cell} {
    global buffer_finger_w buffer_l buffer_nf buffer_tail_finger_w buffer_tail_l buffer_tail_nf
    global buffer_load_w buffer_load_l dummy_nf
    load $cell
    set plan [latch_plan]
    set edge [buffer_edge]
    set y [dict get $plan y_hold]
    set w $buffer_finger_w
    lassign [pair_row $buffer_l $buffer_nf $dummy_nf] pitch cell_w b_x a_x dummy_x row_half
    set ring_out [expr {$row_half + 0.8}]
    lassign [draw_tail $buffer_tail_finger_w $buffer_tail_l $buffer_tail_nf $edge $ring_out] t_band bar tie_rail
    set outn [dict get $plan qn]
    set outp [dict get $plan qp]
    draw_row pair $y $w $buffer_l $buffer_nf {0 1} $outn $outp $t_band $ring_out
    lassign [dummies_and_ring_ties $y $w $row_half] ring_in bottom
    bus -$edge $edge $outn
    bus -$edge $edge $outp

    foreach side {-1 1} {
        set x [expr {$side * ($ring_in + 0.15)}]
        set y1 [mid $tie_rail]
        set y2 [expr {$bottom + 0.15}]
        rect m2 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
        rect m1 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [lindex $tie_rail 1]
        foreach vy [list $y1 $y2] {
            rect via1 [expr {$x - 0.1}] [expr {$vy - 0.1}] [expr {$x + 0.1}] [expr {$vy + 0.1}]
        }
    }

    lassign [bars $w] lo hi
    rect m2 -$edge [expr {$y - $hi}] -$ring_out [expr {$y - $lo}]
    rect m2 -$edge [expr {$y + $lo}] -$ring_out [expr {$y + $hi}]

    draw_loads [dict get $plan loads_y] $buffer_load_w $buffer_load_l $outn $outp $edge [rail_y]
}

# tie ring of one row; gives the ring's inner offset and its bottom
proc dummies_and_ring_ties {y w row_half} {
    set tie_in [expr {$w / 2.0 + 0.915}]
    set tie_out [expr {$tie_in + 0.3}]
    set ring_in [expr {$row_half + 0.5}]
    set ring_out [expr {$ring_in + 0.3}]
    tie -$ring_out [expr {$y + $tie_in}] $ring_out [expr {$y + $tie_out}]
    tie -$ring_out [expr {$y - $tie_out}] $ring_out [expr {$y - $tie_in}]
    tie -$ring_out [expr {$y - $tie_out}] -$ring_in [expr {$y + $tie_out}]
    tie $ring_in [expr {$y - $tie_out}] $ring_out [expr {$y + $tie_out}]
    return [list $ring_in [expr {$y - $tie_out}]]
}

# bias: one row of single-finger devices under the tie rail, strip 0 of each its drain, gate bars on top.
# Every net has a metal2 track under the row; strips drop onto theirs in metal1 and gates in metal3 from
# their bars. The PMOS sits in its own well at the right end beside its tap. Gives the tracks' centres.
proc draw_bias {x0 y devices tracks} {
    set track_y [dict create]
    set w_max 0
    foreach {name generator w l drain source gate} $devices {
        set w_max [expr {max($w_max, $w)}]
    }
    set first [expr {$y - $w_max / 2.0 - 0.9}]
    set index 0
    foreach net $tracks {
        dict set track_y $net [expr {$first - $index * 0.7}]
        incr index
    }
    set low [expr {[dict get $track_y [lindex $tracks end]] - 0.3}]
    set x $x0
    foreach {name generator w l drain source gate} $devices {
        set pitch [expr {$l + 0.38}]
        if {$generator eq "sg13_lv_pmos"} {
            set x [expr {$x + 1.6}]
        }
        device $name $generator $x [expr {$y + 0.095}] [list w $w l $l nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
        foreach net [list $drain $source] sx [list [expr {$x - $pitch / 2}] [expr {$x + $pitch / 2}]] {
            set ty [dict get $track_y $net]
            rect m1 [expr {$sx - 0.13}] [expr {$ty - 0.2}] [expr {$sx + 0.13}] [expr {$y - $w / 2.0 + 0.1}]
            via 1 [expr {$sx - 0.1}] [expr {$ty - 0.1}] [expr {$sx + 0.1}] [expr {$ty + 0.1}]
        }
        set bar_lo [expr {$y + $w / 2.0 + 0.14}]
        set gate_half [expr {$l / 2 + 0.1}]
        rect m1 [expr {$x - $gate_half}] $bar_lo [expr {$x + $gate_half}] [expr {$bar_lo + 0.45}]
        set gy [expr {$bar_lo + 0.25}]
        rect m2 [expr {$x - 0.2}] [expr {$gy - 0.2}] [expr {$x + 0.2}] [expr {$gy + 0.2}]
        via 1 [expr {$x - 0.1}] [expr {$gy - 0.1}] [expr {$x + 0.1}] [expr {$gy + 0.1}]
        via 2 [expr {$x - 0.1}] [expr {$gy - 0.1}] [expr {$x + 0.1}] [expr {$gy + 0.1}]
        set ty [dict get $track_y $gate]
        rect m3 [expr {$x - 0.16}] $ty [expr {$x + 0.16}] $gy
        via 2 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
        if {$generator eq "sg13_lv_pmos"} {
            set tap_x [expr {$x + $pitch / 2 + 1.0}]
            ntap [expr {$tap_x - 0.15}] [expr {$y - $w / 2.0}] [expr {$tap_x + 0.15}] [expr {$y + $w / 2.0}]
            set ty [dict get $track_y $source]
            rect m1 [expr {$tap_x - 0.15}] [expr {$ty - 0.2}] [expr {$tap_x + 0.15}] [expr {$y - $w / 2.0}]
            via 1 [expr {$tap_x - 0.1}] [expr {$ty - 0.1}] [expr {$tap_x + 0.1}] [expr {$ty + 0.1}]
            rect nwell [expr {$x - $pitch / 2 - 0.6}] [expr {$y - $w / 2.0 - 0.4}] [expr {$tap_x + 0.6}] [expr {$bar_lo + 0.6}]
            set x $tap_x
        }
        set x [expr {$x + $pitch + 1.4}]
    }
    foreach net $tracks {
        set ty [dict get $track_y $net]
        rect m2 [expr {$x0 - 1.0}] [expr {$ty - 0.2}] $x [expr {$ty + 0.2}]
    }
    dict set track_y right $x
    return $track_y
}

proc place {cell x mirrored} {
    box values $x 0 $x 0
    if {$mirrored} {
        getcell $cell h child 0 0 parent $x 0
    } else {
        getcell $cell child 0 0 parent $x 0
    }
    identify ${cell}_[expr {$mirrored ? "left" : "right"}]
}

proc draw_div2 {} {
    global channel_half gap
    draw_latch div2_master 0
    draw_latch div2_slave 1
    draw_buffer div2_buffer
    load div2
    set plan [latch_plan]
    set latch_edge [latch_edge]
    set buffer_edge [buffer_edge]
    set latch_x [expr {$channel_half + $latch_edge}]
    set buffer_x [expr {$latch_x + $latch_edge + $gap + $buffer_edge}]
    set edge [expr {$buffer_x + $buffer_edge}]
    box values -$latch_x 0 -$latch_x 0
    getcell div2_master h child 0 0 parent -$latch_x 0
    identify master
    box values $latch_x 0 $latch_x 0
    getcell div2_slave child 0 0 parent $latch_x 0
    identify slave
    box values -$buffer_x 0 -$buffer_x 0
    getcell div2_buffer h child 0 0 parent -$buffer_x 0
    identify buffer_i
    box values $buffer_x 0 $buffer_x 0
    getcell div2_buffer child 0 0 parent $buffer_x 0
    identify buffer_q

    # nbias bar, tie rail and vdd rail across the gaps
    lassign [tail_rails $::tail_finger_w] bar tie_rail
    rect m1 -$edge [lindex $bar 0] $edge [lindex $bar 1]
    rect m1 -$edge [lindex $tie_rail 0] $edge [lindex $tie_rail 1]
    set rail [rail_y]
    rect m5 -$edge [expr {$rail - 0.41}] $edge [expr {$rail + 0.41}]

    # clock lines straight across both clock rows, clkp below and clkn above; their pins below the
    # middle, clkp in metal3 and clkn in metal5
    set bottom [expr {[lindex $tie_rail 0] - 10.0}]
    set y_clock [dict get $plan y_clock]
    lassign [bars $::clock_finger_w] lo hi
    rect m2 -$channel_half [expr {$y_clock - $hi}] $channel_half [expr {$y_clock - $lo}]
    rect m2 -$channel_half [expr {$y_clock + $lo}] $channel_half [expr {$y_clock + $hi}]
    set below [dict get $plan clock_below]
    set above [dict get $plan clock_above]
    rect m3 -0.2 $bottom 0.2 [expr {$below + 0.16}]
    via 2 -0.1 [expr {$below - 0.1}] 0.1 [expr {$below + 0.1}]
    rect m5 -0.41 $bottom 0.41 $above
    stack 2 5 0 $above
    label_pin clkp m3 -0.2 $bottom 0.2 [expr {$bottom + 0.6}]
    label_pin clkn m5 -0.41 [expr {$bottom + 0.8}] 0.41 [expr {$bottom + 1.6}]

    # Cross-coupling in the channel: each latch's outputs reach the other's tracking gates on metal5
    # straps beside the receiving latch. Track level: master qn and slave qp; hold level: master qp and
    # slave qn.
    set track_below [dict get $plan track_below]
    set track_above [dict get $plan track_above]
    set y_track [dict get $plan y_track]
    lassign [bars $::track_finger_w] lo hi
    foreach side {1 -1} bus {track_qn track_qp} x {0.9 0.9} gate_y [list $track_above $track_above] {
        cross $side $bus $x $gate_y $y_track $lo $hi 0
    }
    foreach side {1 -1} bus {qp qn} x {2.0 2.0} gate_y [list $track_below $track_below] {
        cross $side $bus $x $gate_y $y_track $lo $hi 1
    }

    # Each latch's outputs to its buffer's gates in the gap: qn onto the upper gate line, qp onto the
    # lower one, in metal3
    set y_hold [dict get $plan y_hold]
    lassign [bars $::buffer_finger_w] lo hi
    set inner [expr {$latch_x + $latch_edge}]
    foreach side {-1 1} {
        foreach net {qn qp} dx {1.0 2.0} {
            set band [dict get $plan $net]
            set x [expr {$side * ($inner + $dx)}]
            set gate_y [gate_line_y $y_hold $::buffer_finger_w [expr {$net eq "qp"}]]
            set far [expr {$side * ($inner + $gap)}]
            rect m4 [expr {min($side * $inner, $x + 0.2 * $side)}] [lindex $band 0] [expr {max($side * $inner, $x + 0.2 * $side)}] [lindex $band 1]
            via 3 [expr {$x - 0.1}] [expr {[mid $band] - 0.1}] [expr {$x + 0.1}] [expr {[mid $band] + 0.1}]
            rect m3 [expr {$x - 0.2}] [expr {$gate_y - 0.2}] [expr {$x + 0.2}] [expr {[mid $band] + 0.2}]
            via 2 [expr {$x - 0.1}] [expr {$gate_y - 0.1}] [expr {$x + 0.1}] [expr {$gate_y + 0.1}]
            if {$net eq "qp"} {
                set y1 [expr {$y_hold - $hi}]
                set y2 [expr {$y_hold - $lo}]
            } else {
                set y1 [expr {$y_hold + $lo}]
                set y2 [expr {$y_hold + $hi}]
            }
            rect m2 [expr {min($x - 0.2 * $side, $far)}] $y1 [expr {max($x - 0.2 * $side, $far)}] $y2
        }
    }

    # bias under the slave's outer half, vdd down to it in the gap beside the buffer
    set x0 [expr {$latch_x - [latch_ring_in] + 1.9}]
    set bias [draw_bias $x0 [expr {[lindex $tie_rail 0] - 3.0}] $::bias_devices $::bias_tracks]
    set right [dict get $bias right]
    set y [dict get $bias nbias]
    set x 1.5
    rect m2 $x [expr {$y - 0.2}] $x0 [expr {$y + 0.2}]
    via 2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    set bar_y [mid $bar]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] $bar_y
    stack 1 3 $x $bar_y
    set y [dict get $bias vss]
    set x [expr {$x0 - 0.6}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [mid $tie_rail]
    via 2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    stack 1 3 $x [mid $tie_rail]
    set y [dict get $bias vdd]
    set x [expr {$inner + 2.8}]
    rect m2 $right [expr {$y - 0.2}] $x [expr {$y + 0.2}]
    stack 2 5 $x $y
    rect m5 [expr {$x - 0.41}] $y [expr {$x + 0.41}] $rail
    foreach net {en_div iref_div} {
        set y [dict get $bias $net]
        label_pin $net m2 [expr {$right - 1}] [expr {$y - 0.2}] $right [expr {$y + 0.2}]
    }

    # pins
    foreach side {-1 1} names {{in ip} {qn qp}} {
        foreach net {qn qp} name $names {
            lassign [dict get $plan $net] y1 y2
            set x [expr {$side * $edge}]
            label_pin $name m4 [expr {min($x, $x - $side)}] $y1 [expr {max($x, $x - $side)}] $y2
        }
    }
    label_pin vdd m5 -$edge [expr {$rail - 0.41}] [expr {1 - $edge}] [expr {$rail + 0.41}]
    label_pin vss m1 -$edge [lindex $tie_rail 0] [expr {1 - $edge}] [lindex $tie_rail 1]
}

# one output from the latch on side -side into the tracking gate line of the latch on side: along its
# bus into the channel up to x from the middle, down a metal5 strap, and along the gate line
proc cross {side bus x gate_y y_row lo hi below} {
    set band [dict get [latch_plan] $bus]
    set sx [expr {$side * $x}]
    set from [expr {-$side * $::channel_half}]
    rect m4 [expr {min($from, $sx)}] [lindex $band 0] [expr {max($from, $sx)}] [lindex $band 1]
    via 4 [expr {$sx - 0.35}] [expr {[mid $band] - 0.15}] [expr {$sx + 0.35}] [expr {[mid $band] + 0.15}]
    rect m5 [expr {$sx - 0.41}] [expr {$gate_y - 0.41}] [expr {$sx + 0.41}] [expr {[mid $band] + 0.21}]
    stack 2 5 $sx $gate_y
    set to [expr {$side * $::channel_half}]
    if {$below} {
        set y1 [expr {$y_row - $hi}]
        set y2 [expr {$y_row - $lo}]
    } else {
        set y1 [expr {$y_row + $lo}]
        set y2 [expr {$y_row + $hi}]
    }
    rect m2 [expr {min($sx, $to)}] $y1 [expr {max($sx, $to)}] $y2
}

proc tail_rails {w} {
    set bar_lo [expr {$w / 2.0 + 0.14}]
    set tie_top [expr {-$w / 2.0 - 0.5}]
    return [list [list $bar_lo [expr {$bar_lo + 0.16}]] [list [expr {$tie_top - 0.3}] $tie_top]]
}

proc rail_y {} {
    set y [dict get [latch_plan] loads_y]
    return [expr {$y + 3 * (max($::load_w, $::buffer_load_w) / 2.0 + 0.6) + 1.6}]
}

draw_div2
save div2
writeall force
gds write div2_magic.gds
quit -noprompt
