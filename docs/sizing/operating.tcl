#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# operating.tcl -- temperature scan of the operating point, off CI
# ------------------------------------------------------------------

# usage, from the repository root after make:
#   tclsh docs/sizing/operating.tcl scan ?JOBS?

package require Tcl 8.6

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach source {checks runner profile constants netlist gain} {
    source [file join $root golden $source.tcl]
}

set name     spectroscopy
set netlist  [file join $root build $name $name.spice]
set profile  [golden::profile::read [file join $root profiles $name.profile]]
set work     [file join $root build $name operating]
set template [file join $root docs sizing operating.spice]

set ports    {vdd vss in out rst ibias}
set top_node {out out ibias ibias}
set rail     0.1
set lag      0.01

lassign $argv mode jobs
if {$mode ne "scan"} {
    puts stderr "usage: operating.tcl scan ?JOBS?"
    exit 2
}
if {$jobs eq ""} {set jobs [golden::runner::cores]}

set channel [open $netlist]
set text [read $channel]
close $channel

# ------------------------------------------------------------------
# Nets of the channel
# ------------------------------------------------------------------

set nets {}
foreach line [golden::netlist::lines $text] {
    set words [regexp -all -inline {\S+} $line]
    if {[string toupper [string index [lindex $words 0] 0]] ne "X"} continue
    set model [lsearch -inline -regexp $words {^sky130_fd_pr__}]
    set count [lsearch $words $model]
    # The inner nets of a chain of strips (rp[0] and so on) are left
    # out, as a vector name cannot be probed.
    foreach net [lrange $words 1 [expr {$count - 1}]] {
        if {$net ni $nets && $net ni $ports && [string first {[} $net] < 0} {lappend nets $net}
    }
}
set probes [lmap net $nets {string cat "\$&v(xdut.$net)"}]
foreach {net node} $top_node {
    lappend nets $net
    lappend probes "\$&v($node)"
}

# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

set full [expr {[dict get $profile hold_cap] * [dict get $profile slope_max]}]
set library [golden::runner::library]

# Each case is a DC input level and a load current out of the hold node.
proc job {label process vdd temp cases} {
    global template probes work library netlist
    set steps {}
    set index 0
    foreach {level load} $cases {
        incr index
        lappend steps "alter vin dc = $level" "alter iload dc = $load" op \
            "echo golden node_$index = [join $probes]" \
            "let sense = v(xdut.sense) - v(in)" "echo golden lag_$index = \$&sense"
    }
    set channel [open $template]
    set text [read $channel]
    close $channel
    set deck [string map [list @HEADER@ [golden::gain::header $library $process] \
        @TEMP@ $temp @NETLIST@ $netlist @VDD@ $vdd @LEVEL@ [lindex $cases 0] \
        @LOAD@ 0 @STEPS@ [join $steps \n]] $text]
    set expect {}
    for {set count 1} {$count <= $index} {incr count} {
        lappend expect node_$count lag_$count
    }
    return [dict create name $label folder [file join $work $label] deck $deck expect $expect \
        vdd $vdd cases $cases]
}

# Unloaded at the baseline and two peaks, and tracking the full slope
# from the lowest to the highest peak
set baseline [dict get $profile baseline]
set input_min [dict get $profile input_min]
set input_max [dict get $profile input_max]
set middle [expr {($input_min + $input_max) / 2.0}]
set runs {}
set cases [list $baseline 0 $middle 0 $input_max 0 $input_min $full $middle $full $input_max $full]
foreach {process vdd} {tt 3.3 ss 3.0 ff 3.6} {
    for {set temp -40} {$temp <= 125} {incr temp} {
        lappend runs [job ${process}_$temp $process $vdd $temp $cases]
    }
}

set results [golden::runner::run_all [lmap run $runs {dict filter $run key name folder deck expect}] \
    -jobs $jobs -label $mode]

# ------------------------------------------------------------------
# Scan: every node inside the rails and the hold node never below the input
# ------------------------------------------------------------------

set summary [dict create]
foreach run $runs {
    set label [dict get $run name]
    regexp {^(\w\w)_(-?\d+)$} $label -> process temp
    set vdd [dict get $run vdd]
    set figures [dict get $results $label]
    set index 0
    foreach {level load} [dict get $run cases] {
        incr index
        set voltages [dict get $figures node_$index]
        set highest [tcl::mathfunc::max {*}$voltages]
        set lowest [tcl::mathfunc::min {*}$voltages]
        set behind [lindex [dict get $figures lag_$index] 0]
        set gate [lindex $voltages [lsearch $nets gate]]

        # A dead channel leaves an unloaded hold node below the input,
        # and lets the load pull a loaded one below ground.
        set dead [expr {$highest > $vdd + $rail || $lowest < -$rail || ($load == 0 && $behind < -$lag)}]
        if {![dict exists $summary $process]} {
            dict set summary $process [dict create ops 0 dead 0 above -Inf below Inf \
                unloaded Inf gate_low Inf gate_high -Inf temps {}]
        }
        dict with summary $process {
            incr ops
            if {$dead} {
                incr dead
                if {$temp ni $temps} {lappend temps $temp}
            }
            set above [expr {max($above, $highest - $vdd)}]
            set below [expr {min($below, $lowest)}]
            if {$load == 0} {set unloaded [expr {min($unloaded, $behind)}]}
            set gate_low [expr {min($gate_low, $gate)}]
            set gate_high [expr {max($gate_high, $gate)}]
        }
    }
}
puts "| Process | Operating points | Dead | Highest node above vdd (V) | Lowest node (V) | Least sense - in, unloaded (mV) | gate (V) |"
puts "|---|---|---|---|---|---|---|"
dict for {process entry} $summary {
    dict with entry {
        puts [format "| %s | %d | %d%s | %.3f | %.3f | %.2f | %.3f to %.3f |" $process $ops $dead \
            [expr {$dead ? " ($temps C)" : ""}] $above $below [expr {$unloaded * 1e3}] $gate_low $gate_high]
    }
}
