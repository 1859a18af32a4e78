# DRAWING HELPERS
# Coordinates are in microns. Inside one half of the cell u is the distance from the axis, and
# side (-1 left, +1 right) turns it into x, so both halves are drawn by the same lines.
set side 1
array set half_width {m1 0.08 m2 0.105 m3 0.105 m4 0.105}

proc X {u} {
    global side
    return [expr {$side * $u}]
}

proc um {value} {
    return [format %.4fum $value]
}

proc rect {layer u0 y0 u1 y1} {
    set x0 [X $u0]
    set x1 [X $u1]
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc wire {layer u0 y0 u1 y1} {
    global half_width
    set h $half_width($layer)
    if {$y0 == $y1} {
        rect $layer [expr {min($u0, $u1) - $h}] [expr {$y0 - $h}] [expr {max($u0, $u1) + $h}] [expr {$y0 + $h}]
    } else {
        rect $layer [expr {$u0 - $h}] [expr {min($y0, $y1) - $h}] [expr {$u0 + $h}] [expr {max($y0, $y1) + $h}]
    }
}

# One cut with its two pads. Each letter of directions says whether the lower and the upper pad
# is long along y (v) or along x (h), following the wire that leaves it.
proc via {cut u y {directions vv}} {
    array set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}}
    foreach metal $metals($cut) direction [split $directions ""] {
        set across [expr {$metal eq "m1" && $direction eq "v" ? 0.13 : 0.105}]
        if {$direction eq "v"} {
            rect $metal [expr {$u - $across}] [expr {$y - 0.15}] [expr {$u + $across}] [expr {$y + 0.15}]
        } else {
            rect $metal [expr {$u - 0.15}] [expr {$y - $across}] [expr {$u + 0.15}] [expr {$y + $across}]
        }
    }
    rect $cut [expr {$u - 0.1}] [expr {$y - 0.1}] [expr {$u + 0.1}] [expr {$y + 0.1}]
}

# Stacked cuts need wide middle pads, because a bare via pad is below the metal area rule.
proc stack {u y top} {
    set cuts {via1 via2 via3}
    for {set level 0} {$level < $top} {incr level} {
        via [lindex $cuts $level] $u $y [expr {$level == 0 ? "hv" : "vv"}]
        if {$level > 0} {
            rect m[expr {$level + 1}] [expr {$u - 0.2}] [expr {$y - 0.2}] [expr {$u + 0.2}] [expr {$y + 0.2}]
        }
    }
}

# A generator device with its diffusion centred on (u, y), the gate contact on the n or s side,
# and the drain at larger u when out is 1. Generator vias are off, so every cut is drawn here.
proc device {name generator u y gate out args} {
    global side
    set flip [expr {$side * ($out ? 1 : -1) > 0}]
    set shift [expr {$gate eq "n" ? 0.095 : -0.095}]
    box 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args topc [expr {$gate eq "n"}] botc [expr {$gate eq "s"}] \
        viasrc 0 viadrn 0 viagate 0
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell [expr {$flip ? "h" : "0"}] child 0 0 parent [um [X $u]] [um [expr {$y + $shift}]]
    identify $name
}

proc pin {name layer u y} {
    box [um [X $u]] [um $y] [um [X $u]] [um $y]
    label $name c $layer
    port make
}

proc tap {kind u0 u1 y} {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diffusion $u0 [expr {$y - 0.15}] $u1 [expr {$y + 0.15}]
    rect $contact [expr {$u0 + 0.07}] [expr {$y - 0.08}] [expr {$u1 - 0.07}] [expr {$y + 0.08}]
}

# LOGIC ROWS
# A row is {vss_y direction}: NMOS beside the vss rail, PMOS beside the vdd rail 4.4 um away,
# and every gate input and output pin on the row's middle line.
proc row_levels {row wn wp} {
    lassign $row vss dir
    set vdd [expr {$vss + 4.4 * $dir}]
    set yn [expr {$vss + $dir * (0.6 + $wn / 2.0)}]
    set yp [expr {$vdd - $dir * (0.6 + $wp / 2.0)}]
    return [list $vss $vdd $dir $yn $yp \
        [expr {$yn + $dir * ($wn / 2.0 + 0.22)}] [expr {$yp - $dir * ($wp / 2.0 + 0.22)}]]
}

