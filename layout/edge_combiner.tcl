# Edge combiner layout

# Device sizes for one finger, W and L in um
# Two-finger devices are drawn as two single-finger columns, so every gate pad
# faces the gap. LVS merges the parallel fingers.
set early_n {nfet_01v8_lvt 3.0 0.15}
set holder_p {pfet_01v8 1.5 0.15}
set late_p {pfet_01v8 2.5 0.15}
set late_n {nfet_01v8_lvt 2.5 0.15}
set output_p {pfet_01v8 5.0 0.15}
set output_n {nfet_01v8_lvt 1.25 0.15}

source [file join [file dirname [info script]] common.tcl]
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
load edge_combiner

# Rows and gap tracks, bottom up
# The nfets stand below the gap and the pfets hang above it, so the tap inputs
# cross only the nfet row on their way in from the bottom edge.
set nmax [expr {max([lindex $early_n 1], [lindex $late_n 1], [lindex $output_n 1])}]
set pmax [expr {max([lindex $late_p 1], [lindex $output_p 1])}]
set yvss 0.5
set ngap [snapum [expr {$yvss + 0.96 + $nmax}]]
set pgap [expr {$ngap + 1.9}]
set yin [expr {$ngap + 0.4}]
set yhop [expr {$ngap + 0.95}]
set ypulse [expr {$ngap + 1.5}]
set ystack [expr {$ngap - 1.0}]
set yvdd [snapum [expr {$pgap + $pmax + 0.96}]]
set ytop [expr {$yvdd + 0.6}]

# One column, nfet below the gap and pfet above, either may be left out
set x 0.0
proc column {name n p {nvia 100}} {
    global x ngap pgap
    if {$x == 0} {set x 1.0} else {set x [expr {$x + 1.05}]}
    if {$n ne ""} {facing ${name}N {*}$n $x $ngap up $nvia}
    if {$p ne ""} {facing ${name}P {*}$p $x $pgap down 1}
    if {$n ne "" && $p ne ""} {join_gates ${name}N ${name}P}
    return $x
}

# Gate contact of a column on m2 at a gap track
proc gate {name device y} {
    set xs [expr {[dev ${name}$device x] + 0.35}]
    stub ${name}$device $y
    via1 $xs $y
    return $xs
}

# Tap input from the bottom edge
proc input {pin xs} {
    global yin
    wire m2 0.2 $xs 0.2 $xs $yin
    pin $pin m2 [expr {$xs - 0.16}] 0 [expr {$xs + 0.16}] 0.4
}

# Drain of a signal device to a gap track, with a via up to m2
proc drop {name y} {
    set xd [dev $name drain]
    wire m1 0.23 $xd [drain_end $name] $xd $y
    via1 $xd $y
    return $xd
}

proc to_vdd {name} {
    global yvdd
    wire m1 0.23 [dev $name source] [dev $name yhi] [dev $name source] $yvdd
}

proc to_vss {name} {
    global yvss
    wire m1 0.23 [dev $name source] [dev $name ylo] [dev $name source] $yvss
}

# Four NAND2 gates drawn alike, each real one followed by its inverter
# The dummy gate on T6 comes first, so the outputs leave from the right.
set taps {{T0 T1} {T2 T3} {T4 T5} {T6 VDD}}
foreach k {3 0 1 2} {
    set ea early${k}a
    set eb early${k}b
    set la late${k}a
    set lb late${k}b
    column $ea $early_n "" 1
    column $eb $early_n $holder_p 1
    column $la $late_n $late_p 100
    column $lb "" $late_p
    lassign [lindex $taps $k] ta tb

    # Early tap on both pull-down fingers
    set x1 [gate $ea N $yin]
    set x2 [gate $eb N $yin]
    wire m2 0.2 $x1 $yin $x2 $yin
    input $ta $x2

    # Late tap on both pull-up fingers
    set x1 [gate $la N $yin]
    set x2 [gate $lb P $yin]
    wire m2 0.2 $x1 $yin $x2 $yin
    if {$tb eq "VDD"} {
        # Tie the spare input high through its pull-up source
        wire m1 0.23 [expr {$x1 - 0.05}] $yin [expr {$x1 - 0.05}] [expr {$pgap + 0.3}]
    } else {
        input $tb $x1
    }

    # Output node on m2 from every pull-up drain and the top pull-downs
    set xa [drop ${ea}N $yhop]
    set xd [dev ${eb}N drain]
    wire m1 0.23 $xd [drain_end ${eb}N] $xd [drain_end ${eb}P]
    via1 $xd $yhop
    drop ${la}P $yhop
    set xb [drop ${lb}P $yhop]
    wire m2 0.2 $xa $yhop $xb $yhop

    # Stack node and supplies
    wire m1 0.23 [dev ${ea}N source] $ystack [dev ${la}N drain] $ystack
    to_vss ${la}N
    foreach device [list ${eb}P ${la}P ${lb}P] {to_vdd $device}

    # Inverter k next to its pair, both fingers on the pair's track
    if {$k < 3} {
        set drains {}
        foreach finger {a b} {
            set name out${k}$finger
            column $name $output_n $output_p 1
            set xg [gate $name N $yhop]
            set xd [dev ${name}N drain]
            wire m1 0.23 $xd [drain_end ${name}N] $xd [drain_end ${name}P]
            via1 $xd $ypulse
            lappend drains $xd
            to_vdd ${name}P
            to_vss ${name}N
        }
        wire m2 0.2 $xb $yhop $xg $yhop
        wire m2 0.2 [lindex $drains 0] $ypulse [lindex $drains 1] $ypulse
        set outputs($k) [lindex $drains 1]
    }
}
set xright [snapum [expr {$x + 1.2}]]

# Outputs on m3 to the right edge, one track each
# A later output's track runs lower, so no track crosses an earlier riser.
foreach k {0 1 2} {
    set y [expr {$ypulse + 0.75 * (2 - $k)}]
    set xd $outputs($k)
    via2 $xd $ypulse
    wire m3 0.3 $xd $ypulse $xd $y
    wire m3 0.3 $xd $y $xright $y
    pin PULSE$k m3 [expr {$xright - 0.4}] [expr {$y - 0.15}] $xright [expr {$y + 0.15}]
}

# Supply rails with their taps
rect nwell 0 [expr {$pgap - 0.6}] $xright [expr {$yvdd + 0.6}]
ntap_rail 0.4 [expr {$xright - 0.4}] $yvdd
ptap_rail 0.4 [expr {$xright - 0.4}] $yvss
pin VDD m1 0 [expr {$yvdd - 0.3}] $xright [expr {$yvdd + 0.3}]
pin VSS m1 0 [expr {$yvss - 0.3}] $xright [expr {$yvss + 0.3}]

finish edge_combiner $out
