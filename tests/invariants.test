# ------------------------------------------------------------------
# invariants.test -- comparison of budget terms with their isolating benches
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root golden invariants.tcl]
source [file join $root golden size.tcl]
source [file join $root golden profile.tcl]

set golden::runner::progress [open /dev/null w]
set cases [file join $root tests cases invariants]
set work [file join $root build invariantstest]

# The error code of a refusal, and with words whether its message holds them
proc refusal {script {words ""}} {
    if {[catch {uplevel 1 $script} message options]} {
        set code [lrange [dict get $options -errorcode] 0 1]
        if {$words eq ""} {
            return $code
        }
        return [list $code [string match "*$words*" $message]]
    }
    return "no error"
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value, not $expected"
}

set profile {
    name test slope_max 3.75e6 hold_cap 2.0e-12 accuracy 0.01 vdd 3.3 cgp 50e-15
    input_min 0.5 input_max 2.5 baseline 0.3 peaking_time 1.0e-6
}

# ------------------------------------------------------------------
# One comparison
# ------------------------------------------------------------------
test band-low-edge {a ratio just under 0.7 fails, just over it passes} -body {
    list [dict get [golden::invariants::compare t 1e-3 0.699e-3] state] \
        [dict get [golden::invariants::compare t 1e-3 0.701e-3] state]
} -result {fail pass}

test band-high-edge {a ratio just over 1.4 fails, just under it passes} -body {
    list [dict get [golden::invariants::compare t 1e-3 1.401e-3] state] \
        [dict get [golden::invariants::compare t 1e-3 1.399e-3] state]
} -result {fail pass}

test band-negative {both negative and in the band pass, on both edges} -body {
    list [dict get [golden::invariants::compare t -1e-3 -0.699e-3] state] \
        [dict get [golden::invariants::compare t -1e-3 -1.2e-3] state] \
        [dict get [golden::invariants::compare t -1e-3 -1.401e-3] state]
} -result {fail pass fail}

test sign-flip {a bench of the other sign fails, either way round} -body {
    list [dict get [golden::invariants::compare t 1e-3 -1e-3] state] \
        [dict get [golden::invariants::compare t -1e-3 1e-3] state]
} -result {fail fail}

test zero-budget {a zero budget fails and gives no ratio} -body {
    set found [golden::invariants::compare t 0 3e-5]
    list [dict get $found state] [dict get $found ratio]
} -result {fail none}

test garbled-figure {a bench figure that is not a number stops the command} -body {
    refusal {golden::invariants::compare t 1e-3 0.9e-3x}
} -result {GOLDEN INVARIANTS}

# ------------------------------------------------------------------
# Budget and listed misses
# ------------------------------------------------------------------
test budget-read {the budget's rows are read as numbers} -body {
    set budget [golden::invariants::read_budget [file join $cases budget.csv]]
    list [dict get $budget cgd] [dict get $budget ci] [dict get $budget a0max] [dict size $budget]
} -result {0.0006 0.0 150.0 19}

test budget-missing {a missing budget file stops the command} -body {
    refusal {golden::invariants::read_budget [file join $cases none.csv]} "the budget"
} -result {{GOLDEN INVARIANTS} 1}

test budget-old-header {a budget without the paper column is refused} -body {
    refusal {golden::invariants::read_budget [file join $cases budget_old_header.csv]} \
        "the header is not term,equation,bench,value_V,paper_V,note"
} -result {{GOLDEN INVARIANTS} 1}

test budget-garbled {a budget value that is not a number stops the command} -body {
    refusal {golden::invariants::read_budget [file join $cases budget_garbled.csv]} \
        "value '-0.005x' of a0 is not a number"
} -result {{GOLDEN INVARIANTS} 1}

test budget-paper-garbled {a paper's form that is not a number stops the command} -body {
    refusal {golden::invariants::read_budget [file join $cases budget_paper_garbled.csv]} \
        "the paper's form '0.028x' of cc is not a number"
} -result {{GOLDEN INVARIANTS} 1}