proc middle {row} {
    lassign $row vss dir
    return [expr {$vss + 2.2 * $dir}]
}

proc column {row u wn wp out names} {
    lassign [row_levels $row $wn $wp] vss vdd dir yn yp gn gp
    device [lindex $names 0] sg13_lv_pmos $u $yp [expr {$dir > 0 ? "s" : "n"}] [lindex $out 0] w $wp l 0.13
    device [lindex $names 1] sg13_lv_nmos $u $yn [expr {$dir > 0 ? "n" : "s"}] [lindex $out 1] w $wn l 0.13
    rect m1 [expr {$u - 0.13}] $gn [expr {$u + 0.13}] $gp
}

proc to_rail {u y rail} {
    rect m1 [expr {$u - 0.13}] $y [expr {$u + 0.13}] $rail
}

proc inverter {row u wn wp out names} {
    lassign [row_levels $row $wn $wp] vss vdd dir yn yp
    column $row $u $wn $wp [list $out $out] $names
    set o [expr {$out ? 1 : -1}]
    set drain [expr {$u + 0.255 * $o}]
    set bend [expr {$u + 0.7 * $o}]
    wire m1 $drain $yn $bend $yn
    wire m1 $bend $yn $bend $yp
    wire m1 $drain $yp $bend $yp
    to_rail [expr {$u - 0.255 * $o}] $yn $vss
    to_rail [expr {$u - 0.255 * $o}] $yp $vdd
}

# Series PMOS a-b from vdd, parallel NMOS c and d to vss; the output turns down at u + 1.72.
proc nor {row u names} {
    lassign [row_levels $row 0.3 0.3] vss vdd dir yn yp
    set ub [expr {$u + 1.02}]
    column $row $u 0.3 0.3 {1 1} [list [lindex $names 0] [lindex $names 2]]
    column $row $ub 0.3 0.3 {1 0} [list [lindex $names 1] [lindex $names 3]]
    wire m1 [expr {$u + 0.255}] $yn [expr {$ub - 0.255}] $yn
    wire m1 [expr {$u + 0.255}] $yp [expr {$ub - 0.255}] $yp
    to_rail [expr {$u - 0.255}] $yn $vss
    to_rail [expr {$ub + 0.255}] $yn $vss
    to_rail [expr {$u - 0.255}] $yp $vdd
    set bend [expr {$ub + 0.7}]
    wire m1 [expr {$ub + 0.255}] $yp $bend $yp
    wire m1 $bend $yp $bend $yn
    via via1 [expr {$u + 0.51}] $yn hh
    via via1 $bend $yn vh
    wire m2 [expr {$u + 0.51}] $yn $bend $yn
}

# Parallel PMOS a-b to vdd, series NMOS c-d to vss; the output is the m2 line at u - 0.255.
proc nand {row u names} {
    lassign [row_levels $row 1.0 1.0] vss vdd dir yn yp
    set ub [expr {$u + 1.02}]
    column $row $u 1.0 1.0 {1 0} [list [lindex $names 0] [lindex $names 2]]
    column $row $ub 1.0 1.0 {0 0} [list [lindex $names 1] [lindex $names 3]]
    wire m1 [expr {$u + 0.255}] $yn [expr {$ub - 0.255}] $yn
    wire m1 [expr {$u + 0.255}] $yp [expr {$ub - 0.255}] $yp
    to_rail [expr {$ub + 0.255}] $yn $vss
    to_rail [expr {$u - 0.255}] $yp $vdd
    to_rail [expr {$ub + 0.255}] $yp $vdd
    set output [expr {$u - 0.255}]
    via via1 $output $yn
    wire m2 $output $yn $output $yp
    wire m2 $output $yp [expr {$u + 0.51}] $yp
    via via1 [expr {$u + 0.51}] $yp hh
}

