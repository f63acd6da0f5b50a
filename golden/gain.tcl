# ------------------------------------------------------------------
# gain.tcl -- A0,max, Cg and sink current of the channel's OTA
# ------------------------------------------------------------------

package require Tcl 8.6

foreach source {runner checks netlist constants} {
    if {[info commands ::golden::${source}::*] eq ""} {
        source [file join [file dirname [file normalize [info script]]] $source.tcl]
    }
}

namespace eval golden::gain {
    # Corner points, as the sign-off runs them. The tt supply is the
    # profile's own.
    variable points {
        tt_m40  {process tt  vdd profile  temp -40}
        tt_27   {process tt  vdd profile  temp 27}
        tt_85   {process tt  vdd profile  temp 85}
        ss_m40  {process ss  vdd 3.0      temp -40}
        ss_27   {process ss  vdd 3.0      temp 27}
        ss_85   {process ss  vdd 3.0      temp 85}
        ff_m40  {process ff  vdd 3.6      temp -40}
        ff_27   {process ff  vdd 3.6      temp 27}
        ff_85   {process ff  vdd 3.6      temp 85}
    }

    # Resistor and capacitor corners that go with each process
    variable rescap {
        tt  {res nom   cap nom   pair res_typical__cap_typical}
        sf  {res nom   cap nom   pair res_typical__cap_typical}
        fs  {res nom   cap nom   pair res_typical__cap_typical}
        ss  {res high  cap high  pair res_high__cap_high}
        ff  {res low   cap low   pair res_low__cap_low}
    }

    # The sink rule binds at ss, 3.0 V, where M1's full-slope gate is lowest.
    variable sink_points {ss_m40 ss_85}

    # Mirror gate instance that the gain is measured without
    variable mirror XMG

    # Held gate below vdd, near where M1 turns off
    variable gate_drop  1.0
    variable servo      100
    variable low        10
    variable high       100e3
    variable top        1e9
    variable held_limit 0.01

    # Secant between two held gate voltages, and its band against the AC gain
    variable secant_point  tt_27
    variable secant_step   0.05
    variable secant_band   {0.95 1.05}

    # Input overdrive that puts the whole tail on one side of the pair
    variable overdrive 0.5

    # Bias reference, as in the benches
    variable ibias 10e-6
}

proc golden::gain::refuse {deck message} {
    return -code error -errorcode {GOLDEN GAIN} "$message: deck $deck"
}

# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

# Model files of one corner point, as the kit's combined library lists
# them for a process, with the resistor and capacitor corner swapped in.
# A corner named as in the kit's rescap folder, such as
# res_high__cap_low, replaces the one that goes with the process.
proc golden::gain::header {library process {corner ""}} {
    variable rescap
    if {![dict exists $rescap $process]} {
        return -code error -errorcode {GOLDEN GAIN} "no resistor and capacitor corner for process $process"
    }
    dict with rescap $process {}
    if {$corner ne ""} {
        if {![regexp {^res_(typical|high|low)__cap_(typical|high|low)$} $corner -> res cap]} {
            return -code error -errorcode {GOLDEN GAIN} "no resistor and capacitor corner $corner in the kit"
        }
        set pair $corner
        set res [string map {typical nom} $res]
        set cap [string map {typical nom} $cap]
    }
    set folder [file dirname $library]
    set lines {
        ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1"
        ".param process_mc_factor=1" ".param mismatch_factor=1"
    }
    foreach file [list \
        continuous/parameters_fet_$process.spice continuous/parameters_res_$res.spice \
        continuous/parameters_cap_$cap.spice continuous/models_global.spice \
        continuous/models_fet.spice continuous/models_bjt.spice continuous/models_diodes.spice \
        continuous/models_resistors.spice continuous/models_capacitors.spice \
        corners/$process.spice corners/$process/specialized_cells.spice \
        rescap/$pair.spice rescap/${pair}__lin.spice] {
        lappend lines ".include [file join $folder $file]"
    }
    return [join $lines \n]
}

proc golden::gain::supply {point profile} {
    set vdd [dict get $point vdd]
    if {$vdd eq "profile"} {
        set vdd [golden::constants::profile_value $profile vdd]
    }
    return $vdd
}