test budget-unparsed {a budget line out of form stops the command} -body {
    refusal {golden::invariants::read_budget [file join $cases budget_unparsed.csv]} "unparsed line 'vocm 9"
} -result {{GOLDEN INVARIANTS} 1}

test budget-row-missing {a budget without a compared term stops the comparison} -body {
    set budget [golden::invariants::read_budget [file join $cases budget_no_speed.csv]]
    refusal {golden::invariants::comparisons $budget [figures_all] 7.5e-6} "the budget gives no speed"
} -setup {
    proc figures_all {} {
        set figures {}
        foreach term {turnoff cd a0 vocm offset cmrr_input_min cmrr_input_max cc ci speed} {
            dict set figures $term 1e-3
        }
        foreach point {tt_27 ss_m40 ss_85} {
            dict set figures m1_drive_$point 7.5e-6
        }
        return $figures
    }
} -result {{GOLDEN INVARIANTS} 1}

test misses-read {listed misses hold both figures and the reason} -body {
    set misses [golden::invariants::read_misses [file join $cases misses]]
    list [dict keys $misses] [dict get $misses cd bench] [dict get $misses ci reason]
} -result {{cd ci} -0.0001 {a zero budget meets no ratio}}

test misses-missing {a missing list of misses stops the command} -body {
    refusal {golden::invariants::read_misses [file join $cases none]}
} -result {GOLDEN INVARIANTS}

test misses-garbled {a listed figure that is not a number stops the command} -body {
    refusal {golden::invariants::read_misses [file join $cases misses_garbled]}
} -result {GOLDEN INVARIANTS}

test misses-no-reason {a listed miss without a reason stops the command} -body {
    refusal {golden::invariants::read_misses [file join $cases misses_no_reason]}
} -result {GOLDEN INVARIANTS}

test misses-drive {the M1 drive may not be a listed miss} -body {
    refusal {golden::invariants::read_misses [file join $cases misses_drive]}
} -result {GOLDEN INVARIANTS}

# ------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------
proc found {budget bench {unit V}} {
    return [dict merge [golden::invariants::compare t $budget $bench] [dict create unit $unit]]
}

set listed [dict create cd [dict create budget -0.0018 bench -0.0001 reason "junction"]]

test judge-listed {a listed miss with its own figures is printed and passes} -body {
    lassign [golden::invariants::judge [dict create cd [found -0.0018 -0.0001]] $listed] lines failed
    list $failed [string match "invariant listed miss: cd budget -0.0018 V bench -0.0001 V *(junction)" [lindex $lines 0]]
} -result {0 1}

test judge-listed-changed {a listed miss whose bench figure moved is reported as changed} -body {
    lassign [golden::invariants::judge [dict create cd [found -0.0018 -0.0003]] $listed] lines failed
    list $failed [string match "invariant failed: cd listed miss changed*" [lindex $lines 0]]
} -result {1 1}

test judge-listed-budget-changed {a listed miss whose budget moved is reported as changed} -body {
    lassign [golden::invariants::judge [dict create cd [found -0.0009 -0.0001]] $listed] lines failed
    list $failed [string match "invariant failed: cd listed miss changed*" [lindex $lines 0]]
} -result {1 1}

test judge-listed-within {a listed figure within 2 % stands} -body {
    lassign [golden::invariants::judge [dict create cd [found -0.0018 -0.000101]] $listed] lines failed
    set failed
} -result 0

test judge-listed-passes {a listed miss that passes now fails until the list is written again} -body {
    lassign [golden::invariants::judge [dict create cd [found -0.0018 -0.0017]] $listed] lines failed
    list $failed [string match "invariant failed: cd is listed as a miss but passes now*" [lindex $lines 0]]
} -result {1 1}

test judge-unlisted {an unlisted failure prints the term, the budget and the bench} -body {
    lassign [golden::invariants::judge [dict create speed [found 0.00075 -0.085]] {}] lines failed
    list $failed [lindex $lines 0]
} -result {1 {invariant failed: speed budget 0.00075 V bench -0.085 V ratio -113.3}}

