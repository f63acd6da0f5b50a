# ------------------------------------------------------------------
# constants.test -- square-law fit, drive crossing, cards, output
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root golden constants.tcl]

set cases [file join $root tests cases constants]
set work  [file join $root build scratch-constants tests]

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------
# Runs a script that must raise. Returns the error code and whether the
# message names the deck, or "no error".
proc refusal {script deck} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [lrange [dict get $options -errorcode] 0 1] \
            [string match "*$deck*" $message]]
    }
    return "no error"
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance*abs($expected)}
}

# Square-law device with an exponential tail below threshold. Gate
# voltages are written as decimal text, the way ngspice prints them.
proc square_law {mu_cox vt width length {from 0} {to 3.3} {step 0.01}} {
    set gates {}
    set currents {}
    set count [expr {round(($to - $from)/$step)}]
    for {set index 0} {$index <= $count} {incr index} {
        set gate [format %.4f [expr {$from + $index*$step}]]
        set overdrive [expr {$gate - $vt}]
        set tail [expr {1e-7*exp(($overdrive - 0.1)/0.04)}]
        if {$overdrive > 0.1} {
            set current [expr {$mu_cox/2*$width/$length*$overdrive**2}]
        } else {
            set current [expr {min($tail, $mu_cox/2*$width/$length*0.01)}]
        }
        lappend gates $gate
        lappend currents [format %.6e $current]
    }
    return [list $gates $currents]
}

# Collects what the runner prints on stderr, because tcltest counts any
# stderr output of a test file as an error of the file.
namespace eval capture {
    variable text ""
    proc initialize {handle mode} {return {initialize finalize write}}
    proc finalize {handle} {}
    proc write {handle buffer} {
        variable text
        append text $buffer
        return {}
    }
    namespace export *
    namespace ensemble create
}

# Leaf-by-leaf equality of two nested dicts, with the writer's own rule
# for what is a container.
proc same {first second} {
    if {[golden::constants::container $first] && [golden::constants::container $second]} {
        if {[lsort [dict keys $first]] ne [lsort [dict keys $second]]} {
            return 0
        }
        dict for {key value} $first {
            if {![same $value [dict get $second $key]]} {
                return 0
            }
        }
        return 1
    }
    expr {[list {*}$first] eq [list {*}$second]}
}

# ------------------------------------------------------------------
# Square-law fit
# ------------------------------------------------------------------
test fit-recovers {synthetic square law gives mu Cox and VT back within 1 %} -body {
    lassign [square_law 4.0e-5 0.8 10 0.5] gates currents
    set line [golden::constants::fit $gates $currents 10 0.5 {1.2 1.6} fit.spice]
    list [within [dict get $line mu_cox] 4.0e-5 0.01] [within [dict get $line vt] 0.8 0.01] \
        [dict get $line points]
} -result {1 1 41}

test fit-negative-threshold {native device with VT below zero} -body {
    lassign [square_law 1.1e-4 -0.05 10 1] gates currents
    set line [golden::constants::fit $gates $currents 10 1 {0.3 0.7} fit.spice]
    list [within [dict get $line mu_cox] 1.1e-4 0.01] [within [dict get $line vt] -0.05 0.01]
} -result {1 1}

test fit-length-width {mu Cox scales with 2L/W, not W/L} -body {
    lassign [square_law 4.0e-5 0.8 20 1] gates currents
    set line [golden::constants::fit $gates $currents 20 1 {1.2 1.6} fit.spice]
    within [dict get $line mu_cox] 4.0e-5 0.01
} -result 1

test fit-least-points {a window holding exactly five points is fitted} -body {
    lassign [square_law 4.0e-5 0.8 10 0.5] gates currents
    dict get [golden::constants::fit $gates $currents 10 0.5 {1.2 1.24} fit.spice] points
} -result 5

test fit-too-few {a window holding four points is refused} -body {
    lassign [square_law 4.0e-5 0.8 10 0.5] gates currents
    refusal {golden::constants::fit $gates $currents 10 0.5 {1.2 1.235} few.spice} few.spice
} -result {{GOLDEN CONSTANTS} 1}

test fit-empty {empty lists are refused} -body {
    refusal {golden::constants::fit {} {} 10 0.5 {1.2 1.6} empty.spice} empty.spice
} -result {{GOLDEN CONSTANTS} 1}

