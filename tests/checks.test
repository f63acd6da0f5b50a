# ------------------------------------------------------------------
# checks.test -- comparisons, their report and the listed misses
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases checks]
set work  [file join $root build checkstest]
source [file join $root golden checks.tcl]

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------
proc entry {status measured reference} {
    dict create measured $measured reference $reference ratio 1 status $status about {} deck d.spice
}

proc status {measured reference args} {
    dict get [golden::checks::compare test $measured $reference "test" band.spice {*}$args] status
}

# Runs a script that must raise. Returns the error code and whether the
# message names the deck, or "no error".
proc refusal {script deck} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [lrange [dict get $options -errorcode] 0 1] \
            [string match "*$deck*" $message]]
    }
    return "no error"
}

# Returns the count of unlisted failures and the printed lines.
proc report {checks listed} {
    file mkdir $::work
    set path [file join $::work report.txt]
    set channel [open $path w]
    try {
        set count [golden::checks::report $checks $listed $channel]
    } finally {
        close $channel
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    file delete $path
    list $count $lines
}

# ------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------
test check-inside-low {ratio 0.71 passes} -body {
    status 0.71 1.0
} -result pass

test check-inside-high {ratio 1.39 passes} -body {
    status 1.39 1.0
} -result pass

test check-past-low {ratio 0.69 fails} -body {
    status 0.69 1.0
} -result fail

test check-past-high {ratio 1.41 fails} -body {
    status 1.41 1.0
} -result fail

test check-ends {both ends of the band pass} -body {
    list [status 0.7 1.0] [status 1.4 1.0]
} -result {pass pass}

# The band is not symmetric, so swapping the two values can change the verdict.
test check-swapped {unequal values in both orders} -body {
    list [status 1.39 1.0] [status 1.0 1.39] \
        [status 1.41 1.0] [status 1.0 1.41] \
        [status 0.69 1.0] [status 1.0 0.69]
} -result {pass pass fail pass fail fail}

test check-factor-two {a factor of 2 either way fails} -body {
    list [status 2.0 1.0] [status 1.0 2.0]
} -result {fail fail}

test check-sign {a negative ratio fails in both orders} -body {
    list [status -1.0 1.0] [status 1.0 -1.0]
} -result {fail fail}

test check-record {the check dict holds both values, the ratio and the deck} -body {
    set result [golden::checks::compare cox 2.8e-3 2.9e-3 "Cox against toxe" cox.spice]
    list [dict get $result measured] [dict get $result reference] [dict get $result ratio] \
        [dict get $result status] [dict get $result about] [dict get $result deck]
} -result {0.0028 0.0029 0.9655 pass {Cox against toxe} cox.spice}

test check-band {a narrow band, just inside and just past each end} -body {
    list [status 1.049 1.0 -band {0.95 1.05}] [status 1.051 1.0 -band {0.95 1.05}] \
        [status 0.951 1.0 -band {0.95 1.05}] [status 0.949 1.0 -band {0.95 1.05}]
} -result {pass fail pass fail}

test check-zero-reference {a zero reference raises} -body {
    list [refusal {golden::checks::compare cox 1.0 0 about zero.spice} zero.spice] \
        [refusal {golden::checks::compare cox 1.0 0.0e0 about zero.spice} zero.spice]
} -result {{{GOLDEN CHECK} 1} {{GOLDEN CHECK} 1}}

test check-garbled-reference {a reference that is not a number raises} -body {
    list [refusal {golden::checks::compare cox 1.0 abc about garbled.spice} garbled.spice] \
        [refusal {golden::checks::compare cox 1.0 nan about garbled.spice} garbled.spice] \
        [refusal {golden::checks::compare cox 1.0 {} about garbled.spice} garbled.spice]
} -result {{{GOLDEN CHECK} 1} {{GOLDEN CHECK} 1} {{GOLDEN CHECK} 1}}

test check-garbled-measured {a measured value that is not a number raises} -body {
    list [refusal {golden::checks::compare cox abc 1.0 about garbled.spice} garbled.spice] \
        [refusal {golden::checks::compare cox inf 1.0 about garbled.spice} garbled.spice]
} -result {{{GOLDEN CHECK} 1} {{GOLDEN CHECK} 1}}


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------
test checks-all-pass {passing checks print nothing and count nothing} -body {
    report [dict create cox [entry pass 1 1] eta [entry pass 2 2]] {}
} -result {0 {}}

test checks-fail-first {a failure ahead of a pass is counted} -body {
    report [dict create cox [entry fail 2 1] eta [entry pass 2 2]] {}
} -result {1 {{golden: check failed: cox measured 2 reference 1}}}

test checks-fail-last {a failure after a pass is counted} -body {
    report [dict create eta [entry pass 2 2] cox [entry fail 2 1]] {}
} -result {1 {{golden: check failed: cox measured 2 reference 1}}}

test checks-listed {a listed failure is printed with its reason and not counted} -body {
    report [dict create cox [entry fail 2 1] eta [entry fail 3 1]] \
        [golden::checks::misses [file join $cases listed.misses]]
} -result {1 {{golden: check failed: cox measured 2 reference 1 (listed miss: oxide thickness read from the wrong bin)} {golden: check failed: eta measured 3 reference 1}}}

test checks-bad-status {a status that is neither pass nor fail is refused} -body {
    catch {report [dict create cox [entry maybe 1 1]] {}} message
    set message
} -result {check cox has status 'maybe'}

test checks-no-status {a check without its status is refused} -body {
    catch {report [dict create cox {measured 1 reference 1}] {}} message
    set message
} -result {check cox has no status}

# ------------------------------------------------------------------
# Miss list
# ------------------------------------------------------------------
test checks-misses-absent {an absent miss list lists nothing} -body {
    golden::checks::misses [file join $cases absent.misses]
} -result {}

test checks-misses-garbled {a listed miss without a reason is refused} -body {
    catch {golden::checks::misses [file join $cases garbled.misses]} message
    set message
} -match glob -result {*garbled.misses:1: a listed miss needs a check name and a reason}

cleanupTests
