# ------------------------------------------------------------------
# mismatch.tcl -- pair mismatch constant Avt of each sized device
# ------------------------------------------------------------------

package require Tcl 8.6
package require math::statistics

foreach source {runner checks} {
    if {[info commands ::golden::${source}::*] eq ""} {
        source [file join [file dirname [file normalize [info script]]] $source.tcl]
    }
}

namespace eval golden::mismatch {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable samples 200

    # Drain current per square (Id L/W). It sets Vgs 0.3 V to 0.7 V above
    # threshold on all three devices at tt and 27 C.
    variable density 10e-6

    # A pair mean further than this many standard errors from zero means the
    # two sides of the deck differ.
    variable offset_limit 4

    # Runs: device, role, width and length in um, seed. Every run has its own
    # seed, because one seed gives the same normalized draws in every deck,
    # which would tie the fit areas and the comparison area together.
    variable plan {
        nfet_g5v0d10v5  fit      1    0.5   101
        nfet_g5v0d10v5  fit      8    1     102
        nfet_g5v0d10v5  compare  4    0.5   103
        pfet_g5v0d10v5  fit      1    0.5   201
        pfet_g5v0d10v5  fit      8    1     202
        pfet_g5v0d10v5  compare  4    0.5   203
        nfet_05v0_nvt   fit      2    1     301
        nfet_05v0_nvt   fit      20   1     302
        nfet_05v0_nvt   compare  5    1     303
    }
}

proc golden::mismatch::refuse {deck message} {
    return -code error -errorcode {GOLDEN MISMATCH} "$message: deck $deck"
}

proc golden::mismatch::value {text what deck {code {GOLDEN MISMATCH}}} {
    if {![golden::checks::number $text parsed]} {
        return -code error -errorcode $code "$what '$text' is not a number: deck $deck"
    }
    return $parsed
}

# ------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------
# Returns a dict with the sample sigma and the mean of the differences.
proc golden::mismatch::spread {differences count deck} {
    variable offset_limit

    if {[llength $differences] == 0} {
        refuse $deck "no pair differences"
    }
    if {[llength $differences] != $count} {
        refuse $deck "[llength $differences] pair differences where $count were asked"
    }
    set values {}
    foreach text $differences {
        lappend values [value $text "pair difference" $deck]
    }

    set sigma [math::statistics::stdev $values]
    set mean  [math::statistics::mean $values]
    if {!($sigma > 0)} {
        refuse $deck "pair differences have zero sigma"
    }
    set standard [expr {$sigma/sqrt($count)}]
    if {abs($mean) > $offset_limit*$standard} {
        refuse $deck [format "pair differences have mean %.4g V against sigma %.4g V" $mean $sigma]
    }
    return [dict create sigma $sigma mean $mean]
}

# Avt is the mean of sigma*sqrt(WL) over the areas, which weights every area
# alike, since each sigma carries the same relative error.
proc golden::mismatch::fit {areas sigmas deck} {
    if {[llength $areas] == 0 || [llength $sigmas] == 0} {
        refuse $deck "no areas or sigmas to fit"
    }
    if {[llength $areas] != [llength $sigmas]} {
        refuse $deck "[llength $areas] areas against [llength $sigmas] sigmas"
    }

    set products {}
    set distinct {}
    foreach areaText $areas sigmaText $sigmas {
        set area  [value $areaText area $deck]
        set sigma [value $sigmaText sigma $deck]
        if {!($area > 0)} {
            refuse $deck "area $areaText is not above zero"
        }
        if {!($sigma > 0)} {
            refuse $deck "sigma $sigmaText is not above zero"
        }
        if {$area ni $distinct} {
            lappend distinct $area
        }
        lappend products [expr {$sigma*sqrt($area)}]
    }
    if {[llength $distinct] < 2} {
        refuse $deck "a fit needs two areas or more, got [llength $distinct]"
    }
    return [math::statistics::mean $products]
}

proc golden::mismatch::predict {avt area} {
    expr {$avt/sqrt($area)}
}

# ------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------
proc golden::mismatch::deck_file {device} {
    return [file join golden decks mismatch_$device.spice]
}

proc golden::mismatch::run_name {device width length} {
    string map {. p} "${device}_w${width}_l$length"
}

# Fills the placeholders of a device's deck. Any placeholder left over is an
# error, so a deck and this table cannot drift apart quietly.
proc golden::mismatch::deck_text {file values} {
    variable root
    set path [file join $root $file]
    if {![file readable $path]} {
        refuse $file "no such deck"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set mapping {}
    dict for {key value} $values {
        lappend mapping @$key@ $value
    }
    set text [string map $mapping $text]
    if {[regexp {@[a-z_]+@} $text left]} {
        refuse $file "placeholder $left has no value"
    }
    return $text
}

proc golden::mismatch::job {device width length seed folder vdd} {
    variable density
    set name [run_name $device $width $length]
    set current [expr {$density*$width/double($length)}]
    set text [deck_text [deck_file $device] [dict create library [golden::runner::library] \
        width $width length $length current $current vdd $vdd]]
    dict create name $name folder [file join $folder $name] deck $text \
        expect diff seed $seed
}

# ------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------
proc golden::mismatch::measure {profile folder args} {
    variable plan
    variable samples

    if {[llength $args] % 2} {
        return -code error -errorcode {GOLDEN MISMATCH} "option [lindex $args end] has no value"
    }
    set options {}
    foreach {option setting} $args {
        switch -- $option {
            -jobs   {lappend options -jobs $setting}
            default {
                return -code error -errorcode {GOLDEN MISMATCH} "unknown option $option"
            }
        }
    }
    if {![dict exists $profile vdd]} {
        return -code error -errorcode {GOLDEN MISMATCH} "profile has no vdd"
    }
    set vdd [value [dict get $profile vdd] "profile vdd" profile]

    # One run per device and area
    set runs {}
    foreach {device role width length seed} $plan {
        lappend runs [job $device $width $length $seed $folder $vdd]
    }
    set results [golden::runner::run_all $runs {*}$options -label mismatch]

    # Sigma of every run, grouped by device
    set order {}
    set fits {}
    set comparisons {}
    foreach {device role width length seed} $plan {
        set name [run_name $device $width $length]
        set deck [file join $folder $name deck.spice]
        set differences [dict get $results $name diff]
        set sigma [dict get [spread $differences $samples $deck] sigma]
        set area [expr {$width*$length*1e-12}]

        if {$device ni $order} {
            lappend order $device
        }
        if {$role eq "fit"} {
            dict lappend fits $device [list $area $sigma $seed [file join $folder $name]]
        } else {
            dict set comparisons $device [list $name $width $length $area $sigma $seed]
        }
    }

    # Fit and comparison per device
    set devices {}
    set checks {}
    foreach device $order {
        set file [deck_file $device]
        set rows [dict get $fits $device]
        set areas [lmap row $rows {lindex $row 0}]
        set sigmas [lmap row $rows {lindex $row 1}]

        set avt [fit $areas $sigmas $file]
        dict set devices $device avt [dict create value $avt unit {V m} \
            samples $samples areas $areas sigmas $sigmas \
            seed [lmap row $rows {lindex $row 2}] deck $file \
            runs [lmap row $rows {lindex $row 3}]]

        lassign [dict get $comparisons $device] name width length area sigma seed
        set about "sigma of $samples pairs at W $width um L $length um (run $name, seed $seed) against the fitted Avt"
        dict set checks avt_$device [golden::checks::compare avt_$device $sigma [predict $avt $area] $about $file]
    }
    return [dict create devices $devices checks $checks]
}
