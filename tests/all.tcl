# ------------------------------------------------------------------
# all.tcl -- run every test file under tests
# ------------------------------------------------------------------

package require Tcl 8.6
package require tcltest 2.5

tcltest::configure -testdir [file dirname [file normalize [info script]]] {*}$argv

# runAllTests gives 1 when any test file had a failure.
set failed [tcltest::runAllTests]
exit [expr {$failed ? 1 : 0}]
