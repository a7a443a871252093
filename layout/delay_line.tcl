# Delay line layout

# Device sizes, W and L in um, one finger each
set buffer_p {pfet_01v8_hvt 1.0 0.15}
set buffer_n {nfet_01v8 0.5 0.15}
set starve_p {pfet_01v8 8.0 0.5}
set keeper_p {pfet_01v8 0.42 0.5}
set inverter_p {pfet_01v8_hvt 2.4 0.15}
set inverter_n {nfet_01v8 1.2 0.15}
set starve_n {nfet_01v8 4.0 0.5}
set keeper_n {nfet_01v8 0.42 0.15}
set tap_p {pfet_01v8_hvt 1.8 0.15}
set tap_n {nfet_01v8 1.0 0.15}
set out_p {pfet_01v8_hvt 3.0 0.15}
set out_n {nfet_01v8 1.5 0.15}
set stages 7
set space 0.6

source [file join [file dirname [info script]] common.tcl]
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
load delay_line

# Rows and gap tracks, bottom up
set yvss 0.5
set ntop [snapum [expr {$yvss + 0.96 + [lindex $starve_n 1]}]]
set ytap [expr {$ntop + 0.75}]
set ystage [expr {$ntop + 1.3}]
set yvsn [expr {$ntop + 1.85}]
set yvsp [expr {$ntop + 2.55}]
set pbot [expr {$ntop + 3.45}]
set yvdd [snapum [expr {$pbot + [lindex $starve_p 1] + 0.9}]]
set ytop [expr {$yvdd + 1.0}]

# Column helpers: left extent to the spine, right extent to the last contact
proc extent {l} {return [list [expr {$l / 2.0 + 0.645}] [expr {$l / 2.0 + 0.145}]]}
set reach 0.0
proc next {pl nl} {
    global x reach space
    set left [expr {max([lindex [extent $pl] 0], [lindex [extent $nl] 0])}]
    set x [snapum [expr {$x + $reach + $space + $left}]]
    set reach [expr {max([lindex [extent $pl] 1], [lindex [extent $nl] 1])}]
    return $x
}
proc place {name p n} {
    global ntop pbot
    lassign $p ptype pw pl
    lassign $n ntype nw nl
    return [column $name $ptype $pw $ntype $nw [next $pl $nl] $ntop $pbot $pl $nl]
}

# Dummy pair tied off to its rails
proc dummy {name p n} {
    global ntop pbot yvdd yvss
    lassign $p ptype pw pl
    lassign $n ntype nw nl
    set xc [next $pl $nl]
    mos ${name}P $ptype $pw $pl 1 $xc [expr {$pbot + $pw / 2.0}]
    mos ${name}N $ntype $nw $nl 1 $xc [expr {$ntop - $nw / 2.0}]
    wire li 0.17 [dev ${name}P spine] [dev ${name}P top] [dev ${name}P spine] $yvdd
    wire li 0.17 [dev ${name}N spine] [dev ${name}N bottom] [dev ${name}N spine] $yvss
    foreach c [concat [dev ${name}P drains] [dev ${name}P sources]] {
        wire m1 0.23 $c [dev ${name}P y] $c $yvdd
    }
    foreach c [concat [dev ${name}N drains] [dev ${name}N sources]] {
        wire m1 0.23 $c [dev ${name}N y] $c $yvss
    }
}

# Gate pad on a spine at one gap track
proc gate {spine y {top m2}} {
    mcon $spine $y
    via1 $spine $y
    if {$top eq "m3"} {via2 $spine $y}
}

# Dummy at the left end, then the input buffer
set x 0.6
dummy DL $inverter_p $inverter_n
set g [place XB $buffer_p $buffer_n]
gate $g $ystage
pin IN m2 0 [expr {$ystage - 0.16}] 0.4 [expr {$ystage + 0.16}]
wire m2 0.32 0.2 $ystage $g $ystage
contacts_to XBP sources $yvdd
contacts_to XBN sources $yvss
wire m1 0.23 [left XBP] [dev XBN y] [left XBP] [dev XBP y]
via1 [left XBP] $ystage
set driving [left XBP]

