#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# crossings.tcl -- extracted channel between the sign-off corners
# ------------------------------------------------------------------

# usage, from the repository root after make:
#   tclsh docs/sizing/crossings.tcl ?JOBS?

package require Tcl 8.6
package require math::statistics

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach source {checks runner netlist gain spec} {
    if {[info commands ::golden::${source}::*] eq ""} {
        source [file join $root golden $source.tcl]
    }
}

namespace eval golden::crossings {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable cell     spectroscopy
    variable netlist  [file join $root build extracted spectroscopy.spice]
    variable work     [file join $root build spectroscopy crossings]
    variable specs    [list [file join $root signoff spectroscopy.limits.toml] \
                          [file join $root signoff spectroscopy.toml]]

    # Process, vdd, temperature and resistor and capacitor corner
    variable points {
        {ss 3.6 -40 high}
        {ff 3.0  85 low}
        {sf 3.0 -40 typical}
        {sf 3.0  85 typical}
        {sf 3.6 -40 typical}
        {sf 3.6  85 typical}
        {fs 3.0 -40 typical}
        {fs 3.0  85 typical}
        {fs 3.6 -40 typical}
        {fs 3.6  85 typical}
        {ss 3.0 -40 low}
        {ss 3.0  85 low}
        {ff 3.6 -40 high}
        {ff 3.6  85 high}
        {tt 3.3  27 high}
        {tt 3.3  27 low}
    }

    variable droop_temperature 27
    variable samples 40

    # A held value this far from its peak, or a node this far past a
    # rail, in V, means the channel has stopped working.
    variable dead 0.1

    variable benches {
        pulse {deck pulse.spice figures {error_max error_0v5 error_1v5 error_2v5 overshoot inl idd out_gain_min}}
        edge  {deck pulse.spice figures {error_max overshoot}}
        droop {deck droop.spice figures {droop}}
    }

    # Scale from SI and unit of each figure in the tables
    variable units {
        error_max     {1e3 mV  %.2f}
        error_0v5     {1e3 mV  %+.2f}
        error_1v5     {1e3 mV  %+.2f}
        error_2v5     {1e3 mV  %+.2f}
        overshoot     {1e3 mV  %.2f}
        inl           {1e3 mV  %.3f}
        idd           {1e6 uA  %.1f}
        out_gain_min  {1   V/V %.3f}
        droop         {1   V/s %.3f}
    }
}

proc golden::crossings::refuse {message} {
    return -code error -errorcode {GOLDEN CROSSINGS} $message
}

proc golden::crossings::slurp {path} {
    if {[catch {open $path} channel]} {
        refuse "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------
# Points
# ------------------------------------------------------------------

proc golden::crossings::label {process vdd temperature corner} {
    return [format "%s, %.1f V, %d C, res/cap %s" $process $vdd $temperature $corner]
}

proc golden::crossings::tag {process vdd temperature corner} {
    set temperature [string map {- m} $temperature]
    return [string map {. v} "${process}_${vdd}_${temperature}_$corner"]
}

# Distinct process, vdd and corner of the points, each with the
# numbers of the points that share it
proc golden::crossings::combinations {} {
    variable points
    set found [dict create]
    set number 0
    foreach point $points {
        incr number
        lassign $point process vdd temperature corner
        dict lappend found [list $process $vdd $corner] $number
    }
    return $found
}

# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

# Nets of the channel as the bench sees them: each port by the bench's
# own node, every other named net inside xdut
proc golden::crossings::nodes {netlist bench} {
    variable cell
    set ports {}
    set names {}
    foreach line [golden::netlist::lines $netlist] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $cell} {
            set ports [lrange $words 2 end]
            continue
        }
        if {[string index [lindex $words 0] 0] ni {x r c}} continue
        foreach word [lrange $words 1 end] {
            if {[regexp {^[a-z][a-z0-9_]*$} $word] && [string first __ $word] < 0 && $word ni $names} {
                lappend names $word
            }
        }
    }
    set instance [lsearch -inline -regexp [split $bench \n] {^xdut\s}]
    set outside [lrange [regexp -all -inline {\S+} $instance] 1 end-1]
    if {[llength $ports] == 0 || [llength $outside] != [llength $ports]} {
        refuse "the bench's xdut does not match the ports of $cell"
    }

    set nodes [dict create]
    foreach port $ports node $outside {
        dict set nodes $port $node
    }
    foreach name $names {
        if {![dict exists $nodes $name]} {
            dict set nodes $name xdut.$name
        }
    }
    return $nodes
}

