# ------------------------------------------------------------------
# mismatch.test -- Avt statistics, fit and pair decks
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root golden mismatch.tcl]

set work [file join $root build mismatchtest]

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

# 200 values alternating between offset + step and offset - step
proc alternating {offset step {count 200}} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [expr {$offset + ($index % 2 ? -$step : $step)}]
    }
    return $values
}

# ------------------------------------------------------------------
# Spread of the pair differences
# ------------------------------------------------------------------
test spread-sigma {sample sigma and mean of known differences} -body {
    set result [golden::mismatch::spread [alternating 0 0.01] 200 test.spice]
    list [within [dict get $result sigma] [expr {0.01*sqrt(200.0/199)}] 1e-9] \
        [expr {abs([dict get $result mean]) < 1e-15}]
} -result {1 1}

test spread-plain-text {ngspice number text is read as decimal} -body {
    set values [lrange [alternating 0 0.01] 0 197]
    lappend values 08.0E-03 -0.008
    within [dict get [golden::mismatch::spread $values 200 test.spice] sigma] 0.01 0.01
} -result 1

test spread-empty {no differences are refused} -body {
    refusal {golden::mismatch::spread {} 200 empty.spice} empty.spice
} -result {{GOLDEN MISMATCH} 1}

test spread-short {199 differences where 200 were asked are refused} -body {
    refusal {golden::mismatch::spread [alternating 0 0.01 199] 200 short.spice} short.spice
} -result {{GOLDEN MISMATCH} 1}

test spread-garbled {a difference that is not a number is refused} -body {
    set values [lreplace [alternating 0 0.01] 17 17 0.01x]
    refusal {golden::mismatch::spread $values 200 garbled.spice} garbled.spice
} -result {{GOLDEN MISMATCH} 1}

test spread-nan {a nan difference is refused} -body {
    set values [lreplace [alternating 0 0.01] 3 3 nan]
    refusal {golden::mismatch::spread $values 200 nan.spice} nan.spice
} -result {{GOLDEN MISMATCH} 1}

test spread-zero-sigma {equal differences are refused} -body {
    refusal {golden::mismatch::spread [alternating 0.002 0] 200 flat.spice} flat.spice
} -result {{GOLDEN MISMATCH} 1}

# The mean limit is 4 standard errors, 4*sigma/sqrt(200).
test spread-offset-inside {mean of 3.96 standard errors passes} -body {
    set sigma [expr {0.01*sqrt(200.0/199)}]
    set offset [expr {0.99*4*$sigma/sqrt(200)}]
    list [within [dict get [golden::mismatch::spread [alternating $offset 0.01] 200 inside.spice] mean] $offset 1e-9] \
        [within [dict get [golden::mismatch::spread [alternating -$offset 0.01] 200 inside.spice] mean] -$offset 1e-9]
} -result {1 1}

test spread-offset-over {mean of 4.04 standard errors fails, either sign} -body {
    set sigma [expr {0.01*sqrt(200.0/199)}]
    set offset [expr {1.01*4*$sigma/sqrt(200)}]
    list [refusal {golden::mismatch::spread [alternating $offset 0.01] 200 over.spice} over.spice] \
        [refusal {golden::mismatch::spread [alternating -$offset 0.01] 200 over.spice} over.spice]
} -result {{{GOLDEN MISMATCH} 1} {{GOLDEN MISMATCH} 1}}

# ------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------
test fit-exact {a known Avt comes back from two areas, in both orders} -body {
    set avt 11.6e-9
    set areas {0.5e-12 8e-12}
    set sigmas [lmap area $areas {expr {$avt/sqrt($area)}}]
    list [within [golden::mismatch::fit $areas $sigmas fit.spice] $avt 0.01] \
        [within [golden::mismatch::fit [lreverse $areas] [lreverse $sigmas] fit.spice] $avt 0.01]
} -result {1 1}

# Sigmas 3 % high at one area and 3 % low at the other average out.
test fit-scattered {unequal scatter at two areas gives the same Avt in both orders} -body {
    set avt 8.0e-9
    set areas {2e-12 20e-12}
    set sigmas [list [expr {1.03*$avt/sqrt(2e-12)}] [expr {0.97*$avt/sqrt(20e-12)}]]
    set forward [golden::mismatch::fit $areas $sigmas fit.spice]
    set backward [golden::mismatch::fit [lreverse $areas] [lreverse $sigmas] fit.spice]
    list [within $forward $avt 0.01] [within $backward $forward 1e-12]
} -result {1 1}

test fit-empty {no areas are refused} -body {
    refusal {golden::mismatch::fit {} {} empty.spice} empty.spice
} -result {{GOLDEN MISMATCH} 1}