test fit-empty-currents {gate voltages without currents are refused} -body {
    lassign [square_law 4.0e-5 0.8 10 0.5] gates
    refusal {golden::constants::fit $gates {} 10 0.5 {1.2 1.6} empty.spice} empty.spice
} -result {{GOLDEN CONSTANTS} 1}

test fit-garbled-current {a current that is not a number is refused} -body {
    lassign [square_law 4.0e-5 0.8 10 0.5] gates currents
    set currents [lreplace $currents 140 140 1.2e-4x]
    refusal {golden::constants::fit $gates $currents 10 0.5 {1.2 1.6} garbled.spice} garbled.spice
} -result {{GOLDEN CONSTANTS} 1}

test fit-nan-current {a nan current outside the window is refused as well} -body {
    lassign [square_law 4.0e-5 0.8 10 0.5] gates currents
    set currents [lreplace $currents 3 3 nan]
    refusal {golden::constants::fit $gates $currents 10 0.5 {1.2 1.6} nan.spice} nan.spice
} -result {{GOLDEN CONSTANTS} 1}

test fit-garbled-gate {a gate voltage that is not a number is refused} -body {
    lassign [square_law 4.0e-5 0.8 10 0.5] gates currents
    set gates [lreplace $gates 10 10 volts]
    refusal {golden::constants::fit $gates $currents 10 0.5 {1.2 1.6} garbled.spice} garbled.spice
} -result {{GOLDEN CONSTANTS} 1}

test fit-unequal {one current short of the gate list is refused} -body {
    lassign [square_law 4.0e-5 0.8 10 0.5] gates currents
    refusal {golden::constants::fit $gates [lrange $currents 0 end-1] 10 0.5 {1.2 1.6} short.spice} short.spice
} -result {{GOLDEN CONSTANTS} 1}

test fit-falling {two currents swapped in the window are refused} -body {
    lassign [square_law 4.0e-5 0.8 10 0.5] gates currents
    set first [lindex $currents 130]
    set currents [lreplace $currents 130 131 [lindex $currents 131] $first]
    refusal {golden::constants::fit $gates $currents 10 0.5 {1.2 1.6} falling.spice} falling.spice
} -result {{GOLDEN CONSTANTS} 1}

test fit-flat {two equal currents in the window are refused} -body {
    lassign [square_law 4.0e-5 0.8 10 0.5] gates currents
    set currents [lreplace $currents 131 131 [lindex $currents 130]]
    refusal {golden::constants::fit $gates $currents 10 0.5 {1.2 1.6} flat.spice} flat.spice
} -result {{GOLDEN CONSTANTS} 1}

test fit-zero-current {a zero current in the window is refused} -body {
    lassign [square_law 4.0e-5 0.8 10 0.5] gates currents
    set currents [lreplace $currents 120 120 0]
    refusal {golden::constants::fit $gates $currents 10 0.5 {1.2 1.6} zero.spice} zero.spice
} -result {{GOLDEN CONSTANTS} 1}

test fit-negative-current {a negative current in the window is refused} -body {
    lassign [square_law 4.0e-5 0.8 10 0.5] gates currents
    set currents [lreplace $currents 150 150 -1e-4]
    refusal {golden::constants::fit $gates $currents 10 0.5 {1.2 1.6} negative.spice} negative.spice
} -result {{GOLDEN CONSTANTS} 1}

# Off currents may wander at six printed digits, so only the window is
# held to a rising current.
test fit-noise-below {a dip below the window does not stop the fit} -body {
    lassign [square_law 4.0e-5 0.8 10 0.5] gates currents
    set currents [lreplace $currents 5 5 -3e-12]
    within [dict get [golden::constants::fit $gates $currents 10 0.5 {1.2 1.6} fit.spice] vt] 0.8 0.01
} -result 1

test fit-gate-order {gate voltages that fall are refused} -body {
    lassign [square_law 4.0e-5 0.8 10 0.5] gates currents
    refusal {golden::constants::fit [lreverse $gates] [lreverse $currents] 10 0.5 {1.2 1.6} order.spice} order.spice
} -result {{GOLDEN CONSTANTS} 1}

