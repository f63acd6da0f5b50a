# ------------------------------------------------------------------
# runner.tcl -- parallel ngspice runs in their own folders
# ------------------------------------------------------------------

package require Tcl 8.6

if {[info commands ::golden::checks::*] eq ""} {
    source [file join [file dirname [file normalize [info script]]] checks.tcl]
}

namespace eval golden::runner {
    variable ngspice  ngspice
    variable progress stderr

    # Each run gets this .spiceinit. The folder is also HOME for the run,
    # so no user's .spiceinit can creep in.
    variable init {set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
}

    # ngspice -b often exits 0 after a failed analysis, so its log is
    # searched for these as well.
    variable failures {
        {^\s*error\M}
        {^\s*fatal\M}
        {simulation\(s\) aborted}
        {timestep too small}
        {^\s*unknown (subckt|model|device)}
        {could not find}
    }

    variable state
}

# ------------------------------------------------------------------
# Library and machine
# ------------------------------------------------------------------

proc golden::runner::library {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        return -code error -errorcode {GOLDEN RUN} "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        return -code error -errorcode {GOLDEN RUN} "no sky130 library at $path"
    }
    return $path
}

proc golden::runner::cores {} {
    if {![catch {exec nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 1
}

# ------------------------------------------------------------------
# Output parsing
# ------------------------------------------------------------------

# Returns a dict figure -> list of numbers, or raises naming the deck.
proc golden::runner::parse {text deck expect} {
    variable failures
    set figures [dict create]

    foreach line [split $text \n] {
        foreach pattern $failures {
            if {[regexp -nocase -- $pattern $line]} {
                return -code error -errorcode {GOLDEN RUN} \
                    "ngspice run failed: deck $deck: [string trim $line]"
            }
        }
        # echo keeps the quotes of a quoted line that expands a vector
        if {[regexp {^"(golden .*)"\s*$} $line -> inner]} {
            set line $inner
        }
        if {![string match "golden *" $line]} continue

        if {![regexp {^golden ([A-Za-z][A-Za-z0-9_]*) = (.*\S)\s*$} $line -> name values]} {
            return -code error -errorcode {GOLDEN RUN} "unparsed line '$line': deck $deck"
        }
        foreach value $values {
            if {![golden::checks::number $value parsed]} {
                return -code error -errorcode {GOLDEN RUN} "unparsed line '$line': deck $deck"
            }
        }
        if {[dict exists $figures $name]} {
            return -code error -errorcode {GOLDEN RUN} "figure $name printed twice: deck $deck"
        }
        dict set figures $name $values
    }

    foreach name $expect {
        if {![dict exists $figures $name]} {
            return -code error -errorcode {GOLDEN RUN} "measurement $name did not print: deck $deck"
        }
    }
    return $figures
}

# ------------------------------------------------------------------
# One run
# ------------------------------------------------------------------

proc golden::runner::prepare {run} {
    variable init
    set folder [dict get $run folder]
    file delete -force $folder
    file mkdir $folder

    set seed 1
    if {[dict exists $run seed]} {set seed [dict get $run seed]}
    if {![string is integer -strict $seed] || $seed < 1} {
        return -code error -errorcode {GOLDEN RUN} \
            "run [dict get $run name]: seed '$seed' is not a positive integer"
    }

    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel $init
    close $channel

    # rndseed in .spiceinit does not fix the draws of agauss in ngspice 45,
    # while .option seed does, so the seed goes under the title line.
    set lines [split [dict get $run deck] \n]
    set lines [linsert $lines 1 ".option seed=$seed"]
    set channel [open [file join $folder deck.spice] w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

proc golden::runner::start {index} {
    variable state
    variable ngspice
    set run [lindex $state(runs) $index]
    set folder [file normalize [dict get $run folder]]
    set deck [file join $folder deck.spice]

    # ngspice's notes on stderr can land inside a printed line unless
    # stdout is flushed at every line.
    set command [list env HOME=$folder sh -c {cd "$1" && exec stdbuf -oL "$2" -b deck.spice} sh $folder $ngspice]
    if {[catch {open |[concat $command [list 2>@1]] r} channel]} {
        finish $index "ngspice run failed: deck $deck: $channel"
        return
    }
    fconfigure $channel -blocking 0 -translation auto
    set state(output,$index) ""
    incr state(active)
    fileevent $channel readable [list [namespace current]::collect $index $channel]
}

proc golden::runner::collect {index channel} {
    variable state
    append state(output,$index) [read $channel]
    if {![eof $channel]} return

    fconfigure $channel -blocking 1
    set status [catch {close $channel} message options]
    incr state(active) -1

    set run [lindex $state(runs) $index]
    set folder [file normalize [dict get $run folder]]
    set deck [file join $folder deck.spice]

    set log [open [file join $folder run.log] w]
    puts -nonewline $log $state(output,$index)
    close $log

    # The log's own error line says more than the exit status, so it wins.
    set error ""
    if {[catch {parse $state(output,$index) $deck [dict get $run expect]} figures]} {
        set error $figures
    }
    if {$status && ![string match "ngspice run failed:*" $error]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set error "ngspice run failed: deck $deck: exit status [lindex $code 2]"
        } elseif {[lindex $code 0] ne "NONE"} {
            set error "ngspice run failed: deck $deck: $message"
        }
    }
    if {$error eq ""} {
        dict set state(results) [dict get $run name] $figures
    }
    unset state(output,$index)
    finish $index $error
}

proc golden::runner::finish {index error} {
    variable state
    if {$error ne "" && $state(error) eq ""} {
        set state(error) $error
    }

    # Stop launching after the first failure and let the runs in flight end.
    if {$state(error) eq "" && $state(next) < [llength $state(runs)]} {
        set next $state(next)
        incr state(next)
        start $next
    } elseif {$state(active) == 0} {
        set state(finished) 1
    }
}

# ------------------------------------------------------------------
# Runs in parallel
# ------------------------------------------------------------------

proc golden::runner::run_all {runs args} {
    variable state

    set jobs [cores]
    set label ngspice
    foreach {option value} $args {
        switch -- $option {
            -jobs   {set jobs $value}
            -label  {set label $value}
            default {
                return -code error -errorcode {GOLDEN RUN} "unknown option $option"
            }
        }
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        return -code error -errorcode {GOLDEN RUN} "jobs '$jobs' is not a positive integer"
    }
    if {[llength $runs] == 0} {
        return -code error -errorcode {GOLDEN RUN} "$label: no runs given"
    }

    # Check every run before any starts
    set names {}
    set folders {}
    foreach run $runs {
        foreach key {name folder deck expect} {
            if {![dict exists $run $key]} {
                return -code error -errorcode {GOLDEN RUN} "$label: a run has no $key"
            }
        }
        set name [dict get $run name]
        set folder [file normalize [dict get $run folder]]
        if {$name in $names} {
            return -code error -errorcode {GOLDEN RUN} "$label: run name $name is used twice"
        }
        if {$folder in $folders} {
            return -code error -errorcode {GOLDEN RUN} "$label: run folder $folder is used twice"
        }
        lappend names $name
        lappend folders $folder
    }
    foreach run $runs {
        prepare $run
    }

    set jobs [expr {min($jobs, [llength $runs])}]
    variable progress
    puts $progress "golden: $label: [llength $runs] runs on $jobs workers"

    array unset state
    array set state [list runs $runs next $jobs active 0 error "" \
        results [dict create] finished 0]
    for {set index 0} {$index < $jobs && $state(error) eq ""} {incr index} {
        start $index
    }
    if {!$state(finished) && $state(active) == 0} {
        set state(finished) 1
    }
    if {!$state(finished)} {
        vwait [namespace current]::state(finished)
    }

    set error $state(error)
    set results $state(results)
    array unset state
    if {$error ne ""} {
        return -code error -errorcode {GOLDEN RUN} $error
    }
    puts $progress "golden: $label: done"
    return $results
}
