# ------------------------------------------------------------------
# runner.test -- ngspice runner, its folders and its refusals
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root golden runner.tcl]

# tcltest counts any output on stderr as a failed file
set golden::runner::progress [open /dev/null w]

set cases [file join $root tests cases runner]
set work  [file join $root build runnertest]

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------
proc deck {name} {
    set channel [open [file join $::cases $name.spice]]
    set text [read $channel]
    close $channel
    return $text
}

proc job {name case expect {seed 1}} {
    dict create name $name folder [file join $::work $name] \
        deck [deck $case] expect $expect seed $seed
}

# Runs one case and returns the error message, or "no error".
proc refusal {case expect} {
    if {[catch {golden::runner::run_all [list [job $case $case $expect]] -jobs 1} message options]} {
        return [list [lrange [dict get $options -errorcode] 0 1] $message]
    }
    return "no error"
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# ------------------------------------------------------------------
# Normal runs
# ------------------------------------------------------------------
test runner-scalar-vector {a scalar and a vector figure come back as numbers} -body {
    set result [golden::runner::run_all [list [job divider divider {half sweep}]] -jobs 1]
    set figures [dict get $result divider]
    list [within [dict get $figures half] 0.75 1e-6] [llength [dict get $figures sweep]] \
        [within [lindex [dict get $figures sweep] 2] 1.5 1e-6]
} -result {1 3 1}

test runner-folders {each run has its own folder, deck, log, settings and seed} -body {
    set runs {}
    foreach index {1 2 3 4 5} {
        lappend runs [job divider$index divider half [expr {10 + $index}]]
    }
    set result [golden::runner::run_all $runs -jobs 2]
    set found {}
    foreach index {1 2 3 4 5} {
        set folder [file join $work divider$index]
        set channel [open [file join $folder .spiceinit]]
        set init [read $channel]
        close $channel
        set channel [open [file join $folder deck.spice]]
        set deck [read $channel]
        close $channel
        lappend found [expr {
            [file size [file join $folder run.log]] > 0 &&
            [string match "*num_threads=1*" $init] &&
            [string match "*.option seed=[expr {10 + $index}]*" $deck]
        }]
    }
    list [lsort [dict keys $result]] $found
} -result {{divider1 divider2 divider3 divider4 divider5} {1 1 1 1 1}}

# A draw depends on the seed only, so one seed repeats and another moves.
test runner-seeds {a fixed seed repeats its draw and another seed changes it} -body {
    set result [golden::runner::run_all [list \
        [job first seeded current 7] [job again seeded current 7] [job other seeded current 8]] -jobs 3]
    set first [dict get $result first current]
    set again [dict get $result again current]
    set other [dict get $result other current]
    list [expr {$first == $again}] [expr {$first != $other}]
} -result {1 1}

# ------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------
test runner-broken {an unknown subcircuit stops the tool and names the deck} -body {
    refusal broken half
} -match glob -result {{GOLDEN RUN} {ngspice run failed: deck */broken/deck.spice: Error: unknown subckt*}}

test runner-aborted {a failed operating point stops the tool} -body {
    refusal aborted half
} -match glob -result {{GOLDEN RUN} {ngspice run failed: deck */aborted/deck.spice: *}}

test runner-silent {a measurement that did not print stops the tool} -body {
    refusal silent half
} -match glob -result {{GOLDEN RUN} {measurement half did not print: deck */silent/deck.spice}}

test runner-garbled {a word in place of a number is an unparsed line} -body {
    refusal garbled half
} -match glob -result {{GOLDEN RUN} {unparsed line 'golden half = fast': deck */garbled/deck.spice}}

test runner-nan {nan is an unparsed line} -body {
    refusal notanumber half
} -match glob -result {{GOLDEN RUN} {unparsed line 'golden half = nan': deck */notanumber/deck.spice}}

test runner-no-equals {a figure line without its equals sign is unparsed} -body {
    refusal noequals half
} -match glob -result {{GOLDEN RUN} {unparsed line 'golden half 0.5': deck */noequals/deck.spice}}

test runner-twice {a figure printed twice stops the tool} -body {
    refusal twice half
} -match glob -result {{GOLDEN RUN} {figure half printed twice: deck */twice/deck.spice}}

test runner-exit-status {a simulator that exits non-zero stops the tool} -body {
    set golden::runner::ngspice false
    refusal divider half
} -cleanup {
    set golden::runner::ngspice ngspice
} -match glob -result {{GOLDEN RUN} {ngspice run failed: deck */divider/deck.spice: exit status 1}}

test runner-missing-simulator {a simulator that is not installed stops the tool} -body {
    set golden::runner::ngspice nokit-ngspice
    refusal divider half
} -cleanup {
    set golden::runner::ngspice ngspice
} -match glob -result {{GOLDEN RUN} {ngspice run failed: deck */divider/deck.spice: exit status 127}}

# One bad run among good ones still fails the whole call.
test runner-one-bad {a failed run among good ones fails the call} -body {
    set runs [list [job good1 divider half] [job bad garbled half] [job good2 divider half]]
    catch {golden::runner::run_all $runs -jobs 2} message
    set message
} -match glob -result {unparsed line 'golden half = fast': deck */bad/deck.spice}

test runner-same-name {two runs of one name are refused before any starts} -body {
    catch {golden::runner::run_all [list [job same divider half] [job same divider half]]} message
    set message
} -result {ngspice: run name same is used twice}

test runner-jobs {a job count that is not a positive integer is refused} -body {
    catch {golden::runner::run_all [list [job divider divider half]] -jobs 0} message
    set message
} -result {jobs '0' is not a positive integer}

test runner-library-unset {the library lookup fails without PDK_ROOT} -body {
    set saved [array get ::env PDK_ROOT]
    unset -nocomplain ::env(PDK_ROOT)
    catch {golden::runner::library} message
    set message
} -cleanup {
    array set ::env $saved
} -result {PDK_ROOT is not set}

test runner-library-wrong {the library lookup fails on a kit that is not there} -body {
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) [file join $work nokit]
    catch {golden::runner::library} message
    set message
} -cleanup {
    unset -nocomplain ::env(PDK_ROOT)
    array set ::env $saved
} -match glob -result {no sky130 library at */nokit/sky130A/libs.tech/combined/sky130.lib.spice}

cleanupTests
