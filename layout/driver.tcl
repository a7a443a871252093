# Driver layout

# stage: pfet W, nfet W (totals, um), fingers of both
set stages {
    {2.0   1.0  1}
    {4.0   2.0  1}
    {9.1   2.8  2}
    {16.0  8.0  3}
    {36.7 11.3  7}
}
set coupling {11 11}
set bypass {22 22}

source [file join [file dirname [info script]] common.tcl]
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
load driver

# Per-finger widths on the 5 nm grid
set pmax 0
set nmax 0
foreach s $stages {
    lassign $s wp wn nf
    set pmax [expr {max($pmax, [snapum [expr {$wp / $nf}]])}]
    set nmax [expr {max($nmax, [snapum [expr {$wn / $nf}]])}]
}

# Rows, bottom up
set yvss 0.3
set ntop [snapum [expr {$yvss + 0.96 + $nmax}]]
set ymid [expr {$ntop + 0.8}]
set pbot [expr {$ntop + 1.6}]
set yvdd [snapum [expr {$pbot + $pmax + 0.9}]]

# Inverters, left to right
set spine 1.2
set index 1
set input {}
foreach s $stages {
    lassign $s wp wn nf
    set fp [snapum [expr {$wp / $nf}]]
    set fn [snapum [expr {$wn / $nf}]]

    # Single-finger stage: gate pads face the gap, drain strap on the right
    if {$nf == 1} {
        set xc [snapum [expr {$spine + 0.5}]]
        facing M${index}N nfet_01v8_lvt $fn 0.15 $xc $ntop up 1 100 1
        facing M${index}P pfet_01v8 $fp 0.15 $xc $pbot down 1 100 1
        join_gates M${index}N M${index}P
        stub M${index}N $ymid -1
        set xs [expr {$xc - 0.35}]
        via1 $xs $ymid
        if {$input eq ""} {
            pin PULSE m2 0 [expr {$ymid - 0.16}] 0.5 [expr {$ymid + 0.16}]
            wire m2 0.2 0.25 $ymid $xs $ymid
        } else {
            wire m2 0.2 $input $ymid $xs $ymid
        }
        set xd [dev M${index}N drain]
        wire m1 0.23 $xd [drain_end M${index}N] $xd [drain_end M${index}P]
        via1 $xd $ymid
        wire m1 0.23 [dev M${index}N source] [dev M${index}N ylo] [dev M${index}N source] $yvss
        wire m1 0.23 [dev M${index}P source] [dev M${index}P yhi] [dev M${index}P source] $yvdd
        set input $xd
        set last $xd
        set spine [snapum [expr {$xd + 0.7}]]
        incr index
        continue
    }
    if {$nf == 1} {set pitch 0.44} else {set pitch 0.475}
    set xc [snapum [expr {$spine + 0.5 + $nf * $pitch / 2.0}]]
    mos M${index}P pfet_01v8 $fp 0.15 $nf $xc [expr {$pbot + $fp / 2.0}]
    mos M${index}N nfet_01v8_lvt $fn 0.15 $nf $xc [expr {$ntop - $fn / 2.0}]

    # Gate spine through the gap
    wire li 0.17 $spine [dev M${index}N top] $spine [dev M${index}P bottom]
    mcon $spine $ymid
    via1 $spine $ymid

    # Input from the previous stage or the port
    if {$input eq ""} {
        pin PULSE m2 0 [expr {$ymid - 0.16}] 0.5 [expr {$ymid + 0.16}]
        wire m2 0.32 0.25 $ymid $spine $ymid
    } else {
        wire m2 0.32 $input $ymid $spine $ymid
    }

    # Drains joined across the gap, sources to the rails
    foreach c [dev M${index}P drains] {
        wire m1 0.23 $c [dev M${index}N y] $c [dev M${index}P y]
        via1 $c $ymid
    }
    contacts_to M${index}P sources $yvdd
    contacts_to M${index}N sources $yvss
    set input [lindex [dev M${index}P drains] 0]
    set last [lindex [dev M${index}P drains] end]
    wire m2 0.32 $input $ymid $last $ymid
    set spine [snapum [expr {max([lindex [dev M${index}P sources] end], $last) + 0.7}]]
    incr index
}
set xright [expr {$spine - 0.2}]

# Supply rails with their taps
rect nwell 0 [expr {$pbot - 0.6}] $xright [expr {$yvdd + 0.6}]
ntap_rail 0.4 [expr {$xright - 0.4}] $yvdd
ptap_rail 0.4 [expr {$xright - 0.4}] $yvss
pin VDD m1 0 [expr {$yvdd - 0.3}] $xright [expr {$yvdd + 0.3}]
pin VSS m1 0 [expr {$yvss - 0.3}] $xright [expr {$yvss + 0.3}]

# Coupling capacitor, bottom plate on the last drains
lassign $coupling cw cl
set xcap [expr {$xright + 1.0}]
set ycap [snapum [expr {$ymid - ($cl + 0.4) / 2.0}]]
box values [um $xcap] [um $ycap] [um $xcap] [um $ycap]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCC w $cw l $cl

# Flip it so that the bottom plate's via strip faces the driver
select cell XCC
sideways
select clear
via2 $last $ymid
wire m3 0.5 $last $ymid [expr {$xcap + 1.0}] $ymid
wire m2 0.32 $last $ymid $last $ymid

# Top plate out to ANT
set xant [expr {$xcap + $cw + 3.0}]
set yant [expr {$ycap + ($cl + 0.4) / 2.0}]
rect m4 [expr {$xcap + $cw}] [expr {$yant - 1.0}] $xant [expr {$yant + 1.0}]
pin ANT m4 [expr {$xant - 0.6}] [expr {$yant - 1.0}] $xant [expr {$yant + 1.0}]

# Decoupling capacitor below, top plate on VDD and bottom plate on VSS
lassign $bypass dw dl
set ycd [expr {min($ycap, 0) - 2.0 - $dl - 0.4}]
box values [um 0.6] [um $ycd] [um 0.6] [um $ycd]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCD w $dw l $dl
stack 3.0 $yvss m3
wire m3 0.6 3.0 $yvss 3.0 [expr {$ycd + $dl}]
stack 1.6 $yvdd m4
wire m4 0.6 1.6 $yvdd 1.6 [expr {$ycd + $dl - 1.0}]

finish driver $out
