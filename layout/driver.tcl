# Driver layout

# Stages: pfet W, L and fingers, then nfet W, L and fingers (W totals in um)
# The output stage has no pfet, the poly resistor pulls drive up.
set stages {
    {3.9 0.15 2   2.75 0.15 1}
    {10.2 0.15 2  3.4 0.15 2}
    {0   0    0  16.0 0.15 4}
}
set pullup {4 12.5}
set coupling {11 11}
set bypass {22 22}

source [file join [file dirname [info script]] common.tcl]
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
load driver

# Per-finger widths on the 5 nm grid
set pmax 0
set nmax 0
foreach s $stages {
    lassign $s wp lp fp wn ln fn
    if {$fp > 0} {set pmax [expr {max($pmax, [snapum [expr {$wp / $fp}]])}]}
    set nmax [expr {max($nmax, [snapum [expr {$wn / $fn}]])}]
}

# Rows, bottom up
set yvss 0.3
set ntop [snapum [expr {$yvss + 0.96 + $nmax}]]
set ymid [expr {$ntop + 0.8}]
set pbot [expr {$ntop + 1.6}]
set yvdd [snapum [expr {$pbot + $pmax + 0.9}]]

# Place a device so that its gate spine lands on the given x
proc mos_at {name type w l nf spine y} {
    set params [list w $w l $l nf $nf m 1 guard 0 viagate 0 topc 1 botc 1]
    if {[string match pfet* $type]} {set diffc pdc} else {set diffc ndc}
    set diff [lindex [measure $type $params $diffc] 2]
    set x [snapum [expr {$spine + 0.415 - [lindex $diff 0]}]]
    return [mos $name $type $w $l $nf $x $y]
}

# Inverters, left to right
# The pfet and nfet of a stage may differ in fingers, so both are placed from
# the same spine and their drains meet on an m2 bus in the gap.
set spine 1.2
set index 1
set input {}
foreach s $stages {
    lassign $s wp lp fp wn ln fn
    set wnf [snapum [expr {$wn / $fn}]]
    mos_at M${index}N nfet_01v8_lvt $wnf $ln $fn $spine [expr {$ntop - $wnf / 2.0}]
    set devices [list M${index}N]
    if {$fp > 0} {
        set wpf [snapum [expr {$wp / $fp}]]
        mos_at M${index}P pfet_01v8 $wpf $lp $fp $spine [expr {$pbot + $wpf / 2.0}]
        lappend devices M${index}P
        set reach [dev M${index}P bottom]
    } else {
        set reach $ymid
    }

    # Gate spine through the gap
    wire li 0.17 $spine [dev M${index}N top] $spine $reach
    mcon $spine $ymid
    via1 $spine $ymid

    # Input from the previous stage or the port
    if {$input eq ""} {
        pin PULSE m2 0 [expr {$ymid - 0.16}] 0.5 [expr {$ymid + 0.16}]
        wire m2 0.32 0.25 $ymid $spine $ymid
    } else {
        wire m2 0.32 $input $ymid $spine $ymid
    }

    # Drains down to the m2 bus in the gap, sources to the rails
    set drains {}
    foreach device $devices {
        foreach c [dev $device drains] {
            wire m1 0.23 $c [dev $device y] $c $ymid
            via1 $c $ymid
            lappend drains $c
        }
    }
    set ends [concat $drains [dev M${index}N sources]]
    if {$fp > 0} {
        contacts_to M${index}P sources $yvdd
        lappend ends {*}[dev M${index}P sources]
    }
    contacts_to M${index}N sources $yvss
    set input [tcl::mathfunc::min {*}$drains]
    set last [tcl::mathfunc::max {*}$drains]
    wire m2 0.32 $input $ymid $last $ymid
    set spine [snapum [expr {[tcl::mathfunc::max {*}$ends] + 0.7}]]
    incr index
}
set xright [expr {$spine - 0.2}]

# Supply rails with their taps
rect nwell 0 [expr {$pbot - 0.6}] $xright [expr {$yvdd + 0.6}]
ntap_rail 0.4 [expr {$xright - 0.4}] $yvdd
ptap_rail 0.4 [expr {$xright - 0.4}] $yvss
pin VDD m1 0 [expr {$yvdd - 0.3}] $xright [expr {$yvdd + 0.3}]
pin VSS m1 0 [expr {$yvss - 0.3}] $xright [expr {$yvss + 0.3}]

# Poly pull-up beside the output device
# The generator draws the body upward from a 2.15 um head, so the lower head
# sits on the drive bus and the upper head reaches VDD over a strap beside it.
lassign $pullup rw rl
set xres [expr {$xright + 1.2}]
set yres [snapum [expr {$ymid - 1.0}]]
box values [um $xres] [um $yres] [um $xres] [um $yres]
magic::gencell sky130::sky130_fd_pr__res_generic_po RP w $rw l $rl guard 0 m 1 nx 1
select cell RP
set rbox [box values]
select clear
set rleft [expr {[lindex $rbox 0] * $::grid}]
set rright [expr {[lindex $rbox 2] * $::grid}]
set rtop [expr {[lindex $rbox 3] * $::grid}]
set xhead [snapum [expr {($rleft + $rright) / 2.0}]]
set yhead [snapum [expr {$rtop - 1.0}]]

# Drive bus into the lower head
via1 $xhead $ymid
wire m2 0.32 $last $ymid $xhead $ymid

# Upper head to the VDD rail
set xstrap [expr {$rleft - 0.6}]
wire m1 0.6 $xright $yvdd $xstrap $yvdd
wire m1 0.6 $xstrap $yvdd $xstrap $yhead
wire m1 0.6 $xstrap $yhead $xhead $yhead

# Coupling capacitor, bottom plate on the lower head
lassign $coupling cw cl
set xcap [expr {$rright + 1.0}]
set ycap [snapum [expr {$ymid - ($cl + 0.4) / 2.0}]]
box values [um $xcap] [um $ycap] [um $xcap] [um $ycap]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCC w $cw l $cl

# Flip it so that the bottom plate's via strip faces the driver
select cell XCC
sideways
select clear
via2 $xhead $ymid
wire m3 0.5 $xhead $ymid [expr {$xcap + 1.0}] $ymid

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
