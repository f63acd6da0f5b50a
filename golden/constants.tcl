# ------------------------------------------------------------------
# constants.tcl -- process constants and M1 drive from ngspice
# ------------------------------------------------------------------

package require Tcl 8.6

foreach source {runner checks} {
    if {[info commands ::golden::${source}::*] eq ""} {
        source [file join [file dirname [file normalize [info script]]] $source.tcl]
    }
}

namespace eval golden::constants {
    variable root   [file dirname [file dirname [file normalize [info script]]]]

    # Devices: polarity, lengths and width in um, fit window on |Vgs| in V.
    # Each window lies about 0.25 V to 0.75 V above the device's own
    # threshold at tt, so the fit sees strong inversion before mobility
    # degradation bends sqrt(Id) over.
    variable devices {
        nfet_g5v0d10v5  {polarity  1  lengths {0.5 1}  width 10  window {1.0 1.4}}
        pfet_g5v0d10v5  {polarity -1  lengths {0.5 1}  width 10  window {1.2 1.6}}
        nfet_05v0_nvt   {polarity  1  lengths {1}      width 10  window {0.3 0.7}}
    }

    # Measurement conditions
    variable corner       tt
    variable temperature  27
    variable step         0.01
    variable least        5
    variable frequency    1e6
    variable eps0         8.8541878128e-12

    # M1 units, sizes in um
    variable m1 {device pfet_g5v0d10v5  width 0.42  length 0.5  units 4}
    variable drive_step 0.005

    # Drive points. The tt point runs at the profile's own supply.
    variable points {
        tt_27   {corner tt  vdd profile  temp 27}
        ss_m40  {corner ss  vdd 3.0      temp -40}
        ss_85   {corner ss  vdd 3.0      temp 85}
    }

    # Comparisons
    variable drive_band  {0.95 1.05}
    variable compared    {pfet_g5v0d10v5 0.5}
    variable beyond      0.2
}

# ------------------------------------------------------------------
# Errors and numbers
# ------------------------------------------------------------------

proc golden::constants::refuse {deck message {code {GOLDEN CONSTANTS}}} {
    return -code error -errorcode $code "$message: deck $deck"
}

proc golden::constants::value {text what deck {code {GOLDEN CONSTANTS}}} {
    if {![golden::checks::number $text parsed]} {
        refuse $deck "$what '$text' is not a number" $code
    }
    return $parsed
}

proc golden::constants::values {list what deck} {
    if {[catch {llength $list} count] || $count == 0} {
        refuse $deck "$what is empty or not a list"
    }
    set parsed {}
    foreach text $list {
        lappend parsed [value $text $what $deck]
    }
    return $parsed
}

proc golden::constants::round {number} {
    return [format %.6g $number]
}

# ------------------------------------------------------------------
# Square-law fit
# ------------------------------------------------------------------

# Least-squares line of sqrt(Id) against |Vgs| over the window. Width
# and length may be in any one unit. Returns mu_cox, vt and the count.
proc golden::constants::fit {gates currents width length window deck} {
    variable least

    set gates    [values $gates "gate voltage" $deck]
    set currents [values $currents "drain current" $deck]
    if {[llength $gates] != [llength $currents]} {
        refuse $deck "[llength $gates] gate voltages against [llength $currents] currents"
    }
    set width  [value $width  width  $deck]
    set length [value $length length $deck]
    if {$width <= 0 || $length <= 0} {
        refuse $deck "device size $width by $length is not positive"
    }
    if {[catch {llength $window} count] || $count != 2} {
        refuse $deck "fit window '$window' is not two voltages"
    }
    lassign [values $window "fit window" $deck] low high
    if {$low >= $high} {
        refuse $deck "fit window $low to $high is empty"
    }

    set xs {}
    set ys {}
    set previous {}
    foreach gate $gates current $currents {
        if {$previous ne "" && $gate <= $previous} {
            refuse $deck "gate voltage does not rise at $gate V"
        }
        set previous $gate

        # A microvolt of slack keeps sweep points that rounding puts just
        # outside the window.
        if {$gate < $low - 1e-6 || $gate > $high + 1e-6} continue
        if {$current <= 0} {
            refuse $deck "drain current $current A at $gate V is not positive"
        }
        if {[llength $ys] && sqrt($current) <= [lindex $ys end]} {
            refuse $deck "drain current does not rise at $gate V"
        }
        lappend xs $gate
        lappend ys [expr {sqrt($current)}]
    }
    set count [llength $xs]
    if {$count < $least} {
        refuse $deck "$count points in the fit window $low to $high V, $least needed"
    }

    set mean_x [expr {[tcl::mathop::+ {*}$xs] / $count}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x)**2}]
        set sxy [expr {$sxy + ($x - $mean_x)*($y - $mean_y)}]
    }
    set slope [expr {$sxy / $sxx}]
    set vt    [expr {$mean_x - $mean_y/$slope}]
    set mu_cox [expr {$slope**2 * 2.0*$length/$width}]
    return [dict create mu_cox $mu_cox vt $vt points $count]
}

