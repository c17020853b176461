# div2: static CML divide-by-two, master and slave latches mirrored about the clock buffer between them

# latch pairs: two cells of nf fingers a side, dummy A B B A dummy
set clock_finger_w 2
set clock_l 0.13
set clock_nf 2
set track_finger_w 3
set track_l 0.13
set track_nf 2
set hold_finger_w 2
set hold_l 0.13
set hold_nf 2
set dummy_nf 1

# latch tail: two cells of tail_nf fingers
set tail_finger_w 5
set tail_l 0.13
set tail_nf 4

# latch loads, one strip each
set load_w 0.5
set load_l 50

# clock buffer: pair as the latch's, tail, loads one strip each
set buffer_finger_w 2
set buffer_l 0.13
set buffer_nf 2
set buffer_tail_finger_w 7
set buffer_tail_l 0.13
set buffer_tail_nf 2
set buffer_load_w 0.5
set buffer_load_l 43

# bias row: name, generator, w, l, drain, source, gate; PMOS last, in one well
set bias_devices {
    inverter_n sg13_lv_nmos 0.5 0.13 enb vss en
    pulldown sg13_lv_nmos 0.5 0.13 nbias vss enb
    diode sg13_lv_nmos 2 0.13 nbias vss nbias
    switch_n sg13_lv_nmos 2 0.13 iref nbias en
    switch_p_left sg13_lv_pmos 2 0.13 iref nbias enb
    switch_p_right sg13_lv_pmos 2 0.13 iref nbias enb
    inverter_p sg13_lv_pmos 1 0.13 enb vdd en
}
set bias_tracks {enb en nbias iref vss vdd}

# floorplan: gaps between the clock buffer and the latches, where the clock lines turn
set gap 3.0

source [file join [file dirname [info script]] paint.tcl]

# Every cell is drawn about its own centre with x growing outwards, away from the middle; the left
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
        strip_bands $x $nf $pitch $drain_band $source_band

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

# tail: two cells about the middle, gates on a metal1 bar that runs from left to right as nbias, drains up
# in metal2 from their strips' upper ends to a metal3 band band_half either side (metal2 down the whole
# strip had given the node 10 fF to vss), sources down to the tie rail that runs from left to right as vss;
# gives the band, the bar and the rail
proc draw_tail {w l nf left right band_half} {
    set pitch [expr {$l + 0.38}]
    set gap 0.5
    set cell_w [expr {$nf * $pitch + 0.3}]
    set strip_h [expr {$w / 2.0 - 0.07}]
    lassign [tail_rails] bar tie_rail band
    lassign $bar bar_lo bar_hi
    lassign $tie_rail tie_bottom tie_top
    lassign $band y1 y2
    set y [expr {$bar_lo - 0.14 - $w / 2.0}]
    foreach cell {tail_left tail_right} side {-1 1} {
        set x [expr {$side * ($gap / 2 + $cell_w / 2)}]
        device $cell sg13_lv_nmos $x [expr {$y + 0.095}] [list w $w l $l nf $nf conn_gates 1 viagate 0 topc 1 botc 0 viasrc 0 viadrn 0]
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [strip_x $x $nf $pitch $k]
            if {($k % 2) == ($side < 0)} {
                set low [expr {$y + max(-$strip_h + 0.1, $strip_h - 1.0)}]
                rect m2 [expr {$sx - 0.15}] $low [expr {$sx + 0.15}] $y2
                rect via1 [expr {$sx - 0.1}] [expr {$low + 0.1}] [expr {$sx + 0.1}] [expr {$y + $strip_h - 0.2}]
                rect via2 [expr {$sx - 0.1}] [expr {$y1 + 0.1}] [expr {$sx + 0.1}] [expr {$y2 - 0.1}]
            } else {
                rect m1 [expr {$sx - 0.13}] $tie_bottom [expr {$sx + 0.13}] [expr {$y - $strip_h + 0.1}]
            }
        }
    }
    rect m3 -$band_half $y1 $band_half $y2
    rect m1 $left $bar_lo $right $bar_hi
    tie $left $tie_bottom $right $tie_top
    return [list $band $bar $tie_rail]
}

