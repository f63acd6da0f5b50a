# ------------------------------------------------------------------
# size.test -- M1, Mg, input pair and Rh sizes, error budget
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root golden size.tcl]

set cases [file join $root tests cases size]
set work [file join $root build sizetest]
file mkdir $work

proc refusal {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [lrange [dict get $options -errorcode] 0 1]
    }
    return "no error"
}

proc near {value expected {tolerance 1e-4}} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value, not $expected"
}

set profile {
    name test slope_max 3.75e6 hold_cap 2.0e-12 accuracy 0.01 vdd 3.3 cgp 50e-15
    input_min 0.5 input_max 2.5 baseline 0.3 peaking_time 1.0e-6
}
set constants [golden::size::read_set [file join $cases constants.tcl] constants]
set drawn [golden::size::read_set [file join $cases drawn.tcl] drawn]
set m1 [golden::size::m1 $profile $constants]
set pair [golden::size::pair $profile $constants $drawn 80e-6]

# ------------------------------------------------------------------
# Constants file
# ------------------------------------------------------------------
test constants-missing {a missing constants file stops the tool} -body {
    refusal {golden::size::read_set [file join $cases none.tcl] constants}
} -result {GOLDEN SIZE}

test constants-garbled {a constants file cut short stops the tool} -body {
    refusal {golden::size::read_set [file join $cases garbled.tcl] constants}
} -result {GOLDEN SIZE}

test constants-no-device {constants without M1's device stop the sizing of M1} -body {
    refusal {golden::size::m1 $profile [dict remove $constants devices]}
} -result {GOLDEN SIZE}

test constants-not-number {a constant that is not a number stops the tool} -body {
    set broken $constants
    dict set broken devices pfet_g5v0d10v5 0.5 cox value 3e-3x
    refusal {golden::size::m1 $profile $broken}
} -result {GOLDEN SIZE}

test constants-no-length {constants at another length stop the pair's sizing} -body {
    refusal {golden::size::pair $profile $constants {MI1 {l 0.9 m 1}} 80e-6}
} -result {GOLDEN SIZE}

# Refined terms as golden::terms::forms gives them
set refined {
    overlap 2.0e-4 channel 8.0e-5 cd 5.0e-6 a0 -3.7e-3 vocm 1.0e-6
    cmrr_low -9.0e-5 cmrr_high 8.0e-6 cc -6.8e-4 ci -4.0e-5
    inputs {
        turnoff_channel_min 1.65e-16 step_min 2.85e-4 step_max 2.9e-4 ideal_gate_mid 2.73
        current_mid 3e-9 vgs_step_max 0.043 drain_step_max 0.087 gate_charge_max 1.6e-15
        switch_charge_max 2.4e-16 edge_mid -6.6e-4 edge_max -6.8e-4
    }
}
test constants-no-xi {constants without the xi table stop the budget} -body {
    set broken $constants
    dict unset broken devices pfet_g5v0d10v5 0.5 xi
    refusal {golden::size::budget $profile $broken $m1 $pair {lambda 6} \
        {a0max 150 cg 30e-15 gate 2.3 offset {0.007 0.0065 0.006}} \
        {triangular -0.033 shaped -1.7e-4 value 4392} $refined}
} -result {GOLDEN SIZE}

# ------------------------------------------------------------------
# M1 against a hand calculation
# ------------------------------------------------------------------
# mu Cox = 0.015 x 0.003 = 4.5e-5, W = 1.68 um, L = 0.5 um, Ch V'imax = 7.5 uA:
# Vov = sqrt(2 x 7.5e-6 x 0.5e-6 / (4.5e-5 x 1.68e-6)) = 0.314971 V, and the
# gate is 3.3 - 0.8 - 0.314971 = 2.185029 V. Eq. 2: 2 V'imax L^2 / (mu (VDD -
# VT)^2) = 2e-5, so W = 2e-5 x Ch / (Cox L) = 0.026667 um.
test m1-gate {Eq. 1 gate voltage by hand} -body {
    list [near [dict get $m1 vgate] 2.185029] [near [dict get $m1 vov] 0.314971] \
        [near [dict get $m1 eq2_width] 0.026667] [near [dict get $m1 load] 1.344e-15]
} -result {ok ok ok ok}