test judge-stale {a listed miss that names no compared term fails} -body {
    lassign [golden::invariants::judge [dict create a0 [found -0.005 -0.0045]] $listed] lines failed
    list $failed [lindex $lines 0]
} -result {1 {invariant failed: the listed miss cd names no compared term}}

test judge-pass {a term in the band passes} -body {
    lassign [golden::invariants::judge [dict create m1_drive_tt_27 [found 7.5e-6 8.3e-6 A]] {}] lines failed
    list $failed [lindex $lines 0]
} -result {0 {invariant passed: m1_drive_tt_27 budget 7.5e-06 A bench 8.3e-06 A ratio 1.107}}

# ------------------------------------------------------------------
# Resolution of the bench figures
# ------------------------------------------------------------------
test resolution-read {each term's resolution is read, zero included} -body {
    golden::invariants::read_resolution [file join $cases resolution.csv]
} -result {turnoff 1.81e-07 a0 2e-08 offset 0 cc 1.74e-06 m1_drive_tt_27 1e-11}

test resolution-missing {a missing resolution file stops the command} -body {
    refusal {golden::invariants::read_resolution [file join $cases none.csv]} "the resolution file"
} -result {{GOLDEN INVARIANTS} 1}

test resolution-no-tight {a header without the tight column is refused} -body {
    refusal {golden::invariants::read_resolution [file join $cases resolution_no_tight.csv]} \
        "the header is not term,bench,tight,resolution,unit"
} -result {{GOLDEN INVARIANTS} 1}

test resolution-garbled-header {a header of other separators is refused} -body {
    refusal {golden::invariants::read_resolution [file join $cases resolution_garbled_header.csv]} \
        "the header is not term,bench,tight,resolution,unit"
} -result {{GOLDEN INVARIANTS} 1}

test resolution-unparsed {a line of four fields stops the command} -body {
    refusal {golden::invariants::read_resolution [file join $cases resolution_unparsed.csv]} "unparsed line 'a0,"
} -result {{GOLDEN INVARIANTS} 1}

test resolution-garbled {a resolution that is not a number stops the command} -body {
    refusal {golden::invariants::read_resolution [file join $cases resolution_garbled.csv]} \
        "'1.74e-06x' of cc is not a number"
} -result {{GOLDEN INVARIANTS} 1}

test resolution-negative {a resolution just under zero is refused} -body {
    refusal {golden::invariants::read_resolution [file join $cases resolution_negative.csv]} \
        "the resolution -1e-15 of offset is negative"
} -result {{GOLDEN INVARIANTS} 1}

test resolution-twice {a term given twice stops the command} -body {
    refusal {golden::invariants::read_resolution [file join $cases resolution_twice.csv]} "a0 is given twice"
} -result {{GOLDEN INVARIANTS} 1}

test resolution-empty {a file of comments only holds no resolution} -body {
    refusal {golden::invariants::read_resolution [file join $cases resolution_empty.csv]} "holds no resolution"
} -result {{GOLDEN INVARIANTS} 1}

# Five times a resolution of 1 uV is 5 uV
test resolve-edge {a figure just under five times its resolution fails, just over it stands, of either sign} -body {
    lmap bench {4.99e-6 5.01e-6 -4.99e-6 -5.01e-6} {
        lindex [golden::invariants::resolve [dict create cc [found $bench $bench]] {cc 1e-6}] 1
    }
} -result {1 0 1 0}

test resolve-line {an unresolved figure prints the term, the figure and the resolution} -body {
    lindex [golden::invariants::resolve [dict create cc [found -4.99e-6 -4.99e-6]] {cc 1e-6}] 0
} -result {{invariant failed: cc bench -4.99e-06 V is under 5 times its resolution 1e-06 V}}

test resolve-missing {a compared term missing from the resolution stops the command} -body {
    set comparisons [dict create cc [found -0.0007 -0.0007] ci [found -5e-5 -5e-5]]
    refusal {golden::invariants::resolve $comparisons {cc 1e-6}} "the resolution file gives no ci"
} -result {{GOLDEN INVARIANTS} 1}

