# ------------------------------------------------------------------
# benches.test -- pulse and droop benches against behavioural stand-ins
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------
proc pulse {case params expected {standin standin.spice}} {
    bench::compare [bench::run $case pulse.spice $standin $params] $expected
}

proc droop {case params expected {standin standin.spice}} {
    bench::compare [bench::run $case droop.spice $standin $params] $expected
}

# Stand-in defaults: ideal detector, out = 0.05 + 0.9*hold, no supply current
# other than the 10 uA drawn through ibias.
set ibias 10e-6

# ------------------------------------------------------------------
# Held error
# ------------------------------------------------------------------
test pulse-clean {ideal detector gives zero error, overshoot and INL} \
    -constraints [bench::constraint pulse-clean] -body {
    pulse pulse-clean {} [dict create \
        error_max 0  error_0v5 0  error_1v5 0  error_2v5 0 \
        overshoot 0  inl 0  idd $ibias  out_gain_min 0.9]
} -result {}

# A constant error e shifts every held value by e, and the hold then sits e
# above each input peak, so overshoot equals e as well.
test pulse-error-over {constant +33.5 mV error just past the limit} \
    -constraints [bench::constraint pulse-error-over] -body {
    pulse pulse-error-over {standin_error0 0.0335} [dict create \
        error_max 0.0335  error_0v5 0.0335  error_1v5 0.0335  error_2v5 0.0335 \
        overshoot 0.0335  inl 0  out_gain_min 0.9]
} -result {}

test pulse-error-inside {constant +32.5 mV error just inside the limit} \
    -constraints [bench::constraint pulse-error-inside] -body {
    pulse pulse-error-inside {standin_error0 0.0325} [dict create \
        error_max 0.0325  error_0v5 0.0325  error_1v5 0.0325  error_2v5 0.0325 \
        overshoot 0.0325  inl 0]
} -result {}

# e(v) = 0.03 - 0.01*v is largest at the last pulse of the train
test pulse-error-largest-low {largest error at the 0.5 V pulse} \
    -constraints [bench::constraint pulse-error-largest-low] -body {
    set e0 0.03
    set e1 -0.01
    pulse pulse-error-largest-low [dict create standin_error0 $e0 standin_error1 $e1] [dict create \
        error_max [expr {$e0 + $e1*0.5}] \
        error_0v5 [expr {$e0 + $e1*0.5}] \
        error_1v5 [expr {$e0 + $e1*1.5}] \
        error_2v5 [expr {$e0 + $e1*2.5}] \
        overshoot [expr {$e0 + $e1*0.5}] \
        inl 0  out_gain_min 0.9]
} -result {}

# e(v) = -0.004 - 0.012*v is negative everywhere and largest at the first
# pulse, so the hold never rises above a peak.
test pulse-error-largest-high {largest error at the 2.5 V pulse, negative} \
    -constraints [bench::constraint pulse-error-largest-high] -body {
    set e0 -0.004
    set e1 -0.012
    pulse pulse-error-largest-high [dict create standin_error0 $e0 standin_error1 $e1] [dict create \
        error_max [expr {abs($e0 + $e1*2.5)}] \
        error_0v5 [expr {$e0 + $e1*0.5}] \
        error_1v5 [expr {$e0 + $e1*1.5}] \
        error_2v5 [expr {$e0 + $e1*2.5}] \
        overshoot 0  inl 0  out_gain_min 0.9]
} -result {}

# ------------------------------------------------------------------
# Overshoot
# ------------------------------------------------------------------
# The bump is full at the peak and decays with 0.5 us, so 5 us later it has
# fallen by exp(-10) and the held error is below the 20 uV floor.
test pulse-overshoot-over {10.5 mV bump that decays to the held value} \
    -constraints [bench::constraint pulse-overshoot-over] -body {
    pulse pulse-overshoot-over {standin_overshoot 0.0105} [dict create \
        overshoot 0.0105  error_max 0  error_0v5 0  error_2v5 0  inl 0]
} -result {}