test m1-mobility {Eq. 1 takes mu x Cox, not the fitted mu Cox} -body {
    set other $constants
    dict set other devices pfet_g5v0d10v5 0.5 mu_cox value 9e-5
    near [dict get [golden::size::m1 $profile $other] vgate] 2.185029
} -result ok

# Eq. 1 at the drive points: at tt the fit is the constants' own, so the
# gate is 2.185029 V as above. At ss, -40 C the fitted mu Cox is twice the
# constants' (4.5e-5), so mu x Cox doubles to 9e-5 and Vov falls by sqrt(2)
# to 0.222718 V: 3.0 - 1.0 - 0.222718 = 1.777282 V.
set drive_points {
    tt_27  {corner tt vdd 3.3 temp 27 fit {mu_cox 4.5e-5 vt 0.8}}
    ss_m40 {corner ss vdd 3.0 temp -40 fit {mu_cox 9e-5 vt 1.0}}
}

test m1-drive-points {the Eq. 1 gate at each drive point by hand} -body {
    set points [dict get [golden::size::m1 $profile [dict replace $constants drive $drive_points]] points]
    list [near [dict get $points tt_27 vgate] 2.185029] [near [dict get $points ss_m40 vgate] 1.777282] \
        [near [dict get $points ss_m40 vov] 0.222718]
} -result {ok ok ok}

test m1-drive-points-electron {a mobility 2.35 times higher moves every point's gate} -body {
    set other [dict replace $constants drive $drive_points]
    dict set other devices pfet_g5v0d10v5 0.5 mu value [expr {0.015 * 2.35}]
    set points [dict get [golden::size::m1 $profile $other] points]
    list [near [dict get $points tt_27 vgate] [expr {2.5 - 0.314971 / sqrt(2.35)}]] \
        [near [dict get $points ss_m40 vgate] [expr {2.0 - 0.222718 / sqrt(2.35)}]]
} -result {ok ok}

test m1-drive-garbled {a drive fit that is not a number stops the tool} -body {
    set broken $drive_points
    dict set broken ss_m40 fit vt 1.0x
    refusal {golden::size::m1 $profile [dict replace $constants drive $broken]}
} -result {GOLDEN SIZE}

test m1-drive-no-fit {a drive point without a fit gives no Eq. 1 gate} -body {
    set other $drive_points
    dict unset other ss_m40 fit
    dict keys [dict get [golden::size::m1 $profile [dict replace $constants drive $other]] points]
} -result tt_27

test m1-below-vss {a slope that needs a gate below vss stops the tool} -body {
    refusal {golden::size::m1 [dict replace $profile slope_max 3e9] $constants}
} -result {GOLDEN SIZE}

# ------------------------------------------------------------------
# Picks
# ------------------------------------------------------------------
test pick-orders {the least and greatest record are found in either order} -body {
    set poles {ss_85 {pole 25e6} tt_27 {pole 30e6} ff_m40 {pole 38e6}}
    set reversed {ff_m40 {pole 38e6} tt_27 {pole 30e6} ss_85 {pole 25e6}}
    list [golden::size::pick $poles pole least] [golden::size::pick $reversed pole least] \
        [golden::size::pick $poles pole greatest] [golden::size::pick $reversed pole greatest]
} -result {ss_85 ss_85 ff_m40 ff_m40}

test interpolate-inside {xi between two drain voltages} -body {
    list [golden::size::interpolate {0.5 1.5 2.5} {0.2 0.25 0.3} 2.0] \
        [golden::size::interpolate {0.5 1.5 2.5} {0.2 0.25 0.3} 3.0]
} -result {0.275 0.3}

test interpolate-garbled {a table of unequal lengths fails} -body {
    refusal {golden::size::interpolate {0.5 1.5} {0.2 0.25 0.3} 1.0}
} -result {GOLDEN SIZE}

# ------------------------------------------------------------------
# Drive margin
# ------------------------------------------------------------------
test drive-under {a margin just under 0.3 V fails} -body {
    dict get [golden::size::drive $constants {ss_m40 1.4001 ss_85 1.0}] status
} -result fail

test drive-over {a margin just over 0.3 V passes} -body {
    dict get [golden::size::drive $constants {ss_m40 1.3999 ss_85 1.0}] status
} -result pass