test fit-window-garbled {a window that is not two voltages is refused} -body {
    lassign [square_law 4.0e-5 0.8 10 0.5] gates currents
    list [refusal {golden::constants::fit $gates $currents 10 0.5 {1.2} window.spice} window.spice] \
        [refusal {golden::constants::fit $gates $currents 10 0.5 {1.6 1.2} window.spice} window.spice] \
        [refusal {golden::constants::fit $gates $currents 10 0.5 {1.2 high} window.spice} window.spice]
} -result {{{GOLDEN CONSTANTS} 1} {{GOLDEN CONSTANTS} 1} {{GOLDEN CONSTANTS} 1}}

# ------------------------------------------------------------------
# Drive crossing
# ------------------------------------------------------------------
test crossing-square-law {crossing of a square law lands on the exact root} -body {
    lassign [square_law 3.0e-5 0.9 1.68 0.5 0 3.3 0.005] gates currents
    set found [golden::constants::crossing $gates $currents 7.5e-6 drive.spice]
    set exact [expr {0.9 + sqrt(2*7.5e-6/(3.0e-5*1.68/0.5))}]
    within $found $exact 1e-4
} -result 1

test crossing-on-sample {a target met exactly at a sample gives that sample} -body {
    golden::constants::crossing {0.0 0.5 1.0 1.5} {1e-12 1e-9 4e-6 9e-6} 4e-6 drive.spice
} -result 1.0

test crossing-flat-off {equal off currents before the rise are accepted} -body {
    golden::constants::crossing {0.0 0.5 1.0 1.5} {2e-12 2e-12 1e-6 4e-6} 4e-6 drive.spice
} -result 1.5

test crossing-never {a target above the last current is refused} -body {
    refusal {golden::constants::crossing {0.0 0.5 1.0} {1e-12 1e-9 4e-6} 7.5e-6 never.spice} never.spice
} -result {{GOLDEN CONSTANTS} 1}

test crossing-first {a target below the first current is refused} -body {
    refusal {golden::constants::crossing {0.0 0.5 1.0} {1e-5 2e-5 4e-5} 7.5e-6 first.spice} first.spice
} -result {{GOLDEN CONSTANTS} 1}

test crossing-falling {a current that falls before the target is refused} -body {
    refusal {golden::constants::crossing {0.0 0.5 1.0 1.5} {1e-9 1e-6 5e-7 9e-6} 7.5e-6 falling.spice} falling.spice
} -result {{GOLDEN CONSTANTS} 1}

test crossing-negative {a negative current is refused} -body {
    refusal {golden::constants::crossing {0.0 0.5 1.0 1.5} {-1e-12 1e-9 1e-6 9e-6} 7.5e-6 negative.spice} negative.spice
} -result {{GOLDEN CONSTANTS} 1}

test crossing-empty {empty lists are refused} -body {
    refusal {golden::constants::crossing {} {} 7.5e-6 empty.spice} empty.spice
} -result {{GOLDEN CONSTANTS} 1}

test crossing-one-point {a single point is refused} -body {
    refusal {golden::constants::crossing {1.0} {9e-6} 7.5e-6 single.spice} single.spice
} -result {{GOLDEN CONSTANTS} 1}

test crossing-garbled {a current that is not a number is refused} -body {
    refusal {golden::constants::crossing {0.0 0.5 1.0} {1e-9 abc 9e-6} 7.5e-6 garbled.spice} garbled.spice
} -result {{GOLDEN CONSTANTS} 1}

test crossing-unequal {lists of unequal length are refused} -body {
    refusal {golden::constants::crossing {0.0 0.5 1.0} {1e-9 9e-6} 7.5e-6 short.spice} short.spice
} -result {{GOLDEN CONSTANTS} 1}

# ------------------------------------------------------------------
# Junction formula
# ------------------------------------------------------------------
# permod 1: the sidewall away from the gate is the perimeter less W
test junction-by-hand {area, sidewall and gate-edge terms at 1.8 V} -body {
    set card {cjs 7.4e-4 mjs 0.34 pbs 0.66 cjsws 1e-10 mjsws 0.25 pbsws 1.0
        cjswgs 1.5e-10 mjswgs 0.81 pbswgs 3.0 permod 1}
    set width 10e-6
    set area [expr {0.29e-6*$width}]
    set perimeter [expr {2*($width + 0.29e-6)}]
    set expected [expr {7.4e-4*$area*(1 + 1.8/0.66)**-0.34
        + 1e-10*($perimeter - $width)*(1 + 1.8/1.0)**-0.25
        + 1.5e-10*$width*(1 + 1.8/3.0)**-0.81}]
    within [golden::constants::junction $card $area $perimeter $width 1.8 junction.spice] $expected 1e-12
} -result 1

