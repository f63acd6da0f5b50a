# ------------------------------------------------------------------
# terms.tcl -- measured inputs and refined forms of the budget terms
# ------------------------------------------------------------------

package require Tcl 8.6

foreach source {checks runner constants netlist gain} {
    if {[info commands ::golden::${source}::*] eq ""} {
        source [file join [file dirname [file normalize [info script]]] $source.tcl]
    }
}

namespace eval golden::terms {
    # Slow peaks, as the invariant benches run them: CR-RC2 pulses of
    # this many times the profile's peaking time
    variable slowness 20

    # First guess of M1's current at a slow peak, and the step of the
    # sink current over which the loop's gain is read
    variable trial 1e-9
    variable gain_step 1.25

    # Instances of the channel netlist that the probes copy
    variable hold_side XMI1
    variable switch XM1
}

proc golden::terms::refuse {message} {
    return -code error -errorcode {GOLDEN TERMS} "budget terms: $message"
}

# ------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------

# One element line of the netlist's subcircuit, continuation joined:
# name, nodes, model and the rest of the line
proc golden::terms::element {text instance} {
    set found {}
    foreach line [golden::netlist::lines $text] {
        if {[regexp -nocase {^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*(.*)$} $line \
                -> name drain gate source body model rest]} {
            if {[string equal -nocase $name $instance]} {
                lappend found [dict create drain $drain gate $gate source $source body $body \
                    model $model rest $rest]
            }
        }
    }
    if {[llength $found] != 1} {
        refuse "the netlist holds [llength $found] instances named $instance, one expected"
    }
    return [lindex $found 0]
}

# The probe path of a quantity of a kit transistor inside an instance
proc golden::terms::probe {path model quantity} {
    return "@m.[string tolower $path].m[string tolower $model]\[$quantity\]"
}

# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

# Slow-peak curvature of a pulse to a level: amp / (2 tau^2)
proc golden::terms::curvature {level baseline peaking_time} {
    variable slowness
    set tau [expr {$slowness * $peaking_time / 2.0}]
    return [expr {($level - $baseline) / (2.0 * $tau * $tau)}]
}

