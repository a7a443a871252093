# Edge combiner layout

# NAND2 pairs: pull-up W, pull-down W (um); the dummy pair is drawn alike
set pair_p 2.2
set pair_n 2.0
# NAND3 merge: pull-up W by input, stacked pull-down W
set merge_p {1.3 1.5 1.8}
set merge_n 2.5
set pitch 1.6

source [file join [file dirname [info script]] common.tcl]
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
load edge_combiner

# Rows and gap tracks, bottom up
set yvss 1.0
set nmax [expr {max($pair_n, $merge_n)}]
set ntop [snapum [expr {$yvss + 0.96 + $nmax}]]
set yin [expr {$ntop + 0.75}]
set ypair [expr {$ntop + 1.35}]
set track0 [expr {$ntop + 2.0}]
set pbot [expr {$ntop + 4.3}]
set pmax [expr {max($pair_p, [lindex $merge_p 2])}]
set yvdd [snapum [expr {$pbot + $pmax + 0.9}]]

# Input on m2 from the bottom edge to a gate spine
proc input {name spine} {
    global yin
    mcon $spine $yin
    via1 $spine $yin
    wire m2 0.32 $spine $yin $spine 0.2
    pin $name m2 [expr {$spine - 0.16}] 0 [expr {$spine + 0.16}] 0.4
}

# Four NAND2 gates drawn alike
set x 1.4
set taps {{T0 T1} {T2 T3} {T4 T5} {T6 VDD}}
set outs {}
for {set k 0} {$k < 4} {incr k} {
    set a [column A$k pfet_01v8_hvt $pair_p nfet_01v8 $pair_n $x $ntop $pbot]
    set b [column B$k pfet_01v8_hvt $pair_p nfet_01v8 $pair_n [expr {$x + $pitch}] $ntop $pbot]
    lassign [lindex $taps $k] ta tb
    input $ta $a
    if {$tb eq "VDD"} {
        wire li 0.17 $b [dev B${k}P top] $b $yvdd
    } else {
        input $tb $b
    }

    # Output node: both pull-up drains and the top pull-down
    wire m1 0.23 [left A${k}P] [dev A${k}N y] [left A${k}P] [dev A${k}P y]
    wire m1 0.23 [left B${k}P] $ypair [left B${k}P] [dev B${k}P y]
    via1 [left A${k}P] $ypair
    via1 [left B${k}P] $ypair
    wire m2 0.32 [left A${k}P] $ypair [left B${k}P] $ypair

    # Stack node and supplies
    wire m1 0.23 [right A${k}N] [dev A${k}N y] [left B${k}N] [dev A${k}N y]
    contacts_to A${k}P sources $yvdd
    contacts_to B${k}P sources $yvdd
    contacts_to B${k}N sources $yvss
    lappend outs [left B${k}P]
    set x [expr {$x + 2 * $pitch}]
}

# NAND3 merge, stack from PULSE at the left to VSS at the right
set gates {}
for {set k 0} {$k < 3} {incr k} {
    lappend gates [column M$k pfet_01v8 [lindex $merge_p $k] nfet_01v8 $merge_n $x $ntop $pbot]
    contacts_to M${k}P sources $yvdd
    wire m1 0.23 [left M${k}P] $ypair [left M${k}P] [dev M${k}P y]
    via1 [left M${k}P] $ypair
    set x [expr {$x + $pitch}]
}
wire m1 0.23 [left M0N] [dev M0N y] [left M0N] $ypair
wire m1 0.23 [right M0N] [dev M0N y] [left M1N] [dev M0N y]
wire m1 0.23 [right M1N] [dev M1N y] [left M2N] [dev M1N y]
contacts_to M2N sources $yvss
set xright [expr {$x - $pitch + 1.2}]
wire m2 0.32 [left M0P] $ypair $xright $ypair
pin PULSE m2 [expr {$xright - 0.4}] [expr {$ypair - 0.16}] $xright [expr {$ypair + 0.16}]

# Pair outputs to the merge gates on m3 tracks
for {set k 0} {$k < 3} {incr k} {
    set y [expr {$track0 + 0.7 * $k}]
    set xo [lindex $outs $k]
    wire m2 0.32 $xo $ypair $xo $y
    via2 $xo $y
    set g [lindex $gates $k]
    mcon $g $y
    via1 $g $y
    via2 $g $y
    wire m3 0.3 $xo $y $g $y
}

# Supply rails with their taps
rect nwell 0 [expr {$pbot - 0.6}] $xright [expr {$yvdd + 0.6}]
ntap_rail 0.4 [expr {$xright - 0.4}] $yvdd
ptap_rail 0.4 [expr {$xright - 0.4}] $yvss
pin VDD m1 0 [expr {$yvdd - 0.3}] $xright [expr {$yvdd + 0.3}]
pin VSS m1 0 [expr {$yvss - 0.3}] $xright [expr {$yvss + 0.3}]

finish edge_combiner $out