test drive-orders {the least margin is found in either order} -body {
    list [dict get [golden::size::drive $constants {ss_m40 1.2 ss_85 1.5}] least] \
        [dict get [golden::size::drive $constants {ss_85 1.5 ss_m40 1.2}] least] \
        [dict get [golden::size::drive $constants {ss_m40 1.5 ss_85 1.2}] least] \
        [dict get [golden::size::drive $constants {ss_85 1.2 ss_m40 1.5}] least]
} -result {ss_85 ss_85 ss_m40 ss_m40}

test drive-garbled {a lowest output that is not a number fails} -body {
    refusal {golden::size::drive $constants {ss_m40 low}}
} -result {GOLDEN SIZE}

test drive-none {no lowest output fails} -body {
    refusal {golden::size::drive $constants {}}
} -result {GOLDEN SIZE}

set held {held_1 40e-6 held_2 41e-6 held_3 42e-6}
test lowest-orders {the highest lowest output of a run binds, either order} -body {
    list [golden::size::read_lowest [dict merge {low_1 0.3 low_2 0.5 low_3 0.4} $held] deck] \
        [golden::size::read_lowest [dict merge {low_1 0.5 low_2 0.3 low_3 0.4} $held] deck]
} -result {{0.5 4.1e-5} {0.5 4e-5}}

test lowest-missing {a missing lowest output fails} -body {
    refusal {golden::size::read_lowest [dict merge {low_1 0.3 low_3 0.4} $held] deck}
} -result {GOLDEN GAIN}

test lowest-missing-held {a missing operating point at the lowest output fails} -body {
    refusal {golden::size::read_lowest {low_1 0.3 low_2 0.5 low_3 0.4 held_1 40e-6 held_3 42e-6} deck}
} -result {GOLDEN GAIN}

test lowest-steps {the sweep ends at the full-slope gate and reads the crossing at the mirror current} -body {
    set steps [golden::size::lowest_steps {0.5} 1.68 4.3e-5]
    list [string match "*dc vforce 0 1.68 0.005*" $steps] \
        [string match "*meas dc low_1 when sink=4.3e-5 cross=last*" $steps] \
        [string match "*if top < 4.3e-5*let low_1 = 1.68*" $steps]
} -result {1 1 1}

# ------------------------------------------------------------------
# lambda
# ------------------------------------------------------------------
# C.7 with A0,max 200 and Cgp the profile's 50 fF: 200 x 50 fF / 2 pF = 5,
# over 1 - 200 x 1.344 fF / 2 pF = 0.8656, so lambda >= 5.7763 and Mg is
# ceil(23.105) = 24 units, lambda 6.
test lambda-hand {C.7 by hand, with the profile's Cgp binding} -body {
    set found [golden::size::lambda {tt_27 {a0max 200 cg 30e-15}} $m1 $profile]
    list [near [dict get $found needed] 5.7763] [dict get $found units] [dict get $found lambda] \
        [near [dict get $found bound] 1488.095]
} -result {ok 24 6.0 ok}

test lambda-measured {a measured Cg above the profile's binds} -body {
    set found [golden::size::lambda {tt_27 {a0max 200 cg 60e-15}} $m1 $profile]
    near [dict get $found needed] [expr {6.0 / 0.8656}]
} -result ok

test lambda-c9-over {A0,max just over the C.9 bound stops the tool} -body {
    refusal {golden::size::lambda {tt_27 {a0max 1488.2 cg 30e-15}} $m1 $profile}
} -result {GOLDEN SIZE}

test lambda-c9-under {A0,max just under the C.9 bound is sized} -body {
    dict get [golden::size::lambda {tt_27 {a0max 1488.0 cg 30e-15}} $m1 $profile] worst
} -result tt_27

test lambda-orders {the greatest lambda is found in either order} -body {
    list [dict get [golden::size::lambda {a {a0max 150 cg 30e-15} b {a0max 190 cg 30e-15}} $m1 $profile] worst] \
        [dict get [golden::size::lambda {b {a0max 190 cg 30e-15} a {a0max 150 cg 30e-15}} $m1 $profile] worst] \
        [dict get [golden::size::lambda {a {a0max 190 cg 30e-15} b {a0max 150 cg 30e-15}} $m1 $profile] worst]
} -result {b b a}

test lambda-garbled {a gain that is not a number fails} -body {
    refusal {golden::size::lambda {tt_27 {a0max high cg 30e-15}} $m1 $profile}
} -result {GOLDEN SIZE}