test junction-missing {a card without cjswgs raises} -body {
    set card {cjs 7.4e-4 mjs 0.34 pbs 0.66 cjsws 1e-10 mjsws 0.25 pbsws 1.0
        mjswgs 0.81 pbswgs 3.0 permod 1}
    refusal {golden::constants::junction $card 2.9e-12 2e-5 1e-5 1.8 junction.spice} junction.spice
} -result {{GOLDEN CHECK} 1}

# ------------------------------------------------------------------
# Model cards
# ------------------------------------------------------------------
test card-short-bin {L = 0.5 um takes the second bin} -body {
    set card [golden::constants::card [file join $cases kit.lib.spice] tt nfet_case 0.5 10 \
        {toxe cgdo cjs tiny} card.spice]
    list [within [dict get $card toxe] 1.1e-8 1e-12] [within [dict get $card cgdo] 2.5e-10 1e-12] \
        [within [dict get $card cjs] 0.002 1e-12] [within [dict get $card tiny] 5.1e-9 1e-12]
} -result {1 1 1 1}

test card-long-bin {L = 1.5 um takes the first bin} -body {
    set card [golden::constants::card [file join $cases kit.lib.spice] tt nfet_case 1.5 10 \
        {toxe cgdo cjs tiny area} card.spice]
    list [within [dict get $card toxe] 1.2e-8 1e-12] [within [dict get $card cgdo] [expr {2e-10/1.2}] 1e-12] \
        [within [dict get $card cjs] 0.001 1e-12] [within [dict get $card tiny] 4.7e-9 1e-12] \
        [within [dict get $card area] 15e-12 1e-12]
} -result {1 1 1 1 1}

test card-edge-bin {L exactly at a bin edge takes the bin that starts there} -body {
    set card [golden::constants::card [file join $cases kit.lib.spice] tt nfet_case 1 10 {toxe} card.spice]
    within [dict get $card toxe] 1.2e-8 1e-12
} -result 1

test card-no-bin {a length outside every bin raises} -body {
    refusal {golden::constants::card [file join $cases kit.lib.spice] tt nfet_case 5 10 {toxe} card.spice} card.spice
} -result {{GOLDEN CHECK} 1}

test card-missing-parameter {a parameter the card does not hold raises} -body {
    refusal {golden::constants::card [file join $cases kit.lib.spice] tt nfet_case 0.5 10 {vth0} card.spice} card.spice
} -result {{GOLDEN CHECK} 1}

test card-undefined {an expression on an undefined parameter raises} -body {
    refusal {golden::constants::card [file join $cases kit.lib.spice] tt nfet_case 0.5 10 {broken} card.spice} card.spice
} -result {{GOLDEN CHECK} 1}

test card-loop {a parameter that refers to itself raises} -body {
    refusal {golden::constants::card [file join $cases kit.lib.spice] tt nfet_case 0.5 10 {loop} card.spice} card.spice
} -result {{GOLDEN CHECK} 1}

test card-bracket {a Tcl bracket in an expression is refused, not run} -body {
    refusal {golden::constants::card [file join $cases kit.lib.spice] tt nfet_case 0.5 10 {bracket} card.spice} card.spice
} -result {{GOLDEN CHECK} 1}

test card-no-device {a device the library does not hold raises} -body {
    refusal {golden::constants::card [file join $cases kit.lib.spice] tt nokit 0.5 10 {toxe} card.spice} card.spice
} -result {{GOLDEN CHECK} 1}

test card-no-section {a section the library does not hold raises} -body {
    refusal {golden::constants::card [file join $cases kit.lib.spice] nokit nfet_case 0.5 10 {toxe} card.spice} card.spice
} -result {{GOLDEN CHECK} 1}

test card-missing-include {a section that includes a missing file raises} -body {
    refusal {golden::constants::card [file join $cases kit.lib.spice] gone nfet_case 0.5 10 {toxe} card.spice} card.spice
} -result {{GOLDEN CHECK} 1}

