#!/usr/bin/env tclsh
# Controller netlist to SPICE

set ports {VDD VSS CLK PD TRIM2 TRIM1 TRIM0 EN SLEEP TRIM_Q2 TRIM_Q1 TRIM_Q0}
set supplies {VPWR VDD VPB VDD VGND VSS VNB VSS}

# Estimated wire load on every net that a cell drives, about 10 um of metal1 and metal2
set wire_load 2f

proc fail {message} {
    puts stderr "ctrl_spice: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Name a Verilog net in SPICE: TRIM[2] becomes TRIM2
proc node {net} {
    set net [string trim [string trimleft [string trim $net] \\]]
    if {[regexp {^[0-9]+'} $net]} {
        fail "constant $net left in the netlist"
    }
    if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\[([0-9]+)\]$} $net -> base bit]} {
        return $base$bit
    }
    if {[regexp {^_([0-9]+)_$} $net -> index]} {
        return net$index
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $net]} {
        fail "net name '$net' is not understood"
    }
    return $net
}

# SPICE number with its scale suffix
proc number {text} {
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[fpnumkg]?)$} $text -> value suffix]} {
        fail "cannot read the number $text"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9} \
        [string tolower $suffix]]
    return [expr {$value * $scale}]
}

lassign $argv verilog library output
if {$output eq ""} {
    fail "usage: tclsh flow/ctrl_spice.tcl CTRL.v sky130_fd_sc_hd.spice CTRL.spice"
}
set text [read_text $verilog]

# Check the module's ports
if {![regexp {module\s+ctrl\s*\(([^)]*)\);} $text -> header]} {
    fail "no module ctrl in $verilog"
}
set found {}
foreach port [split $header ,] {
    lappend found [node $port]
}
foreach port [lrange $ports 2 end] {
    if {$port ni $found} {
        fail "port $port missing from $verilog"
    }
}
if {[llength $found] != [llength $ports] - 2} {
    fail "unexpected ports in $verilog: $found"
}
if {[regexp {\massign\M} $text]} {
    fail "$verilog joins nets by assign, which this converter does not merge"
}

# Read the cell instances, which write_verilog puts one pin a line
set instances {}
set cell ""
foreach line [split $text \n] {
    if {[regexp {^\s*(\S+)\s+(\S+)\s*\(\s*$} $line -> type name]} {
        if {![string match sky130_fd_sc_hd__* $type]} {
            fail "instance $name of $type is no sky130_fd_sc_hd cell"
        }
        set cell $type
        set pins {}
    } elseif {$cell ne "" && [regexp {^\s*\.([A-Za-z0-9_]+)\((.*)\),?\s*$} $line -> pin net]} {
        dict set pins $pin [node $net]
    } elseif {$cell ne "" && [regexp {^\s*\);\s*$} $line]} {
        # Name mapped cells by number and the RTL's own instances by name
        if {[regexp {^_([0-9]+)_$} $name -> index]} {
            set instance xcell$index
        } elseif {[regexp {^\\?([A-Za-z][A-Za-z0-9_]*)$} $name -> base]} {
            set instance x$base
        } else {
            fail "instance name $name is not understood"
        }
        lappend instances [list $cell $instance $pins]
        set cell ""
    }
}
if {$cell ne "" || [llength $instances] == 0} {
    fail "cannot read the cells of $verilog"
}

# Take the used cells' subcircuits from the kit
set used [lsort -unique [lmap instance $instances {lindex $instance 0}]]
set cells {}
set cell ""
foreach line [split [read_text $library] \n] {
    if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
        if {$name in $used} {
            set cell $name
            dict set cells $cell [dict create pins [string trim $pins] body {}]
        }
    } elseif {$cell ne "" && [regexp {^\.ends} $line]} {
        set cell ""
    } elseif {$cell ne ""} {
        dict with cells $cell {
            lappend body $line
        }
    }
}
foreach cell $used {
    if {![dict exists $cells $cell]} {
        fail "no subcircuit $cell in $library"
    }
}

# Write the instances
set lines [list "* Barzel controller, gates" ".subckt ctrl $ports"]
foreach instance $instances {
    lassign $instance cell name pins
    foreach pin [dict keys $pins] {
        if {$pin ni [dict get $cells $cell pins]} {
            fail "$cell has no pin $pin"
        }
    }
    set nodes {}
    foreach pin [dict get $cells $cell pins] {
        if {[dict exists $supplies $pin]} {
            lappend nodes [dict get $supplies $pin]
        } elseif {[dict exists $pins $pin]} {
            lappend nodes [dict get $pins $pin]
        } else {
            lappend nodes ${name}_[string tolower $pin]_open
        }
    }
    lappend lines "$name $nodes $cell"
}

# Add the estimated wire loads on the nets the cells drive
set inputs [lrange $ports 2 6]
set nets {}
foreach instance $instances {
    lappend nets {*}[dict values [lindex $instance 2]]
}
lappend lines "* Estimated wire loads"
foreach net [lsort -unique $nets] {
    if {$net ni $inputs} {
        lappend lines "cwire_$net $net VSS $wire_load"
    }
}
lappend lines ".ends ctrl"

# Write the kit's subcircuits with junction areas on every MOS
# The kit's cell netlists carry none, so each MOS gets what the kit's xschem MOS symbols write
# for nf = 1: ad = as = W * 0.29 and pd = ps = 2 * (W + 0.29). The cells give w=420000u for
# 0.42 um under the models' scale of 1u, so W is the plain number.
lappend lines "" "* Cells of sky130_fd_sc_hd (sky130_fd_sc_hd.spice, Apache 2.0)," \
    "* with ad, as, pd and ps added by the kit's xschem MOS formulas for nf = 1"
set devices 0
foreach cell [lsort [dict keys $cells]] {
    lappend lines ".subckt $cell [dict get $cells $cell pins]"
    foreach line [dict get $cells $cell body] {
        if {[regexp {\msky130_fd_pr__\S*fet} $line]} {
            if {![regexp {^X\S+(\s+\S+){4}\s+sky130_fd_pr__\S*fet\S*\s} $line]} {
                fail "cannot read the MOS line '$line' in $cell"
            }
            if {![regexp {\mw=(\S+)} $line -> width]} {
                fail "no width on '$line' in $cell"
            }
            if {[regexp {\m(ad|as|pd|ps)=} $line]} {
                fail "'$line' in $cell already has junction areas"
            }
            set width [number $width]
            set area [expr {$width * 0.29}]
            set perimeter [expr {2 * ($width + 0.29)}]
            append line [format " ad=%.6g as=%.6g pd=%.6g ps=%.6g" $area $area $perimeter $perimeter]
            incr devices
        }
        lappend lines $line
    }
    lappend lines ".ends $cell"
}

set channel [open $output w]
puts $channel [join $lines \n]
close $channel
puts "ctrl_spice: [llength $instances] cells ([join [lsort [dict keys $cells]] {, }]), $devices MOS, wrote $output"