# Written and read back: turnoff is larger at the default setting and a0
# at the tight one, and both differences stand
test resolution-difference {the resolution is the difference of the two settings, either way round} -body {
    set default [dict create turnoff [found 0.00028 0.000284384] a0 [found -0.0037 -0.00370359]]
    set tight [dict create turnoff [found 0.00028 0.000284203] a0 [found -0.0037 -0.00370357]]
    set path [file join $work resolution_difference.csv]
    golden::invariants::write_resolution $default $tight $path "the test"
    golden::invariants::read_resolution $path
} -setup {
    file mkdir $work
} -result {turnoff 1.81e-07 a0 2e-08}

# Differences of 1.2 and 0.8 times the last printed digit, in volts and
# in amperes
test resolution-last-digit {a difference under the last printed digit gives that digit} -body {
    set default [dict create \
        cmrr_input_min  [found -9.1e-5  -9.114e-5] \
        cmrr_input_max  [found 8.3e-6   8.27e-6] \
        m1_drive_tt_27  [found 7.5e-6   8.31941e-6  A] \
        m1_drive_ss_m40 [found 7.5e-6   6.36548e-6  A]]
    set tight [dict create \
        cmrr_input_min  [found -9.1e-5  -9.1152e-5] \
        cmrr_input_max  [found 8.3e-6   8.278e-6] \
        m1_drive_tt_27  [found 7.5e-6   8.319422e-6 A] \
        m1_drive_ss_m40 [found 7.5e-6   6.365488e-6 A]]
    set path [file join $work resolution_last_digit.csv]
    golden::invariants::write_resolution $default $tight $path "the test"
    golden::invariants::read_resolution $path
} -setup {
    file mkdir $work
} -result {cmrr_input_min 1.2e-08 cmrr_input_max 1e-08 m1_drive_tt_27 1.2e-11 m1_drive_ss_m40 1e-11}

# ------------------------------------------------------------------
# Figures from the benches' output
# ------------------------------------------------------------------
# Static terms: a0 is the ideal-gain error at the middle level, -3.7 mV;
# vocm the channel's less it, -3.8 + 3.7 = -0.1 mV; the CMRR ends the same
# difference at input_min, -0.4 mV, and input_max, +0.1 mV, less -0.1 mV.
# Turn-off steps of 0.4 mV at 0.5 V and 0.3 mV at 2.5 V: the line's slope
# is -0.05 mV/V, -0.125 mV at input_max, and its value at 0 V 0.425 mV.
proc results {args} {
    set results [dict create \
        turnoff {level_low 0.5 level_high 2.5 step_low 0.0004 step_high 0.0003} \
        speed {error -0.0895 lag -0.0901} \
        slow {error_min -0.0037 error_mid -0.0038 error_max -0.0040 input_min 0.5 input_mid 1.5 input_max 2.5
              gate_min 2.80 gate_mid 2.74 gate_max 2.71 edge_min -0.0007 edge_mid -0.00098 edge_max -0.00097
              tail_max -0.042} \
        gain {error_min -0.0033 error_mid -0.0037 error_max -0.0041 gate_mid 2.744} \
        offset [list offset [lrepeat 20 0.001 -0.001]] \
        drive_tt_27 {current 8.3e-6} drive_ss_m40 {current 6.4e-6} drive_ss_85 {current 6.3e-6}]
    foreach {path value} $args {
        if {$value eq "-"} {
            dict unset results {*}$path
        } else {
            dict set results {*}$path $value
        }
    }
    return $results
}

test figures-turnoff {turn-off charge and drain term from the line through two steps} -body {
    set figures [dict get [golden::invariants::figures [results] $profile] figures]
    list [near [dict get $figures turnoff] 0.425e-3 1e-9] [near [dict get $figures cd] -0.125e-3 1e-9]
} -result {ok ok}