test fit-one-area {a single area is refused} -body {
    refusal {golden::mismatch::fit {2e-12} {0.008} one.spice} one.spice
} -result {{GOLDEN MISMATCH} 1}

test fit-same-area {two sigmas at one area are refused} -body {
    refusal {golden::mismatch::fit {2e-12 2e-12} {0.008 0.0081} same.spice} same.spice
} -result {{GOLDEN MISMATCH} 1}

test fit-short {fewer sigmas than areas are refused} -body {
    refusal {golden::mismatch::fit {2e-12 8e-12} {0.008} short.spice} short.spice
} -result {{GOLDEN MISMATCH} 1}

test fit-garbled {a sigma that is not a number is refused} -body {
    refusal {golden::mismatch::fit {2e-12 8e-12} {0.008 4mV} garbled.spice} garbled.spice
} -result {{GOLDEN MISMATCH} 1}

test fit-zero-sigma {a zero sigma is refused} -body {
    refusal {golden::mismatch::fit {2e-12 8e-12} {0.008 0} zero.spice} zero.spice
} -result {{GOLDEN MISMATCH} 1}

test fit-zero-area {a zero area is refused} -body {
    refusal {golden::mismatch::fit {0 8e-12} {0.008 0.004} zero.spice} zero.spice
} -result {{GOLDEN MISMATCH} 1}

# ------------------------------------------------------------------
# Decks and options
# ------------------------------------------------------------------
test deck-unknown-device {a device with no deck is refused} -body {
    refusal {golden::mismatch::deck_text [golden::mismatch::deck_file nokit] {}} mismatch_nokit.spice
} -result {{GOLDEN MISMATCH} 1}

test deck-unfilled {a placeholder without a value is refused} -body {
    set file [file join tests cases mismatch unfilled.spice]
    refusal {golden::mismatch::deck_text $file {library lib width 1 length 1 current 1e-5}} unfilled.spice
} -result {{GOLDEN MISMATCH} 1}

test deck-filled {every placeholder of the three decks is filled} -body {
    lmap device {nfet_g5v0d10v5 pfet_g5v0d10v5 nfet_05v0_nvt} {
        set text [golden::mismatch::deck_text [golden::mismatch::deck_file $device] \
            {library lib width 1 length 0.5 current 2e-5 vdd 3.3}]
        list [regexp -all {sky130_fd_pr__[a-z0-9_]+ w=\{width\}} $text] \
            [string match "*width = 1  length = 0.5  current = 2e-5*" $text]
    }
} -result {{2 1} {2 1} {2 1}}

test measure-no-vdd {a profile without vdd is refused before any run} -body {
    refusal {golden::mismatch::measure {name spectroscopy} [file join $work none]} none
} -result {{GOLDEN MISMATCH} 0}

test measure-option {an unknown option is refused} -body {
    refusal {golden::mismatch::measure {vdd 3.3} [file join $work none] -cores 2} none
} -result {{GOLDEN MISMATCH} 0}

# ------------------------------------------------------------------
# Real runs
# ------------------------------------------------------------------
# One deck of 200 nfet_g5v0d10v5 pairs at W 2 um L 1 um, run at two seeds.
proc pair_runs {} {
    global pairs
    if {[info exists pairs]} {
        return $pairs
    }
    set runs {}
    foreach seed {11 12} {
        set run [golden::mismatch::job nfet_g5v0d10v5 2 1 $seed $::work 3.3]
        dict set run name seed$seed
        dict set run folder [file join $::work seed$seed]
        lappend runs $run
    }
    set pairs [golden::runner::run_all $runs -jobs 2 -label mismatch]
    return $pairs
}

# The kit gives each device a threshold sigma of 8.2 mV um/sqrt(WL), so a
# pair at 2 um2 should spread by sqrt(2)*8.2/sqrt(2) = 8.2 mV. The runner's
# progress lines are caught here, because tcltest counts any text on stderr
# as an error of the file.
test real-sigma {sigma of 200 pairs lies near the estimate from the kit} -match glob \
    -errorOutput "golden: mismatch: 2 runs on 2 workers*done*" -body {
    set deck [file join $work seed11 deck.spice]
    set result [golden::mismatch::spread [dict get [pair_runs] seed11 diff] 200 $deck]
    set sigma [dict get $result sigma]
    expr {$sigma > 0.8*8.2e-3 && $sigma < 1.25*8.2e-3}
} -result 1

test real-seed {another seed draws other samples} -match glob -errorOutput * -body {
    set first [dict get [pair_runs] seed11 diff]
    set second [dict get [pair_runs] seed12 diff]
    set equal 0
    foreach one $first two $second {
        if {$one == $two} {incr equal}
    }
    list [llength $first] [llength $second] $equal
} -result {200 200 0}

cleanupTests
