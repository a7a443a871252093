# Edge combiner layout

# NAND2 pairs: pull-up W, pull-down W (um); the dummy pair is drawn alike
set pair_p 2.2
set pair_n 2.0
# NAND3 merge: pull-up W by input, stacked pull-down W
set merge_p {1.3 1.5 1.8}
set merge_n 2.5

source [file join [file dirname [info script]] common.tcl]
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
load edge_combiner

# Rows and gap tracks, bottom up
# The nfets stand below the gap and the pfets hang above it, so the tap inputs
# cross only the nfet row on their way in from the bottom edge.
set nmax [expr {max($pair_n, $merge_n)}]
set pmax [expr {max($pair_p, [lindex $merge_p 2])}]
set yvss 0.5
set ngap [snapum [expr {$yvss + 0.96 + $nmax}]]
set pgap [expr {$ngap + 1.9}]
set yin [expr {$ngap + 0.4}]
set yhop [expr {$ngap + 0.95}]
set ypulse [expr {$ngap + 1.5}]
set yvdd [snapum [expr {$pgap + $pmax + 0.96}]]
set ytop [expr {$yvdd + 0.6}]

# One column, nfet below the gap and pfet above, gates joined
set x 0.0
proc column {name pw nw nvia} {
    global x ngap pgap
    if {$x == 0} {set x 1.0} else {set x [expr {$x + 1.05}]}
    facing ${name}N nfet_01v8 $nw 0.15 $x $ngap up $nvia
    if {[string match M* $name]} {set ptype pfet_01v8} else {set ptype pfet_01v8_hvt}
    facing ${name}P $ptype $pw 0.15 $x $pgap down 1
    join_gates ${name}N ${name}P
    return $x
}

# Tap input from the bottom edge to a gate stub
proc input {pin name} {
    global yin
    set xs [expr {[dev ${name}N x] + 0.35}]
    stub ${name}N $yin
    via1 $xs $yin
    wire m2 0.2 $xs 0.2 $xs $yin
    pin $pin m2 [expr {$xs - 0.16}] 0 [expr {$xs + 0.16}] 0.4
}

# Drain of a pfet down to a gap track
proc drop {name y} {
    set xd [dev $name drain]
    wire m1 0.23 $xd [drain_end $name] $xd $y
}

proc to_vdd {name} {
    global yvdd
    wire m1 0.23 [dev $name source] [dev $name yhi] [dev $name source] $yvdd
}

# Four NAND2 gates drawn alike, each followed by the merge input it drives
# The dummy gate on T6 comes first so that PULSE ends at the last merge input.
set taps {{T0 T1} {T2 T3} {T4 T5} {T6 VDD}}
foreach k {3 0 1 2} {
    column A$k $pair_p $pair_n 1
    column B$k $pair_p $pair_n 100
    lassign [lindex $taps $k] ta tb
    input $ta A$k
    if {$tb eq "VDD"} {
        # Tie the spare input high through its pull-up source
        set xs [expr {[dev B${k}N x] + 0.35}]
        stub B${k}N $yin
        wire m1 0.23 [expr {$xs - 0.05}] $yin [expr {$xs - 0.05}] [expr {$pgap + 0.3}]
    } else {
        input $tb B$k
    }

    # Output node: both pull-up drains and the top pull-down
    set xa [dev A${k}N drain]
    set xb [dev B${k}P drain]
    wire m1 0.23 $xa [drain_end A${k}N] $xa [drain_end A${k}P]
    drop B${k}P $yhop
    wire m1 0.23 $xa $yhop $xb $yhop

    # Stack node and supplies
    set ys [expr {$ngap - 1.0}]
    wire m1 0.23 [dev A${k}N source] $ys [dev B${k}N drain] $ys
    wire m1 0.23 [dev B${k}N source] [dev B${k}N ylo] [dev B${k}N source] $yvss
    to_vdd A${k}P
    to_vdd B${k}P

    # Merge gate k next to its pair, reached on a short m2 hop
    if {$k < 3} {
        column M$k [lindex $merge_p $k] $merge_n [expr {$k == 0 ? 1 : 100}]
        set xg [expr {[dev M${k}N x] + 0.35}]
        stub M${k}N $yhop
        via1 $xb $yhop
        via1 $xg $yhop
        wire m2 0.2 $xb $yhop $xg $yhop
        to_vdd M${k}P
    }
}
set xright [snapum [expr {$x + 1.2}]]

# PULSE on m2 across the three merge pull-ups and the top pull-down
set x0 [dev M0N drain]
wire m1 0.23 $x0 [drain_end M0N] $x0 [drain_end M0P]
via1 $x0 $ypulse
foreach k {1 2} {
    drop M${k}P $ypulse
    via1 [dev M${k}P drain] $ypulse
}
wire m2 0.2 $x0 $ypulse $xright $ypulse
pin PULSE m2 [expr {$xright - 0.4}] [expr {$ypulse - 0.16}] $xright [expr {$ypulse + 0.16}]

# Pull-down stack of the merge on m3 across the pairs between its devices
foreach upper {M0N M1N} lower {M1N M2N} y [list [expr {$ngap - 0.5}] [expr {$ngap - 1.6}]] {
    set x1 [dev $upper source]
    set x2 [dev $lower drain]
    stack $x1 $y m3
    stack $x2 $y m3
    wire m3 0.3 $x1 $y $x2 $y
}
wire m1 0.23 [dev M2N source] [dev M2N ylo] [dev M2N source] $yvss

# Supply rails with their taps
rect nwell 0 [expr {$pgap - 0.6}] $xright [expr {$yvdd + 0.6}]
ntap_rail 0.4 [expr {$xright - 0.4}] $yvdd
ptap_rail 0.4 [expr {$xright - 0.4}] $yvss
pin VDD m1 0 [expr {$yvdd - 0.3}] $xright [expr {$yvdd + 0.3}]
pin VSS m1 0 [expr {$yvss - 0.3}] $xright [expr {$yvss + 0.3}]

finish edge_combiner $out
