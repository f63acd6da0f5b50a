# ============================================================================
# checks.test  report of the comparisons and the listed misses
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases checks]
source [file join $root golden checks.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
proc entry {status measured reference} {
    dict create measured $measured reference $reference ratio 1 status $status about {} deck d.spice
}

# Returns the count of unlisted failures and the printed lines.
proc report {checks listed} {
    set path [file join [temporaryDirectory] checks-report.txt]
    set channel [open $path w]
    set count [golden::checks::report $checks $listed $channel]
    close $channel
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    file delete $path
    list $count $lines
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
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

# ----------------------------------------------------------------------------
# Miss list
# ----------------------------------------------------------------------------
test checks-misses-absent {an absent miss list lists nothing} -body {
    golden::checks::misses [file join $cases absent.misses]
} -result {}

test checks-misses-garbled {a listed miss without a reason is refused} -body {
    catch {golden::checks::misses [file join $cases garbled.misses]} message
    set message
} -match glob -result {*garbled.misses:1: a listed miss needs a check name and a reason}

cleanupTests