# Steps of the gain deck at each input level, and the secant at the
# middle level when asked.
proc golden::gain::gain_steps {levels gate secant} {
    variable low
    variable high
    variable top
    variable secant_step

    set steps {}
    set index 0
    foreach level $levels {
        incr index
        lappend steps \
            "alter vsense dc = $level" \
            "alter vtarget dc = $gate" \
            "alter @vstim\[acmag\] = 1" \
            "alter @iprobe\[acmag\] = 0" \
            "op" \
            "let held = v(xdut.gate)" \
            "let offset = v(in) - v(xdut.sense)" \
            "echo golden gate_$index = \$&held" \
            "echo golden offset_$index = \$&offset" \
            "ac dec 10 $low $top" \
            "let gain = mag(v(xdut.gate))" \
            "let a0 = gain\[0\]" \
            "let cut = a0/sqrt(2)" \
            "meas ac pole when gain=\$&cut" \
            "echo golden a0_$index = \$&a0" \
            "echo golden pole_$index = \$&pole" \
            "alter @vstim\[acmag\] = 0" \
            "alter @iprobe\[acmag\] = 1" \
            "ac lin 1 $low $low" \
            "let rg = 1/real(1/v(xdut.gate))" \
            "echo golden rg_$index = \$&rg" \
            "ac lin 1 $high $high" \
            "let cg = imag(1/v(xdut.gate))/(2*pi*$high)" \
            "echo golden cg_$index = \$&cg"
    }
    if {$secant} {
        set level [lindex $levels [middle $levels]]
        foreach side {low high} sign {-1 1} {
            lappend steps \
                "alter vsense dc = $level" \
                "alter vtarget dc = [expr {$gate + $sign * $secant_step}]" \
                "op" \
                "let input = v(in)" \
                "let held = v(xdut.gate)" \
                "echo golden secant_in_$side = \$&input" \
                "echo golden secant_gate_$side = \$&held"
        }
    }
    return [join $steps \n]
}

proc golden::gain::middle {levels} {
    return [expr {[llength $levels] / 2}]
}

proc golden::gain::sink_steps {levels} {
    variable overdrive
    set steps {}
    set index 0
    foreach level $levels {
        incr index
        lappend steps \
            "alter vsense dc = $level" \
            "alter vin dc = [expr {$level + $overdrive}]" \
            "op" \
            "let sink = -i(vforce)" \
            "echo golden sink_$index = \$&sink"
    }
    return [join $steps \n]
}

proc golden::gain::gain_expect {count secant} {
    set expect {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend expect gate_$index offset_$index a0_$index pole_$index rg_$index cg_$index
    }
    if {$secant} {
        lappend expect secant_in_low secant_gate_low secant_in_high secant_gate_high
    }
    return $expect
}

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

proc golden::gain::single {figures name deck} {
    if {![dict exists $figures $name]} {
        refuse $deck "figure $name is missing"
    }
    set values [dict get $figures $name]
    if {[llength $values] != 1} {
        refuse $deck "$name holds [llength $values] values, 1 expected"
    }
    return [golden::checks::value [lindex $values 0] $name $deck]
}

# Index of the greatest or least value of a list, the first of equals
proc golden::gain::extreme {values way} {
    set best 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        set value [lindex $values $index]
        if {$way eq "greatest" ? $value > [lindex $values $best] : $value < [lindex $values $best]} {
            set best $index
        }
    }
    return $best
}

# One gain run: gain, pole, resistance and capacitance at each level, and
# A0,max as the greatest gain over the levels.
proc golden::gain::read_gain {figures levels gate deck} {
    variable held_limit
    set result [dict create levels $levels]
    foreach key {a0 pole rg cg offset} {dict set result $key {}}
    set index 0
    foreach level $levels {
        incr index
        set held [single $figures gate_$index $deck]
        if {abs($held - $gate) > $held_limit} {
            refuse $deck "the servo held gate at $held V, not $gate V, at input $level V"
        }
        dict lappend result offset [single $figures offset_$index $deck]
        foreach key {a0 pole rg cg} {
            set value [single $figures ${key}_$index $deck]
            if {$value <= 0} {
                refuse $deck "$key at input $level V is $value, not positive"
            }
            dict lappend result $key $value
        }
    }
    set best [extreme [dict get $result a0] greatest]
    dict set result a0max [lindex [dict get $result a0] $best]
    dict set result level [lindex $levels $best]
    dict set result cg_at [lindex [dict get $result cg] $best]
    dict set result gate $gate
    return $result
}

