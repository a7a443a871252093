# Delay line layout

# Device sizes, W and L in um, one finger each
set buffer_p {pfet_01v8_hvt 1.0 0.15}
set buffer_n {nfet_01v8 0.5 0.15}
set starve_p {pfet_01v8 14.4 0.5}
set keeper_p {pfet_01v8 0.42 1.0}
set inverter_p {pfet_01v8 7.2 0.15}
set inverter_n {nfet_01v8 3.6 0.15}
set starve_n {nfet_01v8 9.2 0.5}
set keeper_n {nfet_01v8 0.42 1.0}
set tap_p {pfet_01v8 3.0 0.16}
set tap_n {nfet_01v8 2.0 0.15}
set out_p {pfet_01v8_hvt 3.0 0.15}
set out_n {nfet_01v8 1.5 0.15}
set taps 8
# One more stage after the last tap, so the last tap sees the same load as the rest
set stages 9
set decap {pfet_01v8 60 4}
set decap_rows 11

source [file join [file dirname [info script]] common.tcl]
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
load delay_line

# Rows and gap tracks, bottom up
# The pfets hang below the gap and the nfets stand above it, so every gate pad
# and every signal drain contact faces the gap. The tap wires leave through the
# shorter nfet row to the combiner side at the top.
set tallest_p [expr {max([lindex $starve_p 1], [lindex $out_p 1])}]
set tallest_n [expr {max([lindex $starve_n 1], [lindex $out_n 1])}]
set yvdd 0.5
# The tallest pfet ends 0.55 um above the VDD rail, so its far end at the gap
# stays within the 15 um that LU.3 allows from the rail's n-tap.
set pgap [snapum [expr {$yvdd + 0.55 + $tallest_p}]]
set ngap [expr {$pgap + 1.5}]
set ybias [expr {$pgap + 0.4}]
set yhop $ybias
set ystage [expr {$pgap + 0.85}]
set ytrackp [expr {$pgap - 1.2}]
set ytrackn [expr {$ngap + 1.2}]
set yrailp [expr {$pgap - 0.21}]
set yrailn [expr {$ngap + 0.21}]
set yvss [snapum [expr {$ngap + $tallest_n + 0.96}]]
set ytop [expr {$yvss + 0.6}]

# Column pitch from the diffusion widths, at least what the gap contacts need
proc halfwidth {type w l} {
    if {[string match pfet* $type]} {set c pdc} else {set c ndc}
    set d [lindex [measure $type [list w $w l $l nf 1 m 1 guard 0 viagate 0] $c] 2]
    return [expr {([lindex $d 2] - [lindex $d 0]) / 2.0 + 0.06}]
}
set x 0.0
set previous 0.0
proc next {p n} {
    global x previous
    set h [expr {max([halfwidth {*}$p], [halfwidth {*}$n])}]
    if {$previous > 0} {
        set x [snapum [expr {$x + max($previous + $h + 0.3, 1.05)}]]
    } else {
        set x [snapum [expr {$x + $h + 0.5}]]
    }
    set previous $h
    return $x
}

# One column: pfet below the gap, nfet above, optional shared gate
proc place {name p n {via 100} {shared 1}} {
    global pgap ngap
    set xc [next $p $n]
    lassign $p ptype pw pl
    lassign $n ntype nw nl
    facing ${name}P $ptype $pw $pl $xc $pgap up $via
    facing ${name}N $ntype $nw $nl $xc $ngap down $via
    if {$shared} {join_gates ${name}P ${name}N}
    return $xc
}

# Sources to the rails
proc rails {name} {
    global yvdd yvss
    wire m1 0.23 [dev ${name}P source] [dev ${name}P ylo] [dev ${name}P source] $yvdd
    wire m1 0.23 [dev ${name}N source] [dev ${name}N yhi] [dev ${name}N source] $yvss
}

# Drain strap across the gap
proc strap {name} {
    set xd [dev ${name}P drain]
    wire m1 0.23 $xd [drain_end ${name}P] $xd [drain_end ${name}N]
}