# Bench body with the highest and lowest voltage of every node and the
# held values echoed after its last measurement, while the transient is
# still the current plot. The droop bench resamples the hold node into
# a new plot before its figures.
proc golden::crossings::body {bench figures nodes} {
    set body [golden::netlist::bench_body $bench $figures]
    set last [lindex [lsearch -all -regexp $body {^\s*meas\s+tran\s}] end]
    if {$last eq ""} {
        refuse "the bench has no transient measurement"
    }

    set count [dict size $nodes]
    set lines [list "let node_high = vector($count)" "let node_low = vector($count)"]
    set index 0
    dict for {name node} $nodes {
        lappend lines "let node_high\[$index\] = vecmax(v($node))" \
            "let node_low\[$index\] = vecmin(v($node))"
        incr index
    }
    set held [lmap line $body {
        if {![regexp {^\s*meas\s+tran\s+(hold_\d+v\d+)\s+find\s} $line -> name]} continue
        string cat "\$&" $name
    }]
    if {[llength $held] == 0} {
        refuse "the bench measures no held value"
    }
    lappend lines "echo golden node_high = \$&node_high" "echo golden node_low = \$&node_low" \
        "echo golden held = [join $held]"
    return [linsert $body [expr {$last + 1}] {*}$lines]
}

# Peaks of the held values, from their names (hold_2v5 is 2.5 V)
proc golden::crossings::peaks {bench} {
    set peaks {}
    foreach {- whole part} [regexp -all -inline -line {^\s*meas\s+tran\s+hold_(\d+)v(\d+)\s+find\s} $bench] {
        lappend peaks $whole.$part
    }
    return $peaks
}

proc golden::crossings::deck {title header temperature vdd netlist_path body} {
    return [join [list \
        $title \
        $header \
        ".option reltol=1e-4" \
        ".temp $temperature" \
        ".param vdd=$vdd" \
        ".include $netlist_path" \
        {*}$body \
        ".param vdd=$vdd" \
        ".end"] \n]
}

# Model header of a point, with mismatch switched on when asked
proc golden::crossings::header {library process corner mismatch} {
    set header [golden::gain::header $library $process res_${corner}__cap_$corner]
    if {!$mismatch} {
        return $header
    }
    set switched [string map {".param MC_MM_SWITCH=0" ".param MC_MM_SWITCH=1"} $header]
    if {$switched eq $header} {
        refuse "the model header sets no MC_MM_SWITCH"
    }
    return $switched
}

# ------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------

# Rows of the specification that hold a figure of a bench at one
# temperature, the mismatch rows apart
proc golden::crossings::rows {bench figure temperature {statistic ""}} {
    variable specs
    variable limits
    if {![info exists limits]} {
        set limits [golden::spec::rows {*}$specs]
    }
    set found {}
    foreach row $limits {
        if {[dict get $row figure] ne "$bench.$figure"} continue
        if {[dict exists $row at temp] && $temperature ni [dict get $row at temp]} continue
        if {$statistic eq ""} {
            if {[dict exists $row samples]} continue
        } else {
            if {![dict exists $row samples]} continue
            set kind [expr {[dict exists $row statistic] ? [dict get $row statistic] : "every"}]
            if {$kind ne $statistic} continue
        }
        lappend found $row
    }
    return $found
}

proc golden::crossings::shown {figure value} {
    variable units
    lassign [dict get $units $figure] scale unit pattern
    return [format $pattern [expr {$value * $scale}]]
}

# Binding and stretch rows that a value misses, each as words
proc golden::crossings::misses {rows figure value} {
    variable units
    lassign [dict get $units $figure] scale unit
    set stretch {}
    set binding {}
    foreach row $rows {
        set missed ""
        if {[dict exists $row max] && $value > [dict get $row max]} {
            set missed "over [format %g [expr {[dict get $row max] * $scale}]] $unit"
        } elseif {[dict exists $row min] && $value < [dict get $row min]} {
            set missed "under [format %g [expr {[dict get $row min] * $scale}]] $unit"
        }
        if {$missed eq ""} continue
        set text "$figure [shown $figure $value] $unit $missed"
        if {[dict exists $row stretch] && [dict get $row stretch]} {
            lappend stretch $text
        } else {
            lappend binding $text
        }
    }
    return [list $binding $stretch]
}