test lambda-none {no gain point fails} -body {
    refusal {golden::size::lambda {} $m1 $profile}
} -result {GOLDEN SIZE}

# ------------------------------------------------------------------
# Sink rule
# ------------------------------------------------------------------
# 1.3 x 6 x 7.5 uA = 58.5 uA
test sink-under {a sink just under 1.3 lambda Ch V'imax fails} -body {
    set found [golden::size::sink {ss_m40 58.49e-6 ss_85 70e-6} 6 $profile]
    list [near [dict get $found required] 58.5e-6] [dict get $found status]
} -result {ok fail}

test sink-over {a sink just over 1.3 lambda Ch V'imax passes} -body {
    dict get [golden::size::sink {ss_m40 58.51e-6 ss_85 70e-6} 6 $profile] status
} -result pass

test sink-orders {the least sink is found in either order} -body {
    list [dict get [golden::size::sink {ss_m40 60e-6 ss_85 55e-6} 6 $profile] weakest] \
        [dict get [golden::size::sink {ss_85 55e-6 ss_m40 60e-6} 6 $profile] weakest] \
        [dict get [golden::size::sink {ss_m40 55e-6 ss_85 60e-6} 6 $profile] weakest]
} -result {ss_85 ss_85 ss_m40}

# ------------------------------------------------------------------
# Input pair
# ------------------------------------------------------------------
# Common-source step per unit: L sqrt(2 / mu Cox) (sqrt(80 uA) - sqrt(40 uA))
# = 1e-6 x 141.421 x 2.61972e-3 = 3.70484e-7 V m, coupling per sqrt(m2)
# 0.003 x (2/3 + 0.1) x 3.70484e-7 / 2 pF = 426.06, trade 8e-9 / 426.06 =
# 18.777 um2 against a floor of (8e-9 / 3.5e-3)^2 = 5.2245 um2.
test pair-trade {the trade binds, by hand} -body {
    list [dict get $pair binding] [near [expr {[dict get $pair trade] * 1e12}] 18.777] \
        [near [expr {[dict get $pair floor] * 1e12}] 5.2245] [dict get $pair width] \
        [near [dict get $pair sigma] [expr {8e-9 / sqrt(18.78e-12)}]] \
        [near [dict get $pair coupling] [expr {-426.06 * sqrt(18.78e-12)}]]
} -result {trade ok ok 18.78 ok ok}

# Avt of 30 mV um: floor 73.47 um2 against a trade of 70.41 um2
test pair-floor {the sigma floor binds} -body {
    set other $constants
    dict set other devices nfet_05v0_nvt avt value 30e-9
    set found [golden::size::pair $profile $other $drawn 80e-6]
    list [dict get $found binding] [near [expr {[dict get $found area] * 1e12}] 73.469] \
        [expr {[dict get $found sigma] <= 3.5e-3}]
} -result {floor ok 1}

test pair-units {the area is split over the drawn units} -body {
    dict get [golden::size::pair $profile $constants {MI1 {l 1 m 2}} 80e-6] width
} -result 9.39

# The tail mirrors MNB's 10 uA by the ratio of m W / L: 14 x 20 / 2
# against 2 x 20 / 2 is 70 uA, and units of other sizes count by strength
test tail-ratio {the tail current from the mirror's strength ratio} -body {
    set one [golden::size::tail_current {MNB {w 20 l 2 m 2} MT {w 20 l 2 m 14}}]
    set two [golden::size::tail_current {MNB {w 4 l 2 m 1} MT {w 8 l 1 m 3}}]
    list [format %.6g $one] [format %.6g $two]
} -result {7e-05 0.00012}

test tail-missing {a tail without its reference fails} -body {
    refusal {golden::size::tail_current {MT {w 20 l 2 m 14}}}
} -result {GOLDEN SIZE}

test tail-garbled {a tail width that is not a number fails} -body {
    refusal {golden::size::tail_current {MNB {w 20 l 2 m 2} MT {w twenty l 2 m 14}}}
} -result {GOLDEN SIZE}

test pair-no-tail {a tail current that is not positive fails} -body {
    refusal {golden::size::pair $profile $constants $drawn 0}
} -result {GOLDEN SIZE}