# Dummy pair with every terminal on its rail
proc dummy {name p n} {
    global pgap ngap yvdd yvss
    set xc [place $name $p $n 100 0]
    stub ${name}P [expr {$pgap + 0.4}]
    stub ${name}N [expr {$ngap - 0.4}]
    wire m1 0.23 [expr {$xc + 0.3}] [expr {$pgap + 0.4}] [expr {$xc + 0.3}] [expr {$pgap - 0.3}]
    wire m1 0.23 [expr {$xc + 0.3}] [expr {$ngap - 0.4}] [expr {$xc + 0.3}] [expr {$ngap + 0.3}]
    foreach device [list ${name}P ${name}N] rail [list $yvdd $yvss] {
        foreach c [list [dev $device drain] [dev $device source]] {
            wire m1 0.23 $c [dev $device ylo] $c $rail
            wire m1 0.23 $c [dev $device yhi] $c $rail
        }
    }
}

# Place the dummy stage at the left end, so the signal runs right to left
dummy DL $inverter_p $inverter_n
for {set k [expr {$stages - 1}]} {$k >= 0} {incr k -1} {
    place S${k}U $out_p $out_n 1
    place S${k}T $tap_p $tap_n 1
    place S${k}I $inverter_p $inverter_n 1
    place S${k}K $keeper_p $starve_n
    place S${k}S $starve_p $keeper_n
}
set xb [place XB $buffer_p $buffer_n 1]
dummy DR $inverter_p $inverter_n
set xright [snapum [expr {$x + 1.2}]]

# Input buffer, IN from the right edge
stub XBN $ystage
via1 [expr {$xb + 0.35}] $ystage
wire m2 0.2 [expr {$xb + 0.35}] $ystage $xright $ystage
pin IN m2 [expr {$xright - 0.4}] [expr {$ystage - 0.16}] $xright [expr {$ystage + 0.16}]
rails XB
strap XB
set driving [dev XBP drain]
via1 $driving $ystage

for {set k 0} {$k < $stages} {incr k} {
    # Bias gates up to the m4 tracks over the rows
    set xs [expr {[dev S${k}SP x] + 0.35}]
    stub S${k}SP $ybias
    stack $xs $ybias m4
    wire m4 0.3 $xs $ybias $xs $ytrackp
    set xs [expr {[dev S${k}KP x] + 0.35}]
    stub S${k}KP $ybias
    stack $xs $ybias m4
    wire m4 0.3 $xs $ybias $xs $ytrackn

    # Virtual rails on m2 from the inverter sources to the starving and keeper drains
    foreach row {P N} y [list $yrailp $yrailn] {
        set x1 [dev S${k}I$row source]
        set x2 [dev S${k}S$row drain]
        foreach c [list $x1 [dev S${k}K$row drain] $x2] {via1 $c $y}
        wire m2 0.32 $x1 $y $x2 $y
    }
    foreach column [list S${k}S S${k}K S${k}T S${k}U] {rails $column}

    # Stage input on the m2 track from the previous drain
    set xi [expr {[dev S${k}IP x] + 0.35}]
    stub S${k}IN $ystage
    via1 $xi $ystage
    wire m2 0.2 $driving $ystage $xi $ystage

    # Stage node to the tap buffer, tap node to the output buffer
    strap S${k}I
    stub S${k}TP $yhop
    wire m1 0.23 [dev S${k}IP drain] $yhop [expr {[dev S${k}TP x] + 0.35}] $yhop
    strap S${k}T
    stub S${k}UP $yhop
    wire m1 0.23 [dev S${k}TP drain] $yhop [expr {[dev S${k}UP x] + 0.35}] $yhop
    set driving [dev S${k}IP drain]
    if {$k < $stages - 1} {via1 $driving $ystage}

    # Tap wire straight up through the nfet row to the combiner side
    strap S${k}U
    if {$k >= $taps} continue
    set xt [dev S${k}UN drain]
    set yt [drain_end S${k}UN]
    via1 $xt $yt
    wire m2 0.2 $xt $yt $xt [expr {$ytop - 0.2}]
    pin T$k m2 [expr {$xt - 0.16}] [expr {$ytop - 0.4}] [expr {$xt + 0.16}] $ytop
}