# Signs that the channel has stopped working in one run
proc golden::crossings::stopped {figures nodes peaks vdd} {
    variable dead
    set found {}
    foreach value [dict get $figures held] peak $peaks {
        if {abs($value - $peak) > $dead} {
            lappend found [format "held %.3f V after a %s V peak" $value $peak]
        }
    }
    set names [dict keys $nodes]
    foreach high [dict get $figures node_high] low [dict get $figures node_low] name $names {
        if {$high > $vdd + $dead} {
            lappend found [format "node %s at %.3f V, above vdd" $name $high]
        }
        if {$low < -$dead} {
            lappend found [format "node %s at %.3f V, below vss" $name $low]
        }
    }
    return $found
}

# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

proc golden::crossings::run {name bench point body netlist_path library mismatch seed} {
    variable work
    lassign $point process vdd temperature corner
    set title "[string totitle $bench] bench on the extracted channel, [label {*}$point]"
    set header [header $library $process $corner $mismatch]
    return [dict create name $name folder [file join $work $name] seed $seed \
        deck [deck $title $header $temperature $vdd $netlist_path $body] \
        bench $bench point $point]
}

proc golden::crossings::expect {bench} {
    variable benches
    return [concat [dict get $benches $bench figures] node_high node_low held]
}

proc golden::crossings::launch {runs jobs label} {
    set results [golden::runner::run_all [lmap run $runs {
        dict filter $run key name folder deck expect seed
    }] -jobs $jobs -label $label]
    foreach run $runs {
        set figures [dict get $results [dict get $run name]]
        dict for {figure values} $figures {
            if {$figure ni {node_high node_low held} && [llength $values] != 1} {
                refuse "figure $figure of [dict get $run name] is not one number: '$values'"
            }
        }
    }
    return $results
}

# ------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------

proc golden::crossings::cells {values} {
    return "| [join $values { | }] |"
}

proc golden::crossings::corner_table {runs results nodes peaks} {
    variable units
    variable benches
    set columns {}
    foreach figure [dict keys $units] {
        lappend columns "$figure ([lindex [dict get $units $figure] 1])"
    }
    set lines [list [cells [concat {Points Process {vdd (V)} {Temp (C)} Res/cap Bench} $columns \
        {{Outside the limits} {Stretch (linearity)}}]]]
    lappend lines [cells [lrepeat [expr {[llength $columns] + 8}] ---]]

    foreach run $runs {
        set bench [dict get $run bench]
        lassign [dict get $run point] process vdd temperature corner
        set figures [dict get $results [dict get $run name]]

        set row [list [dict get $run numbers] $process [format %.1f $vdd] $temperature $corner $bench]
        set binding {}
        set stretch {}
        set checked 0
        foreach figure [dict keys $units] {
            if {$figure ni [dict get $benches $bench figures]} {
                lappend row ""
                continue
            }
            set value [dict get $figures $figure]
            lappend row [shown $figure $value]
            set rows [rows $bench $figure $temperature]
            foreach entry $rows {
                if {[dict exists $entry stretch] && [dict get $entry stretch]} {set checked 1}
            }
            lassign [misses $rows $figure $value] outside over
            lappend binding {*}$outside
            lappend stretch {*}$over
        }

        set signs [stopped $figures $nodes [dict get $peaks $bench] $vdd]
        if {[llength $signs] > 0} {
            set binding [linsert $binding 0 "stops working: [join $signs {, }]"]
        }
        lappend row [expr {[llength $binding] ? [join $binding {, }] : "none"}]
        lappend row [expr {[llength $stretch] ? [join $stretch {, }] : ($checked ? "met" : "")}]
        lappend lines [cells $row]
    }
    return [join $lines \n]
}

# Sample with the largest size of a figure, and the figure's spread
proc golden::crossings::spread {values} {
    set worst 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {abs([lindex $values $index]) > abs([lindex $values $worst])} {
            set worst $index
        }
    }
    return [list [expr {$worst + 1}] [lindex $values $worst] [math::statistics::stdev $values]]
}