test pair-no-avt {constants without the pair's Avt fail} -body {
    set other $constants
    dict unset other devices nfet_05v0_nvt avt
    refusal {golden::size::pair $profile $other $drawn 80e-6}
} -result {GOLDEN SIZE}

# ------------------------------------------------------------------
# Rh
# ------------------------------------------------------------------
# Eq. 18: 0.01 x 3.3 / (2 pF x 3.75e6) = 4400 Ohm. A strip of 1200 Ohm/um and
# 300 Ohm of ends is 3.41 um long, 4392 Ohm. Eq. 17 in the derivation
# notes' form at a 15 MHz pole: 1 / (2 pi 15e6 x 2 pF) = 5305.16 Ohm, which
# asks for (5305.16 - 300) / 1200 = 4.171 um, so the window is empty (the
# paper's printed 4 / (omega_a Ch) would be 21221 Ohm).
set strip {tt_27 {per_um 1200 ends 300}}

proc pole_at {hertz} {
    return [list tt_27 [list pole $hertz]]
}

test rh-hand {Rh by hand, with an empty window reported} -body {
    set found [golden::size::rh $profile $strip [pole_at 15e6]]
    list [near [dict get $found accuracy] 4400] [dict get $found length] [near [dict get $found value] 4392] \
        [near [dict get $found stability] 5305.165] [near [dict get $found l_min] 4.170971] \
        [dict get $found window] [dict get $found pole_point] \
        [near [dict get $found triangular] -0.032940] [near [dict get $found shaped] -1.69750e-4]
} -result {ok 3.41 ok ok ok empty tt_27 ok ok}

test rh-open {a fast pole opens the window} -body {
    dict get [golden::size::rh $profile $strip [pole_at 1e9]] window
} -result {open}

test rh-unknown {before the poles are known the window is not judged} -body {
    set found [golden::size::rh $profile $strip {}]
    list [dict get $found length] [dict get $found window]
} -result {3.41 unknown}

# The drawn 3.41 um against Eq. 17 bounds of 4391 and 4393 Ohm, that is
# lengths of 3.4092 and 3.4108 um, at poles of 1 / (2 pi bound x 2 pF)
test rh-stable-edge {Eq. 17 just under and just over the drawn Rh} -body {
    set pi [expr {acos(-1)}]
    set under [golden::size::rh $profile $strip [pole_at [expr {1 / (2 * $pi * 4391 * 2e-12)}]]]
    set over [golden::size::rh $profile $strip [pole_at [expr {1 / (2 * $pi * 4393 * 2e-12)}]]]
    list [dict get $under window] [dict get $over window]
} -result {open empty}

# Two points: ss_85 with 15 % more resistance binds Eq. 18,
# (4400 - 345) / 1380 = 2.938 um, drawn 2.93 um; its 20 MHz pole binds
# Eq. 17, 3978.87 Ohm or (3978.87 - 345) / 1380 = 2.633 um, against tt_27's
# 30 MHz, 2652.58 Ohm or 1.960 um. At tt_27 the strip is 3816 Ohm.
set strips {tt_27 {per_um 1200 ends 300} ss_85 {per_um 1380 ends 345}}
set poles {tt_27 {pole 30e6} ss_85 {pole 20e6}}

test rh-corners {Eq. 18 at the high point, Eq. 17 at the slow one} -body {
    set found [golden::size::rh $profile $strips $poles]
    list [dict get $found length] [near [dict get $found l_max] 2.938406] \
        [near [dict get $found l_min] 2.633242] [near [dict get $found stability] 3978.874] \
        [dict get $found pole_point] [near [dict get $found value] 3816] \
        [near [dict get $found values ss_85] 4388.4] [dict get $found window]
} -result {2.93 ok ok ok ss_85 ok ok open}

test rh-corners-order {the same points in the other order give the same window} -body {
    set found [golden::size::rh $profile [dict create ss_85 [dict get $strips ss_85] tt_27 [dict get $strips tt_27]] \
        [dict create ss_85 {pole 20e6} tt_27 {pole 30e6}]]
    list [dict get $found length] [near [dict get $found l_min] 2.633242] [dict get $found pole_point]
} -result {2.93 ok ss_85}

test rh-corners-swapped {the slow pole at the other point moves the stability bound} -body {
    set found [golden::size::rh $profile $strips {tt_27 {pole 20e6} ss_85 {pole 30e6}}]
    list [near [dict get $found l_min] 3.065729] [dict get $found pole_point] [dict get $found window]
} -result {ok tt_27 empty}