test pulse-overshoot-offset {bump on top of a -5 mV held error} \
    -constraints [bench::constraint pulse-overshoot-offset] -body {
    set bump 0.0105
    set offset -0.005
    pulse pulse-overshoot-offset [dict create standin_overshoot $bump standin_error0 $offset] [dict create \
        overshoot [expr {$bump + $offset}]  error_max [expr {abs($offset)}]  error_1v5 $offset]
} -result {}

# ------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------
# With e(v) = c*v^2 and u = v - 1.5, v^2 = u^2 + 3u + 2.25. The line takes the
# 3u + 2.25 part and the mean of u^2 (0.5), since the sum of u^3 is zero. The
# residuals c*(u^2 - 0.5) are c*(0.5, -0.25, -0.5, -0.25, 0.5), so INL = 0.5*c.
test pulse-inl {quadratic error, least-squares deviation by hand} \
    -constraints [bench::constraint pulse-inl] -body {
    set c 0.004
    pulse pulse-inl [dict create standin_error2 $c] [dict create \
        inl [expr {0.5*$c}] \
        error_max [expr {$c*2.5*2.5}] \
        error_0v5 [expr {$c*0.5*0.5}] \
        error_1v5 [expr {$c*1.5*1.5}] \
        error_2v5 [expr {$c*2.5*2.5}] \
        overshoot [expr {$c*2.5*2.5}]]
} -result {}

# ------------------------------------------------------------------
# Supply current
# ------------------------------------------------------------------
test pulse-idd-inside {289 uA quiescent plus the bias reference} \
    -constraints [bench::constraint pulse-idd-inside] -body {
    pulse pulse-idd-inside {standin_idd 289e-6} [dict create idd [expr {289e-6 + $ibias}]]
} -result {}

test pulse-idd-over {291 uA quiescent plus the bias reference} \
    -constraints [bench::constraint pulse-idd-over] -body {
    pulse pulse-idd-over {standin_idd 291e-6} [dict create idd [expr {291e-6 + $ibias}]]
} -result {}

# Current k*v(in) averages k*0.3 before the train. Over the train from 2 us
# to 77 us, each pulse of height A adds A*tau*e^2/2 volt-seconds, because the
# integral of s^2*exp(-s) is 2 and the shape is scaled by 1/(4*exp(-2)).
test pulse-idd-train {train average above the quiescent current} \
    -constraints [bench::constraint pulse-idd-train] -body {
    set k 100e-6
    set tau 0.5e-6
    set heights [expr {2.2 + 1.7 + 1.2 + 0.7 + 0.2}]
    set area [expr {$heights*$tau*exp(2)/2}]
    set average [expr {0.3 + $area/75e-6}]
    pulse pulse-idd-train [dict create standin_idd_input $k] [dict create \
        idd [expr {$k*$average + $ibias}]]
} -result {}

# ------------------------------------------------------------------
# Readout
# ------------------------------------------------------------------
# out = 0.05 + 0.9*h - 0.02*h^2 has slope 0.9 - 0.02*(h1 + h2) between two
# held values, smallest for the pair 2.5 V and 2.0 V.
test pulse-out-gain {curved follower, smallest incremental gain} \
    -constraints [bench::constraint pulse-out-gain] -body {
    pulse pulse-out-gain {standin_gain2 -0.02} [dict create \
        out_gain_min [expr {0.9 - 0.02*(2.5 + 2.0)}]  error_max 0]
} -result {}

# ------------------------------------------------------------------
# Reset and dead channels
# ------------------------------------------------------------------
# Without reset every pulse holds 2.5 V, so the falling train shows errors of
# 2.5 - Vpeak. The held values are equal, so the line through them is flat
# and out_gain_min is undefined.
test pulse-dead-reset {dead reset shows on the smaller pulses} \
    -constraints [bench::constraint pulse-dead-reset] -body {
    set result [bench::run pulse-dead-reset pulse.spice standin.spice {standin_reset 0}]
    list [bench::compare $result [dict create \
        error_max 2.0  error_0v5 2.0  error_1v5 1.0  error_2v5 0 \
        overshoot 2.0  inl 0]] \
        [bench::compare $result {out_gain_min 0.9}]
} -result {{} {out_gain_min missing}}

