# SIGNAL PATH
# The nets at the ends of R and then of SW_IN, on each side.
set path(p) {shp xp xp v1p}
set path(n) {shn xn xn v1n}

# FLOOR PLAN
# Microns, mirrored about x = 0 with the p side on the left. The devices keep to metal1 and metal2,
# metal3 runs across and metal4 up and down.
set bank_y 18.0
set row_n 35.0
set mirror 104.2
set c1_pitch 31.0
set c1_y 176.0

# metal4 tracks
array set track_x {
    shp -8.4 rp2 -9.6 rp3 -10.8 rp1 -12.0 xp -13.2 v1p -17.77 mid_p -23.8 preb -26.63
    dbot -29.3 dtop -29.9 pre -30.8 phi1 -31.4 vrefp -32.0 vrefn -32.6 vdd_p -33.2 vss_p -33.8
    shn 8.4 rn2 9.6 rn3 10.8 rn1 12.0 xn 13.2 v1n 17.77 mid_n 23.8 eqb 26.63
    eq 30.8 phi1b 31.4 vdd_n 33.2 vss_n 33.8 eq_axis 0 eqb_axis 0
}

# metal3 gate channel between the rows
array set line_y {eq 50.3 pre 50.9 phi1 51.5 mid 52.1 phi1b 52.7 preb 53.3 eqb 53.9}

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via {n x y} {
    square via$n $x $y 0.1
}

# Vias from metal1 to metal4, with pads big enough for the metal area rules.
proc stack {x y} {
    square metal1 $x $y 0.2
    foreach n {1 2 3} {
        via $n $x $y
        square metal[expr {$n + 1}] $x $y 0.2
    }
}

# One generator cell for each set of parameters.
set drawn {}

proc place {name device x y orient args} {
    set key [list $device {*}$args]
    if {![dict exists $::drawn $key]} {
        dict set ::drawn $key [magic::gencell_makecell sg13g2::$device doports 0 {*}$args]
    }
    set cell [dict get $::drawn $key]
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# Row p is row n turned over about the gate channel.
proc at {row y} {
    if {$row eq "n"} {return $y}
    return [expr {$::mirror - $y}]
}

# Metal3 from the metal2 stripes at xs to the metal4 track, at height y.
proc hook {track xs y} {
    set xt $::track_x($track)
    foreach x $xs {via 2 $x $y}
    set ends [concat $xs $xt]
    rect metal3 [expr {[tcl::mathfunc::min {*}$ends] - 0.15}] [expr {$y - 0.1}] \
        [expr {[tcl::mathfunc::max {*}$ends] + 0.15}] [expr {$y + 0.1}]
    via 3 $xt $y
    lappend ::span($track) $y
}

# Metal2 from a gate contact at (x, y) to its line in the gate channel.
proc gate {net x y} {
    set yl $::line_y($net)
    rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$yl > $y ? $yl + 0.15 : $yl - 0.15}]
    via 2 $x $yl
    lappend ::reach($net) $x
}

proc drop {track net} {
    via 3 $::track_x($track) $::line_y($net)
    lappend ::reach($net) $::track_x($track)
    lappend ::span($track) $::line_y($net)
}

# Metal2 over both gate contacts of a single finger centred at (x, y), for the metal2 area rule.
proc gate_pads {x y w} {
    foreach s {-1 1} {
        rect metal2 [expr {$x - 0.3}] [expr {$y + $s * ($w / 2.0 + 0.075)}] [expr {$x + 0.3}] [expr {$y + $s * ($w / 2.0 + 0.365)}]
    }
}