test rh-no-budget-point {strips without the budget point fail} -body {
    refusal {golden::size::rh $profile {ss_85 {per_um 1380 ends 345}} {}}
} -result {GOLDEN SIZE}

test rh-pole-without-strip {a pole at a point with no strip fails} -body {
    refusal {golden::size::rh $profile $strip {ff_85 {pole 30e6}}}
} -result {GOLDEN SIZE}

test rh-ends {a bound below the strip's ends fails} -body {
    refusal {golden::size::rh $profile {tt_27 {per_um 1200 ends 4500}} [pole_at 1e9]}
} -result {GOLDEN SIZE}

test rh-garbled {a strip resistance that is not a number fails} -body {
    refusal {golden::size::rh $profile {tt_27 {per_um many ends 300}} [pole_at 1e9]}
} -result {GOLDEN SIZE}

test rh-garbled-pole {a pole that is not a number fails} -body {
    refusal {golden::size::rh $profile $strip [pole_at fast]}
} -result {GOLDEN SIZE}

test strip-hand {per-length and end resistance from two strips} -body {
    set found [golden::size::strip 2700 24300]
    list [near [dict get $found per_um] 1200] [near [dict get $found ends] 300]
} -result {ok ok}

test strip-reversed {a long strip that does not exceed the short one fails} -body {
    refusal {golden::size::strip 24300 2700}
} -result {GOLDEN SIZE}

# ------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------
set rh [golden::size::rh $profile $strip [pole_at 1e9]]
set gain {a0max 150 cg 30e-15 gate 2.3 offset {0.0072 0.0065 0.006}}

proc terms {budget {key value}} {
    set values {}
    dict for {name term} [dict get $budget terms] {
        lappend values $name [dict get $term $key]
    }
    return $values
}
set budget [golden::size::budget $profile $constants $m1 $pair {lambda 6} $gain $rh $refined]
set values [terms $budget]
set paper [terms $budget paper]

# Eq. 3: (3.3 - 2.185029) x 1.344 fF / 2 pF. Eq. 5: 2.52 fF x 0.314971 / 6 pF.
# Eq. 6: -2.5 x 2.52 fF x (1/3 + 0.3) / 2 pF.
test budget-m1 {the paper's three M1 terms by hand, the refined ones as measured} -body {
    list [near [dict get $paper cgd] 7.49261e-4] [near [dict get $paper qch] 1.32288e-4] \
        [near [dict get $paper cd] -1.995e-3] \
        [dict get $values cgd] [dict get $values qch] [dict get $values cd]
} -result {ok ok ok 2.0e-4 8.0e-5 5.0e-6}

# Eq. 9: -0.8 / 150; (3.3 - 2.3) / 150 - 0.0065; CMRR -(0.0072 - 0.0065)
test budget-eq9 {the paper's three Eq. 9 terms by hand, the refined ones as measured} -body {
    list [near [dict get $paper a0] -5.33333e-3] [near [dict get $paper vocm] 1.66667e-4] \
        [near [dict get $paper cmrr] -7e-4] \
        [dict get $values a0] [dict get $values vocm] [dict get $values cmrr]
} -result {ok ok ok -3.7e-3 1.0e-6 -9e-5}

test budget-cmrr-orders {the CMRR term takes the larger end, either side} -body {
    set other [dict replace $gain offset {0.0070 0.0065 0.0058}]
    set turned [dict replace $refined cmrr_low 8.0e-6 cmrr_high -9.0e-5]
    set found [golden::size::budget $profile $constants $m1 $pair {lambda 6} $other $rh $turned]
    list [dict get [terms $found] cmrr] [dict get [terms $found paper] cmrr] \
        [dict get $found terms cmrr low] [dict get $found terms cmrr high]
} -result {-9e-5 0.0007000000000000001 8.0e-6 -9.0e-5}

# Eq. 10 and the paper's Eq. 11 over 18.78 um2 with the 2.2 V edge, and
# Eq. 13; Eq. 15: 3.75e6 x 0.314971 / (6 x 7.5 uA / (30 fF + 6 x 1.344 fF)).
test budget-pair-speed {offset, coupling, Ci and speed by hand} -body {
    list [near [dict get $values offset] 1.84604e-3] [dict get $values cc] [dict get $values ci] \
        [expr {[dict get $paper cc] > 0}] [expr {[dict get $paper ci] > 0}] \
        [near [dict get $values speed] 9.99088e-4]
} -result {ok -6.8e-4 -4.0e-5 1 1 ok}

