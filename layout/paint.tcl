snap internal
units microns
drc off

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc metal {level} {
    return "m$level"
}

# Magic gives a via only its own box of metal, so both metals are painted first, wider by the enclosure
proc via {level x1 y1 x2 y2} {
    set enclosure [dict get {1 {0.06 0.06} 2 {0.06 0.06} 3 {0.06 0.06} 4 {0.06 0.06} 5 {0.1 0.32} 6 {0 0}} $level]
    lassign $enclosure below above
    rect [metal $level] [expr {$x1 - $below}] [expr {$y1 - $below}] [expr {$x2 + $below}] [expr {$y2 + $below}]
    rect [metal [expr {$level + 1}]] [expr {$x1 - $above}] [expr {$y1 - $above}] [expr {$x2 + $above}] [expr {$y2 + $above}]
    rect "via$level" $x1 $y1 $x2 $y2
}

# vias from metal `from` up to metal `to`, all centred on x y
proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        set half [dict get {1 0.35 2 0.35 3 0.35 4 0.35 5 0.31 6 0.95} $level]
        via $level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc tie {x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    sg13g2::subconn_draw
}

proc ntap {x1 y1 x2 y2} {
    rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    rect nsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect nsc $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
}

# a generator device with its origin at x y
proc device {name generator x y parameters {orient 0}} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$parameters
    set def [instance list celldef $name]
    select cell $name
    delete
    box values $x $y $x $y
    getcell $def $orient child 0 0 parent $x $y
    identify $name
    select clear
}

proc label_pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

proc strip_x {x nf pitch k} {
    return [expr {$x + ($k - $nf / 2.0) * $pitch}]
}

# pair row dummy A B B A dummy, cells of nf fingers 0.21 um apart: the finger pitch, a cell's width, the B
# and A cells' centres, the dummies' centres and the row's half width
proc pair_row {l nf dummy_nf} {
    set pitch [expr {$l + 0.38}]
    set gap 0.21
    set cell_w [expr {$nf * $pitch + 0.3}]
    set dummy_w [expr {$dummy_nf * $pitch + 0.3}]
    return [list $pitch $cell_w \
        [expr {$gap / 2 + $cell_w / 2}] \
        [expr {$gap / 2 + $cell_w + $gap + $cell_w / 2}] \
        [expr {$gap / 2 + 2 * $cell_w + 2 * $gap + $dummy_w / 2}] \
        [expr {$gap / 2 + 2 * $cell_w + 2 * $gap + $dummy_w}]]
}

# dummies at both ends of a pair row centred on y, every terminal on vss through one sheet of metal1 to a
# tie ring around the row; gives the ring's inner and outer offsets across the row, then its outer and inner
# offsets along it
proc dummies_and_ring {y dummy_x finger_w l nf row_half} {
    set dummy_w [expr {$nf * ($l + 0.38) + 0.3}]
    set strip_h [expr {$finger_w / 2.0 - 0.07}]
    set sheet_top [expr {$finger_w / 2.0 + 0.325}]
    set tie_in [expr {$finger_w / 2.0 + 0.915}]
    set tie_out [expr {$tie_in + 0.3}]
    set ring_in [expr {$row_half + 0.5}]
    set ring_out [expr {$ring_in + 0.3}]
    foreach side {-1 1} name {dummy_left dummy_right} {
        set x [expr {$side * $dummy_x}]
        device $name sg13_lv_nmos $x [expr {$y + 0.095}] [list w $finger_w l $l nf $nf conn_gates 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
        set inner [expr {$x - $side * ($dummy_w / 2 - 0.02)}]
        set outer [expr {$side * $ring_out}]
        rect m1 [expr {min($inner, $outer)}] [expr {$y - $strip_h}] [expr {max($inner, $outer)}] [expr {$y + $strip_h}]
        rect m1 [expr {$x - $dummy_w / 2 + 0.02}] $y [expr {$x + $dummy_w / 2 - 0.02}] [expr {$y + $sheet_top}]
    }
    tie -$ring_out [expr {$y + $tie_in}] $ring_out [expr {$y + $tie_out}]
    tie -$ring_out [expr {$y - $tie_out}] $ring_out [expr {$y - $tie_in}]
    tie -$ring_out [expr {$y - $tie_out}] -$ring_in [expr {$y + $tie_out}]
    tie $ring_in [expr {$y - $tie_out}] $ring_out [expr {$y + $tie_out}]
    return [list $tie_in $tie_out $ring_out $ring_in]
}

# metal2 drain and source bands over a row's strips, and each strip's via1 onto its band
proc strip_bands {x nf pitch drain_band source_band} {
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
}
