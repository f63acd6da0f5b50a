# ------------------------------------------------------------------
# terms.test -- measured inputs and forms of the refined budget terms
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach source {profile invariants size terms} {
    source [file join $root golden $source.tcl]
}

set golden::runner::progress [open /dev/null w]
set cases [file join $root tests cases terms]
set work [file join $root build termstest]

proc refusal {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [lrange [dict get $options -errorcode] 0 1]
    }
    return "no error"
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value, not $expected"
}

proc case_text {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

set profile {
    name test slope_max 3.75e6 hold_cap 2.0e-12 accuracy 0.01 vdd 3.3 cgp 50e-15
    input_min 0.5 input_max 2.5 baseline 0.3 peaking_time 1.0e-6
}
set point [dict get $golden::gain::points tt_27]

proc budget_run {netlist {a0max 150} {vgate 2.2}} {
    golden::terms::run $::profile [file join $::cases $netlist] [file join $::work unit] $a0max $vgate $::point
}

# ------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------
test element-joined {the hold-side device is read with its continuation line} -body {
    set found [golden::terms::element [case_text channel.spice] XMI1]
    list [dict get $found drain] [dict get $found gate] [dict get $found source] [dict get $found body] \
        [dict get $found model] [lrange [dict get $found rest] 0 end]
} -result {d1 sense tail vss sky130_fd_pr__nfet_05v0_nvt {L=1 W=23.24 m=1}}

test element-none {a netlist without the instance is refused} -body {
    refusal {golden::terms::element [case_text no_pair.spice] XMI1}
} -result {GOLDEN TERMS}

test element-two {an instance given twice, in either case, is refused} -body {
    refusal {golden::terms::element [case_text two_pairs.spice] XMI1}
} -result {GOLDEN TERMS}

# ------------------------------------------------------------------
# Run of the budget deck
# ------------------------------------------------------------------
test run-deck {the probes copy the pair's and M1's instance lines} -body {
    set run [budget_run channel.spice]
    set deck [dict get $run deck]
    list [llength [dict get $run expect]] \
        [regexp {xprobe probe_drain probe_gate probe_source 0 sky130_fd_pr__nfet_05v0_nvt L=1\s+W=23.24 m=1} $deck] \
        [regexp {xturnoff turnoff_drain turnoff_gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 m=4} $deck] \
        [regexp {@[A-Z_]+@} $deck]
} -result {64 1 1 0}

test run-missing {a netlist that cannot be read is refused} -body {
    refusal {budget_run none.spice}
} -result {GOLDEN TERMS}

test run-pair-gate {a hold-side device whose gate is not on sense is refused} -body {
    refusal {budget_run pair_gate.spice}
} -result {GOLDEN TERMS}

test run-m1-reversed {an M1 not drawn from gate to sense is refused} -body {
    refusal {budget_run m1_reversed.spice}
} -result {GOLDEN TERMS}

test run-two-cells {a netlist of two subcircuits is refused} -body {
    refusal {budget_run two_cells.spice}
} -result {GOLDEN TERMS}

test run-a0max {a zero, negative or garbled A0,max is refused, a tiny one is not} -body {
    list [refusal {budget_run channel.spice 0}] [refusal {budget_run channel.spice -150}] \
        [refusal {budget_run channel.spice 150x}] [refusal {budget_run channel.spice ""}] \
        [refusal {budget_run channel.spice 1e-9}]
} -result {{GOLDEN TERMS} {GOLDEN TERMS} {GOLDEN TERMS} {GOLDEN TERMS} {no error}}

test run-vgate {a zero or garbled Eq. 1 gate is refused} -body {
    list [refusal {budget_run channel.spice 150 0}] [refusal {budget_run channel.spice 150 2.2V}]
} -result {{GOLDEN TERMS} {GOLDEN TERMS}}

# ------------------------------------------------------------------
# Curvature and M1's release
# ------------------------------------------------------------------
# tau = 20 x 1 us / 2 = 10 us, so 1.2 V / (2 x 1e-10 s2) = 6e9 V/s2
test curvature-hand {the slow peak's curvature is amp / (2 tau^2)} -body {
    list [near [golden::terms::curvature 1.5 0.3 1e-6] 6e9 1e-12] \
        [near [golden::terms::curvature 1.5 0.3 2e-6] 1.5e9 1e-12]
} -result {ok ok}

test released-split {the channel share is the change of qd, the overlap the rest} -body {
    set split [golden::terms::released -1.6e-16 -0.1e-16 5.8e-16]
    list [near [dict get $split channel] 1.5e-16 1e-9] [near [dict get $split overlap] 4.3e-16 1e-9] \
        [near [dict get $split total] 5.8e-16 1e-12]
} -result {ok ok ok}

test released-garbled {a garbled charge is refused in every place} -body {
    list [refusal {golden::terms::released -1.6e-16x -0.1e-16 5.8e-16}] \
        [refusal {golden::terms::released -1.6e-16 {} 5.8e-16}] \
        [refusal {golden::terms::released -1.6e-16 -0.1e-16 five}]
} -result {{GOLDEN TERMS} {GOLDEN TERMS} {GOLDEN TERMS}}

test released-limit {a total of zero or less is refused, a tiny positive one is not} -body {
    list [refusal {golden::terms::released -1.6e-16 -0.1e-16 0}] \
        [refusal {golden::terms::released -1.6e-16 -0.1e-16 -5.8e-16}] \
        [refusal {golden::terms::released -1.6e-16 -0.1e-16 1e-30}]
} -result {{GOLDEN TERMS} {GOLDEN TERMS} {no error}}

# ------------------------------------------------------------------
# Forms from a run's figures
# ------------------------------------------------------------------
# Every figure the run expects, each one value, with the given changes.
# Turn-off: 0.8 fC released at input_min and 0.6 fC at input_max on
# 2 pF, steps of 0.4 mV and 0.3 mV. Slow peaks: ideal errors -3.3,
# -3.7 and -4.1 mV, the channel's -3.7, -3.8 and -4.1 mV. Edge: the
# gate takes 1.6 fC at input_min and input_max and 1.5 fC at the middle
# level, and M1 gives back 0.2 fC, so -0.7, -0.65 and -0.7 mV.
set unit_run [budget_run channel.spice]

proc figures {args} {
    set figures {}
    foreach name [dict get $::unit_run expect] {
        dict set figures $name 1.0
    }
    foreach {suffix ideal real source} {min -3.3e-3 -3.7e-3 -1.0e-15 mid -3.7e-3 -3.8e-3 -0.9e-15
            max -4.1e-3 -4.1e-3 -1.0e-15} {
        foreach {name value} [list ideal $ideal real $real pair_source_charge $source \
                pair_drain_charge -0.6e-15 switch_charge 0.2e-15 current 3e-9 gain 140 ideal_gate 2.7 \
                m1_charge_before -2e-17 m1_charge_after -1e-18] {
            dict set figures ${name}_$suffix $value
        }
    }
    foreach {name value} {
        turnoff_charge_on_min -2e-16 turnoff_charge_off_min 0 turnoff_released_min 0.8e-15
        turnoff_charge_on_max -1e-16 turnoff_charge_off_max 0 turnoff_released_max 0.6e-15
    } {
        dict set figures $name $value
    }
    foreach {name value} $args {
        if {$value eq "-"} {
            dict unset figures $name
        } else {
            dict set figures $name [list $value]
        }
    }
    return $figures
}

proc forms {args} {
    golden::terms::forms $::unit_run [figures {*}$args]
}

# Steps 0.4 mV at 0.5 V and 0.3 mV at 2.5 V: slope -0.05 mV/V, so
# 0.425 mV at zero and -0.125 mV at input_max. The channel shares,
# 0.1 mV and 0.05 mV, give 0.1125 mV at zero and the overlap the rest.
test forms-turnoff-falling {a step that falls with the level gives a negative cd} -body {
    set found [forms]
    list [near [dict get $found turnoff] 0.425e-3 1e-9] [near [dict get $found cd] -0.125e-3 1e-9] \
        [near [dict get $found channel] 0.1125e-3 1e-9] [near [dict get $found overlap] 0.3125e-3 1e-9]
} -result {ok ok ok ok}

# Swapped: 0.3 mV at 0.5 V and 0.4 mV at 2.5 V, 0.275 mV at zero
test forms-turnoff-rising {a step that rises with the level gives a positive cd} -body {
    set found [forms turnoff_released_min 0.6e-15 turnoff_released_max 0.8e-15]
    list [near [dict get $found turnoff] 0.275e-3 1e-9] [near [dict get $found cd] 0.125e-3 1e-9]
} -result {ok ok}

# Vo,cm = -3.8 + 3.7 = -0.1 mV; CMRR -0.4 + 0.1 = -0.3 mV and
# 0 + 0.1 = 0.1 mV; A0 -(3.3 - 2.7) / 150 = -4 mV
test forms-static {Vo,cm, the CMRR ends and the gain term from the slow peaks} -body {
    set found [forms]
    list [near [dict get $found vocm] -0.1e-3 1e-9] [near [dict get $found cmrr_low] -0.3e-3 1e-9] \
        [near [dict get $found cmrr_high] 0.1e-3 1e-9] [near [dict get $found a0] -4e-3 1e-9]
} -result {ok ok ok ok}

test forms-cc-sign {the gate charge makes the edge negative, M1's release less so} -body {
    list [near [dict get [forms] cc] -0.7e-3 1e-9] \
        [near [dict get [forms switch_charge_max 0.4e-15] cc] -0.6e-3 1e-9] \
        [near [dict get [forms pair_source_charge_max -1.2e-15] cc] -0.8e-3 1e-9]
} -result {ok ok ok}

# (-0.7 + 0.65) mV over 1 V, taken to 2.5 V; then -0.6 mV at input_max
test forms-ci-scale {Ci is the edge's change from the middle level, taken to input_max} -body {
    list [near [dict get [forms] ci] -0.125e-3 1e-9] \
        [near [dict get [forms pair_source_charge_max -0.8e-15] ci] 0.125e-3 1e-9]
} -result {ok ok}

test forms-missing {a missing figure is refused by name} -body {
    set status [catch {forms switch_charge_max -} message options]
    list $status [lrange [dict get $options -errorcode] 0 1] [string match *switch_charge_max* $message]
} -result {1 {GOLDEN TERMS} 1}

test forms-garbled {a garbled or doubled figure is refused} -body {
    list [refusal {forms turnoff_released_min 0.8e-15x}] \
        [refusal {golden::terms::forms $unit_run [dict replace [figures] gain_mid {140 141}]}]
} -result {{GOLDEN TERMS} {GOLDEN TERMS}}

test forms-current-gain {a current or gain of zero or less is refused, a tiny one is not} -body {
    list [refusal {forms current_mid 0}] [refusal {forms gain_max -140}] \
        [refusal {forms current_min 1e-30 gain_min 1e-30}]
} -result {{GOLDEN TERMS} {GOLDEN TERMS} {no error}}

test forms-release-total {a slow peak whose M1 releases nothing is refused} -body {
    refusal {forms switch_charge_mid 0}
} -result {GOLDEN TERMS}

# ------------------------------------------------------------------
# Each kind of measured input on the built channel
# ------------------------------------------------------------------
set build [file join $root build spectroscopy]
set built [expr {[file readable [file join $build spectroscopy.spice]]
    && [file readable [file join $build budget.csv]] && [file readable [file join $build constants.tcl]]
    && [file readable [file join $build sizes.tcl]]}]
testConstraint built $built

if {$built} {
    set channel_profile [golden::profile::read [file join $root profiles spectroscopy.profile]]
    set budget [golden::invariants::read_budget [file join $build budget.csv]]
    set constants [golden::size::read_set [file join $build constants.tcl] constants]
    set sizes [golden::size::read_set [file join $build sizes.tcl] sizes]
    set netlist [file join $build spectroscopy.spice]
    set vdd [dict get $channel_profile vdd]
    set vgate [dict get $budget m1_drive_tt_27]

    # Budget deck
    set run [golden::terms::run $channel_profile $netlist [file join $work budget] \
        [dict get $budget a0max] $vgate $point]
    set results [golden::runner::run_all [list [dict filter $run key name folder deck expect]] \
        -label "terms test"]
    set measured [dict get $results budget]
    set found [golden::terms::forms $run $measured]
    set inputs [dict get $found inputs]

    # Second simulations of M1 and the hold-side device alone
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set m1 [golden::terms::element $text XM1]
    set pair [golden::terms::element $text XMI1]
    set m1_model [dict get $m1 model]
    set pair_model [dict get $pair model]
    set header [golden::gain::header [golden::runner::library] tt]
    proc one {name} {
        golden::terms::figure $::measured $name
    }

    # The tail is MT's units at the 5 uA that each unit of the bias
    # diode carries. It is not read from the channel.
    set tail [expr {[dict get $sizes MT m] * 5e-6}]

    set m1_tokens [dict create header $header temp 27 vdd $vdd vgate $vgate \
        level [dict get $channel_profile input_max] sense [one sense_mid] \
        m1 "xm1 drain gate vdd vdd $m1_model [dict get $m1 rest]" \
        cgdo [golden::terms::probe xm1 $m1_model cgdo] qd [golden::terms::probe xm1 $m1_model qd] \
        gm [golden::terms::probe xm1 $m1_model gm] id [golden::terms::probe xm1 $m1_model id] \
        sweep_from $vgate sweep_to $vdd ideal_current [one ideal_current_mid] current [one current_mid]]
    set pair_tokens [dict create header $header temp 27 \
        gate [dict get $channel_profile input_max] drain [one drain_before_max] \
        half [expr {$tail / 2}] whole $tail \
        pair "xpair drain gate source 0 $pair_model [dict get $pair rest]" \
        qg [golden::terms::probe xpair $pair_model qg] cgso [golden::terms::probe xpair $pair_model cgso]]
    set checks [list \
        [dict create name m1 folder [file join $work m1] \
            deck [golden::constants::fill m1.spice $m1_tokens tests/cases/terms] \
            expect {cgdo_on qd_on cgdo_off qd_off ideal_gate gate ratio current}] \
        [dict create name pair folder [file join $work pair] \
            deck [golden::constants::fill pair.spice $pair_tokens tests/cases/terms] \
            expect {source_half charge_half overlap_half source_whole charge_whole overlap_whole}]]
    set second [golden::runner::run_all $checks -label "terms test"]
    proc alone {run name} {
        golden::gain::single [dict get $::second $run] $name tests/cases/terms/$run.spice
    }

    proc pfet {key} {
        golden::size::constant $::constants pfet_g5v0d10v5 0.5 $key
    }
    proc nvt {key} {
        golden::size::constant $::constants nfet_05v0_nvt 1 $key
    }

    # M1: four units of 0.42 um by 0.5 um
    set m1_oxide [expr {[pfet cox] * 4 * 0.42e-6 * 0.5e-6}]
    set pair_oxide [expr {[nvt cox] * [dict get $sizes MI1 w] * [dict get $sizes MI1 l] * 1e-12}]
}

proc band {measured hand} {
    set ratio [expr {$measured / $hand}]
    return [expr {$ratio >= 0.7 && $ratio <= 1.4 ? "ok" : "ratio [format %.3f $ratio]"}]
}

# Turn-off from saturation at input_max: the overlap, eta Cox W L, takes
# the gate's whole step to vdd, and the drain takes 40 % of the channel
# charge 2/3 Cox W L (VDD - Vg1 - VT) (xpart 0 in the model card).
test turnoff-overlap {M1's overlap share at input_max against eta Cox W L (VDD - Vg1)} -constraints built -body {
    band [dict get $inputs turnoff_overlap_max] [expr {[pfet eta] * $m1_oxide * ($vdd - $vgate)}]
} -result ok

test turnoff-channel {M1's channel share at input_max against 0.4 of 2/3 Cox W L Vov} -constraints built -body {
    set overdrive [expr {$vdd - $vgate - [pfet vt]}]
    band [dict get $inputs turnoff_channel_max] [expr {0.4 * 2.0 / 3 * $m1_oxide * $overdrive}]
} -result ok

# The deck integrates the drain current through a 0.1 ps gate step.
# The second simulation takes the mean of cgdo at the two gates over
# the step, plus the change of qd.
test turnoff-total {M1's released charge at input_max against its operating points} -constraints built -body {
    set overlap [expr {(([alone m1 cgdo_on] + [alone m1 cgdo_off]) / 2) * ($vdd - $vgate)}]
    set total [expr {$overlap + [alone m1 qd_off] - [alone m1 qd_on]}]
    near [one turnoff_released_max] $total 0.03
} -result ok

# I = Ch sqrt(kappa / (A gm/Id)), with kappa 1.2 V / (2 (10 us)^2) at
# the middle level, the channel's own gain there and gm/Id of M1 alone
test slow-current {the slow-peak current at the middle level against the hand form} -constraints built -body {
    set levels [dict get $run levels]
    set tau [expr {20 * [dict get $channel_profile peaking_time] / 2}]
    set kappa [expr {([dict get $levels mid] - [dict get $channel_profile baseline]) / (2 * $tau * $tau)}]
    set hand [expr {[dict get $channel_profile hold_cap] * sqrt($kappa / ([one gain_mid] * [alone m1 ratio]))}]
    near [one current_mid] $hand 0.1
} -result ok

test slow-ideal-gate {the ideal loop's gate against M1's gate at the same current} -constraints built -body {
    set difference [expr {abs([one ideal_gate_mid] - [alone m1 ideal_gate])}]
    expr {$difference <= 0.01 ? "ok" : "$difference V apart"}
} -result ok

test slow-gain {the channel's gain at the middle level against A0,max of the gain runs} -constraints built -body {
    near [one gain_mid] [dict get $budget a0max] 0.1
} -result ok

# The edge moves the hold-side device from half the tail to the whole
test pair-source-step {the pair's source step at input_max against the device alone} -constraints built -body {
    set alone_step [expr {[alone pair source_half] - [alone pair source_whole]}]
    near [dict get $inputs vgs_step_max] $alone_step 0.1
} -result ok

# The device alone gives the change of its intrinsic gate charge plus
# cgso times its source step. The two are compared per volt of source
# step, because the steps differ by some 7 %.
test pair-source-charge {the gate's share of the source step against the device alone} -constraints built -body {
    set alone_step [expr {[alone pair source_half] - [alone pair source_whole]}]
    set overlap [expr {([alone pair overlap_half] + [alone pair overlap_whole]) / 2}]
    set alone_charge [expr {[alone pair charge_whole] - [alone pair charge_half] + $overlap * $alone_step}]
    near [expr {[dict get $inputs source_charge_max] / [dict get $inputs vgs_step_max]}] \
        [expr {$alone_charge / $alone_step}] 0.1
} -result ok

# Listed miss: the strong-inversion form (2/3 + eta) Cox W L for the
# source step plus eta Cox W L for the drain step is out of the band.
# The hold-side device sits in moderate inversion (about 0.19 V over
# its threshold at half the tail), where the model's intrinsic Cgs is
# 0.3 to 0.4 of 2/3 Cox W L. The test holds the ratio, so that a
# change of either figure shows.
test pair-gate-charge-miss {the gate charge at input_max against Cox W L (listed miss)} -constraints built -body {
    set hand [expr {(2.0 / 3 + [nvt eta]) * $pair_oxide * [dict get $inputs vgs_step_max]
        + [nvt eta] * $pair_oxide * [dict get $inputs drain_step_max]}]
    format %.2f [expr {[dict get $inputs gate_charge_max] / $hand}]
} -result 0.58

test edge-signs {Cc is negative, Ci has the sign of the edge's rise to input_max} -constraints built -body {
    set rise [expr {[dict get $inputs edge_max] - [dict get $inputs edge_mid]}]
    list [expr {[dict get $found cc] < 0}] \
        [expr {$rise != 0 && ([dict get $found ci] < 0) == ($rise < 0)}]
} -result {1 1}

test built-present {the measurements ran on a built channel} -body {
    set built
} -result 1

cleanupTests