# Control lines of one level. At a slow peak the loop's gain A and M1's
# transconductance set M1's current: I = Ch^2 kappa / (A gm), and with
# gm = I (gm/Id) that is Ch sqrt(kappa / (A gm/Id)). The ideal-gain
# loop takes A0,max, the channel its own gain at the level.
proc golden::terms::level_steps {suffix level kappa ch a0max vdd m1} {
    variable trial
    variable gain_step
    variable switch
    set m1_model [dict get $m1 model]
    set gm [probe xdut.$switch $m1_model gm]
    set id [probe xdut.$switch $m1_model id]
    set ratio "let ratio = $gm/$id"
    set steps [list \
        "alter vin dc = $level" \
        "alter vheld dc = $level" \
        "alter isink dc = $trial" \
        "op" \
        $ratio \
        "let current = $ch*sqrt($kappa/($a0max*ratio))" \
        "set current = \"\$&current\"" \
        "alter isink dc = \$current" \
        "op" \
        $ratio \
        "let current = $ch*sqrt($kappa/($a0max*ratio))" \
        "set ideal_current = \"\$&current\"" \
        "alter isink dc = \$ideal_current" \
        "op" \
        "let gate_ideal = v(xdut.gate)" \
        "let ideal = -($vdd - gate_ideal)/$a0max + v(xdut.hold) - v(xdut.sense)" \
        "let offset = v(xdut.sense) - v(in)" \
        "echo golden ideal_current_$suffix = \$ideal_current" \
        "echo golden ideal_gate_$suffix = \$&gate_ideal" \
        "echo golden ideal_$suffix = \$&ideal" \
        "set gate_first = \"\$&gate_ideal\"" \
        "set offset_first = \"\$&offset\"" \
        "let current = $gain_step*\$ideal_current" \
        "set current = \"\$&current\"" \
        "alter isink dc = \$current" \
        "op" \
        "let gain = (v(xdut.gate) - \$gate_first)/(v(xdut.sense) - v(in) - \$offset_first)" \
        $ratio \
        "let current = $ch*sqrt($kappa/(gain*ratio))" \
        "echo golden gain_$suffix = \$&gain" \
        "set real_current = \"\$&current\"" \
        "alter isink dc = \$real_current" \
        "op" \
        "let sense = v(xdut.sense)" \
        "set sense = \"\$&sense\"" \
        "alter vheld dc = \$sense" \
        "op" \
        "echo golden current_$suffix = \$real_current"]

    # The held state at the slow peak and the state after the edge
    foreach {name expression} [list \
            real "v(xdut.hold) - v(in)" \
            gate "v(xdut.gate)" \
            sense "v(xdut.sense)" \
            source_before "v(xdut.tail)" \
            drain_before "v(xdut.d1)" \
            source_after "v(xafter.tail)" \
            drain_after "v(xafter.d1)" \
            gate_after "v(xafter.gate)" \
            m1_charge_before [probe xdut.$switch $m1_model qd] \
            m1_charge_after [probe xafter.$switch $m1_model qd]] {
        lappend steps "let value = $expression" \
            "echo golden ${name}_$suffix = \$&value" \
            "set ${name} = \"\$&value\""
    }
    lappend steps \
        "alterparam gate = \$sense" \
        "alterparam source_before = \$source_before" \
        "alterparam source_after = \$source_after" \
        "alterparam drain_before = \$drain_before" \
        "alterparam drain_after = \$drain_after" \
        "alterparam m1_from = \$gate" \
        "alterparam m1_to = \$gate_after" \
        "alterparam m1_drain = \$sense" \
        "reset" \
        "tran 0.1n 50n 0 0.1n" \
        "meas tran source_charge integ i(vprobe_gate) from=0 to=25n" \
        "meas tran drain_charge integ i(vprobe_gate) from=25n to=50n" \
        "echo golden pair_source_charge_$suffix = \$&source_charge" \
        "echo golden pair_drain_charge_$suffix = \$&drain_charge" \
        "destroy all" \
        {*}[switch_steps switch_charge_$suffix]
    return $steps
}

# M1 alone, its drain at one level: its drain's terminal charge at the
# Eq. 1 gate and at vdd, then the charge into the drain while the gate
# rises from one to the other
proc golden::terms::turnoff_steps {suffix level vgate vdd m1} {
    set model [dict get $m1 model]
    set steps [list "alterparam m1_drain = $level"]
    foreach state {on off} gate [list $vgate $vdd] {
        lappend steps "alterparam m1_from = $gate" "reset" "op"
        foreach {name quantity} {charge qd current id} {
            lappend steps "let value = [probe xturnoff $model $quantity]" \
                "echo golden turnoff_${name}_${state}_$suffix = \$&value"
        }
        lappend steps "destroy all"
    }
    lappend steps "alterparam m1_from = $vgate" "alterparam m1_to = $vdd" "reset" \
        {*}[switch_steps turnoff_released_$suffix]
    return $steps
}

# The M1 probe's gate step and the charge into its drain from the start
# of the step, in time steps fine enough for its 0.1 ps. The charge
# settles within 10 ps, once the device's internal drain and body nodes
# have followed; it is integrated to 20 ps.
proc golden::terms::switch_steps {name} {
    return [list \
        "tran 0.01p 20p 0 0.01p" \
        "meas tran released integ i(vturnoff_drain) from=1p to=20p" \
        "echo golden $name = \$&released" \
        "destroy all"]
}