test figures-static {gain, reference and CMRR terms from the slow peaks} -body {
    set figures [dict get [golden::invariants::figures [results] $profile] figures]
    list [near [dict get $figures a0] -0.0037 1e-9] [near [dict get $figures vocm] -0.0001 1e-9] \
        [near [dict get $figures cmrr_input_min] -0.0003 1e-9] [near [dict get $figures cmrr_input_max] 0.0002 1e-9]
} -result {ok ok ok ok}

# speed: -0.0895 + 0.0040 - 0.0003 + 0.00097 = -0.08483; ci: 0.00001 / 1 V x 2.5 V
test figures-speed-ci {finite speed less the other terms, and the level part of the edge} -body {
    set figures [dict get [golden::invariants::figures [results] $profile] figures]
    list [near [dict get $figures speed] -0.08483 1e-9] [near [dict get $figures ci] 2.5e-5 1e-9] \
        [near [dict get $figures cc] -0.00097 1e-9]
} -result {ok ok ok}

# 40 samples of +-1 mV about zero: sqrt(40 / 39) mV
test figures-offset {the offset is the sample spread} -body {
    set figures [dict get [golden::invariants::figures [results] $profile] figures]
    near [dict get $figures offset] [expr {1e-3 * sqrt(40.0 / 39)}] 1e-9
} -result ok

test figures-missing {a figure missing from a bench's output stops the command} -body {
    refusal {golden::invariants::figures [results {slow error_mid} -] $profile}
} -result {GOLDEN INVARIANTS}

test figures-garbled {a garbled bench figure stops the command} -body {
    refusal {golden::invariants::figures [results {turnoff step_low} 0.0004x] $profile}
} -result {GOLDEN INVARIANTS}

test figures-short-offset {an offset run short of samples stops the command} -body {
    refusal {golden::invariants::figures [results {offset offset} {0.001 -0.001}] $profile}
} -result {GOLDEN INVARIANTS}

test figures-close-levels {turn-off levels too close for a slope stop the command} -body {
    refusal {golden::invariants::figures [results {turnoff level_high} 0.6] $profile}
} -result {GOLDEN INVARIANTS}

test sigma-hand {the spread of 1, 2, 3, 4 is sqrt(5/3)} -body {
    near [golden::invariants::sigma {1 2 3 4}] [expr {sqrt(5.0 / 3)}] 1e-12
} -result ok

# ------------------------------------------------------------------
# Stand-ins
# ------------------------------------------------------------------
set cell {.subckt cell a b
XM1 a b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5
+ W=0.42
XRP[1] a c vss sky130_fd_pr__res_high_po_0p35 L=20
XRP[0] c b vss sky130_fd_pr__res_high_po_0p35 L=20
.ends}

test standin-removes {the named instances go, continuation lines and all} -body {
    set text [golden::invariants::standin $cell {XM1 XRP*}]
    list [regexp -nocase {XM1|XRP|W=0.42} $text] [llength [split [string trim $text] \n]]
} -result {0 2}

test standin-unmatched {a stand-in pattern that names nothing stops the command} -body {
    refusal {golden::invariants::standin $cell {XMS}}
} -result {GOLDEN INVARIANTS}

test cell-name {the netlist's one subcircuit is found} -body {
    golden::invariants::cell $cell
} -result cell

test cell-two {a netlist of two subcircuits is refused} -body {
    refusal {golden::invariants::cell "$cell\n$cell"}
} -result {GOLDEN INVARIANTS}

# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------
set channel_case [file join $cases channel.spice]
set case_budget [golden::invariants::read_budget [file join $cases budget.csv]]

# Each run's name, whether its deck sets the tight tolerance, and its
# transient time steps
proc solver {runs} {
    set found {}
    foreach run $runs {
        set deck [dict get $run deck]
        set steps [lsort -unique [lmap {line step} [regexp -all -inline -line {^tran (\S+)} $deck] {set step}]]
        lappend found [dict get $run name] [regexp -line {^\.options reltol=1e-4$} $deck] $steps
    }
    return $found
}