# Bias tracks from the right edge
# They run on m4 over the rows, clear of the stage and tap wiring in the gap.
set last [expr {$stages - 1}]
wire m4 0.3 [expr {[dev S${last}SP x] + 0.35}] $ytrackp $xright $ytrackp
wire m4 0.3 [expr {[dev S${last}KP x] + 0.35}] $ytrackn $xright $ytrackn
pin VSP m4 [expr {$xright - 0.5}] [expr {$ytrackp - 0.2}] $xright [expr {$ytrackp + 0.2}]
pin VSN m4 [expr {$xright - 0.5}] [expr {$ytrackn - 0.2}] $xright [expr {$ytrackn + 0.2}]

# Decoupling rows under the VDD rail
# Each row is one wide finger turned on its side, so the extracted netlist carries one
# device a row. Its source and drain strips drop onto the VDD rails above and below it,
# and its gate is contacted at both ends from an m2 strap.
lassign $decap dtype dw dl
set dparams [list w $dw l $dl nf 1 m 1 guard 0 viagate 0 topc 1 botc 1]
set dx 1.0
set xvdd -0.8
set xvss -1.8
set rail $yvdd
set gates {}
for {set r 0} {$r < $decap_rows} {incr r} {
    # Place the finger and turn it so its length runs along the row
    box values [um $dx] [um 0] [um $dx] [um 0]
    magic::gencell sky130::sky130_fd_pr__$dtype D$r {*}$dparams
    select cell D$r
    rotate 90
    set placed [box values]
    set height [expr {([lindex $placed 3] - [lindex $placed 1]) * $::grid}]
    set length [expr {([lindex $placed 2] - [lindex $placed 0]) * $::grid}]
    set ybase [snapum [expr {$rail - 0.5 - $height}]]
    move to [um $dx] [um $ybase]
    select clear

    # Source and drain strips to the rails on either side
    set below [snapum [expr {$ybase - 0.5}]]
    rect m1 [expr {$dx + 1.0}] $below [expr {$dx + $length - 1.0}] [expr {$ybase + 0.44}]
    rect m1 [expr {$dx + 1.0}] [expr {$ybase + $height - 0.44}] [expr {$dx + $length - 1.0}] $rail
    ntap_rail 0.4 [expr {$xright - 0.4}] $below
    rect m1 $xvdd [expr {$below - 0.3}] $xright [expr {$below + 0.3}]

    # Gate contacts at both ends
    set ygate [snapum [expr {$ybase + $height / 2.0}]]
    foreach xg [list [expr {$dx + 0.18}] [expr {$dx + $length - 0.18}]] {
        mcon $xg $ygate
        via1 $xg $ygate
    }
    lappend gates $ygate
    set rail $below
}
set xgate_left [expr {$dx + 0.18}]
set xgate_right [expr {$dx + $length - 0.18}]
if {$xgate_right > $xright - 0.5} {
    error "decoupling rows wider than the line"
}

# Gate straps down to a bus under the last rail, then up to VSS at the left end
set ybus [snapum [expr {$rail - 0.8}]]
foreach xg [list $xgate_left $xgate_right] {
    wire m2 0.32 $xg [lindex $gates 0] $xg $ybus
}
wire m2 0.4 $xvss $ybus $xgate_right $ybus
wire m2 0.4 $xvss $ybus $xvss $yvss
via1 $xvss $yvss
rect m1 [expr {$xvss - 0.3}] [expr {$yvss - 0.3}] 0 [expr {$yvss + 0.3}]

# VDD strap at the left end over every rail
wire m1 0.4 $xvdd $rail $xvdd $yvdd
rect m1 $xvdd [expr {$yvdd - 0.3}] 0 [expr {$yvdd + 0.3}]

# Supply rails with their taps
set nwelltop [expr {max([dev DLP top], [dev S0SP top], [dev S0KP top]) + 0.1}]
rect nwell [expr {$xvdd - 0.6}] [expr {$rail - 0.6}] $xright $nwelltop
ntap_rail 0.4 [expr {$xright - 0.4}] $yvdd
ptap_rail 0.4 [expr {$xright - 0.4}] $yvss
pin VDD m1 0 [expr {$yvdd - 0.3}] $xright [expr {$yvdd + 0.3}]
pin VSS m1 0 [expr {$yvss - 0.3}] $xright [expr {$yvss + 0.3}]

finish delay_line $out