proc golden::crossings::sample_table {points results nodes peaks} {
    variable samples
    set lines [list [cells {Point Samples {error_0v5 worst (mV)} {error_0v5 sigma (mV)} \
        {error_1v5 worst (mV)} {error_1v5 sigma (mV)} {error_2v5 worst (mV)} {error_2v5 sigma (mV)} \
        {largest error_max (mV)} {Outside the limits}}]]
    lappend lines [cells [lrepeat 10 ---]]

    foreach point $points {
        lassign $point process vdd temperature corner
        set tag [tag {*}$point]
        set figures [dict create]
        set stops {}
        for {set sample 1} {$sample <= $samples} {incr sample} {
            set found [dict get $results sample_${tag}_$sample]
            foreach figure {error_0v5 error_1v5 error_2v5 error_max} {
                dict lappend figures $figure [dict get $found $figure]
            }
            foreach sign [stopped $found $nodes [dict get $peaks pulse] $vdd] {
                lappend stops "sample $sample $sign"
            }
        }

        set row [list [label {*}$point] $samples]
        set outside {}
        if {[llength $stops] > 0} {
            lappend outside "stops working: [join $stops {, }]"
        }
        foreach figure {error_0v5 error_1v5 error_2v5} {
            lassign [spread [dict get $figures $figure]] sample value sigma
            lappend row "[shown $figure $value] (sample $sample)" [format %.2f [expr {$sigma * 1e3}]]
            lassign [misses [rows pulse $figure $temperature sigma] $figure $sigma] binding
            foreach text $binding {
                lappend outside [string map [list "$figure " "$figure sigma "] $text]
            }
        }
        lassign [spread [dict get $figures error_max]] sample value
        lappend row "[shown error_max $value] (sample $sample)"
        lassign [misses [rows pulse error_max $temperature every] error_max $value] binding
        foreach text $binding {
            lappend outside "$text (sample $sample)"
        }
        lappend row [expr {[llength $outside] ? [join $outside {, }] : "none"}]
        lappend lines [cells $row]
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------
# Command
# ------------------------------------------------------------------

proc golden::crossings::main {arguments} {
    variable root
    variable cell
    variable netlist
    variable work
    variable points
    variable benches
    variable droop_temperature
    variable samples

    if {[llength $arguments] > 1} {
        puts stderr "usage: tclsh docs/sizing/crossings.tcl ?JOBS?"
        return 2
    }
    set jobs [lindex $arguments 0]
    if {$jobs eq ""} {set jobs [golden::runner::cores]}

    if {[catch {
        set library [golden::runner::library]
        set text [slurp $netlist]
        file mkdir $work

        # Netlist with the edge capacitance of the poly strips
        set capacitors [golden::netlist::edges $text]
        if {[llength $capacitors] == 0} {
            refuse "no poly resistor in $netlist"
        }
        set edged [file join $work edge.spice]
        set channel [open $edged w]
        puts $channel "* $netlist with the poly strips' edge capacitance, written by docs/sizing/crossings.tcl"
        puts $channel [golden::netlist::insert $text $cell $capacitors]
        close $channel

        # Bench bodies
        set bodies [dict create]
        set peaks [dict create]
        dict for {bench entry} $benches {
            set path [file join $root benches [dict get $entry deck]]
            set source [slurp $path]
            if {![info exists nodes]} {
                set nodes [nodes $text $source]
            }
            if {[catch {body $source [dict get $entry figures] $nodes} found]} {
                refuse "$path: $found"
            }
            dict set bodies $bench $found
            dict set peaks $bench [peaks $source]
        }

        # Points
        set runs {}
        set number 0
        foreach point $points {
            incr number
            set tag [tag {*}$point]
            foreach bench {pulse edge} path [list $netlist $edged] {
                set entry [run ${bench}_$tag $bench $point [dict get $bodies $bench] $path $library 0 1]
                lappend runs [dict merge $entry [dict create expect [expect $bench] numbers $number]]
            }
        }
        dict for {combination numbers} [combinations] {
            lassign $combination process vdd corner
            set point [list $process $vdd $droop_temperature $corner]
            set entry [run droop_[tag {*}$point] droop $point [dict get $bodies droop] $netlist $library 0 1]
            lappend runs [dict merge $entry [dict create expect [expect droop] numbers [join $numbers {, }]]]
        }
        set results [launch $runs $jobs crossings]
        set corners [corner_table $runs $results $nodes $peaks]

        # Mismatch at the two points of largest pulse error
        set errors {}
        foreach point $points {
            lappend errors [list $point [dict get $results pulse_[tag {*}$point] error_max]]
        }
        set worst [lmap entry [lrange [lsort -real -decreasing -index 1 $errors] 0 1] {lindex $entry 0}]
        set draws {}
        foreach point $worst {
            set tag [tag {*}$point]
            for {set sample 1} {$sample <= $samples} {incr sample} {
                set entry [run sample_${tag}_$sample pulse $point [dict get $bodies pulse] $netlist $library 1 $sample]
                lappend draws [dict merge $entry [dict create expect [expect pulse]]]
            }
        }
        set sampled [launch $draws $jobs mismatch]
        set spreads [sample_table $worst $sampled $nodes $peaks]
    } message]} {
        puts stderr "crossings: $message"
        return 1
    }

    set text "$corners\n\n$spreads\n"
    set channel [open [file join $work table.md] w]
    puts -nonewline $channel $text
    close $channel
    puts -nonewline $text
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [golden::crossings::main $argv]
}