test runs-default {the benches as compared: no options, 0.1 ns and 5 ns steps} -body {
    solver [golden::invariants::runs $profile $case_budget $channel_case [file join $work decks]]
} -result {turnoff 0 0.1n speed 0 0.1n slow 0 5n gain 0 5n offset 0 {} drive_tt_27 0 {} drive_ss_m40 0 {} drive_ss_85 0 {}}

test runs-tight {the tight runs carry the setting's name, reltol 1e-4 and half the steps} -body {
    solver [golden::invariants::runs $profile $case_budget $channel_case [file join $work decks] tight]
} -result {turnoff_tight 1 0.05n speed_tight 1 0.05n slow_tight 1 2.5n gain_tight 1 2.5n offset_tight 1 {} drive_tt_27_tight 1 {} drive_ss_m40_tight 1 {} drive_ss_85_tight 1 {}}

test runs-tight-folders {the tight runs have folders of their own} -body {
    set folder [file join $work decks]
    lsort -unique [lmap run [golden::invariants::runs $profile $case_budget $channel_case $folder tight] {
        file dirname [dict get $run folder]
    }]
} -result [list [file join $work decks tight]]

test runs-unknown-setting {a solver setting that is not defined stops the command} -body {
    refusal {golden::invariants::runs $profile $case_budget $channel_case [file join $work decks] loose} \
        "no solver setting loose"
} -result {{GOLDEN INVARIANTS} 1}

test runs-turnoff-netlist {the turn-off bench includes a copy of the netlist without XMI1} -body {
    foreach run [golden::invariants::runs $profile $case_budget $channel_case [file join $work decks]] {
        if {[dict get $run name] eq "turnoff"} {
            set deck [dict get $run deck]
        }
    }
    regexp -line {^\.include (\S+)$} [lindex [regexp -all -inline -line {^\.include \S+$} $deck] end] -> path
    set channel [open $path]
    set text [read $channel]
    close $channel
    list [expr {$path eq [file join $work decks netlists turnoff.spice]}] \
        [regexp -nocase {\mXMI1\M} $text] [regexp {\mXMI2\M} $text] [regexp {\mXM1\M} $text]
} -result {1 0 1 1}

# ------------------------------------------------------------------
# Command
# ------------------------------------------------------------------
test run-unknown-option {an unknown option stops the command} -body {
    refusal {golden::invariants::run $profile [file join $cases budget.csv] $channel_case \
        [file join $cases misses] [file join $cases resolution.csv] [file join $work command] -seed 1} \
        "unknown option -seed"
} -result {{GOLDEN INVARIANTS} 1}

test run-no-resolution {a missing resolution file stops the command before any bench} -body {
    file delete -force [file join $work command]
    list [refusal {golden::invariants::run $profile [file join $cases budget.csv] $channel_case \
        [file join $cases misses] [file join $cases none.csv] [file join $work command]} "the resolution file"] \
        [file exists [file join $work command]]
} -result {{{GOLDEN INVARIANTS} 1} 0}

# ------------------------------------------------------------------
# Each kind of bench figure against a hand calculation, on the built channel
# ------------------------------------------------------------------
set build [file join $root build spectroscopy]
set built [expr {[file readable [file join $build spectroscopy.spice]]
    && [file readable [file join $build budget.csv]] && [file readable [file join $build constants.tcl]]}]
testConstraint built $built

if {$built} {
    set channel_profile [golden::profile::read [file join $root profiles spectroscopy.profile]]
    set budget [golden::invariants::read_budget [file join $build budget.csv]]
    set constants [golden::size::read_set [file join $build constants.tcl] constants]
    set sizes [golden::size::read_set [file join $build sizes.tcl] sizes]
    set runs [golden::invariants::runs $channel_profile $budget [file join $build spectroscopy.spice] $work]
    set results [golden::runner::run_all $runs -label "invariants test"]
    set measured [golden::invariants::figures $results $channel_profile]
    proc pfet {key} {
        return [golden::size::constant $::constants pfet_g5v0d10v5 0.5 $key]
    }
    proc nvt {key} {
        return [golden::size::constant $::constants nfet_05v0_nvt 1 $key]
    }
    # M1: four units of 0.42 um by 0.5 um
    set oxide [expr {[pfet cox] * 4 * 0.42e-6 * 0.5e-6}]
}