proc golden::gain::read_secant {figures deck} {
    foreach name {secant_in_low secant_gate_low secant_in_high secant_gate_high} {
        set $name [single $figures $name $deck]
    }
    set step [expr {$secant_in_high - $secant_in_low}]
    if {$step == 0} {
        refuse $deck "the two held gate voltages need the same input"
    }
    return [expr {-($secant_gate_high - $secant_gate_low) / $step}]
}

proc golden::gain::read_sink {figures levels deck} {
    set sinks {}
    set index 0
    foreach level $levels {
        incr index
        lappend sinks [single $figures sink_$index $deck]
    }
    set lowest [extreme $sinks least]
    return [dict create levels $levels sink $sinks least [lindex $sinks $lowest] \
        level [lindex $levels $lowest]]
}

# Point with the greatest or least of a key over the points
proc golden::gain::pick {points key way} {
    set names [dict keys $points]
    set values {}
    foreach name $names {
        lappend values [dict get $points $name $key]
    }
    set index [extreme $values $way]
    return [lindex $names $index]
}

# ------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------

# Runs the gain decks on the channel netlist with and without the edge
# capacitance, and the sink decks. Returns the figures and the checks.
proc golden::gain::measure {profile constants netlist_path folder args} {
    variable points
    variable sink_points
    variable mirror
    variable gate_drop
    variable servo
    variable secant_point
    variable secant_band
    variable secant_step
    variable low
    variable high

    set jobs [golden::runner::cores]
    set tail ""
    foreach {option value} $args {
        switch -- $option {
            -jobs {set jobs $value}
            -tail {set tail $value}
            default {
                return -code error -errorcode {GOLDEN GAIN} "unknown option $option"
            }
        }
    }
    if {![golden::checks::number $tail parsed] || $parsed <= 0} {
        return -code error -errorcode {GOLDEN GAIN} "tail current '$tail' is not a positive number"
    }

    set library [golden::runner::library]
    if {[catch {open $netlist_path} channel]} {
        return -code error -errorcode {GOLDEN GAIN} "cannot read the channel netlist $netlist_path"
    }
    set text [read $channel]
    close $channel

    # Netlists of the decks, kept beside the runs
    file mkdir $folder
    set bare [golden::netlist::without $text $mirror]
    set edged [golden::netlist::insert $bare [dict get $profile name] \
        [golden::netlist::edges $bare]]
    foreach {kind body} [list model $bare edge $edged] {
        set path($kind) [file normalize [file join $folder without_mg_$kind.spice]]
        set channel [open $path($kind) w]
        puts $channel "* Generated by bin/golden gain from $netlist_path, Mg removed, edge term: $kind"
        puts $channel $body
        close $channel
    }

    set input_min [golden::constants::profile_value $profile input_min]
    set input_max [golden::constants::profile_value $profile input_max]
    set levels [list $input_min [expr {($input_min + $input_max) / 2.0}] $input_max]

    # Runs
    set runs {}
    dict for {name point} $points {
        set vdd [supply $point $profile]
        set gate [expr {$vdd - $gate_drop}]
        set header [header $library [dict get $point process]]
        foreach kind {edge model} {
            set secant [expr {$kind eq "edge" && $name eq $secant_point}]
            set tokens [dict create header $header temp [dict get $point temp] \
                netlist $path($kind) vdd $vdd level [lindex $levels 0] gate $gate \
                servo $servo steps [gain_steps $levels $gate $secant]]
            lappend runs [dict create name ${kind}_$name folder [file join $folder ${kind}_$name] \
                deck [golden::constants::fill gain.spice $tokens] \
                expect [gain_expect [llength $levels] $secant] \
                order $levels gate $gate point $name kind $kind secant $secant]
        }
    }
    foreach name $sink_points {
        set point [dict get $points $name]
        if {![dict exists $constants drive $name vgate]} {
            return -code error -errorcode {GOLDEN GAIN} "the constants hold no full-slope gate voltage at $name"
        }
        set vgate [dict get $constants drive $name vgate]
        set vdd [supply $point $profile]
        set tokens [dict create header [header $library [dict get $point process]] \
            temp [dict get $point temp] netlist $path(model) vdd $vdd level [lindex $levels 0] \
            gate $vgate steps [sink_steps $levels]]
        lappend runs [dict create name sink_$name folder [file join $folder sink_$name] \
            deck [golden::constants::fill sink.spice $tokens] \
            expect [lmap index {1 2 3} {string cat sink_ $index}] \
            order $levels gate $vgate point $name kind sink secant 0]
    }

    set results [golden::runner::run_all [lmap run $runs {
        dict filter $run key name folder deck expect
    }] -jobs $jobs -label gain]

    # Figures
    set measured [dict create points {} sink {} checks {}]
    foreach run $runs {
        set deck [file join [file normalize [dict get $run folder]] deck.spice]
        set figures [dict get $results [dict get $run name]]
        set name [dict get $run point]
        switch [dict get $run kind] {
            edge - model {
                set found [read_gain $figures [dict get $run order] [dict get $run gate] $deck]
                set kind [dict get $run kind]
                dict set measured points $name process [dict get $points $name process]
                dict set measured points $name vdd [supply [dict get $points $name] $profile]
                dict set measured points $name temp [dict get $points $name temp]
                if {$kind eq "edge"} {
                    dict for {key value} $found {
                        dict set measured points $name $key $value
                    }
                    dict set measured points $name deck golden/decks/gain.spice
                } else {
                    dict set measured points $name cg_model [dict get $found cg]
                    dict set measured points $name a0max_model [dict get $found a0max]
                }
                if {[dict get $run secant]} {
                    set index [middle $levels]
                    set level [lindex $levels $index]
                    set gate [dict get $run gate]
                    dict set measured checks secant [golden::checks::compare secant \
                        [read_secant $figures $deck] [lindex [dict get $found a0] $index] \
                        "DC secant between gate [format %g [expr {$gate - $secant_step}]] V and [format %g [expr {$gate + $secant_step}]] V against the AC gain at $low Hz, $name, input $level V" \
                        golden/decks/gain.spice -band $secant_band]

                    # Second reading of Cg, from the gain's pole and the
                    # low-frequency resistance at gate
                    set pole [lindex [dict get $found pole] $index]
                    set resistance [lindex [dict get $found rg] $index]
                    dict set measured checks cg_pole [golden::checks::compare cg_pole \
                        [expr {1.0 / (2 * acos(-1) * $pole * $resistance)}] \
                        [lindex [dict get $found cg] $index] \
                        "Cg from the gain's pole and the resistance at gate against Cg from the admittance at [format %g $high] Hz, $name, input $level V" \
                        golden/decks/gain.spice]
                }
            }
            sink {
                set found [read_sink $figures [dict get $run order] $deck]
                dict set found vgate [dict get $run gate]
                dict set found deck golden/decks/sink.spice
                dict set measured sink $name $found
            }
        }
    }

    # Worst points
    set points_found [dict get $measured points]
    set worst [pick $points_found a0max greatest]
    set lowest [pick $points_found a0max least]
    dict set measured worst [dict create point $worst \
        a0max [dict get $points_found $worst a0max] level [dict get $points_found $worst level] \
        cg [dict get $points_found $worst cg_at]]
    dict set measured lowest [dict create point $lowest \
        a0max [dict get $points_found $lowest a0max] level [dict get $points_found $lowest level]]
    set sinks [dict get $measured sink]
    set weakest [pick $sinks least least]
    dict set measured weakest [dict create point $weakest \
        sink [dict get $sinks $weakest least] level [dict get $sinks $weakest level]]

    # The whole tail, mirrored from the reference, is the sink that the
    # hand rule counts before the pull-up's share.
    dict set measured checks sink_tail [golden::checks::compare sink_tail \
        [dict get $sinks $weakest least] $tail \
        "least sink current at the full-slope gate against the tail current [format %.3g $tail] A that MT mirrors from the bias reference, $weakest" \
        golden/decks/sink.spice]
    return $measured
}

# ------------------------------------------------------------------
# Output
# ------------------------------------------------------------------

proc golden::gain::write {measured path profile_path netlist_path} {
    if {[catch {dict size $measured}]} {
        refuse $path "gain figures are not a dict"
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# Generated by bin/golden gain from $profile_path and $netlist_path. Do not edit."
    puts $channel "set gain \{"
    foreach line [golden::constants::pretty $measured "    "] {
        puts $channel $line
    }
    puts $channel "\}"
    close $channel
}
