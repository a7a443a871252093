# Drawing helpers for the Barzel layouts

random seed 1
drc off
snap internal
set ::grid 0.005

proc snapum {v} {
    return [expr {round($v / $::grid) * $::grid}]
}

proc um {v} {
    return [format %.3fum [snapum $v]]
}

# Paint one rectangle given in microns
proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint a wire of the given width along a horizontal or vertical segment
proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    } else {
        rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    }
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Drop contacts and vias with metal pads on both sides
proc mcon {x y} {
    square li $x $y 0.33
    square m1 $x $y 0.29
    square mcon $x $y 0.17
}

proc via1 {x y} {
    square m1 $x $y 0.32
    square m2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square m2 $x $y 0.38
    square m3 $x $y 0.38
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square m3 $x $y 0.50
    square m4 $x $y 0.40
    square via3 $x $y 0.32
}

# Stack from metal1 up to the named metal
proc stack {x y top} {
    via1 $x $y
    if {$top in {m3 m4}} { via2 $x $y }
    if {$top eq "m4"} { via3 $x $y }
}

# Measure a device drawn in a scratch cell, in microns about its origin
proc measure {type params layer} {
    select clear
    set top [cellname list self]
    load measure_scratch
    box values 0 0 0 0
    sky130::sky130_fd_pr__${type}_draw [dict merge [sky130::sky130_fd_pr__${type}_defaults] $params]
    select top cell
    set cell [box values]
    set result {}
    foreach what [list pc $layer] {
        box values -100000 -100000 100000 100000
        select area $what
        lappend result [select bbox]
        select clear
    }
    load $top
    cellname delete measure_scratch
    set scaled {}
    foreach b [list $cell {*}$result] {
        set row {}
        foreach v $b {lappend row [expr {$v * $::grid}]}
        lappend scaled $row
    }
    return $scaled
}

# Place one generated MOS with its origin at (x, y) and record its terminals
# The generator alternates the gate contacts of a multi-finger L = 0.15 device
# between top and bottom, so every device gets a gate bar on both sides and a
# local-interconnect spine on its left that joins them.
proc mos {name type w l nf x y} {
    set params [list w $w l $l nf $nf m 1 guard 0 viagate 0 topc 1 botc 1]
    if {[string match pfet* $type]} {set diffc pdc} else {set diffc ndc}
    lassign [measure $type $params $diffc] cell poly diff
    box values [um [expr {$x + [lindex $cell 0]}]] [um [expr {$y + [lindex $cell 1]}]] \
        [um [expr {$x + [lindex $cell 0]}]] [um [expr {$y + [lindex $cell 1]}]]
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$params

    set first [expr {$x + [lindex $diff 0] + 0.085}]
    set pitch [expr {([lindex $diff 2] - [lindex $diff 0] - 0.17) / $nf}]
    set contacts {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend contacts [snapum [expr {$first + $j * $pitch}]]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [snapum [expr {$first + ($k + 0.5) * $pitch}]]
    }
    set top [snapum [expr {$y + [lindex $poly 3] - 0.085}]]
    set bottom [snapum [expr {$y + [lindex $poly 1] + 0.085}]]
    set spine [snapum [expr {[lindex $contacts 0] - 0.5}]]

    # Join the gate contacts
    set right [expr {[lindex $gates end] + 0.165}]
    # Bars sit 10 nm outward of the pads to keep 0.17 um from the contact strips.
    rect li [expr {$spine - 0.085}] [expr {$top - 0.075}] $right [expr {$top + 0.095}]
    rect li [expr {$spine - 0.085}] [expr {$bottom - 0.095}] $right [expr {$bottom + 0.075}]
    rect li [expr {$spine - 0.085}] [expr {$bottom - 0.095}] [expr {$spine + 0.085}] [expr {$top + 0.095}]

    # Sort the contacts into drains and sources
    # An even finger count puts sources on both outer contacts, so the output node
    # carries one drain strip fewer.
    set drains {}
    set sources {}
    set outer [expr {$nf % 2 == 0 ? 1 : 0}]
    set j 0
    foreach c $contacts {
        if {$j % 2 == $outer} {lappend drains $c} else {lappend sources $c}
        incr j
    }
    set ::dev($name) [dict create x $x y $y w $w top $top bottom $bottom spine $spine \
        drains $drains sources $sources gates $gates \
        ylo [expr {$y + [lindex $diff 1]}] yhi [expr {$y + [lindex $diff 3]}]]
    return $::dev($name)
}

proc dev {name key} {
    return [dict get $::dev($name) $key]
}

# Run the chosen connections of source or drain contacts to a level
proc contacts_to {name which yto} {
    set y [dev $name y]
    foreach c [dev $name $which] {
        wire m1 0.23 $c $y $c $yto
    }
}

