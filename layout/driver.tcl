# Driver layout

# Output nfets, one per pulse input: W total, L and fingers (um)
set outputs {
    {16.0 0.15 4}
    {16.0 0.15 4}
    {16.0 0.15 4}
}
set pullup {4 12.5}
set coupling {11 11}
set bypass {22 22}

source [file join [file dirname [info script]] common.tcl]
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
load driver

# Per-finger widths on the 5 nm grid
set nmax 0
foreach device $outputs {
    lassign $device wn ln fn
    set nmax [expr {max($nmax, [snapum [expr {$wn / $fn}]])}]
}

# Rows, bottom up
# The drive bus runs on m2 just above the devices, the gate tracks above it, one per
# input, and the VDD rail on top.
set yvss 0.3
set ntop [snapum [expr {$yvss + 0.96 + $nmax}]]
set ymid [expr {$ntop + 0.8}]
set pitch 0.7
set ytrack0 [expr {$ymid + 0.9}]
set yvdd [snapum [expr {$ytrack0 + [llength $outputs] * $pitch + 0.3}]]

# Place a device so that its gate spine lands on the given x
proc mos_at {name type w l nf spine y} {
    set params [list w $w l $l nf $nf m 1 guard 0 viagate 0 topc 1 botc 1]
    set diff [lindex [measure $type $params ndc] 2]
    set x [snapum [expr {$spine + 0.415 - [lindex $diff 0]}]]
    return [mos $name $type $w $l $nf $x $y]
}

# Output devices, left to right
set spine 1.2
set index 0
set drains {}
foreach device $outputs {
    lassign $device wn ln fn
    set wnf [snapum [expr {$wn / $fn}]]
    mos_at MN$index nfet_01v8_lvt $wnf $ln $fn $spine [expr {$ntop - $wnf / 2.0}]

    # Gate spine up past the drive bus to the input's own track
    set ytrack [expr {$ytrack0 + $index * $pitch}]
    wire li 0.17 $spine [dev MN$index top] $spine $ytrack
    mcon $spine $ytrack
    via1 $spine $ytrack
    pin PULSE$index m2 0 [expr {$ytrack - 0.16}] 0.5 [expr {$ytrack + 0.16}]
    wire m2 0.32 0.25 $ytrack $spine $ytrack

    # Drains up to the drive bus, sources down to VSS
    foreach c [dev MN$index drains] {
        wire m1 0.23 $c [dev MN$index y] $c $ymid
        via1 $c $ymid
        lappend drains $c
    }
    contacts_to MN$index sources $yvss
    set spine [snapum [expr {[tcl::mathfunc::max {*}[dev MN$index sources]] + 0.7}]]
    incr index
}
set first [tcl::mathfunc::min {*}$drains]
set last [tcl::mathfunc::max {*}$drains]
set xright [expr {$spine - 0.2}]

# Supply rails, the substrate tap under VSS
ptap_rail 0.4 [expr {$xright - 0.4}] $yvss
pin VDD m1 0 [expr {$yvdd - 0.3}] $xright [expr {$yvdd + 0.3}]
pin VSS m1 0 [expr {$yvss - 0.3}] $xright [expr {$yvss + 0.3}]

# Poly pull-up beside the output devices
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

# Drive bus from every drain into the lower head
via1 $xhead $ymid
wire m2 0.32 $first $ymid $xhead $ymid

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