# The run of budget.spice on a netlist. point: the budget's point.
proc golden::terms::run {profile netlist_path folder a0max vgate point} {
    variable hold_side
    variable switch
    if {![file readable $netlist_path]} {
        refuse "cannot read the channel netlist $netlist_path"
    }
    set channel [open $netlist_path]
    set text [read $channel]
    close $channel
    if {[catch {golden::netlist::cell $text} cell]} {
        refuse $cell
    }
    set pair [element $text $hold_side]
    set m1 [element $text $switch]
    if {![string equal -nocase [dict get $pair gate] sense]} {
        refuse "$hold_side has its gate on [dict get $pair gate], not on sense"
    }
    if {![string equal -nocase [dict get $m1 drain] sense] || ![string equal -nocase [dict get $m1 gate] gate]} {
        refuse "$switch is not drawn from gate to sense"
    }
    foreach {what value} [list "A0,max" $a0max "the Eq. 1 gate" $vgate] {
        if {![golden::checks::number $value parsed] || $parsed <= 0} {
            refuse "$what '$value' is not a positive number"
        }
    }

    foreach key {vdd hold_cap input_min input_max baseline peaking_time} {
        set $key [golden::constants::profile_value $profile $key]
    }
    set levels [dict create min $input_min mid [expr {($input_min + $input_max) / 2.0}] max $input_max]
    set steps {}
    set expect {}
    dict for {suffix level} $levels {
        set kappa [curvature $level $baseline $peaking_time]
        lappend steps {*}[level_steps $suffix $level [format %.6g $kappa] $hold_cap $a0max $vdd $m1]
        foreach name {ideal_current ideal_gate ideal gain current real gate sense source_before drain_before
                source_after drain_after gate_after m1_charge_before m1_charge_after
                pair_source_charge pair_drain_charge switch_charge} {
            lappend expect ${name}_$suffix
        }
    }
    foreach suffix {min max} {
        lappend steps {*}[turnoff_steps $suffix [dict get $levels $suffix] $vgate $vdd $m1]
        foreach state {on off} {
            foreach name {charge current} {
                lappend expect turnoff_${name}_${state}_$suffix
            }
        }
        lappend expect turnoff_released_$suffix
    }

    set header [golden::gain::header [golden::runner::library] [dict get $point process]]
    set tokens [dict create header $header temp [dict get $point temp] netlist [file normalize $netlist_path] \
        cell $cell vdd $vdd ibias $golden::gain::ibias baseline $baseline \
        pair_probe "xprobe probe_drain probe_gate probe_source 0 [dict get $pair model] [dict get $pair rest]" \
        m1_probe "xturnoff turnoff_drain turnoff_gate vdd vdd [dict get $m1 model] [dict get $m1 rest]" \
        steps [join $steps \n]]
    if {[catch {golden::constants::fill budget.spice $tokens} deck]} {
        refuse $deck
    }
    return [dict create name budget folder $folder deck $deck expect $expect \
        levels $levels vdd $vdd hold_cap $hold_cap a0max $a0max vgate $vgate]
}

# ------------------------------------------------------------------
# Figures and forms
# ------------------------------------------------------------------

proc golden::terms::figure {figures name} {
    if {[catch {golden::gain::single $figures $name golden/decks/budget.spice} value]} {
        refuse $value
    }
    return $value
}

# M1's charge into its drain node as its gate rises: the integrated
# charge, and within it the drain's share of the channel charge, the
# change of the drain's terminal charge between the two states. The
# rest is the overlap's.
proc golden::terms::released {charge_on charge_off total} {
    foreach value [list $charge_on $charge_off $total] {
        if {![golden::checks::number $value parsed]} {
            refuse "'$value' is not a number"
        }
    }
    if {$total <= 0} {
        refuse "M1 releases $total C into its drain as it turns off, not a positive charge"
    }
    set channel [expr {$charge_off - $charge_on}]
    return [dict create overlap [expr {$total - $channel}] channel $channel total $total]
}

