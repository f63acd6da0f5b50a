# ------------------------------------------------------------------
# drawn.tcl -- a sizes file against the channel's own rules
# ------------------------------------------------------------------

package require Tcl 8.6

if {[info commands ::golden::checks::*] eq ""} {
    source [file join [file dirname [file normalize [info script]]] checks.tcl]
}

namespace eval golden::drawn {
    # Matched pairs, whose halves agree in W, L and units
    variable pairs {MI1 MI2 MP1 MP2 MC1 MC2 MN3 MN4 ML1 ML2}

    # The mirror, whose two devices are drawn from one unit
    variable units {M1 MG}

    # Drawn hold capacitance against the profile's, relative
    variable hold_band 0.03

    # The MiM model's area capacitance and edge growth at the nominal
    # corner, from the kit's combined library
    variable mim_parameters sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
}

proc golden::drawn::refuse {message} {
    return -code error -errorcode {GOLDEN DRAWN} "drawn: $message"
}

# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------

proc golden::drawn::value {sizes device key} {
    if {[catch {dict get $sizes $device $key} text]} {
        refuse "the sizes give no $key for $device"
    }
    if {![golden::checks::number $text parsed]} {
        refuse "$key of $device '$text' is not a number"
    }
    return $parsed
}

proc golden::drawn::bound {bounds args} {
    if {[catch {dict get $bounds {*}$args} text]} {
        refuse "the bounds give no [join $args { }]"
    }
    if {![golden::checks::number $text parsed]} {
        refuse "bound [join $args { }] '$text' is not a number"
    }
    return $parsed
}

# Nominal value of one parameter of the kit's parameter file, the
# number before its corner term
proc golden::drawn::kit_parameter {text name path} {
    set pattern [string cat {^\.param\s+} $name {\s*=\s*\{([0-9.]+(?:[eE][-+]?[0-9]+)?)}]
    if {![regexp -line $pattern $text -> number]
            || ![golden::checks::number $number parsed]} {
        refuse "no value of $name in $path"
    }
    return $parsed
}

# Capacitance of a cap_mim_m3_1 array from the model, in F: the area
# capacitance over each unit's plate grown by the model's edge term
proc golden::drawn::mim {width length units} {
    variable mim_parameters
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        refuse "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $mim_parameters]
    if {[catch {open $path} channel]} {
        refuse "cannot read $path"
    }
    set text [read $channel]
    close $channel
    set area [kit_parameter $text sw_cap_mim_ca $path]
    set growth [expr {[kit_parameter $text sw_cap_mim_dw $path] * 1e6}]
    return [expr {$units * $area * ($width + $growth) * ($length + $growth)}]
}

# ------------------------------------------------------------------
# Check
# ------------------------------------------------------------------

# Every problem of a sizes file, as a list of sentences; an empty list
# passes. bounds holds hold_cap, the profile's hold capacitance in F,
# and RH {l_min L l_max L}, the window of Rh's length in um.
proc golden::drawn::problems {sizes bounds} {
    variable pairs
    variable units
    variable hold_band
    if {[catch {dict size $sizes}] || [catch {dict size $bounds}]} {
        refuse "the sizes and the bounds must be dicts"
    }
    set found {}

    # Matched pairs
    foreach {first second} $pairs {
        foreach key {w l m} {
            set one [value $sizes $first $key]
            set other [value $sizes $second $key]
            if {$one != $other} {
                lappend found [format "%s and %s are a matched pair, but %s is %g against %g" \
                    $first $second $key $one $other]
            }
        }
    }
    lassign $units first second
    foreach key {w l} {
        set one [value $sizes $first $key]
        set other [value $sizes $second $key]
        if {$one != $other} {
            lappend found [format "%s and %s are drawn from one unit, but %s is %g against %g" \
                $first $second $key $one $other]
        }
    }

    # Hold capacitance
    set wanted [bound $bounds hold_cap]
    set drawn [mim [value $sizes CH w] [value $sizes CH l] [value $sizes CH m]]
    if {$wanted <= 0} {
        refuse "hold capacitance $wanted is not positive"
    }
    if {abs($drawn / $wanted - 1) > $hold_band} {
        lappend found [format "CH draws %.4g F against the profile's %.4g F, %+.1f %% (band %.0f %%)" \
            $drawn $wanted [expr {100 * ($drawn / $wanted - 1)}] [expr {100 * $hold_band}]]
    }

    # Rh against Eqs. 17 and 18 at every corner point
    set length [value $sizes RH l]
    set least [bound $bounds RH l_min]
    set most [bound $bounds RH l_max]
    if {$least > $most} {
        lappend found [format "Rh has no window: Eq. 17 asks for %g um or more and Eq. 18 for %g um or less" \
            $least $most]
    } elseif {$length < $least - 1e-9 || $length > $most + 1e-9} {
        lappend found [format "RH is %g um long, outside the window of %g um to %g um that Eqs. 17 and 18 give" \
            $length $least $most]
    }
    return $found
}

# Raises with every problem, or returns nothing
proc golden::drawn::check {sizes bounds what} {
    set found [problems $sizes $bounds]
    if {[llength $found]} {
        refuse "$what: [join $found {; }]"
    }
}
