# ------------------------------------------------------------------
# layout_order.test -- unit orders of the matched groups
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# The order is computed by a proc of the Magic generator, which is read
# out of the script and run here without Magic.
set channel [open [file join $root layout channel.tcl]]
set generator [read $channel]
close $channel
if {![regexp {\nproc centroid_pattern \{count_a count_b\} \{\n.*?\n\}\n} $generator body]} {
    error "no centroid_pattern proc in layout/channel.tcl"
}
eval $body

# Counts of A and B, the centroid offset B - A in unit pitches, and
# whether both ends are dummies
proc order {count_a count_b} {
    set pattern [centroid_pattern $count_a $count_b]
    set sums [dict create A 0 B 0]
    set counts [dict create A 0 B 0 D 0]
    set index 0
    foreach slot $pattern {
        if {$slot ne "D"} {dict incr sums $slot $index}
        dict incr counts $slot
        incr index
    }
    set offset [expr {double([dict get $sums B]) / [dict get $counts B] \
        - double([dict get $sums A]) / [dict get $counts A]}]
    set ends [expr {[lindex $pattern 0] eq "D" && [lindex $pattern end] eq "D"}]
    return [list [dict get $counts A] [dict get $counts B] [format %.4f $offset] $ends]
}

# ------------------------------------------------------------------
# The channel's groups and the faults' counts
# ------------------------------------------------------------------

test order-input-pair {two and two units give A B B A between dummies} -body {
    centroid_pattern 2 2
} -result {D A B B A D}

test order-even {four and four units share one centroid} -body {
    order 4 4
} -result {4 4 0.0000 1}

test order-both-odd {nine and nine units share one centroid about a middle dummy} -body {
    order 9 9
} -result {9 9 0.0000 1}

test order-mirror {four units of M1 and twenty-three of Mg share one centroid} -body {
    order 4 23
} -result {4 23 0.0000 1}

test order-mirror-reversed {the counts in the other order give the same offset} -body {
    order 23 4
} -result {23 4 0.0000 1}

test order-single-unit {one unit against twenty-three takes the middle} -body {
    order 1 23
} -result {1 23 0.0000 1}

test order-lambda-halved {four against twelve share one centroid} -body {
    order 4 12
} -result {4 12 0.0000 1}

test order-odd-three {three against five, both odd, share one centroid} -body {
    order 3 5
} -result {3 5 0.0000 1}

# Listed miss: one unit of each device has no common-centroid order in
# one row at one pitch, as no two slots share a centre. The order below
# puts the two a pitch apart, which the layout rule script would fail.
test order-one-and-one-miss {one and one unit stand a pitch apart (listed miss)} -body {
    order 1 1
} -result {1 1 1.0000 1}

cleanupTests