# CELL
load comparator
box 0 0 0 0

# Rails: vss at 0 and 20, vdd at 15.6 and 24.4. The core sits between the lower pair, the output
# row (flipped) between 15.6 and 20, and the trim row above.
set vss_core 0.0
set vdd_core 15.6
set vss_rows 20.0
set vdd_rows 24.4
set output_row [list $vss_rows -1]
set trim_row [list $vss_rows 1]
set edge 19.9

# TAIL AND CLOCK
device xtail sg13_lv_nmos 0 1.65 s 1 w 1.5 l 0.13 nf 2 conn_gates 1
foreach u {-0.51 0.51} {
    wire m1 $u 1.65 [expr {$u * 1.96}] 1.65
    to_rail [expr {$u * 1.96}] 1.65 $vss_core
}
rect m1 -0.13 2.3 0.13 3.6
rect m1 -0.44 3.57 0.44 10.03

# The clock rises on two m4 lines beside the axis, so that it passes both latch sides alike and
# leaves the axis to the latch crossing.
via via1 0 0.68 hh
wire m2 -1.3 0.68 1.3 0.68
wire m2 -2.7 14.28 2.7 14.28
foreach x {-1.3 1.3} {
    foreach y {0.68 14.28} {
        via via2 $x $y hv
        rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        via via3 $x $y
    }
    wire m4 $x 0.68 $x 14.28
}
pin clk m4 -1.3 1.5

# LATCH CROSSING
# Each half brings its gate line (13.3) and its output bend (12.75) to 0.3 um from the axis.
# outp crosses on m1 and outn on m3, so both outputs see the clock line and each other alike.
via via1 -0.3 13.3 vh
wire m1 -0.3 13.3 -0.3 12.75
wire m1 -0.3 12.75 0.3 12.75
via via1 0.3 12.75 hh
via via2 0.3 13.3 hh
wire m3 0.3 13.3 -0.3 13.3
wire m3 -0.3 13.3 -0.3 12.75
via via2 -0.3 12.75 hv