# The terms from the run's figures
proc golden::terms::forms {run figures} {
    set vdd [dict get $run vdd]
    set ch [dict get $run hold_cap]
    set a0max [dict get $run a0max]
    set vgate [dict get $run vgate]
    set levels [dict get $run levels]

    # Turn-off charge at input_min and input_max: the line through the
    # two, its value at zero and its rise to input_max
    foreach suffix {min max} {
        set charge($suffix) [released \
            [figure $figures turnoff_charge_on_$suffix] [figure $figures turnoff_charge_off_$suffix] \
            [figure $figures turnoff_released_$suffix]]
        set step($suffix) [expr {[dict get $charge($suffix) total] / $ch}]
    }
    set low [dict get $levels min]
    set high [dict get $levels max]
    set slope [expr {($step(max) - $step(min)) / ($high - $low)}]
    set turnoff [expr {$step(min) - $slope * $low}]
    set cd [expr {$slope * $high}]
    foreach part {overlap channel} {
        set part_min [expr {[dict get $charge(min) $part] / $ch}]
        set part_max [expr {[dict get $charge(max) $part] / $ch}]
        set at_zero($part) [expr {$part_min - ($part_max - $part_min) / ($high - $low) * $low}]
    }

    # Slow peaks: the ideal-gain loop and the channel at each level
    foreach suffix {min mid max} {
        set ideal($suffix) [figure $figures ideal_$suffix]
        set real($suffix) [figure $figures real_$suffix]
        foreach name {gate sense source_before source_after drain_before drain_after gate_after
                m1_charge_before m1_charge_after pair_source_charge pair_drain_charge switch_charge
                ideal_gate current gain} {
            set value($name,$suffix) [figure $figures ${name}_$suffix]
        }
        if {$value(current,$suffix) <= 0 || $value(gain,$suffix) <= 0} {
            refuse "the slow peak at $suffix has a current of $value(current,$suffix) A and a gain of $value(gain,$suffix)"
        }
    }
    set a0 [expr {-($vdd - $value(ideal_gate,mid)) / $a0max}]
    set vocm [expr {$real(mid) - $ideal(mid)}]
    set cmrr_low [expr {$real(min) - $ideal(min) - $vocm}]
    set cmrr_high [expr {$real(max) - $ideal(max) - $vocm}]

    # Falling edge: the hold-side device's gate takes the charge that
    # its source and drain steps ask for, and M1's gate rises to vdd.
    # The probe's gate source delivers the gate charge, so its current
    # integrates to minus that charge.
    foreach suffix {min mid max} {
        set gate_charge($suffix) [expr {-($value(pair_source_charge,$suffix) + $value(pair_drain_charge,$suffix))}]
        set switch($suffix) [released $value(m1_charge_before,$suffix) $value(m1_charge_after,$suffix) \
            $value(switch_charge,$suffix)]
        set edge($suffix) [expr {(-$gate_charge($suffix) + [dict get $switch($suffix) total]) / $ch}]
        set vgs_step($suffix) [expr {$value(source_before,$suffix) - $value(source_after,$suffix)}]
    }
    set mid_level [dict get $levels mid]
    set cc $edge(max)
    set ci [expr {($edge(max) - $edge(mid)) / ($high - $mid_level) * $high}]

    return [dict create \
        turnoff $turnoff overlap $at_zero(overlap) channel $at_zero(channel) cd $cd a0 $a0 vocm $vocm cmrr_low $cmrr_low cmrr_high $cmrr_high cc $cc ci $ci \
        inputs [dict create \
            turnoff_overlap_min [dict get $charge(min) overlap] turnoff_channel_min [dict get $charge(min) channel] \
            turnoff_overlap_max [dict get $charge(max) overlap] turnoff_channel_max [dict get $charge(max) channel] \
            step_min $step(min) step_max $step(max) \
            gate_min $value(gate,min) gate_mid $value(gate,mid) gate_max $value(gate,max) \
            ideal_gate_mid $value(ideal_gate,mid) current_mid $value(current,mid) gain_mid $value(gain,mid) \
            ideal_min $ideal(min) ideal_mid $ideal(mid) ideal_max $ideal(max) \
            real_min $real(min) real_mid $real(mid) real_max $real(max) \
            vgs_step_mid $vgs_step(mid) vgs_step_max $vgs_step(max) \
            drain_step_max [expr {$value(drain_before,max) - $value(drain_after,max)}] \
            gate_charge_mid $gate_charge(mid) gate_charge_max $gate_charge(max) \
            source_charge_max [expr {-$value(pair_source_charge,max)}] \
            switch_charge_mid [dict get $switch(mid) total] switch_charge_max [dict get $switch(max) total] \
            edge_min $edge(min) edge_mid $edge(mid) edge_max $edge(max)]]
}
