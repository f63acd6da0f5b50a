# ------------------------------------------------------------------
# checks.tcl -- report of the tool's comparisons and listed misses
# ------------------------------------------------------------------

package require Tcl 8.6

namespace eval golden::checks {}

# A miss file holds one check name per line followed by its reason.
proc golden::checks::misses {path} {
    set found [dict create]
    if {![file exists $path]} {
        return $found
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            return -code error -errorcode {GOLDEN CHECK} \
                "$path:$number: a listed miss needs a check name and a reason"
        }
        dict set found $name $reason
    }
    return $found
}

# Prints every failed check and returns how many are not listed misses.
proc golden::checks::report {checks listed channel} {
    set failed 0
    dict for {name check} $checks {
        foreach key {status measured reference} {
            if {![dict exists $check $key]} {
                return -code error -errorcode {GOLDEN CHECK} "check $name has no $key"
            }
        }
        set status [dict get $check status]
        if {$status eq "pass"} continue
        if {$status ne "fail"} {
            return -code error -errorcode {GOLDEN CHECK} "check $name has status '$status'"
        }

        set line "check failed: $name measured [dict get $check measured] reference [dict get $check reference]"
        if {[dict exists $listed $name]} {
            puts $channel "golden: $line (listed miss: [dict get $listed $name])"
        } else {
            puts $channel "golden: $line"
            incr failed
        }
    }
    return $failed
}