test budget-refined-missing {refined terms without one of their figures fail} -body {
    refusal {golden::size::budget $profile $constants $m1 $pair {lambda 6} $gain $rh [dict remove $refined ci]}
} -result {GOLDEN SIZE}

test budget-refined-garbled {a refined term that is not a number fails} -body {
    refusal {golden::size::budget $profile $constants $m1 $pair {lambda 6} $gain $rh \
        [dict replace $refined a0 -3.7e-3x]}
} -result {GOLDEN SIZE}

test budget-rh {the Rh term is given in both forms} -body {
    list [near [dict get $budget rh triangular] [dict get $rh triangular]] \
        [near [dict get $budget rh shaped] [dict get $rh shaped]]
} -result {ok ok}

test budget-largest {the largest term is found in either order} -body {
    set first [dict get $budget largest]
    set other [dict replace $refined a0 -0.02]
    list $first [dict get [golden::size::budget $profile $constants $m1 $pair {lambda 6} $gain $rh $other] largest]
} -result {offset a0}

test budget-garbled {a servo offset that is not a number fails} -body {
    refusal {golden::size::budget $profile $constants $m1 $pair {lambda 6} \
        [dict replace $gain offset {0.007 x 0.006}] $rh $refined}
} -result {GOLDEN SIZE}

# The total is a constant plus the finite-gain term's magnitude, solved
# for 33 mV either side
proc total_at {a0} {
    global profile constants m1 pair gain rh refined
    return [golden::size::budget $profile $constants $m1 $pair {lambda 6} $gain $rh [dict replace $refined a0 $a0]]
}
set base [dict get [total_at -3.7e-3] total]
set rest [expr {$base - 3.7e-3}]

test allot-total-over {magnitudes just over 33 mV fail} -body {
    set found [total_at [expr {-(0.033 + 1e-6 - $rest)}]]
    list [expr {[dict get $found total] > 0.033}] [dict get $found total_status]
} -result {1 fail}

test allot-total-under {magnitudes just under 33 mV pass} -body {
    dict get [total_at [expr {-(0.033 - 1e-6 - $rest)}]] total_status
} -result pass

# The speed term grows linearly with Cg, solved for 10 mV either side
proc positive_at {cg} {
    global profile constants m1 pair gain rh refined
    return [golden::size::budget $profile $constants $m1 $pair {lambda 6} [dict replace $gain cg $cg] $rh $refined]
}
set slope [expr {3.75e6 * [dict get $m1 vov] / (6 * 7.5e-6)}]
set positive [dict get [positive_at 30e-15] positive]

test allot-positive-over {positive terms just over 10 mV fail} -body {
    set found [positive_at [expr {30e-15 + (0.010 + 1e-6 - $positive) / $slope}]]
    list [expr {[dict get $found positive] > 0.010}] [dict get $found positive_status]
} -result {1 fail}

test allot-positive-under {positive terms just under 10 mV pass} -body {
    dict get [positive_at [expr {30e-15 + (0.010 - 1e-6 - $positive) / $slope}]] positive_status
} -result pass

# ------------------------------------------------------------------
# Sizes file
# ------------------------------------------------------------------
test sizes-round-trip {the written sizes read back, with lambda and every device} -body {
    set sizes [golden::size::assemble $drawn $m1 $pair $rh 24]
    set path [file join $work sizes.tcl]
    golden::size::write_sizes $sizes 6 {M1 {four units}} $path test
    set read [golden::size::read_set $path sizes]
    list [golden::size::read_set $path lambda] [list {*}[dict get $read MG]] \
        [list {*}[dict get $read MI1]] [list {*}[dict get $read RH]]
} -result {6 {w 0.42 l 0.5 m 24} {w 18.78 l 1 m 1} {w 0.35 l 3.41 m 1}}

test sizes-drawn-m1 {a drawn M1 is refused} -body {
    refusal {golden::size::size $profile $constants [dict merge $drawn {M1 {w 1 l 1 m 1}}] $work}
} -result {GOLDEN SIZE}

cleanupTests