# Stages 0 to 6, one pitch and one orientation
for {set k 0} {$k < $stages} {incr k} {
    set gp [place S${k}SP $starve_p $keeper_n]
    set gn [place S${k}SN $keeper_p $starve_n]
    set gi [place S${k}I $inverter_p $inverter_n]
    set gt [place S${k}T $tap_p $tap_n]
    set go [place S${k}U $out_p $out_n]
    if {$k == 0} {set xfirst $gp}

    # Bias gates on the m3 tracks
    gate $gp $yvsp m3
    gate $gn $yvsn m3

    # Stage input from the previous stage or the buffer
    gate $gi $ystage
    wire m2 0.32 $driving $ystage $gi $ystage

    # Virtual rails on m2 across the starving devices and the inverter
    set yp [expr {$pbot + [lindex $keeper_p 1] / 2.0}]
    set yn [expr {$ntop - [lindex $keeper_n 1] / 2.0}]
    foreach c [list [left S${k}SPP] [left S${k}SNP] [right S${k}IP]] {
        wire m1 0.23 $c $yp $c [expr {$yp + 0.1}]
        via1 $c $yp
    }
    wire m2 0.32 [left S${k}SPP] $yp [right S${k}IP] $yp
    foreach c [list [left S${k}SPN] [left S${k}SNN] [right S${k}IN]] {
        wire m1 0.23 $c $yn $c [expr {$yn - 0.1}]
        via1 $c $yn
    }
    wire m2 0.32 [left S${k}SPN] $yn [right S${k}IN] $yn

    # Stage node, tap node and tap output across the gap
    foreach column [list S${k}I S${k}T S${k}U] {
        wire m1 0.23 [left ${column}P] [dev ${column}N y] [left ${column}P] [dev ${column}P y]
    }
    via1 [left S${k}IP] $ystage
    gate $gt $ystage
    set driving [left S${k}IP]
    via1 [left S${k}TP] $ytap
    gate $go $ytap
    wire m2 0.32 [left S${k}TP] $ytap $go $ytap

    # Supplies
    foreach column [list S${k}SP S${k}SN S${k}T S${k}U] {
        contacts_to ${column}P sources $yvdd
        contacts_to ${column}N sources $yvss
    }

    # Tap wire straight up to the combiner side
    set xt [left S${k}UP]
    via1 $xt [dev S${k}UP y]
    wire m2 0.32 $xt [dev S${k}UP y] $xt [expr {$ytop - 0.2}]
    pin T$k m2 [expr {$xt - 0.16}] [expr {$ytop - 0.4}] [expr {$xt + 0.16}] $ytop
}

# The last stage node drives the tap buffer alone
wire m2 0.32 $driving $ystage $gt $ystage

# Dummy at the right end
dummy DR $inverter_p $inverter_n
set xright [snapum [expr {$x + $reach + 0.8}]]

# Bias tracks from the left edge
wire m3 0.3 0.2 $yvsp $x $yvsp
wire m3 0.3 0.2 $yvsn $x $yvsn
pin VSP m3 0 [expr {$yvsp - 0.2}] 0.5 [expr {$yvsp + 0.2}]
pin VSN m3 0 [expr {$yvsn - 0.2}] 0.5 [expr {$yvsn + 0.2}]

# Supply rails with their taps
rect nwell 0 [expr {$pbot - 0.6}] $xright [expr {$yvdd + 0.6}]
ntap_rail 0.4 [expr {$xright - 0.4}] $yvdd
ptap_rail 0.4 [expr {$xright - 0.4}] $yvss
pin VDD m1 0 [expr {$yvdd - 0.3}] $xright [expr {$yvdd + 0.3}]
pin VSS m1 0 [expr {$yvss - 0.3}] $xright [expr {$yvss + 0.3}]

finish delay_line $out
