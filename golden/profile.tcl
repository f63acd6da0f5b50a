# ------------------------------------------------------------------
# profile.tcl -- channel profile reader
# ------------------------------------------------------------------

package require Tcl 8.6

if {[info commands ::golden::checks::*] eq ""} {
    source [file join [file dirname [file normalize [info script]]] checks.tcl]
}

namespace eval golden::profile {
    variable keys {
        name slope_max hold_cap accuracy vdd cgp
        input_min input_max baseline peaking_time
    }
    variable word   {^[a-z][a-z0-9_]*$}

    # Rated supply in V, from the g5v0 and 05v0 in the channel's device names
    variable rated_vdd 5.0

    # Largest slope of a CR-RC2 pulse, in its amplitude over its shaping time
    variable slope_factor 0.852
}

proc golden::profile::refuse {message} {
    return -code error -errorcode {GOLDEN PROFILE} $message
}

# ------------------------------------------------------------------
# Single values
# ------------------------------------------------------------------
# Returns the reason a value is refused, or an empty string.
proc golden::profile::check {key text numberName} {
    variable word
    variable rated_vdd
    upvar 1 $numberName value

    if {$key eq "name"} {
        if {![regexp $word $text]} {
            return "value $text is not a lower-case word"
        }
        set value $text
        return {}
    }

    if {![golden::checks::number $text parsed]} {
        return "value $text is not a plain number"
    }
    set value $parsed

    switch -- $key {
        slope_max - hold_cap - peaking_time {
            if {$value <= 0} {
                return "value $text must be above zero"
            }
        }
        vdd {
            if {$value <= 0} {
                return "value $text must be above zero"
            }
            if {$value > $rated_vdd} {
                return "value $text must not exceed the rated supply ($rated_vdd)"
            }
        }
        cgp {
            if {$value < 0} {
                return "value $text must not be negative"
            }
        }
        accuracy {
            if {$value <= 0 || $value >= 1} {
                return "value $text must lie between 0 and 1, both excluded"
            }
        }
        baseline {
            if {$value < 0} {
                return "value $text must not be negative"
            }
        }
    }
    return {}
}

# ------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------
proc golden::profile::read {path} {
    variable keys
    variable slope_factor

    if {![file isfile $path] || ![file readable $path]} {
        refuse "$path: no such file"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel

    if {[string index $text end] eq "\n"} {
        set text [string range $text 0 end-1]
    }
    set lines [expr {$text eq "" ? {} : [split $text \n]}]

    # Each fault is {line key reason}. Every line is checked before one is
    # reported, so that the lowest line wins whatever kind of fault it holds.
    set faults {}
    set values {}
    set texts  {}
    set where  {}
    set count  0

    # Line checks
    foreach line $lines {
        incr count
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        if {![regexp {^(\S+)\s+(\S+)(?:\s+#.*)?$} $line -> key text]} {
            regexp {^\S+} $line key
            lappend faults [list $count $key "expected exactly a key and a value"]
            continue
        }
        if {$key ni $keys} {
            lappend faults [list $count $key "unknown key"]
            continue
        }
        if {[dict exists $where $key]} {
            lappend faults [list $count $key "given twice, first on line [dict get $where $key]"]
            continue
        }
        dict set where $key $count

        set reason [check $key $text value]
        if {[info exists value]} {
            dict set values $key $value
            dict set texts  $key $text
            unset value
        }
        if {$reason ne ""} {
            lappend faults [list $count $key $reason]
        }
    }

    # Slope of the profile's pulse
    # The peaking time of a CR-RC2 pulse is twice its shaping time. The slope
    # is left out when one of its values did not read as a number, or when the
    # peaking time is not above zero and so already refused on its own line.
    if {[dict exists $values input_max] && [dict exists $values baseline]
            && [dict exists $values peaking_time]
            && [dict get $values peaking_time] > 0} {
        set amplitude [expr {[dict get $values input_max] - [dict get $values baseline]}]
        set tau [expr {[dict get $values peaking_time] / 2.0}]
        set slope [expr {$slope_factor * $amplitude / $tau}]
        dict set values pulse_slope $slope
        dict set texts  pulse_slope [format %.6g $slope]
    }

    # Cross checks
    # Each rule is charged to the line of its first key, and is skipped when
    # either value is absent. pulse_slope is not a profile key and is held
    # with the values only for the last rule.
    foreach {key relation other reason} {
        input_max <  vdd         "must be below vdd"
        input_min <= input_max   "must not exceed input_max"
        baseline  <  input_min   "must be below input_min"
        slope_max >= pulse_slope "must not be below the largest slope of the CR-RC2 pulse"
    } {
        if {![dict exists $values $key] || ![dict exists $values $other]} {
            continue
        }
        set value [dict get $values $key]
        set limit [dict get $values $other]
        if {![expr "\$value $relation \$limit"]} {
            lappend faults [list [dict get $where $key] $key \
                "value [dict get $texts $key] $reason ([dict get $texts $other])"]
        }
    }

    if {[llength $faults]} {
        lassign [lindex [lsort -integer -index 0 $faults] 0] line key reason
        refuse "$path:$line: key $key: $reason"
    }

    # Missing keys
    foreach key $keys {
        if {![dict exists $where $key]} {
            refuse "$path:[expr {$count + 1}]: key $key: missing"
        }
    }

    set profile {}
    foreach key $keys {
        dict set profile $key [dict get $values $key]
    }
    return $profile
}
