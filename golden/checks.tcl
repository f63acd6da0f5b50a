# ------------------------------------------------------------------
# checks.tcl -- report of the tool's comparisons and listed misses
# ------------------------------------------------------------------

package require Tcl 8.6

namespace eval golden::checks {
    variable band   {0.7 1.4}
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# ------------------------------------------------------------------
# One comparison
# ------------------------------------------------------------------

# Sets the named variable to the value of a plain finite number and
# returns 1, or returns 0. scan is used rather than expr, because expr
# reads a leading zero as octal.
proc golden::checks::number {text parsedName} {
    variable number
    upvar 1 $parsedName parsed
    if {![regexp $number $text] || [scan $text %g value] != 1
            || !($value > -Inf && $value < Inf)} {
        return 0
    }
    set parsed $value
    return 1
}

proc golden::checks::value {text what deck} {
    if {![number $text parsed]} {
        return -code error -errorcode {GOLDEN CHECK} "$what '$text' is not a number: deck $deck"
    }
    return $parsed
}

# Returns the check's dict. A ratio outside the band is a failed check,
# while a value that can't be compared raises.
proc golden::checks::compare {name measured reference about deck args} {
    variable band
    set limits $band
    foreach {option setting} $args {
        switch -- $option {
            -band   {set limits $setting}
            default {
                return -code error -errorcode {GOLDEN CHECK} \
                    "check $name: unknown option $option: deck $deck"
            }
        }
    }
    if {[catch {llength $limits} count] || $count != 2} {
        return -code error -errorcode {GOLDEN CHECK} \
            "check $name: band '$limits' is not two numbers: deck $deck"
    }
    lassign $limits low high
    set low       [value $low "check $name: band" $deck]
    set high      [value $high "check $name: band" $deck]
    set measured  [value $measured "check $name: measured value" $deck]
    set reference [value $reference "check $name: reference" $deck]
    if {$reference == 0} {
        return -code error -errorcode {GOLDEN CHECK} "check $name: reference is zero: deck $deck"
    }

    set ratio [expr {$measured / $reference}]
    set status [expr {$ratio >= $low && $ratio <= $high ? "pass" : "fail"}]
    return [dict create measured [format %.6g $measured] reference [format %.6g $reference] \
        ratio [format %.4g $ratio] status $status about $about deck $deck]
}

# ------------------------------------------------------------------
# Report and listed misses
# ------------------------------------------------------------------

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