# First |Vgs| at which the current reaches the target. The step is
# interpolated on sqrt(Id), which is close to linear above threshold.
proc golden::constants::crossing {gates currents target deck} {
    set gates    [values $gates "gate voltage" $deck]
    set currents [values $currents "drain current" $deck]
    set target   [value $target "target current" $deck]
    if {[llength $gates] != [llength $currents]} {
        refuse $deck "[llength $gates] gate voltages against [llength $currents] currents"
    }
    if {[llength $gates] < 2} {
        refuse $deck "one point cannot bracket $target A"
    }
    if {$target <= 0} {
        refuse $deck "target current $target A is not positive"
    }

    set previous_gate {}
    set previous_current {}
    foreach gate $gates current $currents {
        if {$current <= 0} {
            refuse $deck "drain current $current A at $gate V is not positive"
        }
        if {$previous_gate ne ""} {
            if {$gate <= $previous_gate} {
                refuse $deck "gate voltage does not rise at $gate V"
            }
            # Equal neighbours are allowed, because the off current is flat
            # at six printed digits.
            if {$current < $previous_current} {
                refuse $deck "drain current falls at $gate V"
            }
            if {$current >= $target} {
                set low  [expr {sqrt($previous_current)}]
                set high [expr {sqrt($current)}]
                set share [expr {(sqrt($target) - $low) / ($high - $low)}]
                return [expr {$previous_gate + $share*($gate - $previous_gate)}]
            }
        } elseif {$current >= $target} {
            refuse $deck "drain current $current A already exceeds $target A at the first point"
        }
        set previous_gate $gate
        set previous_current $current
    }
    refuse $deck "drain current never reaches $target A"
}

# ------------------------------------------------------------------
# Junction formula
# ------------------------------------------------------------------

# BSIM4 junction capacitance of one drain at a reverse bias, in F. Sizes
# are in m. With permod 1 the perimeter includes the gate edge, which has
# its own sidewall parameters.
proc golden::constants::junction {card area perimeter width reverse deck} {
    foreach name {cjs mjs pbs cjsws mjsws pbsws cjswgs mjswgs pbswgs permod} {
        if {![dict exists $card $name]} {
            refuse $deck "model card has no $name" {GOLDEN CHECK}
        }
        set $name [value [dict get $card $name] $name $deck {GOLDEN CHECK}]
    }
    set side $perimeter
    if {$permod == 1} {
        set side [expr {$perimeter - $width}]
    }
    if {$side < 0 || $reverse <= -$pbs} {
        refuse $deck "junction at $reverse V with perimeter $perimeter m is outside the formula" {GOLDEN CHECK}
    }
    return [expr {$cjs*$area*(1.0 + $reverse/$pbs)**(-$mjs)
        + $cjsws*$side*(1.0 + $reverse/$pbsws)**(-$mjsws)
        + $cjswgs*$width*(1.0 + $reverse/$pbswgs)**(-$mjswgs)}]
}

# ------------------------------------------------------------------
# Model cards
# ------------------------------------------------------------------

# Statements of a SPICE file: continuation lines joined, comments dropped
proc golden::constants::statements {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel

    set found {}
    set current {}
    foreach line [split $text \n] {
        set semicolon [string first ";" $line]
        if {$semicolon >= 0} {
            set line [string range $line 0 $semicolon-1]
        }
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            append current " " [string range $line 1 end]
            continue
        }
        if {$current ne ""} {
            lappend found $current
        }
        set current $line
    }
    if {$current ne ""} {
        lappend found $current
    }
    return $found
}

# name = value pairs of a .param or .model body, names in lower case.
# A value runs to the next name at brace and parenthesis depth zero.
proc golden::constants::assignments {text} {
    set depths {}
    set depth 0
    foreach character [split $text ""] {
        lappend depths $depth
        switch -- $character {
            "\{" - "(" {incr depth}
            "\}" - ")" {incr depth -1}
        }
    }

    set names {}
    foreach {whole name} [regexp -all -indices -inline \
            {(?:^|\s)([A-Za-z_][A-Za-z0-9_.]*)\s*=(?!=)} $text] {
        if {[lindex $depths [lindex $name 0]] == 0} {
            lappend names $name [lindex $whole 1]
        }
    }

    set pairs {}
    set count [llength $names]
    for {set index 0} {$index < $count} {incr index 2} {
        lassign [lindex $names $index] first last
        set start [expr {[lindex $names $index+1] + 1}]
        if {$index + 2 < $count} {
            set end [expr {[lindex $names $index+2 0] - 1}]
        } else {
            set end end
        }
        dict set pairs [string tolower [string range $text $first $last]] \
            [string trim [string range $text $start $end]]
    }
    return $pairs
}

