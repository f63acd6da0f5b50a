#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# operating.tcl -- temperature scan and saturation margins, off CI
# ------------------------------------------------------------------

# usage, from the repository root after make:
#   tclsh docs/sizing/operating.tcl scan ?JOBS?
#   tclsh docs/sizing/operating.tcl margins ?JOBS?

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
if {$mode ni {scan margins}} {
    puts stderr "usage: operating.tcl scan|margins ?JOBS?"
    exit 2
}
if {$jobs eq ""} {set jobs [golden::runner::cores]}

set channel [open $netlist]
set text [read $channel]
close $channel

# ------------------------------------------------------------------
# Nets and transistors of the channel
# ------------------------------------------------------------------

set nets {}
set transistors {}
foreach line [golden::netlist::lines $text] {
    set words [regexp -all -inline {\S+} $line]
    if {[string toupper [string index [lindex $words 0] 0]] ne "X"} continue
    set model [lsearch -inline -regexp $words {^sky130_fd_pr__}]
    set count [lsearch $words $model]
    foreach net [lrange $words 1 [expr {$count - 1}]] {
        if {$net ni $nets && $net ni $ports} {lappend nets $net}
    }
    if {[regexp {^sky130_fd_pr__([np]fet_\S+)$} $model -> device]} {
        lappend transistors [string tolower [lindex $words 0]] $device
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
    global template transistors probes work library netlist
    set steps {}
    set index 0
    foreach {level load} $cases {
        incr index
        lappend steps "alter vin dc = $level" "alter iload dc = $load" op \
            "echo golden node_$index = [join $probes]" \
            "let sense = v(xdut.sense) - v(in)" "echo golden lag_$index = \$&sense"
        set vds {}
        set vdsat {}
        foreach {instance device} $transistors {
            lappend vds "\$&@m.xdut.$instance.msky130_fd_pr__$device\[vds\]"
            lappend vdsat "\$&@m.xdut.$instance.msky130_fd_pr__$device\[vdsat\]"
        }
        lappend steps "echo golden vds_$index = [join $vds]" "echo golden vdsat_$index = [join $vdsat]"
    }
    set channel [open $template]
    set text [read $channel]
    close $channel
    set deck [string map [list @HEADER@ [golden::gain::header $library $process] \
        @TEMP@ $temp @NETLIST@ $netlist @VDD@ $vdd @LEVEL@ [lindex $cases 0] \
        @LOAD@ 0 @STEPS@ [join $steps \n]] $text]
    set expect {}
    for {set count 1} {$count <= $index} {incr count} {
        lappend expect node_$count lag_$count vds_$count vdsat_$count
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
if {$mode eq "scan"} {
    set cases [list $baseline 0 $middle 0 $input_max 0 $input_min $full $middle $full $input_max $full]
    foreach {process vdd} {tt 3.3 ss 3.0 ff 3.6} {
        for {set temp -40} {$temp <= 125} {incr temp} {
            lappend runs [job ${process}_$temp $process $vdd $temp $cases]
        }
    }
} else {
    set cases {}
    foreach level [list $input_min $middle $input_max] {
        lappend cases $level [expr {$full / 100}] $level $full
    }
    set points {
        tt_m40 {tt 3.3 -40}  tt_27 {tt 3.3 27}  tt_85 {tt 3.3 85}
        ss_m40 {ss 3.0 -40}  ss_27 {ss 3.0 27}  ss_85 {ss 3.0 85}
        ff_m40 {ff 3.6 -40}  ff_27 {ff 3.6 27}  ff_85 {ff 3.6 85}
        ss_3v6 {ss 3.6 27}   ff_3v0 {ff 3.0 27}
    }
    dict for {label point} $points {
        lassign $point process vdd temp
        lappend runs [job $label $process $vdd $temp $cases]
    }
}

set results [golden::runner::run_all [lmap run $runs {dict filter $run key name folder deck expect}] \
    -jobs $jobs -label $mode]

# ------------------------------------------------------------------
# Scan: every node inside the rails and the hold node never below the input
# ------------------------------------------------------------------

if {$mode eq "scan"} {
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
    exit 0
}

# ------------------------------------------------------------------
# Margins: least Vds - Vdsat of each transistor over levels and loads
# ------------------------------------------------------------------

set labels [lmap run $runs {dict get $run name}]
puts "| Device | [join $labels { | }] |"
puts "|---[string repeat {|---} [llength $labels]]|"
set index 0
foreach {instance device} $transistors {
    set row {}
    foreach run $runs {
        set figures [dict get $results [dict get $run name]]
        set least Inf
        for {set count 1} {$count <= [llength [dict get $run cases]] / 2} {incr count} {
            set margin [expr {[lindex [dict get $figures vds_$count] $index] - [lindex [dict get $figures vdsat_$count] $index]}]
            set least [expr {min($least, $margin)}]
        }
        lappend row [format %.2f $least]
    }
    puts "| [string toupper [string range $instance 1 end]] | [join $row { | }] |"
    incr index
}