# Tap strips under the supply rails
proc ntap_rail {x1 x2 y} {
    rect nsd [expr {$x1 - 0.125}] [expr {$y - 0.21}] [expr {$x2 + 0.125}] [expr {$y + 0.21}]
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect nsc [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
}

proc ptap_rail {x1 x2 y} {
    rect psd [expr {$x1 - 0.125}] [expr {$y - 0.21}] [expr {$x2 + 0.125}] [expr {$y + 0.21}]
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect psc [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
}

# Label a port on a metal rectangle
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make [incr ::portindex]
}
set ::portindex 0

# Flatten, check and write the cell
proc finish {cell out} {
    select top cell
    expand
    select clear
    drc style drc(full)
    drc check
    drc catchup
    set count [drc list count total]
    puts "$cell: $count Magic DRC errors"
    if {$count > 0} {
        foreach {why boxes} [drc listall why] {
            puts "  $why: [llength $boxes] at [lrange $boxes 0 2]"
        }
    }
    file mkdir $out
    gds write $out/$cell.gds
    puts "$cell: wrote $out/$cell.gds"
}

# Place one single-finger MOS against a gap edge and record its terminals
# A device facing up sits below the edge with its gate pad above its diffusion,
# one facing down sits above the edge with its pad below. The drain is the left
# contact. Drain vias of signal devices stop at the gap end to keep the metal short.
proc facing {name type w l x edge side {drainvia 100} {sourcevia 100} {mirror 0}} {
    if {$side eq "up"} {
        set params [list topc 1 botc 0]
        if {$drainvia != 100} {set drainvia -$drainvia}
    } else {
        set params [list topc 0 botc 1]
        if {$drainvia != 100} {set drainvia +$drainvia}
    }
    lappend params w $w l $l nf 1 m 1 guard 0 viagate 0 viadrn $drainvia viasrc $sourcevia
    if {[string match pfet* $type]} {set diffc pdc} else {set diffc ndc}
    lassign [measure $type $params $diffc] cell poly diff
    set half [expr {([lindex $diff 2] - [lindex $diff 0]) / 2.0}]
    if {$side eq "up"} {
        set y [expr {$edge - [lindex $diff 3] - 0.06}]
    } else {
        set y [expr {$edge - [lindex $diff 1] + 0.06}]
    }
    set y [snapum $y]
    box values [um [expr {$x + [lindex $cell 0]}]] [um [expr {$y + [lindex $cell 1]}]] \
        [um [expr {$x + [lindex $cell 0]}]] [um [expr {$y + [lindex $cell 1]}]]
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$params
    set offset [expr {$half - 0.085}]

    # Mirror to put the drain on the right
    if {$mirror} {
        select cell $name
        sideways
        select clear
        set offset [expr {-$offset}]
    }
    set ::dev($name) [dict create x $x y $y w $w side $side \
        drain [snapum [expr {$x - $offset}]] source [snapum [expr {$x + $offset}]] \
        padlo [expr {$y + [lindex $poly 1]}] padhi [expr {$y + [lindex $poly 3]}] \
        ylo [expr {$y + [lindex $diff 1] - 0.06}] yhi [expr {$y + [lindex $diff 3] + 0.06}] \
        half [expr {$half + 0.06}] top [expr {$y + [lindex $cell 3]}]]
    return $::dev($name)
}

# Gate stub: local interconnect from the pad to a contact beside the gate,
# on the right or, with a direction of -1, on the left
proc stub {name y {direction 1}} {
    set x [dev $name x]
    if {[dev $name side] eq "up"} {set pad [dev $name padlo]} else {set pad [dev $name padhi]}
    rect li [expr {$x - 0.085}] $pad [expr {$x + 0.085}] $y
    # A block as tall as the contact pad leaves no notch under the pad, and
    # it reaches the gate pad when the two would be closer than li.3 allows.
    set low [expr {$y - 0.165}]
    set high [expr {$y + 0.165}]
    if {[dev $name side] eq "up" && $low > [dev $name padhi] && $low < [dev $name padhi] + 0.17} {
        set low [dev $name padhi]
    }
    if {[dev $name side] eq "down" && $high < [dev $name padlo] && $high > [dev $name padlo] - 0.17} {
        set high [dev $name padlo]
    }
    rect li [expr {$x - $direction * 0.085}] $low [expr {$x + $direction * 0.515}] $high
    mcon [expr {$x + $direction * 0.35}] $y
}

# Join the gate pads of the devices below and above the gap
# The join stops at the pad edges: the pads sit exactly 0.17 um from the
# contact strips, and li overhanging them by a rounding step breaks li.3.
proc join_gates {lower upper} {
    set x [dev $lower x]
    rect li [expr {$x - 0.085}] [dev $lower padlo] [expr {$x + 0.085}] [dev $upper padhi]
}

# Drain contact at the gap end of a device
proc drain_end {name} {
    if {[dev $name side] eq "up"} {
        return [expr {[dev $name yhi] - 0.2}]
    }
    return [expr {[dev $name ylo] + 0.2}]
}