test card-no-library {a missing library file raises} -body {
    refusal {golden::constants::card [file join $cases nokit.lib.spice] tt nfet_case 0.5 10 {toxe} card.spice} card.spice
} -result {{GOLDEN CHECK} 1}

# ------------------------------------------------------------------
# Deck templates
# ------------------------------------------------------------------
test template-unfilled {a token left unfilled is refused} -body {
    refusal {golden::constants::run sweep $work sweep.spice {library x corner tt temp 27 vdd 3.3} {} {}} sweep.spice
} -result {{GOLDEN CONSTANTS} 1}

test template-missing {a missing template is refused} -body {
    refusal {golden::constants::fill nokit.spice {}} nokit.spice
} -result {{GOLDEN CONSTANTS} 1}

test template-block {a block adds its netlist and its control lines} -body {
    set run [golden::constants::run sweep $work sweep.spice \
        {library kit.lib.spice corner tt temp 27 vdd 3.3 step 0.01} \
        [list [list sweep_device.spice {id one device nfet_case length 1 width 10 source 0 rail 3.3 polarity 1}]] \
        {gate_one drain_one}]
    set deck [dict get $run deck]
    list [string match "Gate sweeps*" $deck] \
        [regexp {\nxdut_one [^\n]*sky130_fd_pr__nfet_case} $deck] \
        [regexp {\.control\n[^\n]*dc vsweep 0 3.3 0.01\n[^\n]*let gate *= v\(gate_one\)} $deck] \
        [string match "*sweep_device.spice*" $deck]
} -result {1 1 1 0}