# One MOS with its guard ring on the row's rail, wired to the channel from the gate contact that faces it.
# A 20 um device is two fingers whose middle stripe has metal2 only on its channel half and whose
# outer stripes have it only on the other half, to keep source and drain metal apart.
proc mos {name row x w gate_net} {
    set type [expr {$row eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    if {$w == 20} {
        set half 5.74
        set y [at $row [expr {$::row_n + $half}]]
        set coverage [expr {$row eq "n" ? {viasrc -40 viadrn +40} : {viasrc +40 viadrn -40}}]
        place $name $type $x $y 0 w 10 l 0.13 nf 2 guard 1 conn_gates 1 {*}$coverage
        set bar [at $row [expr {$::row_n + $half + 5.075}]]
        set edge [at $row [expr {$::row_n + $half + 5.365}]]
        rect metal2 [expr {$x - 0.51}] $bar [expr {$x + 0.51}] $edge
    } else {
        set half [expr {$w / 2.0 + 0.74}]
        set y [at $row [expr {$::row_n + $half}]]
        place $name $type $x $y 0 w $w l 0.13 nf 1 guard 1
        gate_pads $x $y $w
        set edge [at $row [expr {$::row_n + $half + $w / 2.0 + 0.365}]]
    }
    gate $gate_net $x $edge
}

# Metal1 from a source stripe to the middle of the device's own guard ring, which is on the supply.
proc strap {x_stripe x_ring y} {
    set s [expr {$x_ring > $x_stripe ? 1 : -1}]
    rect metal1 [expr {$x_stripe - 0.13 * $s}] [expr {$y - 0.1}] [expr {$x_ring + 0.08 * $s}] [expr {$y + 0.1}]
}

box 0 0 0 0
load integrator

# INPUT RESISTOR
# Ten rhigh segments under one guard ring: a dummy, the p and n segments ABBA BAAB, a dummy.
# p runs through segments 7, 6, 4, 1 and n through their mirror images 2, 3, 5, 8.
place r_bank rhigh 0 $bank_y 0 w 1 l 24.6 b 0 bar 0 nx 10 guard 1
proc segment {i} {expr {($i - 4.5) * 1.48}}
set top [expr {$bank_y + 12.54}]
set bottom [expr {$bank_y - 12.54}]

foreach i {0 9} {
    set x [segment $i]
    set ring [expr {$x < 0 ? -7.72 : 7.72}]
    foreach y [list $top $bottom] {rect metal1 $ring [expr {$y - 0.1}] $x [expr {$y + 0.1}]}
}

# TAP LINES
# A p line and its n twin that both cross the axis need two metal3 levels. Each such pair sits
# symmetrically about the level of a pair that does not cross, and every riser at an end is drawn
# to the same length, so that each line crosses the same risers as its twin. The common mode that
# the lines carry at the phi1 start then reaches both sides alike. An uneven drawing left a fixed
# charge of about 1 uV a cycle on C1, and the order of the levels at the top moved it by 0.3 uV.
proc riser {i from to} {
    rect metal2 [expr {[segment $i] - 0.15}] [expr {min($from, $to)}] [expr {[segment $i] + 0.15}] [expr {max($from, $to)}]
}

# resistor ends at the top: x between the two levels of the inputs and of the taps 2
lassign $path(p) p_in p_out
lassign $path(n) n_in n_out
foreach {track segments rise} [list $p_in 7 0.86 $n_in 2 3.26 $p_out 1 2.06 $n_out 8 2.06 rp2 {6 4} 2.66 rn2 {3 5} 1.46] {
    foreach i $segments {riser $i $top [expr {$top + 3.41}]}
    hook $track [lmap i $segments {segment $i}] [expr {$top + $rise}]
}

# taps 1 and 3 at the bottom: each tap 1 from the middle of its bar, the taps 3 between their levels
foreach {a b} {6 7 2 3} {
    rect metal2 [expr {[segment $a] - 0.43}] [expr {$bottom - 0.185}] [expr {[segment $b] + 0.43}] [expr {$bottom + 0.185}]
}
foreach {track segments fall} {rp1 6.5 0.66 rn1 2.5 1.86 rp3 {4 1} 1.26 rn3 {5 8} 1.26} {
    foreach i $segments {riser $i $bottom [expr {$bottom - 2.01}]}
    hook $track [lmap i $segments {segment $i}] [expr {$bottom - $fall}]
}

foreach x {-7.72 7.72} {rect metal1 [expr {$x - 0.08}] [expr {$bank_y + 13.2}] [expr {$x + 0.08}] [expr {$row_n + 0.23}]}

# SWITCHES AND PRESET TIES
# SW_IN is the inner 20 um device of each side, its preset tie to mid the outer one.
foreach row {n p} {
    set tie_gate [expr {$row eq "n" ? "pre" : "preb"}]
    set switch_gate [expr {$row eq "n" ? "phi1" : "phi1b"}]
    foreach {side s} {p -1 n 1} {
        lassign $path($side) - - switch_from switch_to
        set sw [expr {$s * 16.2}]
        set tv1 [expr {$s * 19.34}]
        set tx [expr {$s * 22.225}]
        mos sw$side$row $row $sw 20 $switch_gate
        hook $switch_from $sw [at $row 43.5]
        hook $switch_to [list [expr {$sw - 0.51}] [expr {$sw + 0.51}]] [at $row 38.0]
        mos tv1$side$row $row $tv1 20 $tie_gate
        hook mid_$side $tv1 [at $row 44.5]
        hook v1$side [list [expr {$tv1 - 0.51}] [expr {$tv1 + 0.51}]] [at $row 38.8]
        mos tx$side$row $row $tx 1 $tie_gate
        hook mid_$side [expr {$tx + 0.255 * $s}] [at $row 36.025]
        hook x$side [expr {$tx - 0.255 * $s}] [at $row 36.455]
    }

    # preset inverter and the divider's switches on the left, the eq inverter on the right
    set w [expr {$row eq "n" ? 1 : 2}]
    mos pre_inverter$row $row -25.315 $w pre
    hook preb -25.57 [at $row 36.025]
    strap -25.06 -24.55 [at $row 36.24]
    mos pre_switch$row $row -27.945 [expr {$row eq "n" ? 4.5 : 12}] [expr {$row eq "n" ? "pre" : "preb"}]
    hook [expr {$row eq "n" ? "dbot" : "dtop"}] -28.2 [at $row 36.025]
    hook [expr {$row eq "n" ? "vrefn" : "vrefp"}] -27.69 [at $row 36.455]
    mos eq_inverter$row $row 25.315 $w eq
    hook eqb 25.06 [at $row 36.025]
    strap 25.57 26.08 [at $row 36.24]
}

# EQUALISERS
# One column on the axis in each row, the x equaliser above the three tap equalisers. Each joins
# its p net on the left stripe to its n net on the right one; the gates meet a metal4 line on the axis.
foreach row {n p} {
    set axis [expr {$row eq "n" ? "eq_axis" : "eqb_axis"}]
    foreach {name w p n centre} {tap3 1 rp3 rn3 1.24 tap2 1 rp2 rn2 4.22 tap1 1 rp1 rn1 7.2 eq 4 xp xn 11.68} {
        set y [at $row [expr {$row_n + $centre}]]
        place $name$row [expr {$row eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}] 0 $y 0 w $w l 0.13 nf 1 guard 1
        hook $p -0.255 $y
        hook $n 0.255 $y
        gate_pads 0 $y $w
        set pad [expr {$row_n + $centre + $w / 2.0}]
        via 2 0 [at $row [expr {$pad + 0.22}]]
        rect metal3 -0.15 [at $row $pad] 0.15 [at $row [expr {$pad + 0.5}]]
        via 3 0 [at $row [expr {$pad + 0.35}]]
        lappend span($axis) [at $row [expr {$pad + 0.35}]]
    }
    foreach x {-0.765 0.765} {rect metal1 [expr {$x - 0.08}] [at $row $row_n] [expr {$x + 0.08}] [at $row [expr {$row_n + 14.35}]]}
}
drop eq_axis eq
drop eqb_axis eqb

# SUPPLY RAILS AND WELL
rect metal1 -34.0 [at n [expr {$row_n + 0.07}]] 34.0 [at n [expr {$row_n + 0.23}]]
rect metal1 -33.4 [at p [expr {$row_n + 0.07}]] 33.4 [at p [expr {$row_n + 0.23}]]
rect nwell -29.2 [at p [expr {$row_n + 14.73}]] 26.6 [at p [expr {$row_n - 0.31}]]
foreach side {p n} {
    set s [expr {$side eq "p" ? -1 : 1}]
    stack [expr {$s * 33.8}] [at n [expr {$row_n + 0.15}]]
    lappend span(vss_$side) [at n [expr {$row_n + 0.15}]] 0.3
    stack [expr {$s * 33.2}] [at p [expr {$row_n + 0.15}]]
    lappend span(vdd_$side) [at p [expr {$row_n + 0.15}]] 0.3
}

# PRESET DIVIDER
# rtop and rbot as one rhigh pair beside the input resistor, joined at mid along the bottom.
place r_divider rhigh -25.9 29.0 0 w 1 l 1.3 b 0 bar 0 nx 2 guard 1
hook dtop -26.64 29.89
rect metal2 -25.31 29.89 -25.01 31.45
hook dbot -25.16 31.3
rect metal2 -27.07 27.925 -24.73 28.295
hook mid_p -25.9 28.11
rect metal1 -25.38 30.6 -25.22 [expr {$row_n + 0.23}]

# GATE CHANNEL
foreach {track net} {pre pre phi1 phi1 phi1b phi1b eq eq preb preb eqb eqb mid_p mid mid_n mid} {drop $track $net}
foreach track {shp shn pre phi1 phi1b eq vrefp vrefn} {lappend span($track) 0.3}

# INTEGRATION CAPACITOR C1
# A is v1p, B is v1n and D a dummy with both plates on vss; the first line is the top row.
set c1_rows {
    DDDDDD
    DBAABD
    DABBAD
    DBAABD
    DABBAD
    DDDDDD
}
set c1_rows [lreverse $c1_rows]
proc unit_x {c} {expr {($c - 2.5) * $::c1_pitch}}
proc unit_y {r} {expr {$::c1_y + ($r - 2.5) * $::c1_pitch}}

# Every active column carries one topmetal2 strip of each side, p on its left half and n on its
# right, so that turning the array about its centre swaps the two sides' wiring as it swaps A and B.
proc strip {side c} {
    expr {[unit_x $c] + ($side eq "p" ? -7 : 7)}
}

set bus_y(p) 73.5
set bus_y(n) 78.5
for {set r 0} {$r < 6} {incr r} {
    for {set c 0} {$c < 6} {incr c} {
        place c1_$r$c cap_cmim [unit_x $c] [unit_y $r] 0 w 28.8 l 28.8
        set side [dict get {A p B n D -} [string index [lindex $c1_rows $r] $c]]
        if {$side eq "-"} continue
        foreach dy {-5 5} {square via6 [strip $side $c] [expr {[unit_y $r] + $dy}] 0.95}
    }
}

# one metal5 sheet for every bottom plate, on vss
rect metal5 [expr {[unit_x 0] - 15.5}] [expr {[unit_y 0] - 15.5}] [expr {[unit_x 5] + 15.5}] [expr {[unit_y 5] + 15.5}]

# dummy top plates bridged to their ring neighbours and dropped to metal5
for {set r 0} {$r < 6} {incr r} {
    for {set c 0} {$c < 6} {incr c} {
        foreach {dr dc} {0 1 1 0} {
            set r2 [expr {$r + $dr}]
            set c2 [expr {$c + $dc}]
            if {$r2 > 5 || $c2 > 5} continue
            if {[string index [lindex $c1_rows $r] $c] ne "D" || [string index [lindex $c1_rows $r2] $c2] ne "D"} continue
            set x [expr {([unit_x $c] + [unit_x $c2]) / 2}]
            set y [expr {([unit_y $r] + [unit_y $r2]) / 2}]
            set along [expr {$dc ? 1.6 : 5}]
            set across [expr {$dc ? 5 : 1.6}]
            rect metal6 [expr {$x - $along}] [expr {$y - $across}] [expr {$x + $along}] [expr {$y + $across}]
            square via5 $x $y 0.31
        }
    }
}

# topmetal1 buses under the array, topmetal2 strips up the columns and trunks up the axis
foreach {side trunk} {p -3 n 3} {
    rect metal6 [expr {[strip $side 1] - 1}] [expr {$bus_y($side) - 1.5}] [expr {[strip $side 4] + 1}] [expr {$bus_y($side) + 1.5}]
    foreach c {1 2 3 4} {
        set x [strip $side $c]
        rect metal7 [expr {$x - 1}] [expr {$bus_y($side) - 1.5}] [expr {$x + 1}] [expr {[unit_y 4] + 7}]
        square via6 $x $bus_y($side) 0.95
    }
    rect metal7 [expr {$trunk - 1}] [expr {$bus_y($side) - 1.5}] [expr {$trunk + 1}] [expr {[unit_y 5] + 17}]
    square via6 $trunk $bus_y($side) 0.95
    pin v1$side metal7 $trunk [expr {[unit_y 5] + 16}]
}

# v1 down to its metal4 track, v1n stepping down on metal5 from the upper bus
foreach side {p n} {
    set x $track_x(v1$side)
    rect metal5 [expr {$x - 0.5}] [expr {$bus_y(p) - 0.5}] [expr {$x + 0.5}] [expr {$bus_y($side) + 0.5}]
    via 4 $x $bus_y(p)
    square via5 $x $bus_y($side) 0.31
    square metal6 $x $bus_y($side) 0.85
    lappend span(v1$side) $bus_y(p)
}

# vss up to the metal5 sheet, well clear of the MIM edge for the via4 rule
foreach side {p n} {
    set x $track_x(vss_$side)
    set y [expr {[unit_y 0] - 19.1}]
    rect metal5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {[unit_y 0] - 15}]
    via 4 $x $y
    lappend span(vss_$side) $y
}

# TRACKS AND LINES
# Each signal track runs as far as its twin on the other side, so that both cross the same lines.
foreach {p n} {shp shn rp1 rn1 rp2 rn2 rp3 rn3 xp xn v1p v1n} {
    set both [concat $span($p) $span($n)]
    set span($p) $both
    set span($n) $both
}
foreach {track x} [array get track_x] {
    if {![info exists span($track)]} continue
    rect metal4 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$span($track)] - 0.15}] \
        [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$span($track)] + 0.15}]
}
# Each gate line reaches as far on both sides, so that the p and n tracks cross the same lines.
foreach {net y} [array get line_y] {
    set reach_x [tcl::mathfunc::max {*}[lmap x $reach($net) {expr {abs($x)}}]]
    rect metal3 [expr {-$reach_x - 0.15}] [expr {$y - 0.15}] [expr {$reach_x + 0.15}] [expr {$y + 0.15}]
}

# PORTS
foreach net {shp shn pre phi1 phi1b eq vrefp vrefn} {pin $net metal4 $track_x($net) 0.3}
pin vss metal4 $track_x(vss_p) 0.3
pin vdd metal4 $track_x(vdd_p) 0.3

gds write integrator
quit -noprompt