# A hold that never rises reads 0 V at every pulse.
test pulse-dead-hold {hold never rises} \
    -constraints [bench::constraint pulse-dead-hold] -body {
    set result [bench::run pulse-dead-hold pulse.spice standin.spice {standin_alive 0}]
    list [bench::compare $result [dict create \
        error_max 2.5  error_0v5 -0.5  error_1v5 -1.5  error_2v5 -2.5 \
        overshoot 0  inl 0  idd $ibias]] \
        [bench::compare $result {out_gain_min 0.9}]
} -result {{} {out_gain_min missing}}

# ------------------------------------------------------------------
# Broken inputs
# ------------------------------------------------------------------
test pulse-no-hold-net {missing hold net fails every hold figure} \
    -constraints [bench::constraint pulse-no-hold-net] -body {
    set problems [pulse pulse-no-hold-net {} \
        {error_max 0 overshoot 0 inl 0 out_gain_min 0.9} standin_nohold.spice]
    list [regexp {fault: } $problems] \
        [regexp {error_max missing} $problems] \
        [regexp {overshoot missing} $problems] \
        [regexp {inl missing} $problems] \
        [regexp {out_gain_min missing} $problems]
} -result {1 1 1 1 1}

test pulse-missing-figure {a figure absent from the log is a failure} \
    -constraints [bench::constraint pulse-missing-figure] -body {
    bench::compare [dict create figures {idd 1e-5} faults {} log none] {error_max 0}
} -result {error_max missing}

test bench-missing {a missing bench file is an error} \
    -constraints [bench::constraint bench-missing] -body {
    bench::run bench-missing absent.spice standin.spice
} -returnCodes error -result {no such file: absent.spice}

# ------------------------------------------------------------------
# Droop
# ------------------------------------------------------------------
test droop-clean {ideal hold has no droop} \
    -constraints [bench::constraint droop-clean] -body {
    droop droop-clean {} {droop 0 droop_0v5 0 droop_2v5 0}
} -result {}

# The leak gives droop0 + droop1*v V/s on the 1 pF hold capacitor.
test droop-over-high {5.05 V/s at 2.5 V} \
    -constraints [bench::constraint droop-over-high] -body {
    set slope 2.02
    droop droop-over-high [dict create standin_droop1 $slope] [dict create \
        droop [expr {$slope*2.5}]  droop_2v5 [expr {$slope*2.5}]  droop_0v5 [expr {$slope*0.5}]]
} -result {}

test droop-over-low {5.05 V/s at 0.5 V, less at 2.5 V} \
    -constraints [bench::constraint droop-over-low] -body {
    set constant 5.55
    set slope -1.0
    droop droop-over-low [dict create standin_droop0 $constant standin_droop1 $slope] [dict create \
        droop [expr {$constant + $slope*0.5}] \
        droop_0v5 [expr {$constant + $slope*0.5}] \
        droop_2v5 [expr {$constant + $slope*2.5}]]
} -result {}

test droop-inside {constant 4.95 V/s} \
    -constraints [bench::constraint droop-inside] -body {
    droop droop-inside {standin_droop0 4.95} {droop 4.95 droop_0v5 4.95 droop_2v5 4.95}
} -result {}

test droop-no-hold-net {missing hold net fails every droop figure} \
    -constraints [bench::constraint droop-no-hold-net] -body {
    set problems [droop droop-no-hold-net {} {droop 0 droop_0v5 0 droop_2v5 0} standin_nohold.spice]
    list [regexp {fault: } $problems] \
        [regexp {droop missing} $problems] \
        [regexp {droop_0v5 missing} $problems] \
        [regexp {droop_2v5 missing} $problems]
} -result {1 1 1 1}

cleanupTests
