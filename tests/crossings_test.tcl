# Tests of the netlists and options of the crossing and sample runs

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
source [file join $root benches crossings.tcl]
set scratch [file join $root build tests crossings]
file delete -force $scratch
file mkdir $scratch

# Build a fake project tree with every leaf netlist and one block bench
proc fake_tree {path} {
    file delete -force $path
    foreach folder {build/subckt build/extracted build/layout build/ctrl benches/blocks} {
        file mkdir [file join $path $folder]
    }
    foreach cell $crossings::cells {
        if {$cell ne "ctrl"} {
            crossings::write [file join $path build subckt $cell.spice] [list "* $cell schematic"]
        }
    }
    crossings::write [file join $path build ctrl ctrl.spice] [list "* ctrl gates"]
    foreach cell $crossings::drawn {
        crossings::write [file join $path build layout $cell.gds] [list layout]
        crossings::write [file join $path build extracted $cell.spice] [list "* $cell extracted"]
        file mtime [file join $path build layout $cell.gds] [expr {[clock seconds] - 60}]
    }
    crossings::write [file join $path benches blocks line.sp] {
        "* Line bench" ".include models.spice" ".include ../../subckt/delay_line.spice"
        ".include ../../subckt/bias_ref.spice" ".include ../../../benches/trim_pins.spice" ".end"
    }
    return $path
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

test netlist-drawn-extracted {a drawn cell takes its extracted netlist, the others their schematic} -body {
    set crossings::root [fake_tree [file join $scratch tree]]
    list [file tail [file dirname [crossings::netlist driver]]] \
        [file tail [file dirname [crossings::netlist launcher]]]
} -result {extracted subckt}

test netlist-ctrl-gates {the controller takes its gate-level netlist} -body {
    set crossings::root [fake_tree [file join $scratch tree]]
    file join {*}[lrange [file split [crossings::netlist ctrl]] end-1 end]
} -result ctrl/ctrl.spice

test netlist-missing-ctrl {the controller without its gate-level netlist fails} -body {
    set crossings::root [fake_tree [file join $scratch tree]]
    file delete [file join $crossings::root build ctrl ctrl.spice]
    crossings::netlist ctrl
} -returnCodes error -match glob -result {no netlist*make ctrl}

test netlist-missing-extraction {a drawn cell without its extraction fails} -body {
    set crossings::root [fake_tree [file join $scratch tree]]
    file delete [file join $crossings::root build extracted edge_combiner.spice]
    crossings::netlist edge_combiner
} -returnCodes error -match glob -result {no extracted netlist*}

test netlist-stale-extraction {an extraction older than its layout fails} -body {
    set crossings::root [fake_tree [file join $scratch tree]]
    file mtime [file join $crossings::root build layout delay_line.gds] [expr {[clock seconds] + 60}]
    crossings::netlist delay_line
} -returnCodes error -match glob -result {*older than*}

test cells-macro-netlist {the macro netlist holds every leaf cell, the drawn ones extracted and the controller as gates} -body {
    set crossings::root [fake_tree [file join $scratch tree]]
    set text [read_file [crossings::cells [file join $crossings::root build crossings cells.spice]]]
    list [regexp -all {schematic} $text] [regexp -all {extracted} $text] [regexp -all {gates} $text]
} -result {3 3 1}

test block-deck-includes {a block bench is copied with the drawn cells' extractions included} -body {
    set crossings::root [fake_tree [file join $scratch tree]]
    set folder [file join $crossings::root build crossings case-line]
    file mkdir $folder
    crossings::block_deck line $folder
    set lines [split [string trim [read_file [file join $folder run.sp]]] \n]
    list [lindex $lines 0] [file tail [file dirname [lindex [lindex $lines 2] 1]]] \
        [file tail [file dirname [lindex [lindex $lines 3] 1]]] [lindex $lines 4]
} -result {{* Line bench} extracted subckt {.include ../../../benches/trim_pins.spice}}

test options-jobs-bounded {more than four jobs are refused} -body {
    crossings::options {--jobs 5 label}
} -returnCodes error -result {--jobs takes 1 to 4}

test options-subset {cases, benches, jobs and the label are read} -body {
    set options [crossings::options {--jobs 2 --case tt-typical-1.71V-0C --bench driver label}]
    list $crossings::jobs [dict get $options cases] [dict get $options benches] [dict get $options label]
} -cleanup {
    set crossings::jobs 4
} -result {2 tt-typical-1.71V-0C driver label}

set crossings::root $root
cleanupTests