# Global parameters and the device's model statements of one library
# section. Only the files that the section includes itself are read.
proc golden::constants::section {library name device} {
    if {![file readable $library]} {
        refuse $library "no library file" {GOLDEN CHECK}
    }
    set inside 0
    set globals {}
    set includes {}
    foreach statement [statements $library] {
        set words [regexp -all -inline {\S+} [string tolower $statement]]
        if {!$inside} {
            if {[lindex $words 0] eq ".lib" && [lindex $words end] eq [string tolower $name]} {
                set inside 1
            }
            continue
        }
        switch -- [lindex $words 0] {
            .endl     {break}
            .param    {set globals [dict merge $globals [assignments [string range $statement 6 end]]]}
            .include  {lappend includes [string trim [lindex [regexp -all -inline {\S+} $statement] 1] {"'}]}
        }
    }
    if {!$inside} {
        refuse $library "no section $name" {GOLDEN CHECK}
    }

    set subckt {}
    set locals {}
    set models {}
    foreach include $includes {
        set path [file join [file dirname $library] $include]
        if {![file readable $path]} {
            refuse $library "section $name includes $include, which is missing" {GOLDEN CHECK}
        }
        foreach statement [statements $path] {
            set words [regexp -all -inline {\S+} [string tolower $statement]]
            switch -- [lindex $words 0] {
                .subckt {
                    set subckt [lindex $words 1]
                    if {$subckt eq "sky130_fd_pr__$device"} {
                        set locals [assignments [join [lrange $words 2 end]]]
                    }
                }
                .ends {
                    set subckt {}
                }
                .param {
                    set body [assignments [string range $statement 6 end]]
                    if {$subckt eq ""} {
                        set globals [dict merge $globals $body]
                    } elseif {$subckt eq "sky130_fd_pr__$device"} {
                        set locals [dict merge $locals $body]
                    }
                }
                .model {
                    if {$subckt eq "sky130_fd_pr__$device"} {
                        set body [string map {( " " ) " "} [join [lrange $words 3 end]]]
                        dict set models [lindex $words 1] [assignments $body]
                    }
                }
            }
        }
    }
    if {[dict size $models] == 0} {
        refuse $library "section $name has no model of sky130_fd_pr__$device" {GOLDEN CHECK}
    }
    return [dict create globals $globals locals $locals models $models]
}

# Statistical functions of the PDK at their mean
namespace eval golden::constants::tcl::mathfunc {}
proc golden::constants::tcl::mathfunc::agauss {mean args} {return $mean}
proc golden::constants::tcl::mathfunc::gauss  {mean args} {return $mean}
proc golden::constants::tcl::mathfunc::aunif  {mean args} {return $mean}
proc golden::constants::tcl::mathfunc::unif   {mean args} {return $mean}

# Value of one parameter, its expression evaluated with the section's
# parameters and the statistical functions at their mean.
proc golden::constants::evaluate {name scope where {depth 0}} {
    set name [string tolower $name]
    if {$depth > 40} {
        refuse $where "parameter $name refers to itself" {GOLDEN CHECK}
    }
    if {![dict exists $scope $name]} {
        refuse $where "parameter $name is not defined" {GOLDEN CHECK}
    }
    set text [string map {"\{" " " "\}" " " ' " " ^ **} [string tolower [dict get $scope $name]]]
    if {[regexp {[^-+*/%(),.<>=!&|?:0-9a-z_ \t]} $text]} {
        refuse $where "parameter $name = '[dict get $scope $name]' holds a character outside SPICE arithmetic" {GOLDEN CHECK}
    }

    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set expression {}
    set position 0
    set length [string length $text]
    while {$position < $length} {
        set rest [string range $text $position end]
        if {[regexp {^((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)} $rest token digits suffix]} {
            scan $digits %g number
            foreach {unit scale} $scales {
                if {[string match $unit* $suffix]} {
                    set number [expr {$number*$scale}]
                    break
                }
            }
            append expression "($number)"
        } elseif {[regexp {^[a-z_][a-z0-9_.]*} $rest token]} {
            if {[regexp {^\s*\(} [string range $rest [string length $token] end]]} {
                append expression $token
            } else {
                append expression "([evaluate $token $scope $where [expr {$depth + 1}]])"
            }
        } else {
            set token [string index $rest 0]
            append expression $token
        }
        incr position [string length $token]
    }

    if {[catch {expr $expression} result]} {
        refuse $where "parameter $name = '[dict get $scope $name]' cannot be evaluated" {GOLDEN CHECK}
    }
    return $result
}

# Model parameters of the bin that holds a device of the given length
# and width (um), as numbers. Raises naming the deck when one is missing.
proc golden::constants::card {library name device length width wanted deck} {
    set where "$deck (model of sky130_fd_pr__$device in $library)"
    if {[catch {section $library $name $device} section]} {
        refuse $deck $section {GOLDEN CHECK}
    }
    set length_m [expr {$length*1e-6}]
    set width_m  [expr {$width*1e-6}]

    set chosen {}
    dict for {model body} [dict get $section models] {
        set limits {}
        foreach key {lmin lmax wmin wmax} {
            if {![dict exists $body $key]} {
                set limits {}
                break
            }
            lappend limits [evaluate $key $body $where]
        }
        if {$limits eq ""} {
            if {$chosen eq "" && [dict size [dict get $section models]] == 1} {
                set chosen $body
            }
            continue
        }
        lassign $limits lmin lmax wmin wmax
        if {$length_m >= $lmin && $length_m < $lmax && $width_m >= $wmin && $width_m < $wmax} {
            set chosen $body
            break
        }
    }
    if {$chosen eq ""} {
        refuse $deck "no model bin of sky130_fd_pr__$device holds W = $width um, L = $length um" {GOLDEN CHECK}
    }

    set scope [dict merge [dict get $section globals] [dict get $section locals] \
        [dict create l $length w $width] $chosen]
    set card {}
    foreach key $wanted {
        dict set card $key [evaluate $key $scope $where]
    }
    return $card
}

# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

proc golden::constants::fill {file tokens {folder golden/decks}} {
    variable root
    set path [file join $root $folder $file]
    if {![file readable $path]} {
        refuse $folder/$file "deck template is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set mapping {}
    dict for {token value} $tokens {
        lappend mapping @[string toupper $token]@ $value
    }
    set text [string map $mapping $text]
    if {[regexp {@[A-Z_0-9]+@} $text left]} {
        refuse $folder/$file "token $left is not filled"
    }
    return $text
}

# A block holds netlist lines and, between .control and .endc, the
# control lines that go into the deck's own .control section. Its
# banner is dropped.
proc golden::constants::block {file tokens} {
    set lines [split [fill $file $tokens] \n]
    if {[regexp {^\* -+$} [lindex $lines 0]] && [regexp {^\* -+$} [lindex $lines 2]]} {
        set lines [lrange $lines 3 end]
    }

    set netlist {}
    set steps {}
    set inside 0
    foreach line $lines {
        switch -- [string tolower [string trim $line]] {
            .control {set inside 1; continue}
            .endc    {set inside 0; continue}
        }
        if {$inside} {
            lappend steps $line
        } else {
            lappend netlist $line
        }
    }
    return [list [string trim [join $netlist \n]] [string trim [join $steps \n]]]
}

# One run of the runner, built from a deck template and its blocks,
# each block given as {file tokens}.
proc golden::constants::run {name folder file tokens blocks expect} {
    set netlists {}
    set steps {}
    foreach item $blocks {
        lassign [block {*}$item] netlist step
        lappend netlists $netlist
        lappend steps $step
    }
    dict set tokens netlist [join $netlists \n\n]
    dict set tokens steps [join $steps \n]
    return [dict create name $name folder [file join $folder $name] \
        deck [fill $file $tokens] expect $expect template golden/decks/$file]
}

# Square-law fit of one device of a sweep run, from its gate voltages
# and drain currents turned into magnitudes
proc golden::constants::sweep_fit {results run id polarity source width length window} {
    set magnitudes {}
    foreach gate [figure $results $run gate_$id] {
        lappend magnitudes [expr {$polarity*($gate - $source)}]
    }
    set currents {}
    foreach current [figure $results $run drain_$id] {
        lappend currents [expr {-$polarity*$current}]
    }
    return [fit $magnitudes $currents $width $length $window "[deck_of $run] ($id)"]
}

# Deck path of a run as the runner names it
proc golden::constants::deck_of {run} {
    return [file join [file normalize [dict get $run folder]] deck.spice]
}

proc golden::constants::figure {results run name} {
    set deck [deck_of $run]
    set key [dict get $run name]
    if {![dict exists $results $key $name]} {
        refuse $deck "figure $name is missing"
    }
    return [values [dict get $results $key $name] $name $deck]
}

proc golden::constants::single {results run name} {
    set found [figure $results $run $name]
    if {[llength $found] != 1} {
        refuse [deck_of $run] "$name holds [llength $found] values, 1 expected"
    }
    return [lindex $found 0]
}

# Node and figure suffix of one device and length
proc golden::constants::id {device length} {
    return ${device}_l[string map {. p} $length]
}

# Source and far rail of a device
proc golden::constants::rails {polarity vdd} {
    if {$polarity > 0} {
        return [list 0 $vdd]
    }
    return [list $vdd 0]
}

# Gate voltage that gives the device a |Vgs| of magnitude
proc golden::constants::gate {polarity vdd magnitude} {
    lassign [rails $polarity $vdd] source
    return [round [expr {$source + $polarity*$magnitude}]]
}

# ------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------

proc golden::constants::reject {message} {
    return -code error -errorcode {GOLDEN CONSTANTS} "constants: $message"
}

proc golden::constants::profile_value {profile key} {
    if {[catch {dict exists $profile $key} found] || !$found} {
        reject "profile has no $key"
    }
    set text [dict get $profile $key]
    if {![golden::checks::number $text parsed]} {
        reject "profile $key '$text' is not a number"
    }
    return $parsed
}

proc golden::constants::measure {profile folder args} {
    variable devices
    variable points
    variable corner
    variable temperature
    variable step
    variable frequency
    variable m1
    variable drive_step
    variable drive_band
    variable compared
    variable beyond
    variable eps0

    # Options
    set jobs [golden::runner::cores]
    set chosen_devices {}
    dict for {device entry} $devices {
        dict set chosen_devices $device [dict get $entry lengths]
    }
    set chosen_points [dict keys $points]
    foreach {option setting} $args {
        switch -- $option {
            -jobs     {set jobs $setting}
            -devices  {set chosen_devices $setting}
            -points   {set chosen_points $setting}
            default   {reject "unknown option $option"}
        }
    }
    dict for {device lengths} $chosen_devices {
        if {![dict exists $devices $device]} {
            reject "device $device is not measured here"
        }
        foreach length $lengths {
            if {$length ni [dict get $devices $device lengths]} {
                reject "length $length um of $device is not measured here"
            }
        }
    }
    foreach point $chosen_points {
        if {![dict exists $points $point]} {
            reject "drive point $point is not measured here"
        }
    }
    lassign $compared compared_device compared_length
    if {![dict exists $chosen_devices $compared_device]
            || $compared_length ni [dict get $chosen_devices $compared_device]} {
        reject "the comparisons need $compared_device at L = $compared_length um"
    }

    # Profile
    foreach key {vdd hold_cap slope_max input_min input_max} {
        set $key [profile_value $profile $key]
    }
    set target [expr {$hold_cap*$slope_max}]
    set drains [list $input_min [round [expr {($input_min + $input_max)/2.0}]] $input_max]
    set library [golden::runner::library]
    set base [dict create library $library corner $corner temp $temperature]

    # ------------------------------------------------------------------
    # Square-law fits
    # ------------------------------------------------------------------

    set blocks {}
    set expect {}
    dict for {device lengths} $chosen_devices {
        set entry [dict get $devices $device]
        set polarity [dict get $entry polarity]
        lassign [rails $polarity $vdd] source rail
        foreach length $lengths {
            set id [id $device $length]
            lappend blocks [list sweep_device.spice [dict create id $id device $device \
                length $length width [dict get $entry width] \
                source $source rail $rail polarity $polarity]]
            lappend expect gate_$id drain_$id
        }
    }
    set sweep [run sweep $folder sweep.spice [dict merge $base [dict create vdd $vdd step $step]] \
        $blocks $expect]
    set results [golden::runner::run_all [list $sweep] -jobs $jobs -label "constants fits"]

    set measured {}
    set record [dict create deck [dict get $sweep template] run [dict get $sweep name]]
    dict for {device lengths} $chosen_devices {
        set entry [dict get $devices $device]
        set polarity [dict get $entry polarity]
        lassign [rails $polarity $vdd] source
        foreach length $lengths {
            set id [id $device $length]
            set line [sweep_fit $results $sweep $id $polarity $source [dict get $entry width] \
                $length [dict get $entry window]]
            dict set fitted $device $length $line
            foreach {key unit} {mu_cox A/V2 vt V} {
                dict set measured devices $device $length $key [dict merge \
                    [dict create value [round [dict get $line $key]] unit $unit] $record]
            }
        }
    }

    # ------------------------------------------------------------------
    # Capacitances
    # ------------------------------------------------------------------

    set blocks {}
    set expect {}
    dict for {device lengths} $chosen_devices {
        set entry [dict get $devices $device]
        set polarity [dict get $entry polarity]
        lassign [rails $polarity $vdd] source rail
        lassign [dict get $entry window] low high
        foreach length $lengths {
            set id [id $device $length]
            lappend blocks [list capacitance_device.spice [dict create id $id device $device \
                length $length long [round [expr {2*$length}]] width [dict get $entry width] \
                source $source rail $rail bias [gate $polarity $vdd [expr {($low + $high)/2.0}]] \
                drain1 [lindex $drains 0] drain2 [lindex $drains 1] drain3 [lindex $drains 2]]]
            lappend expect cgg_$id cgd_$id cdb_$id
        }
    }
    set capacitance [run capacitance $folder capacitance.spice \
        [dict merge $base [dict create frequency $frequency]] $blocks $expect]
    set results [golden::runner::run_all [list $capacitance] -jobs $jobs \
        -label "constants capacitances"]

    set record [dict create deck [dict get $capacitance template] run [dict get $capacitance name]]
    dict for {device lengths} $chosen_devices {
        set entry [dict get $devices $device]
        set width_m [expr {[dict get $entry width]*1e-6}]
        foreach length $lengths {
            set id [id $device $length]
            set deck "[deck_of $capacitance] ($id)"
            set length_m [expr {$length*1e-6}]

            # Cox from the difference of L and 2L
            set gates [figure $results $capacitance cgg_$id]
            if {[llength $gates] != 2} {
                refuse $deck "cgg holds [llength $gates] values, 2 expected"
            }
            lassign $gates short long
            set cox [expr {($long - $short)/($width_m*$length_m)}]
            if {$cox <= 0} {
                refuse $deck "gate capacitance does not grow with length ($short F, $long F)"
            }

            set cgd [single $results $capacitance cgd_$id]
            set eta [expr {$cgd/$width_m/($cox*$length_m)}]

            set junctions [figure $results $capacitance cdb_$id]
            if {[llength $junctions] != [llength $drains]} {
                refuse $deck "cdb holds [llength $junctions] values, [llength $drains] expected"
            }
            set xi {}
            foreach junction $junctions {
                lappend xi [round [expr {$junction/($cox*$width_m*$length_m)}]]
            }
            set mu [expr {[dict get $fitted $device $length mu_cox]/$cox}]
            dict set capacitances $device $length cox $cox

            dict set measured devices $device $length cox [dict merge \
                [dict create value [round $cox] unit F/m2] $record]
            dict set measured devices $device $length eta [dict merge \
                [dict create value [round $eta] unit {}] $record]
            dict set measured devices $device $length xi [dict merge \
                [dict create value $xi unit {} drain $drains] $record]
            dict set measured devices $device $length mu [dict create \
                value [round $mu] unit m2/Vs \
                deck [list [dict get $sweep template] [dict get $capacitance template]] \
                run [list [dict get $sweep name] [dict get $capacitance name]]]
        }
    }

    # ------------------------------------------------------------------
    # M1 drive
    # ------------------------------------------------------------------

    # One run per corner, one sweep per point
    set corners {}
    foreach point $chosen_points {
        set setting [dict get $points $point]
        set supply [dict get $setting vdd]
        if {$supply eq "profile"} {
            set supply $vdd
        }
        dict set supplies $point $supply
        dict lappend corners [dict get $setting corner] $point
    }
    set m1_tokens [dict create device [dict get $m1 device] width [dict get $m1 width] \
        length [dict get $m1 length] units [dict get $m1 units] drain $input_max]

    set runs {}
    dict for {name members} $corners {
        set blocks {}
        set expect {}
        foreach point $members {
            lappend blocks [list drive_point.spice [dict create point $point \
                temp [dict get $points $point temp] vdd [dict get $supplies $point] step $drive_step]]
            lappend expect gate_$point drain_$point
        }
        set first [lindex $members 0]
        lappend runs [run drive_$name $folder drive.spice [dict merge $m1_tokens [dict create \
            library $library corner $name temp [dict get $points $first temp] \
            vdd [dict get $supplies $first]]] $blocks $expect]
        foreach point $members {
            dict set drive_runs $point [lindex $runs end]
        }
    }
    set results [golden::runner::run_all $runs -jobs $jobs -label "constants drive"]

    foreach point $chosen_points {
        set run [dict get $drive_runs $point]
        set supply [dict get $supplies $point]
        set magnitudes {}
        foreach gate [figure $results $run gate_$point] {
            lappend magnitudes [expr {$supply - $gate}]
        }
        set vsg [crossing $magnitudes [figure $results $run drain_$point] $target \
            "[deck_of $run] ($point)"]
        set setting [dict get $points $point]
        dict set measured drive $point [dict create \
            corner [dict get $setting corner] vdd $supply temp [dict get $setting temp] \
            current [round $target] vgate [round [expr {$supply - $vsg}]] vsg [round $vsg] \
            deck [dict get $run template] run [dict get $run name]]
    }

    # ------------------------------------------------------------------
    # Square-law fits of M1's device at the drive points
    # ------------------------------------------------------------------

    # Eq. 1 predicts the gate at each drive point from mu Cox and VT
    # there. The point at the fits' own corner and temperature takes the
    # fit above. Elsewhere the same sweep runs at the point's corner,
    # temperature and supply, with the window moved by the change of the
    # full-slope |Vsg| from that point, so that it keeps its place above
    # the threshold.
    set m1_device [dict get $m1 device]
    set m1_length [dict get $m1 length]
    set home ""
    foreach point $chosen_points {
        set setting [dict get $points $point]
        if {[dict get $setting corner] eq $corner && [dict get $setting temp] == $temperature} {
            set home $point
        }
    }
    if {$home ne "" && [dict exists $chosen_devices $m1_device]
            && $m1_length in [dict get $chosen_devices $m1_device]} {
        set entry [dict get $devices $m1_device]
        set polarity [dict get $entry polarity]
        set id [id $m1_device $m1_length]
        lassign [dict get $entry window] low high
        set line [dict get $fitted $m1_device $m1_length]
        dict set measured drive $home fit [dict create mu_cox [round [dict get $line mu_cox]] \
            vt [round [dict get $line vt]] window [dict get $entry window] \
            deck [dict get $sweep template] run [dict get $sweep name]]

        set runs {}
        set windows {}
        foreach point $chosen_points {
            if {$point eq $home} continue
            set supply [dict get $supplies $point]
            set shift [expr {[dict get $measured drive $point vsg] - [dict get $measured drive $home vsg]}]
            dict set windows $point [list [round [expr {$low + $shift}]] [round [expr {$high + $shift}]]]
            lassign [rails $polarity $supply] source rail
            set block [list sweep_device.spice [dict create id $id device $m1_device \
                length $m1_length width [dict get $entry width] \
                source $source rail $rail polarity $polarity]]
            set setting [dict get $points $point]
            lappend runs [run fit_$point $folder sweep.spice [dict create library $library \
                corner [dict get $setting corner] temp [dict get $setting temp] \
                vdd $supply step $step] [list $block] [list gate_$id drain_$id]]
        }
        set results {}
        if {[llength $runs]} {
            set results [golden::runner::run_all $runs -jobs $jobs -label "constants drive fits"]
        }
        foreach run $runs {
            set point [string range [dict get $run name] 4 end]
            set supply [dict get $supplies $point]
            lassign [rails $polarity $supply] source
            set line [sweep_fit $results $run $id $polarity $source [dict get $entry width] \
                $m1_length [dict get $windows $point]]
            dict set measured drive $point fit [dict create mu_cox [round [dict get $line mu_cox]] \
                vt [round [dict get $line vt]] window [dict get $windows $point] \
                deck [dict get $run template] run [dict get $run name]]
        }
    }

    # ------------------------------------------------------------------
    # Second runs for the comparisons
    # ------------------------------------------------------------------

    set entry [dict get $devices $compared_device]
    set polarity [dict get $entry polarity]
    set width [dict get $entry width]
    lassign [rails $polarity $vdd] source rail
    lassign [dict get $entry window] low high
    set middle [round [expr {($low + $high)/2.0}]]
    set outside [round [expr {$high + $beyond}]]
    set compared_id [id $compared_device $compared_length]

    if {![dict exists $corners $corner]} {
        set corners [dict merge [dict create $corner {}] $corners]
    }
    set runs {}
    dict for {name members} $corners {
        set blocks {}
        set expect {}
        if {$name eq $corner} {
            lappend blocks [list check_square_law.spice [dict create id $compared_id \
                device $compared_device length $compared_length width $width \
                source $source rail $rail temp $temperature \
                check [gate $polarity $vdd $outside] middle [gate $polarity $vdd $middle]]]
            lappend expect square_law_$compared_id vth_$compared_id
        }
        foreach point $members {
            lappend blocks [list check_drive.spice [dict create point $point \
                temp [dict get $points $point temp] vdd [dict get $supplies $point] \
                gate [dict get $measured drive $point vgate]]]
            lappend expect drive_$point
        }
        lappend runs [run check_$name $folder check.spice [dict merge $m1_tokens [dict create \
            library $library corner $name temp $temperature vdd $vdd]] $blocks $expect]
        if {$name eq $corner} {
            set square_run [lindex $runs end]
        }
        foreach point $members {
            dict set check_runs $point [lindex $runs end]
        }
    }
    set results [golden::runner::run_all $runs -jobs $jobs -label "constants comparisons"]

    # Square law and threshold
    set line [dict get $fitted $compared_device $compared_length]
    set deck [dict get $square_run template]
    set simulated [expr {-$polarity*[single $results $square_run square_law_$compared_id]}]
    set predicted [expr {[dict get $line mu_cox]/2.0*$width/$compared_length
        *($outside - [dict get $line vt])**2}]
    set where "$compared_device $width/$compared_length"
    dict set measured checks mu_cox [golden::checks::compare mu_cox $predicted $simulated \
        "square-law Id from the fitted mu Cox and VT against simulated Id at |Vgs| $outside V, $where" \
        $deck]
    dict set measured checks vt [golden::checks::compare vt [dict get $line vt] \
        [single $results $square_run vth_$compared_id] \
        "fitted VT against the model's own vth at |Vgs| $middle V and |Vds| $vdd V, $where" $deck]

    # Cox, eta and xi against the model card
    set deck [dict get $capacitance template]
    set card [card $library $corner $compared_device $compared_length $width \
        {toxe epsrox cgdo cf cjs mjs pbs cjsws mjsws pbsws cjswgs mjswgs pbswgs permod} $deck]
    set cox [dict get $capacitances $compared_device $compared_length cox]
    set width_m [expr {$width*1e-6}]
    set length_m [expr {$compared_length*1e-6}]
    set oxide [expr {[dict get $card epsrox]*$eps0/[dict get $card toxe]}]
    dict set measured checks cox [golden::checks::compare cox $cox $oxide \
        "Cox from the two-length gate capacitance against epsrox eps0 / toxe of the model card, $where" \
        $deck]

    set overlap [expr {([dict get $card cgdo] + [dict get $card cf])/($cox*$length_m)}]
    set eta [dict get $measured devices $compared_device $compared_length eta value]
    dict set measured checks eta [golden::checks::compare eta $eta $overlap \
        "eta against (cgdo + cf) / (Cox L) of the model card, $where" $deck]

    set drain [lindex $drains 1]
    set area [expr {0.29e-6*$width_m}]
    set perimeter [expr {2*($width_m + 0.29e-6)}]
    set reverse [expr {$polarity*($drain - $source)}]
    set formula [junction $card $area $perimeter $width_m $reverse $deck]
    set xi [lindex [dict get $measured devices $compared_device $compared_length xi value] 1]
    dict set measured checks xi [golden::checks::compare xi $xi [expr {$formula/($cox*$width_m*$length_m)}] \
        "xi at $drain V drain against the BSIM4 junction formula of the model card over Cox W L, $where" \
        $deck]

    # Drive current at the found gate voltage
    foreach point $chosen_points {
        set run [dict get $check_runs $point]
        set current [single $results $run drive_$point]
        set found [dict get $measured drive $point]
        dict set measured checks drive_$point [golden::checks::compare drive_$point $current $target \
            "M1 current at the found gate [dict get $found vgate] V against Ch V'imax, band [join $drive_band " to "], [dict get $found corner] [dict get $found vdd] V [dict get $found temp] C" \
            [dict get $run template] -band $drive_band]
    }

    return $measured
}

# ------------------------------------------------------------------
# Output file
# ------------------------------------------------------------------

# A container is a non-empty dict whose every value is a dict again; a
# record holds at least one plain value and goes on one line.
proc golden::constants::container {value} {
    if {[catch {llength $value} count] || $count == 0 || $count % 2} {
        return 0
    }
    foreach {key inner} $value {
        if {[catch {llength $inner} size] || $size < 2 || $size % 2} {
            return 0
        }
    }
    return 1
}

proc golden::constants::pretty {value indent} {
    set lines {}
    foreach {key inner} $value {
        if {[container $inner]} {
            lappend lines "$indent[list $key] \{"
            lappend lines {*}[pretty $inner "$indent    "]
            lappend lines "$indent\}"
        } else {
            lappend lines "$indent[list $key $inner]"
        }
    }
    return $lines
}

proc golden::constants::write {constants path profile_path} {
    if {[catch {dict size $constants}]} {
        refuse $path "constants are not a dict"
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# Generated by bin/golden constants from $profile_path. Do not edit."
    puts $channel "set constants \{"
    foreach line [pretty $constants "    "] {
        puts $channel $line
    }
    puts $channel "\}"
    close $channel
}