# M1 turns off from saturation: the overlap, eta Cox W L, takes the whole
# gate step from the Eq. 1 gate to vdd, and the drain takes 40 % of the
# channel charge 2/3 Cox W L (VDD - Vg - VT) (xpart 0 in the model card).
# The bench runs without the hold-side input device, so the step is M1's
# charge alone.
test hand-turnoff {turn-off step at input_max against Cox W L and the overlap} -constraints built -body {
    set gate [dict get $budget m1_drive_tt_27]
    set step [expr {3.3 - $gate}]
    set overdrive [expr {$step - [pfet vt]}]
    set hand [expr {([pfet eta] * $oxide * $step + 0.4 * 2.0 / 3 * $oxide * $overdrive) / 2e-12}]
    near [one step_high] $hand 0.1
} -setup {
    proc one {name} {golden::invariants::one $::results turnoff $name}
} -result ok

# Ideal-gain stand-in: the held error at the slow peak is the gate's
# distance from the amplifier's reference vdd over the gain
test hand-static {static error of the ideal-gain bench against (Vg - VDD) / A0} -constraints built -body {
    set gate [golden::invariants::one $results gain gate_mid]
    near [golden::invariants::one $results gain error_mid] [expr {($gate - 3.3) / [dict get $budget a0max]}] 0.05
} -result ok

# The falling edge steps the hold-side device's source (the common
# source, tail_max) and its drain. The slow bench prints the source step
# but not the drain's, so the hand figure holds only the source step
# through Cgs, (2/3 + eta) Cox W L, and leaves out the drain's step
# through eta Cox W L.
# Listed miss: the bench's edge step is 0.62 of this figure. It was 0.72
# while the input decayed after the peak and turned part of the tail
# current over to the hold side before the edge. Held at its peak, the
# input leaves the whole source step to the edge, 43.6 mV against 36.3 mV
# before, while the edge step grew only from 0.67 mV to 0.69 mV. The
# square-law capacitances overstate the native device's gate charge in
# moderate inversion. For the source and drain steps the model gives
# 1.6e-15 C (the cc note of budget.csv), and these forms about 2.8e-15 C.
# The test holds the ratio, so that a change of either shows.
test hand-edge-miss {edge step at input_max against the source step through Cgs (listed miss)} -constraints built -body {
    set area [expr {[dict get $sizes MI1 w] * [dict get $sizes MI1 l] * 1e-12}]
    set cgs [expr {(2.0 / 3 + [nvt eta]) * [nvt cox] * $area}]
    set hand [expr {[golden::invariants::one $results slow tail_max] * $cgs / 2e-12}]
    format %.2f [expr {[golden::invariants::one $results slow edge_max] / $hand}]
} -result 0.62

# Pelgrom: Avt over the root of the pair's area, with the measured Avt
test hand-offset {offset spread against Avt / sqrt(Wi Li)} -constraints built -body {
    set area [expr {[dict get $sizes MI1 w] * [dict get $sizes MI1 l] * 1e-12}]
    set avt [golden::size::avt $constants nfet_05v0_nvt]
    near [dict get $measured figures offset] [expr {$avt / sqrt($area)}] 0.25
} -result ok

# With the current-mirror compensation the OTA's output current, gm times
# the input difference, reaches M1 divided by lambda, so a ramp V'imax on
# Ch is followed lambda Ch V'imax / gm behind. gm of the pair at half the
# tail, square law with the fitted mu Cox of the native device.
test hand-speed {triangular held error against the loop's velocity error} -constraints built -body {
    set lambda [golden::size::read_set [file join $build sizes.tcl] lambda]
    set tail [expr {[dict get $sizes MT m] * $golden::gain::ibias}]
    set gm [expr {sqrt(2 * [nvt mu_cox] * [dict get $sizes MI1 w] / [dict get $sizes MI1 l] * $tail / 2)}]
    set hand [expr {-$lambda * 2e-12 * 3.75e6 / $gm}]
    near [golden::invariants::one $results speed error] $hand 0.25
} -result ok