# HALF CELL
# Each half holds two fingers of the quad, one latch side with its precharge, its output
# buffers and NAND, and its own trim array. The crossing wires of the quad and of
# the SR latch take one track height on each side, given as arguments.
proc half {s names gate_cross drain_cross q_track other_track} {
    global side vdd_core vss_rows output_row trim_row
    set side $s
    lassign $names top bottom latchn latchp precharge precharged reader setter nand trim

    # CROSS-COUPLED QUAD
    # The top finger belongs to this side's input and the bottom one to the other input, so the
    # two fingers of each input device sit on a diagonal.
    device $top sg13_lv_nmos 0.8 9.1 n 1 w 2 l 0.6
    device $bottom sg13_lv_nmos 0.8 4.5 s 1 w 2 l 0.6
    via via1 0.8 10.32 hh
    rect m1 0.67 10.32 0.93 10.7
    wire m2 0.8 10.32 1.6 10.32
    via via2 1.6 10.32 hv
    wire m1 0.8 3.28 1.25 3.28
    wire m1 1.25 3.28 1.25 $gate_cross
    via via1 1.25 $gate_cross vh
    wire m2 1.25 $gate_cross -1.6 $gate_cross
    via via2 -1.6 $gate_cross hv
    wire m3 1.6 2.2 1.6 10.32
    via via1 1.29 8.395 vh
    wire m2 1.29 8.395 2.955 8.395
    via via1 1.29 $drain_cross vh
    wire m2 1.29 $drain_cross -2.955 $drain_cross
    via via2 -2.955 $drain_cross hv

    # DRAIN NODE SPINE
    wire m3 2.955 4.395 2.955 15.2

    # LATCH AND PRECHARGE
    device $latchn sg13_lv_nmos 1.65 11.5 n 0 w 1 l 0.13
    device $latchp sg13_lv_pmos 1.65 14.5 s 0 w 1 l 0.13
    device $precharge sg13_lv_pmos 0.55 14.75 s 1 w 0.5 l 0.13
    device $precharged sg13_lv_pmos 2.7 14.75 s 1 w 0.5 l 0.13
    rect m1 1.52 12.22 1.78 13.78
    rect m1 1.02 11.42 1.27 14.93
    rect m1 0.805 14.57 1.395 14.93
    wire m1 1.905 11.5 2.955 11.5
    via via1 2.955 11.5 hv
    wire m2 2.955 11.0 2.955 11.5
    via via2 2.955 11.0
    via via1 2.955 14.75
    wire m2 2.955 14.75 2.955 15.2
    via via2 2.955 15.2
    foreach u {0.295 1.905 2.445} y {14.75 14.5 14.75} {
        to_rail $u $y $vdd_core
    }
    via via1 1.65 13.3 vh
    wire m2 1.65 13.3 0.3 13.3
    via via1 1.1 12.75 vh
    wire m2 1.1 12.75 0.3 12.75
    foreach u {0.55 2.7} {
        via via1 $u 14.28 hh
        rect m1 [expr {$u - 0.13}] 13.85 [expr {$u + 0.13}] 14.28
    }
    via via1 1.1 14.75
    wire m2 1.1 14.75 1.1 [middle $output_row]

    # TRIM UNITS
    # The units stack beside the drain spine. Each gate line ends on the spine, and each plate
    # line reaches its driver in the trim row through an m4 riser.
    foreach tag {3 2 1 0} fingers {8 4 2 1} y {3.8 5.605 7.8 9.8} riser {8.2 8.65 9.1 9.55} {
        set centre [expr {3.4 + 0.255 * $fingers + 0.15}]
        device xunit$trim$tag sg13_lv_nmos $centre $y n 1 w 0.75 l 0.13 nf $fingers conn_gates 1
        set bar [expr {$y + 0.595}]
        set plate [expr {$y - 0.675}]
        via via1 $centre $bar hh
        if {$fingers == 1} {
            rect m1 [expr {$centre - 0.13}] $bar [expr {$centre + 0.13}] [expr {$bar + 0.4}]
        }
        wire m2 $centre $bar 2.955 $bar
        via via2 2.955 $bar hv
        for {set finger 0} {$finger <= $fingers} {incr finger} {
            set u [expr {$centre + 0.51 * ($finger - $fingers / 2.0)}]
            rect m1 [expr {$u - 0.13}] $plate [expr {$u + 0.13}] $y
        }
        wire m1 [expr {$centre - 0.255 * $fingers}] $plate $riser $plate
        stack $riser $plate 3
        set track [expr {$vss_rows + 0.45 * (3 - $tag)}]
        wire m4 $riser $plate $riser $track
        via via3 $riser $track hv
        set driver [expr {4.2 + 3.8 * (3 - $tag) + 3.12}]
        wire m3 $riser $track $driver $track
        via via2 $driver $track vh
        wire m2 $driver $track $driver [middle $trim_row]
        via via1 $driver [middle $trim_row]
    }

    # OUTPUT BUFFERS AND SR LATCH
    set mid [middle $output_row]
    inverter $output_row 1.1 0.3 0.5 1 $reader
    via via1 1.1 $mid
    inverter $output_row 2.5 0.5 1.0 1 $setter
    wire m1 1.8 $mid 2.5 $mid
    nand $output_row 3.9 $nand
    wire m1 3.2 $mid 3.9 $mid
    wire m2 3.645 $q_track 3.645 16.7
    via via2 3.645 $q_track vh
    wire m3 3.645 $q_track -4.92 $q_track
    via via2 -4.92 $q_track vh
    via via1 4.92 $mid
    wire m2 4.92 $mid 4.92 $other_track

    # TRIM DRIVERS
    # Bit 3 sits next to the decoder and bit 0 at the outer edge. Every NOR takes its magnitude
    # bit on column a and the sign on column b.
    set mid [middle $trim_row]
    foreach tag {3 2 1 0} track {23.65 24.1 24.55 22.75} {
        set u [expr {4.2 + 3.8 * (3 - $tag)}]
        nor $trim_row $u [list xnor$trim${tag}a xnor$trim${tag}b xnor$trim${tag}c xnor$trim${tag}d]
        inverter $trim_row [expr {$u + 2.42}] 0.5 0.5 1 [list xplate$trim${tag}p xplate$trim${tag}n]
        wire m1 [expr {$u + 1.72}] $mid [expr {$u + 2.42}] $mid
        via via1 $u $mid
        wire m2 $u $mid $u $track
        via via2 $u $track vh
        via via1 [expr {$u + 1.02}] $mid
        wire m2 [expr {$u + 1.02}] $mid [expr {$u + 1.02}] 23.2
        via via2 [expr {$u + 1.02}] 23.2 vh
    }
}

