# ------------------------------------------------------------------
# supply_merge.tcl -- pulse bench with each supply as one node
# ------------------------------------------------------------------

# usage: tclsh layout/supply_merge.tcl NETLIST FOLDER

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout coupling.tcl]
foreach source {runner gain} {
    if {[info commands ::golden::${source}::*] eq ""} {
        source [file join $root golden $source.tcl]
    }
}

namespace eval golden::merge {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable supplies     {vdd vss}
    variable process      tt
    variable vdd          3.3
    variable temperature  27
    variable seed         1

    # Largest move of a voltage figure, in mV
    variable move_limit   0.2

    # Figures and their units in the table (scale from SI, unit)
    variable figures {
        error_max     {1e3 mV}
        error_0v5     {1e3 mV}
        error_1v5     {1e3 mV}
        error_2v5     {1e3 mV}
        overshoot     {1e3 mV}
        inl           {1e3 mV}
        idd           {1e6 uA}
        out_gain_min  {1   {}}
    }
}

proc golden::merge::refuse {message} {
    return -code error -errorcode {GOLDEN MERGE} $message
}

# ------------------------------------------------------------------
# Merge
# ------------------------------------------------------------------

# Returns a dict: text (the merged netlist), before and after (the
# resistor counts). Every supply piece takes the bare net name, and
# the resistors and capacitors left inside one supply are dropped.
proc golden::merge::merge {lines} {
    variable supplies
    set kept {}
    set before 0
    set after 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$first eq "" || [string index $first 0] in {* .}} {
            lappend kept $line
            continue
        }

        set kind [golden::coupling::kind $line]
        if {$kind in {R C}} {
            golden::coupling::element $line
        }
        for {set index 1} {$index < [llength $words]} {incr index} {
            set word [lindex $words $index]
            set net [golden::coupling::net $word]
            if {$net in $supplies && [string first __ $word] >= 0} {
                lset words $index $net
            }
        }

        if {$kind eq "R"} {incr before}
        if {$kind in {R C}} {
            set ends [lrange $words 1 2]
            if {[lindex $ends 0] eq [lindex $ends 1] && [lindex $ends 0] in $supplies} continue
        }
        if {$kind eq "R"} {incr after}
        lappend kept [join $words]
    }
    return [dict create text "[join $kept \n]\n" before $before after $after]
}

# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

# The pulse bench without its title and .end, its figures echoed for
# the runner before the last .endc.
proc golden::merge::bench {} {
    variable root
    variable figures
    set path [file join $root benches pulse.spice]
    if {[catch {open $path} channel]} {
        refuse "cannot read $path"
    }
    set text [read $channel]
    close $channel
    if {[catch {golden::netlist::bench_body $text [dict keys $figures]} body]} {
        refuse "$path: $body"
    }
    return $body
}

# The seed line is added under the title by the runner.
proc golden::merge::deck {title library netlist_path} {
    variable process
    variable vdd
    variable temperature
    return [join [list \
        $title \
        [golden::gain::header $library $process] \
        ".option reltol=1e-4" \
        ".temp $temperature" \
        ".param vdd=$vdd" \
        ".include [file normalize $netlist_path]" \
        {*}[bench] \
        ".param vdd=$vdd" \
        ".end"] \n]
}

# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

proc golden::merge::stamp {name command operation} {
    variable $name
    set ${name}([lindex $command 1]) [clock milliseconds]
}

# Returns a dict: results (the runner's) and seconds (run name -> wall
# time). The runner reports no times, so each run is timed from its
# start to its finish by traces on the runner's procs.
proc golden::merge::run {runs} {
    variable started
    variable finished
    array unset started
    array unset finished
    set traces [list \
        golden::runner::start  [list [namespace current]::stamp started] \
        golden::runner::finish [list [namespace current]::stamp finished]]
    foreach {command script} $traces {
        trace add execution $command enter $script
    }
    set status [catch {golden::runner::run_all $runs -jobs [llength $runs] -label supply_merge} results]
    foreach {command script} $traces {
        trace remove execution $command enter $script
    }
    if {$status} {
        refuse $results
    }

    set seconds [dict create]
    set index 0
    foreach run $runs {
        dict set seconds [dict get $run name] \
            [expr {($finished($index) - $started($index)) / 1000.0}]
        incr index
    }
    return [dict create results $results seconds $seconds]
}

