# Tests of the datasheet's tables

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc datasheet.tcl]
set scratch [file join $root build tests datasheet]
file delete -force $scratch
file mkdir $scratch

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Build a fake project with one configuration and its signoff tables
proc fake_tree {path values} {
    file delete -force $path
    write_file [file join $path signoff pending] \
        "# Open items\nbarzel:spec:drift          7.6% at slow\nother      not a row\n"
    write_file [file join $path signoff barzel.limits.toml] [join {
        {kind = "models"}
        {[[spec]]}
        {name = "peak"}
        {figure = "spectrum.peak_ghz"}
        {min = 3.5}
        {max = 4.5}
        {about = "frequency of the spectral peak"}
        {[[spec]]}
        {name = "energy"}
        {figure = "pulses.energy_pj"}
        {max = 8}
        {stretch = true}
        {about = "energy per pulse"}
    } \n]\n
    write_file [file join $path signoff barzel.toml] [join {
        {include = "signoff/barzel.limits.toml"}
        {[library]}
        {cells = ["driver"]}
        {[[spec]]}
        {name = "drift"}
        {figure = "spectrum.drift_pct"}
        {max = 6}
        {about = "distance of the peak"}
    } \n]\n
    write_file [file join $path build signoff barzel spec table.md] [join {
        {| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |}
        {|---|---|---|---|---|---|---|---|}
        {| frequency of the spectral peak | at least 3.5, at most 4.5 | 3.79 | GHz | slow | 3.79 | 4.12 | met on the schematic |}
        {| energy per pulse | at most 8 | 9.39 | pJ | tt | 9.39 | 9.39 | missed on the schematic (stretch) |}
        {| distance of the peak | at most 6 | 7.56 | % | slow temp=0 vdd=1.71 | 0.98 | 7.56 | missed on the schematic |}
    } \n]\n
    write_file [file join $path build signoff barzel spec values.csv] $values
    return $path
}

set good_values [join {
    row,where,value,unit,netlist
    peak,tt,4.05,GHz,schematic
    peak,slow,3.79,GHz,schematic
    peak,fast,4.12,GHz,schematic
    energy,tt,9.3875,pJ,schematic
    {drift,tt temp=0 vdd=1.71,6.42,%,schematic}
    {drift,tt temp=70 vdd=1.89,3.95,%,schematic}
    {drift,slow temp=0 vdd=1.71,7.561,%,schematic}
    {drift,slow temp=70 vdd=1.89,5.61,%,schematic}
    {drift,fast temp=0 vdd=1.71,4.42,%,schematic}
    {drift,fast temp=70 vdd=1.89,1.23,%,schematic}
} \n]\n

test worst-nearest-bound {the worst value is the one nearest its bound, each corner alone} -body {
    set entries {{tt 4.05} {{tt temp=0} 4.45} {{tt temp=70} 3.6} {slow 3.4}}
    list [datasheet::worst $entries tt {3.5 4.5}] [datasheet::worst $entries slow {3.5 4.5}] \
        [datasheet::worst $entries fast {3.5 4.5}]
} -result {4.45 3.4 {}}

test worst-statistic-row {a row over samples, whose place holds a comma, is read at its corner} -body {
    set path [file join $scratch statistic.csv]
    write_file $path "row,where,value,unit,netlist\nsigma,\"tt, sigma/mean of 20 samples\",0.0464,,schematic\n"
    set values [datasheet::values $path]
    list [datasheet::worst [dict get $values sigma] tt {-Inf 0.025}] \
        [datasheet::worst [dict get $values sigma] slow {-Inf 0.025}]
} -result {0.0464 {}}

test bounds-read {limits of one or two bounds are read, and a limit without one is refused} -body {
    list [datasheet::bounds "at least 3.5, at most 4.5"] [datasheet::bounds "at most 0"] \
        [catch {datasheet::bounds "about 4"}]
} -result {{3.5 4.5} {-Inf 0} 1}

test number-format {counts print whole, figures with four digits} -body {
    list [datasheet::number 0.0] [datasheet::number 2055.55] [datasheet::number 1.72839] \
        [datasheet::number 0.409]
} -result {0 2056 1.728 0.409}

test status-words {met, missed, open and goal rows are told apart} -body {
    list [datasheet::status "met on the schematic" 0] [datasheet::status "missed on the schematic" 1] \
        [datasheet::status "missed on the schematic (stretch)" 0] [catch {datasheet::status "unknown" 0}]
} -result {met {missed (open)} {missed (goal)} 1}

test table-worst-per-corner {the macro table gives each corner's worst value and the row's sources} -body {
    set tree [fake_tree [file join $scratch tree] $good_values]
    set lines [datasheet::config_table $tree [file join $tree build signoff] barzel \
        [datasheet::pending [file join $tree signoff pending]]]
    set drift [lsearch -exact $lines "   * - distance of the peak (drift)"]
    list [lrange $lines [expr {$drift + 3}] [expr {$drift + 8}]] \
        [lindex $lines [expr {[lsearch -exact $lines "   * - energy per pulse (energy)"] + 4}]]
} -result {{{     - 6.42} {     - 7.561} {     - 4.42} {     - extracted} {     - searched} {     - missed (open)}} {     - not judged}}

test table-unread-line {a values line that is not read fails the run} -body {
    set tree [fake_tree [file join $scratch tree] "${good_values}peak,tt,fast,GHz\n"]
    datasheet::config_table $tree [file join $tree build signoff] barzel {}
} -returnCodes error -match glob -result {*unread line*}

test table-missing-row {a row with no values fails the run} -body {
    set tree [fake_tree [file join $scratch tree] [join [lsearch -all -inline -not [split $good_values \n] energy*] \n]]
    datasheet::config_table $tree [file join $tree build signoff] barzel {}
} -returnCodes error -result {row energy of barzel has no values}

test table-missing-file {a missing table fails the run} -body {
    set tree [fake_tree [file join $scratch tree] $good_values]
    file delete [file join $tree build signoff barzel spec table.md]
    datasheet::config_table $tree [file join $tree build signoff] barzel {}
} -returnCodes error -match glob -result {*table.md is missing}

test splice-between-marks {only the part between the marks is replaced} -body {
    set text "Title\n\n$datasheet::begin_mark\nold line\n$datasheet::end_mark\n\ntail\n"
    datasheet::splice $text {{new line} {}}
} -result "Title\n\n$datasheet::begin_mark\n\nnew line\n\n$datasheet::end_mark\n\ntail\n"

test splice-no-marks {a datasheet without its marks is refused} -body {
    datasheet::splice "Title\n" {{new line}}
} -returnCodes error -result {the datasheet has no generated part between its marks}

cleanupTests