half -1 {xinputpa xinputnb xlatchnp xlatchpp xprechargen xprechargedp {xreadnp xreadnn} {xsetp xsetn}
    {xlatchqpa xlatchqpb xlatchqpc xlatchqpd} p} 2.2 5.3 16.6 19.0
half 1 {xinputna xinputpb xlatchnn xlatchpn xprechargep xprechargedn {xreadpp xreadpn} {xresetp xresetn}
    {xlatchqna xlatchqnb xlatchqnc xlatchqnd} n} 2.75 4.85 19.0 16.6
set side 1

# TRIM DECODER
# Five inverters on the axis. The sign line carries trim4 to the left NORs and trim4b to the
# right ones, split at the trim4 inverter.
set mid [middle $trim_row]
foreach bit {4 3 2 1 0} x {0 -1.4 -2.8 1.4 2.8} track {23.2 23.65 24.1 24.55 22.75} reach {0 4.2 8.0 11.8 15.6} {
    inverter $trim_row $x 0.3 0.3 1 [list [expr {$bit == 4 ? "xsignp" : "xbit${bit}p"}] [expr {$bit == 4 ? "xsignn" : "xbit${bit}n"}]]
    via via1 $x $mid
    wire m2 $x $mid $x 25.1
    pin trim$bit m2 $x 25.0
    via via1 [expr {$x + 0.7}] $mid
    wire m2 [expr {$x + 0.7}] $mid [expr {$x + 0.7}] $track
    via via2 [expr {$x + 0.7}] $track vh
    if {$bit == 4} {
        via via2 0 23.2 vh
        wire m3 0 23.2 -16.62 23.2
        wire m3 0.7 23.2 16.62 23.2
    } else {
        wire m3 -$reach $track $reach $track
    }
}

# RAILS, TIES AND WELLS
foreach y [list $vss_core $vss_rows $vdd_core $vdd_rows] {
    rect m1 -$edge [expr {$y - 0.15}] $edge [expr {$y + 0.15}]
}
foreach y [list $vss_core $vss_rows] {
    tap p -19.2 19.2 $y
}
tap n -5.4 5.4 $vdd_core
tap n -19.2 19.2 $vdd_rows
rect nwell -6.0 13.4 6.0 17.8
rect nwell -19.5 22.6 19.5 24.9

# Straps at both edges tie the two vss rails and the two vdd rails together.
foreach s {-1 1} {
    set side $s
    wire m2 19.3 $vss_core 19.3 $vss_rows
    wire m2 19.75 $vdd_core 19.75 $vdd_rows
    foreach y [list $vss_core $vss_rows] {
        via via1 19.3 $y hv
    }
    foreach y [list $vdd_core $vdd_rows] {
        via via1 19.75 $y hv
    }
}
set side 1

# PORTS
pin inp m3 -1.6 6.5
pin inn m3 1.6 6.5
pin qp m3 0 16.6
pin qn m3 0 19.0
pin vdd m1 -19.6 $vdd_rows
pin vss m1 -19.6 $vss_core

select top cell
gds write comparator
quit -noprompt