# loads: two strips on their sides at their buses' heights, from x outwards: outputs at the inner ends,
# straight down onto the buses, vdd at the outer ends, joined and up to the rail
proc draw_loads {x w l bus_a bus_b rail} {
    set reach [expr {$l / 2.0 + 0.2}]
    set far [expr {$x + 2 * $reach}]
    set params [list w $w l $l bar 0 vias 0 guard 0]
    foreach name {load_a load_b} band [list $bus_a $bus_b] {
        set y [mid $band]
        device $name rsil [expr {$x + $reach}] $y $params 90
        foreach hx [list $x $far] {
            rect m1 [expr {$hx - 0.2}] [expr {$y - $w / 2.0 + 0.05}] [expr {$hx + 0.2}] [expr {$y + $w / 2.0 - 0.05}]
        }
        foreach level {1 2 3} {
            rect m[expr {$level + 1}] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            via $level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
    }
    set low [expr {[mid $bus_a] - 0.2}]
    rect m1 [expr {$far - 0.2}] $low [expr {$far + 0.2}] $rail
    stack 1 5 $far $rail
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

# row heights and bus bands of a latch, shared with the top cell
proc latch_plan {} {
    global clock_finger_w track_finger_w hold_finger_w
    set tail_band_top [lindex [tail_rails] 2 1]
    set y_clock [expr {$tail_band_top + $clock_finger_w / 2.0 + 0.9}]
    set clock_top [expr {$y_clock + $clock_finger_w / 2.0}]
    set y_track [expr {$clock_top + $track_finger_w / 2.0 + 2.5}]
    set track_top [expr {$y_track + $track_finger_w / 2.0}]
    set y_hold [expr {$track_top + $hold_finger_w / 2.0 + 5.0}]
    set hold_top [expr {$y_hold + $hold_finger_w / 2.0}]
    dict set plan y_clock $y_clock
    dict set plan y_track $y_track
    dict set plan y_hold $y_hold
    dict set plan st [list [expr {$clock_top + 1.0}] [expr {$clock_top + 1.5}]]
    dict set plan sh_low [list [expr {$clock_top + 2.0}] [expr {$clock_top + 2.5}]]
    dict set plan track_qn [list [expr {$track_top + 1.0}] [expr {$track_top + 1.5}]]
    dict set plan track_qp [list [expr {$track_top + 2.5}] [expr {$track_top + 3.0}]]
    dict set plan sh_high [list [expr {$track_top + 3.5}] [expr {$track_top + 4.0}]]
    dict set plan qn [list [expr {$hold_top + 1.0}] [expr {$hold_top + 1.5}]]
    dict set plan qp [list [expr {$hold_top + 2.5}] [expr {$hold_top + 3.0}]]
    dict set plan clock_below [gate_line_y $y_clock $clock_finger_w 1]
    dict set plan clock_above [gate_line_y $y_clock $clock_finger_w 0]
    dict set plan track_below [gate_line_y $y_track $track_finger_w 1]
    dict set plan track_above [gate_line_y $y_track $track_finger_w 0]
    dict set plan rail [expr {$hold_top + 4.5}]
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

# a latch's straps, the loads' inner ends and its edges, from its rows' middle
proc latch_x {} {
    set ring_out [expr {[latch_ring_in] + 0.3}]
    dict set x strap [expr {$ring_out + 1.0}]
    dict set x sh_strap [expr {$ring_out + 2.2}]
    dict set x loads [expr {$ring_out + 3.4}]
    dict set x inner [expr {$ring_out + 2.0}]
    dict set x outer [expr {$ring_out + 3.4 + $::load_l + 0.4 + 1.0}]
    return $x
}

proc rail_y {} {
    return [dict get [latch_plan] rail]
}

# latch: tail, clock row (A track, B hold), track row (A gate dp drain qn, B gate dn drain qp), hold row
# (A gate qp drain qn, B gate qn drain qp), loads. One tie ring holds the three rows. Straps in metal5
# beside the rows: qp inward, qn and the hold sources outward. The slave's clock row has its bars the
# other way up, so that ckp runs below both clock rows and ckn above them.
proc draw_latch {cell flip} {
    global clock_finger_w clock_l clock_nf track_finger_w track_l track_nf hold_finger_w hold_l hold_nf
    global tail_finger_w tail_l tail_nf load_w load_l
    load $cell
    set plan [latch_plan]
    set ring_in [latch_ring_in]
    set ring_out [expr {$ring_in + 0.3}]
    set xs [latch_x]
    set strap [dict get $xs strap]
    set sh_strap [dict get $xs sh_strap]
    set inner [dict get $xs inner]
    set outer [dict get $xs outer]
    set loads [dict get $xs loads]

    lassign [draw_tail $tail_finger_w $tail_l $tail_nf -$inner $outer $ring_out] t_band bar tie_rail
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
    set y [expr {$y_track + $track_finger_w / 2.0 + 3.1}]
    ring_tie $ring_out $y [expr {$y + 0.3}]
    ring_tie $ring_out [expr {$top - 0.3}] $top
    tie -$ring_out $bottom -$ring_in $top
    tie $ring_in $bottom $ring_out $top
    ring_links $ring_in $tie_rail $bottom

    # buses: tracking sources, hold sources, outputs out to the loads
    set inward [expr {$strap + 0.41}]
    bus -$ring_out $ring_out [dict get $plan st]
    bus -$ring_out [expr {$sh_strap + 0.41}] [dict get $plan sh_low]
    bus -$ring_out [expr {$sh_strap + 0.41}] [dict get $plan sh_high]
    bus -$ring_out $inward [dict get $plan track_qn]
    bus -$inward $ring_out [dict get $plan track_qp]
    bus -$ring_out [expr {$loads + 0.2}] [dict get $plan qn]
    bus -$inward [expr {$loads + 0.2}] [dict get $plan qp]
    strap $sh_strap [dict get $plan sh_low] [dict get $plan sh_high]
    strap $strap [dict get $plan track_qn] [dict get $plan qn]
    strap -$strap [dict get $plan track_qp] [dict get $plan qp]

    # hold gates: qp below the row to the inner strap, qn above it to the outer one
    set below [gate_line_y $y_hold $hold_finger_w 1]
    set above [gate_line_y $y_hold $hold_finger_w 0]
    lassign [bars $hold_finger_w] lo hi
    rect m2 [expr {-$strap - 0.41}] [expr {$y_hold - $hi}] -$ring_out [expr {$y_hold - $lo}]
    stack 2 5 -$strap $below
    rect m5 [expr {-$strap - 0.41}] [expr {$below - 0.41}] [expr {-$strap + 0.41}] [lindex [dict get $plan track_qp] 1]
    rect m2 $ring_out [expr {$y_hold + $lo}] [expr {$strap + 0.41}] [expr {$y_hold + $hi}]
    stack 2 5 $strap $above

    # clock and track gate lines out to the inner edge
    foreach {y_row w} [list $y_clock $clock_finger_w $y_track $track_finger_w] {
        lassign [bars $w] lo hi
        rect m2 -$inner [expr {$y_row - $hi}] -$ring_out [expr {$y_row - $lo}]
        rect m2 -$inner [expr {$y_row + $lo}] -$ring_out [expr {$y_row + $hi}]
    }

    draw_loads $loads $load_w $load_l [dict get $plan qn] [dict get $plan qp] [rail_y]
    set rail [rail_y]
    rect m5 -$inner [expr {$rail - 0.41}] $outer [expr {$rail + 0.41}]
}

# metal5 strap at x between two metal4 buses
proc strap {x from to} {
    foreach band [list $from $to] {
        set y [mid $band]
        via 4 [expr {$x - 0.35}] [expr {$y - 0.15}] [expr {$x + 0.35}] [expr {$y + 0.15}]
    }
    rect m5 [expr {$x - 0.41}] [lindex $from 0] [expr {$x + 0.41}] [lindex $to 1]
}

# a ring's sides down to the tie rail in metal2, across the nbias bar
proc ring_links {ring_in tie_rail bottom} {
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
}

# tie ring of one row; gives the ring's inner offset and its bottom
proc ring_around {y w row_half} {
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

# clock buffer's row and bus heights
proc clock_plan {} {
    global buffer_finger_w
    set tail_band_top [lindex [tail_rails] 2 1]
    set y [expr {$tail_band_top + $buffer_finger_w / 2.0 + 0.9}]
    set top [expr {$y + $buffer_finger_w / 2.0}]
    dict set plan y $y
    dict set plan outn [list [expr {$top + 1.0}] [expr {$top + 1.5}]]
    dict set plan outp [list [expr {$top + 2.5}] [expr {$top + 3.0}]]
    dict set plan below [gate_line_y $y $buffer_finger_w 1]
    dict set plan above [gate_line_y $y $buffer_finger_w 0]
    return $plan
}

proc clock_ring_out {} {
    return [expr {[lindex [pair_row $::buffer_l $::buffer_nf $::dummy_nf] end] + 0.8}]
}

# clock pin columns just outside the ring, and the loads' inner ends beyond them
proc clock_pin_x {} {
    return [expr {[clock_ring_out] + 0.7}]
}

proc clock_load_x {} {
    return [expr {[clock_pin_x] + 1.3}]
}

proc clock_edge {} {
    return [expr {[clock_load_x] + 0.8}]
}

# clock buffer: tail, pair (A gate inp drain outn, B gate inn drain outp) in its own tie ring, output buses
# across the cell. The loads lie under the tie rail, each from the middle outwards, with their outputs at
# the inner ends, which rise in metal3 beside the ring to the buses; their outer ends drop in metal1 to the
# lower vdd rail at low_rail.
proc draw_clock {cell low_rail} {
    global buffer_finger_w buffer_l buffer_nf buffer_tail_finger_w buffer_tail_l buffer_tail_nf
    global buffer_load_w buffer_load_l dummy_nf
    load $cell
    set plan [clock_plan]
    set edge [clock_edge]
    set y [dict get $plan y]
    set ring_out [clock_ring_out]
    lassign [pair_row $buffer_l $buffer_nf $dummy_nf] pitch cell_w b_x a_x dummy_x row_half
    lassign [draw_tail $buffer_tail_finger_w $buffer_tail_l $buffer_tail_nf -$edge $edge $ring_out] t_band bar tie_rail
    draw_row pair $y $buffer_finger_w $buffer_l $buffer_nf {0 1} [dict get $plan outn] [dict get $plan outp] $t_band $ring_out
    lassign [ring_around $y $buffer_finger_w $row_half] ring_in bottom
    ring_links $ring_in $tie_rail $bottom
    bus -$edge $edge [dict get $plan outn]
    bus -$edge $edge [dict get $plan outp]

    set load_y [clock_load_y]
    set inner [clock_load_x]
    set reach [expr {$buffer_load_l / 2.0 + 0.2}]
    set outer [expr {$inner + 2 * $reach}]
    foreach side {-1 1} name {load_p load_n} net {outp outn} {
        set cx [expr {$side * ($inner + $reach)}]
        device $name rsil $cx $load_y [list w $buffer_load_w l $buffer_load_l bar 0 vias 0 guard 0] 90
        foreach hx [list [expr {$side * $inner}] [expr {$side * $outer}]] {
            rect m1 [expr {$hx - 0.2}] [expr {$load_y - 0.3}] [expr {$hx + 0.2}] [expr {$load_y + 0.3}]
        }
        set x [expr {$side * $inner}]
        set band [dict get $plan $net]
        rect m2 [expr {$x - 0.2}] [expr {$load_y - 0.2}] [expr {$x + 0.2}] [expr {$load_y + 0.2}]
        via 1 [expr {$x - 0.1}] [expr {$load_y - 0.1}] [expr {$x + 0.1}] [expr {$load_y + 0.1}]
        via 2 [expr {$x - 0.1}] [expr {$load_y - 0.1}] [expr {$x + 0.1}] [expr {$load_y + 0.1}]
        rect m3 [expr {$x - 0.2}] [expr {$load_y - 0.2}] [expr {$x + 0.2}] [lindex $band 1]
        via 3 [expr {$x - 0.1}] [expr {[lindex $band 0] + 0.15}] [expr {$x + 0.1}] [expr {[lindex $band 1] - 0.15}]
        set x [expr {$side * $outer}]
        rect m1 [expr {$x - 0.41}] [expr {$low_rail - 0.41}] [expr {$x + 0.41}] [expr {$load_y + 0.2}]
        stack 1 5 $x $low_rail
    }
}

proc clock_load_y {} {
    return [expr {[lindex [tail_rails] 1 0] - 1.5}]
}

# bias: one row of single-finger devices, strip 0 of each its drain, gate bars on top. Every net has a
# metal2 track under the row; strips drop onto theirs in metal1 and gates in metal3 from their bars. The
# PMOS share one well with its tap at the right end. Gives the tracks' centres and the row's right end.
proc draw_bias {x0 y devices tracks} {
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
    set x $x0
    set well_left ""
    foreach {name generator w l drain source gate} $devices {
        set pitch [expr {$l + 0.38}]
        if {$generator eq "sg13_lv_pmos" && $well_left eq ""} {
            set x [expr {$x + 1.0}]
            set well_left [expr {$x - $pitch / 2 - 0.6}]
        }
        device $name $generator $x [expr {$y + 0.095}] [list w $w l $l nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
        foreach net [list $drain $source] sx [list [expr {$x - $pitch / 2}] [expr {$x + $pitch / 2}]] {
            set ty [dict get $track_y $net]
            rect m1 [expr {$sx - 0.13}] [expr {$ty - 0.2}] [expr {$sx + 0.13}] [expr {$y - $w / 2.0 + 0.1}]
            via 1 [expr {$sx - 0.1}] [expr {$ty - 0.1}] [expr {$sx + 0.1}] [expr {$ty + 0.1}]
        }
        set bar_lo [expr {$y + $w / 2.0 + 0.14}]
        set gate_half [expr {$l / 2.0 + 0.1}]
        rect m1 [expr {$x - $gate_half}] $bar_lo [expr {$x + $gate_half}] [expr {$bar_lo + 0.45}]
        set gy [expr {$bar_lo + 0.25}]
        rect m2 [expr {$x - 0.2}] [expr {$gy - 0.2}] [expr {$x + 0.2}] [expr {$gy + 0.2}]
        via 1 [expr {$x - 0.1}] [expr {$gy - 0.1}] [expr {$x + 0.1}] [expr {$gy + 0.1}]
        via 2 [expr {$x - 0.1}] [expr {$gy - 0.1}] [expr {$x + 0.1}] [expr {$gy + 0.1}]
        set ty [dict get $track_y $gate]
        rect m3 [expr {$x - 0.16}] $ty [expr {$x + 0.16}] $gy
        via 2 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
        set x [expr {$x + $pitch + 1.4}]
    }
    if {$well_left ne ""} {
        set tap_x [expr {$x - 0.8}]
        ntap [expr {$tap_x - 0.15}] [expr {$y - $w_max / 2.0}] [expr {$tap_x + 0.15}] [expr {$y + $w_max / 2.0}]
        set ty [dict get $track_y vdd]
        rect m1 [expr {$tap_x - 0.15}] [expr {$ty - 0.2}] [expr {$tap_x + 0.15}] [expr {$y - $w_max / 2.0}]
        via 1 [expr {$tap_x - 0.1}] [expr {$ty - 0.1}] [expr {$tap_x + 0.1}] [expr {$ty + 0.1}]
        rect nwell $well_left [expr {$y - $w_max / 2.0 - 0.4}] [expr {$tap_x + 0.6}] [expr {$y + $w_max / 2.0 + 1.2}]
        set x [expr {$tap_x + 0.6}]
    }
    foreach net $tracks {
        set ty [dict get $track_y $net]
        rect m2 [expr {$x0 - 1.0}] [expr {$ty - 0.2}] $x [expr {$ty + 0.2}]
    }
    dict set track_y right $x
    return $track_y
}

# one output of the latch on side -side into a tracking gate line of the latch on side: along its bus into
# the middle up to x from it, down a metal5 strap to no lower than floor, in metal3 on to the gate line, and
# along it
proc cross {side bus x gate_y y_row w below floor} {
    set band [dict get [latch_plan] $bus]
    set sx [expr {$side * $x}]
    set from [expr {-$side * ($::latch_center - $::latch_ring_out)}]
    rect m4 [expr {min($from, $sx)}] [lindex $band 0] [expr {max($from, $sx)}] [lindex $band 1]
    via 4 [expr {$sx - 0.35}] [expr {[mid $band] - 0.15}] [expr {$sx + 0.35}] [expr {[mid $band] + 0.15}]
    set land [expr {max($gate_y, $floor)}]
    rect m5 [expr {$sx - 0.41}] [expr {$land - 0.41}] [expr {$sx + 0.41}] [expr {[mid $band] + 0.21}]
    stack 3 5 $sx $land
    rect m3 [expr {$sx - 0.2}] [expr {$gate_y - 0.2}] [expr {$sx + 0.2}] $land
    rect m2 [expr {$sx - 0.2}] [expr {$gate_y - 0.2}] [expr {$sx + 0.2}] [expr {$gate_y + 0.2}]
    via 2 [expr {$sx - 0.1}] [expr {$gate_y - 0.1}] [expr {$sx + 0.1}] [expr {$gate_y + 0.1}]
    lassign [bars $w] lo hi
    if {$below} {
        set y1 [expr {$y_row - $hi}]
        set y2 [expr {$y_row - $lo}]
    } else {
        set y1 [expr {$y_row + $lo}]
        set y2 [expr {$y_row + $hi}]
    }
    set to [expr {$side * $::latch_inner}]
    rect m2 [expr {min($sx, $to)}] $y1 [expr {max($sx, $to)}] $y2
}

# Every tail has the top of its fingers at the widest one's, so that the nbias bars line up, and its
# sources down to the tie rail under the widest one; gives the bar, the rail and the drains' band.
proc tail_rails {} {
    set w [expr {max($::tail_finger_w, $::buffer_tail_finger_w)}]
    set bar_lo [expr {$w / 2.0 + 0.14}]
    set bar_hi [expr {$bar_lo + 0.16}]
    set tie_top [expr {-$w / 2.0 - 0.5}]
    return [list [list $bar_lo $bar_hi] [list [expr {$tie_top - 0.3}] $tie_top] \
        [list [expr {$bar_hi + 1.1}] [expr {$bar_hi + 1.6}] m3]]
}

proc draw_div2 {} {
    global gap clock_finger_w
    draw_latch div2_master 0
    draw_latch div2_slave 1
    set low_rail [expr {[clock_load_y] - 1.6}]
    draw_clock div2_clock $low_rail
    load div2
    set plan [latch_plan]
    set clocks [clock_plan]
    set xs [latch_x]
    set clock_edge [clock_edge]
    set ::latch_inner [expr {$clock_edge + $gap}]
    set latch_x [expr {$::latch_inner + [dict get $xs inner]}]
    set ::latch_center $latch_x
    set ::latch_ring_out [expr {[latch_ring_in] + 0.3}]
    set edge [expr {$latch_x + [dict get $xs outer]}]
    box values 0 0 0 0
    getcell div2_clock child 0 0 parent 0 0
    identify clock
    box values -$latch_x 0 -$latch_x 0
    getcell div2_master h child 0 0 parent -$latch_x 0
    identify master
    box values $latch_x 0 $latch_x 0
    getcell div2_slave child 0 0 parent $latch_x 0
    identify slave

    # nbias bar, tie rail and vdd rail across the gaps
    lassign [tail_rails] bar tie_rail
    rect m1 -$edge [lindex $bar 0] $edge [lindex $bar 1]
    rect m1 -$edge [lindex $tie_rail 0] $edge [lindex $tie_rail 1]
    set rail [rail_y]
    set column [expr {$edge + 0.6}]
    rect m5 [expr {-$column - 0.41}] [expr {$rail - 0.41}] [expr {$column + 0.41}] [expr {$rail + 0.41}]

    # Clock lines: ckp below both clock rows, ckn above them, each reached from the clock buffer's bus by
    # a metal3 jog in the gap, the same on both sides
    set y_clock [dict get $plan y_clock]
    lassign [bars $clock_finger_w] lo hi
    foreach side {-1 1} {
        foreach net {outn outp} dx {0.8 1.8} line [list [dict get $plan clock_above] [dict get $plan clock_below]] {
            set x [expr {$side * ($clock_edge + $dx)}]
            set band [dict get $clocks $net]
            set by [mid $band]
            rect m4 [expr {min($side * $clock_edge, $x)}] [lindex $band 0] [expr {max($side * $clock_edge, $x + 0.2 * $side)}] [lindex $band 1]
            rect m3 [expr {$x - 0.2}] [expr {min($by, $line) - 0.2}] [expr {$x + 0.2}] [expr {max($by, $line) + 0.2}]
            via 3 [expr {$x - 0.1}] [expr {$by - 0.1}] [expr {$x + 0.1}] [expr {$by + 0.1}]
            via 2 [expr {$x - 0.1}] [expr {$line - 0.1}] [expr {$x + 0.1}] [expr {$line + 0.1}]
            if {$net eq "outp"} {
                set y1 [expr {$y_clock - $hi}]
                set y2 [expr {$y_clock - $lo}]
            } else {
                set y1 [expr {$y_clock + $lo}]
                set y2 [expr {$y_clock + $hi}]
            }
            set far [expr {$side * $::latch_inner}]
            rect m2 [expr {min($x - 0.2 * $side, $far)}] $y1 [expr {max($x - 0.2 * $side, $far)}] $y2
        }
    }

    # Cross-coupling over the clock buffer: each latch's outputs reach the other's tracking gates on
    # metal5 straps near the receiving latch. Upper gate lines from the track row's buses, lower ones from
    # the hold row's.
    set y_track [dict get $plan y_track]
    set floor [expr {[lindex [dict get $clocks outp] 1] + 0.62}]
    foreach side {1 -1} bus {track_qn track_qp} {
        cross $side $bus 0.9 [dict get $plan track_above] $y_track $::track_finger_w 0 $floor
    }
    foreach side {1 -1} bus {qp qn} {
        cross $side $bus 2.0 [dict get $plan track_below] $y_track $::track_finger_w 1 $floor
    }

    # clock pins: metal5 columns down either side of the buffer's ring from its gate lines
    set bias_y [expr {$low_rail - 2.9}]
    set bottom [expr {$bias_y - 7.5}]
    set pin_x [clock_pin_x]
    set ring_out [clock_ring_out]
    set y [dict get $clocks y]
    lassign [bars $::buffer_finger_w] lo hi
    foreach name {clkp clkn} side {-1 1} line [list [dict get $clocks below] [dict get $clocks above]] {
        set x [expr {$side * $pin_x}]
        rect m5 [expr {$x - 0.41}] $bottom [expr {$x + 0.41}] $line
        stack 2 5 $x $line
        set y1 [expr {$name eq "clkp" ? $y - $hi : $y + $lo}]
        set y2 [expr {$name eq "clkp" ? $y - $lo : $y + $hi}]
        rect m2 [expr {min($x, $side * $ring_out)}] $y1 [expr {max($x, $side * $ring_out)}] $y2
        label_pin $name m5 [expr {$x - 0.41}] $bottom [expr {$x + 0.41}] [expr {$bottom + 1}]
    }

    # vdd down the outer edges to a lower rail in two halves, clear of the clock pins
    set split [expr {$pin_x + 0.8}]
    foreach side {-1 1} {
        set x [expr {$side * $column}]
        rect m5 [expr {$x - 0.41}] [expr {$low_rail - 0.41}] [expr {$x + 0.41}] [expr {$rail + 0.41}]
        rect m5 [expr {min($x, $side * $split)}] [expr {$low_rail - 0.41}] [expr {max($x, $side * $split)}] [expr {$low_rail + 0.41}]
    }

    # bias under the lower rail right of the clock pins; vdd up to the rail, nbias and vss up to the tails
    # past the loads' outer ends
    set outer [expr {[clock_load_x] + $::buffer_load_l + 0.4}]
    set x0 [expr {$split + 2.5}]
    set bias [draw_bias $x0 $bias_y $::bias_devices $::bias_tracks]
    set right [dict get $bias right]
    set y [dict get $bias vdd]
    set x [expr {$x0 - 1.8}]
    rect m2 [expr {$x - 0.41}] [expr {$y - 0.2}] $x0 [expr {$y + 0.2}]
    stack 2 5 $x $y
    rect m5 [expr {$x - 0.41}] $y [expr {$x + 0.41}] $low_rail
    foreach net {nbias vss} x [list [expr {$outer + 1.3}] [expr {$outer + 2.3}]] target [list [mid $bar] [mid $tie_rail]] {
        set y [dict get $bias $net]
        rect m2 $right [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        via 2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] $target
        stack 1 3 $x $target
    }
    foreach net {en iref} name {en_div iref_div} {
        set y [dict get $bias $net]
        label_pin $name m2 [expr {$right - 1}] [expr {$y - 0.2}] $right [expr {$y + 0.2}]
    }

    # output pins on the buses beside the loads' inner ends
    set loads [dict get $xs loads]
    foreach side {-1 1} names {{in ip} {qn qp}} {
        foreach net {qn qp} name $names {
            lassign [dict get $plan $net] y1 y2
            set x1 [expr {$side * ($latch_x + $loads - 0.6)}]
            set x2 [expr {$side * ($latch_x + $loads + 0.2)}]
            label_pin $name m4 [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
        }
    }
    label_pin vdd m5 -$edge [expr {$rail - 0.41}] [expr {1 - $edge}] [expr {$rail + 0.41}]
    label_pin vss m1 -$edge [lindex $tie_rail 0] [expr {1 - $edge}] [lindex $tie_rail 1]
}

draw_div2
save div2
writeall force
gds write div2_magic.gds
quit -noprompt