# Square law with the fitted mu Cox and VT at tt: the Eq. 1 gate carries
# Ch V'imax by its construction, so the bench's current must be near it
test hand-drive {M1 current at the tt Eq. 1 gate against the square law} -constraints built -body {
    set overdrive [expr {3.3 - [dict get $budget m1_drive_tt_27] - [pfet vt]}]
    set hand [expr {[pfet mu_cox] / 2 * 4 * 0.42 / 0.5 * $overdrive ** 2}]
    near [golden::invariants::one $results drive_tt_27 current] $hand 0.2
} -result ok

# ------------------------------------------------------------------
# Planted bugs of the budget terms, in a copy of the repository
# ------------------------------------------------------------------
set planted [file join $root tests cases planted]
set copy [file join $root build plantedtest repo]

# Exit status and output of make in a folder. The variables of an outer
# make are cleared, so that under make own-tests the copy's make gets
# neither the flags nor the job server of the main tree's.
proc make_in {folder args} {
    set status [catch {exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
        make --no-print-directory -C $folder {*}$args 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        return [list [lindex [dict get $options -errorcode] 2] $output]
    }
    return [list $status $output]
}

# Budget rows that differ from the reference times their factor, or that
# either side lacks
proc moved {budget reference factors} {
    set differ {}
    foreach row [lsort -unique [concat [dict keys $budget] [dict keys $reference]]] {
        if {![dict exists $budget $row] || ![dict exists $reference $row]} {
            lappend differ $row
            continue
        }
        set factor [expr {[dict exists $factors $row] ? [dict get $factors $row] : 1}]
        set expected [expr {$factor * [dict get $reference $row]}]
        if {abs([dict get $budget $row] - $expected) > 1e-5 * abs($expected)} {
            lappend differ $row
        }
    }
    return $differ
}

# The three patches go into one copy, because each costs a sizing run.
# The copy keeps the main tree's constants and their timestamps, and make
# is told to take them as they are, so only the sizing and the benches
# run. The main tree's budget is the reference while it is newer than
# those constants and make finds it up to date; otherwise the copy sizes
# the unpatched sources first.
test planted-terms {each planted term bug fails its own invariant and moves only its own rows} -constraints built -body {
    file delete -force $copy
    file mkdir [file join $copy build spectroscopy]
    exec rsync -a --exclude=/build --exclude=/.git $root/ $copy/
    exec cp -p [file join $build constants.tcl] [file join $copy build spectroscopy]
    set keep [list -o build/spectroscopy/constants.tcl]

    set current [expr {[file mtime [file join $build budget.csv]] >= [file mtime [file join $build constants.tcl]]
        && [lindex [make_in $root -q {*}$keep build/spectroscopy/budget.csv] 0] == 0}]
    if {$current} {
        set reference [golden::invariants::read_budget [file join $build budget.csv]]
    } else {
        lassign [make_in $copy {*}$keep build/spectroscopy/budget.csv] status output
        if {$status} {
            error "the unpatched copy did not size: $output"
        }
        set reference [golden::invariants::read_budget [file join $copy build spectroscopy budget.csv]]
    }

    foreach name {turnoff_doubled cc_sign a0_halved} {
        exec patch -s -p1 -d $copy -i [file join $planted $name.patch]
    }
    lassign [make_in $copy {*}$keep invariants] status output
    set failed [lsort -unique [lmap {line term} [regexp -all -inline -line {^invariant failed: (\S+)} $output] {
        set term
    }]]
    set patched [golden::invariants::read_budget [file join $copy build spectroscopy budget.csv]]
    list [expr {$status != 0}] $failed [moved $patched $reference {cgd 2 qch 2 cc -1 a0 0.5}]
} -result {1 {a0 cc turnoff} {}}

test built-present {the hand calculations ran on a built channel} -body {
    set built
} -result 1

cleanupTests