# ------------------------------------------------------------------
# Output file
# ------------------------------------------------------------------
test write-round-trip {the written file sources back to the same dict} -setup {
    file mkdir $work
} -body {
    set constants {
        devices {
            pfet_g5v0d10v5 {
                0.5 {
                    vt {value 0.81312 unit V deck golden/decks/sweep.spice run sweep}
                    xi {value {0.2 0.22 0.26} unit {} drain {0.5 1.5 2.5} deck golden/decks/capacitance.spice run capacitance}
                }
                avt {value 0.0121 unit {V um} deck golden/decks/mismatch_pfet_g5v0d10v5.spice run mismatch}
            }
        }
        drive {tt_27 {corner tt vdd 3.3 temp 27 current 7.5e-06 vgate 2.175 vsg 1.125 deck golden/decks/drive.spice run drive_tt}}
        checks {
            cox {measured 0.00283 reference 0.00294 ratio 0.9653 status pass about {Cox against {eps} $toxe [card]} deck golden/decks/capacitance.spice}
        }
        extra {anything {goes here}}
    }
    set path [file join $work constants.tcl]
    golden::constants::write $constants $path profiles/spectroscopy.profile
    set channel [open $path]
    set first [gets $channel]
    close $channel
    unset -nocomplain ::constants
    source $path
    list $first [same $constants $::constants] \
        [dict get $::constants checks cox about] \
        [dict get $::constants devices pfet_g5v0d10v5 avt unit]
} -result {{# Generated by bin/golden constants from profiles/spectroscopy.profile. Do not edit.} 1 {Cox against {eps} $toxe [card]} {V um}}

test write-one-entry-per-line {every record stands on its own line} -body {
    set path [file join $work lines.tcl]
    golden::constants::write {drive {tt_27 {corner tt vgate 2.1} ss_85 {corner ss vgate 1.8}}} $path profile
    set channel [open $path]
    set text [read $channel]
    close $channel
    join [lrange [split [string trim $text] \n] 1 end] |
} -result {set constants {|    drive {|        tt_27 {corner tt vgate 2.1}|        ss_85 {corner ss vgate 1.8}|    }|}}

test write-not-a-dict {a value that is not a dict is refused} -body {
    refusal {golden::constants::write {a b c} [file join $work odd.tcl] profile} odd.tcl
} -result {{GOLDEN CONSTANTS} 1}

# ------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------
set profile {
    name spectroscopy  slope_max 3.75e6  hold_cap 2.0e-12  accuracy 0.01  vdd 3.3
    cgp 50e-15  input_min 0.5  input_max 2.5  baseline 0.3  peaking_time 1.0e-6
}

test measure-no-key {a profile without hold_cap is refused before any run} -body {
    refusal {golden::constants::measure [dict remove $profile hold_cap] [file join $work none]} hold_cap
} -result {{GOLDEN CONSTANTS} 1}

test measure-garbled-key {a profile vdd that is not a number is refused} -body {
    refusal {golden::constants::measure [dict replace $profile vdd 3.3V] [file join $work none]} 3.3V
} -result {{GOLDEN CONSTANTS} 1}

test measure-unknown-device {a device that is not measured here is refused} -body {
    refusal {golden::constants::measure $profile [file join $work none] -devices {nokit {1}}} nokit
} -result {{GOLDEN CONSTANTS} 1}

test measure-no-kit {an unset PDK_ROOT stops the measurement} -setup {
    set saved [array get ::env PDK_ROOT]
    unset -nocomplain ::env(PDK_ROOT)
} -body {
    refusal {golden::constants::measure $profile [file join $work none] -jobs 1} PDK_ROOT
} -cleanup {
    array set ::env $saved
} -result {{GOLDEN RUN} 1}

# One device, one length and the tt drive point through ngspice. The full
# set of devices and points is left to bin/golden constants.
test measure-one-device {pfet_g5v0d10v5 at L = 0.5 um and the tt drive point} -setup {
    set capture::text ""
    chan push stderr capture
} -body {
    set result [golden::constants::measure $profile [file join $work measure] -jobs 2 \
        -devices {pfet_g5v0d10v5 {0.5}} -points {tt_27}]
    set entry [dict get $result devices pfet_g5v0d10v5 0.5]
    set drive [dict get $result drive tt_27]
    set failed {}
    dict for {name check} [dict get $result checks] {
        if {[dict get $check status] ne "pass"} {lappend failed $name}
    }
    list [lsort [dict keys $entry]] \
        [expr {[dict get $entry vt value] > 0.5 && [dict get $entry vt value] < 1.2}] \
        [expr {[dict get $entry mu_cox value] > 1e-5 && [dict get $entry mu_cox value] < 1e-4}] \
        [expr {[dict get $entry cox value] > 2.5e-3 && [dict get $entry cox value] < 3.2e-3}] \
        [llength [dict get $entry xi value]] \
        [expr {[dict get $drive vgate] > 1.9 && [dict get $drive vgate] < 2.4}] \
        [lsort [dict keys [dict get $result checks]]] $failed \
        [regexp -all -line {^golden: constants \w+: 1 runs on 1 workers$} $capture::text]
} -cleanup {
    chan pop stderr
} -result {{cox eta mu mu_cox vt xi} 1 1 1 3 1 {cox drive_tt_27 eta mu_cox vt xi} {} 4}

# The fit at ss, -40 C runs on the same device with its window moved by
# the change of the full-slope |Vsg|; the tt point takes the tt fit. The
# Eq. 1 gate from that fit must come near the gate that the drive sweep
# found for Ch V'imax.
test measure-drive-fit {M1's square-law fit at a drive point away from tt} -setup {
    set capture::text ""
    chan push stderr capture
} -body {
    set result [golden::constants::measure $profile [file join $work fits] -jobs 2 \
        -devices {pfet_g5v0d10v5 {0.5}} -points {tt_27 ss_m40}]
    set home [dict get $result drive tt_27]
    set cold [dict get $result drive ss_m40]
    set shift [expr {[dict get $cold vsg] - [dict get $home vsg]}]
    lassign [dict get $cold fit window] low high
    set tt_vt [dict get $result devices pfet_g5v0d10v5 0.5 vt value]
    # Eq. 1 at ss, -40 C with the fitted constants there
    set overdrive [expr {sqrt(2 * 7.5e-6 * 0.5 / ([dict get $cold fit mu_cox] * 4 * 0.42))}]
    set predicted [expr {[dict get $cold vdd] - [dict get $cold fit vt] - $overdrive}]
    list [expr {[dict get $home fit vt] == $tt_vt}] [expr {abs($low - 1.2 - $shift) < 1e-4 && abs($high - 1.6 - $shift) < 1e-4}] \
        [expr {[dict get $cold fit vt] > $tt_vt}] [dict get $cold fit run] \
        [expr {abs($predicted - [dict get $cold vgate]) < 0.06}]
} -cleanup {
    chan pop stderr
} -result {1 1 1 fit_ss_m40 1}

cleanupTests