# The figures of one run as a dict figure -> number.
proc golden::merge::values {results name} {
    variable figures
    set found [dict create]
    foreach figure [dict keys $figures] {
        if {![dict exists $results $name $figure]} {
            refuse "figure $figure missing from the $name run"
        }
        set value [dict get $results $name $figure]
        if {[llength $value] != 1 || ![golden::checks::number $value parsed]} {
            refuse "figure $figure of the $name run is not one number: '$value'"
        }
        dict set found $figure $parsed
    }
    return $found
}

# ------------------------------------------------------------------
# Judgement and table
# ------------------------------------------------------------------

# Failure lines of the voltage figures that moved past the limit.
proc golden::merge::judge {extracted merged} {
    variable figures
    variable move_limit
    set failed {}
    dict for {figure scale} $figures {
        lassign $scale factor unit
        foreach side {extracted merged} {
            if {![dict exists [set $side] $figure]} {
                refuse "figure $figure missing from the $side run"
            }
        }
        if {$unit ne "mV"} continue
        set move [expr {([dict get $merged $figure] - [dict get $extracted $figure]) * $factor}]
        if {abs($move) > $move_limit} {
            lappend failed [format "supply merge failed: %s moved %+.3f mV, more than %s mV" \
                $figure $move $move_limit]
        }
    }
    return $failed
}

proc golden::merge::show {extracted merged counts seconds} {
    variable figures
    set row "%-14s  %14s  %14s  %14s"
    set lines [list [format $row figure extracted merged difference]]
    dict for {figure scale} $figures {
        lassign $scale factor unit
        set pattern [expr {$unit eq "" ? "%.5f" : "%.3f $unit"}]
        set signed [expr {$unit eq "" ? "%+.5f" : "%+.3f $unit"}]
        set old [expr {[dict get $extracted $figure] * $factor}]
        set new [expr {[dict get $merged $figure] * $factor}]
        lappend lines [format $row $figure [format $pattern $old] [format $pattern $new] \
            [format $signed [expr {$new - $old}]]]
    }
    lassign $counts before after
    lappend lines [format $row resistors $before $after [format %+d [expr {$after - $before}]]]
    lassign $seconds old new
    lappend lines [format $row "wall time" [format "%.1f s" $old] [format "%.1f s" $new] \
        [format "%+.1f s" [expr {$new - $old}]]]
    return [join $lines \n]
}

# ------------------------------------------------------------------
# Command
# ------------------------------------------------------------------

proc golden::merge::main {arguments} {
    variable figures
    variable seed
    variable move_limit
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh layout/supply_merge.tcl NETLIST FOLDER"
        return 1
    }
    lassign $arguments netlist_path folder

    if {[catch {
        set merging [merge [golden::coupling::netlist $netlist_path]]
        file mkdir $folder
        set merged_path [file join $folder merged.spice]
        set channel [open $merged_path w]
        puts $channel "* $netlist_path with vdd and vss merged, written by layout/supply_merge.tcl"
        puts -nonewline $channel [dict get $merging text]
        close $channel

        set library [golden::runner::library]
        set runs {}
        foreach {name path} [list extracted $netlist_path merged $merged_path] {
            lappend runs [dict create name $name folder [file join $folder $name] \
                deck [deck "Pulse bench on the $name netlist" $library $path] \
                expect [dict keys $figures] seed $seed]
        }
        set outcome [run $runs]
        set extracted [values [dict get $outcome results] extracted]
        set merged [values [dict get $outcome results] merged]
        set failed [judge $extracted $merged]
    } message]} {
        puts stderr "supply_merge: $message"
        return 1
    }

    puts [show $extracted $merged [list [dict get $merging before] [dict get $merging after]] \
        [list [dict get $outcome seconds extracted] [dict get $outcome seconds merged]]]
    if {[llength $failed] > 0} {
        puts [join $failed \n]
        return 1
    }
    puts "supply merge: every voltage figure within $move_limit mV"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [golden::merge::main $argv]
}
