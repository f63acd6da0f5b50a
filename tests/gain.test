# ------------------------------------------------------------------
# gain.test -- A0,max, Cg and sink figures of the OTA decks
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root golden gain.tcl]

set golden::runner::progress [open /dev/null w]
set work [file join $root build gaintest]

proc refusal {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [lrange [dict get $options -errorcode] 0 1]
    }
    return "no error"
}

# Figures of one gain run at three levels, as the runner returns them
proc figures {a0 {gates {2.3 2.3 2.3}}} {
    set figures [dict create]
    foreach index {1 2 3} gain $a0 gate $gates {
        dict set figures gate_$index $gate
        dict set figures offset_$index [expr {-0.005 + $index*1e-4}]
        dict set figures a0_$index $gain
        dict set figures pole_$index 1e7
        dict set figures rg_$index 4e5
        dict set figures cg_$index [expr {3e-14 + $index*1e-16}]
    }
    return $figures
}

# ------------------------------------------------------------------
# Picks
# ------------------------------------------------------------------
test greatest-orders {the greatest is found in either order} -body {
    list [golden::gain::extreme {120 180 150} greatest] [golden::gain::extreme {180 120 150} greatest] \
        [golden::gain::extreme {150 120 180} greatest]
} -result {1 0 2}

test least-orders {the least is found in either order} -body {
    list [golden::gain::extreme {65e-6 60e-6 70e-6} least] [golden::gain::extreme {60e-6 65e-6 70e-6} least] \
        [golden::gain::extreme {70e-6 65e-6 60e-6} least]
} -result {1 0 2}

test pick-points {the point with the greatest and least A0,max, both orders} -body {
    set points {ss_m40 {a0max 191} ff_85 {a0max 120} tt_27 {a0max 148}}
    set reversed {tt_27 {a0max 148} ff_85 {a0max 120} ss_m40 {a0max 191}}
    list [golden::gain::pick $points a0max greatest] [golden::gain::pick $reversed a0max greatest] \
        [golden::gain::pick $points a0max least] [golden::gain::pick $reversed a0max least]
} -result {ss_m40 ss_m40 ff_85 ff_85}

# ------------------------------------------------------------------
# One gain run
# ------------------------------------------------------------------
test read-gain-greatest {A0,max is the greatest level, with its Cg} -body {
    set found [golden::gain::read_gain [figures {140 190 185}] {0.5 1.5 2.5} 2.3 gain.spice]
    list [dict get $found a0max] [dict get $found level] [dict get $found cg_at]
} -result {190.0 1.5 3.02e-14}

test read-gain-first {a greater gain at the first level is found} -body {
    dict get [golden::gain::read_gain [figures {195 190 185}] {0.5 1.5 2.5} 2.3 gain.spice] level
} -result 0.5

test read-gain-missing {a missing figure is refused} -body {
    set figures [dict remove [figures {140 190 185}] cg_2]
    refusal {golden::gain::read_gain $figures {0.5 1.5 2.5} 2.3 gain.spice}
} -result {GOLDEN GAIN}

test read-gain-negative {a gain that is not positive is refused} -body {
    refusal {golden::gain::read_gain [figures {140 -190 185}] {0.5 1.5 2.5} 2.3 gain.spice}
} -result {GOLDEN GAIN}

test read-gain-servo-inside {a gate held 9 mV off its target passes} -body {
    dict get [golden::gain::read_gain [figures {140 190 185} {2.3 2.309 2.3}] {0.5 1.5 2.5} 2.3 gain.spice] a0max
} -result 190.0

test read-gain-servo-past {a gate held 11 mV off its target is refused} -body {
    refusal {golden::gain::read_gain [figures {140 190 185} {2.3 2.311 2.3}] {0.5 1.5 2.5} 2.3 gain.spice}
} -result {GOLDEN GAIN}

test read-gain-two-values {a figure with two values is refused} -body {
    set figures [dict set [figures {140 190 185}] a0_1 {140 141}]
    refusal {golden::gain::read_gain $figures {0.5 1.5 2.5} 2.3 gain.spice}
} -result {GOLDEN GAIN}

# ------------------------------------------------------------------
# Parsing of the gain deck's lines
# ------------------------------------------------------------------
proc log {skip {replace {}}} {
    set lines {}
    foreach name [golden::gain::gain_expect 3 1] {
        if {$name eq $skip} continue
        set value 1.5
        if {[dict exists $replace $name]} {set value [dict get $replace $name]}
        lappend lines "golden $name = $value"
    }
    return [join $lines \n]
}

test parse-complete {every expected figure of the deck is read} -body {
    dict size [golden::runner::parse [log {}] gain.spice [golden::gain::gain_expect 3 1]]
} -result 22

test parse-missing {a figure that did not print fails} -body {
    refusal {golden::runner::parse [log a0_2] gain.spice [golden::gain::gain_expect 3 1]}
} -result {GOLDEN RUN}

test parse-garbled {a garbled figure line fails} -body {
    refusal {golden::runner::parse [log {} {cg_1 $&cg}] gain.spice [golden::gain::gain_expect 3 1]}
} -result {GOLDEN RUN}

# ------------------------------------------------------------------
# Secant and its band
# ------------------------------------------------------------------
# By hand: gate falls 0.1 V while the input rises 0.5 mV, a gain of 200.
test secant-hand {the secant of two held points, with the OTA's sign} -body {
    set secant [golden::gain::read_secant {secant_in_low 1.5 secant_gate_low 2.35
        secant_in_high 1.5005 secant_gate_high 2.25} gain.spice]
    expr {abs($secant - 200) < 1e-6}
} -result 1

test secant-flat {two points at the same input are refused} -body {
    refusal {golden::gain::read_secant {secant_in_low 1.5 secant_gate_low 2.35
        secant_in_high 1.5 secant_gate_high 2.25} gain.spice}
} -result {GOLDEN GAIN}

test secant-band-inside {a secant 4.9 % above the AC gain passes} -body {
    dict get [golden::checks::compare secant 209.8 200 {} gain.spice -band $golden::gain::secant_band] status
} -result pass

test secant-band-past {a secant 5.1 % above or below the AC gain fails} -body {
    list [dict get [golden::checks::compare secant 210.2 200 {} gain.spice -band $golden::gain::secant_band] status] \
        [dict get [golden::checks::compare secant 189.8 200 {} gain.spice -band $golden::gain::secant_band] status]
} -result {fail fail}

# ------------------------------------------------------------------
# Sink
# ------------------------------------------------------------------
test sink-least {the least sink over the levels, both orders} -body {
    list [dict get [golden::gain::read_sink {sink_1 65e-6 sink_2 67e-6 sink_3 68e-6} {0.5 1.5 2.5} sink.spice] level] \
        [dict get [golden::gain::read_sink {sink_1 68e-6 sink_2 67e-6 sink_3 65e-6} {0.5 1.5 2.5} sink.spice] level]
} -result {0.5 2.5}

test sink-missing {a missing sink figure is refused} -body {
    refusal {golden::gain::read_sink {sink_1 65e-6 sink_3 68e-6} {0.5 1.5 2.5} sink.spice}
} -result {GOLDEN GAIN}

# ------------------------------------------------------------------
# Corner headers
# ------------------------------------------------------------------
test header-ss {ss takes the high resistor and capacitor corner} -body {
    set text [golden::gain::header /kit/combined/sky130.lib.spice ss]
    list [string match *parameters_fet_ss.spice* $text] [string match *parameters_res_high.spice* $text] \
        [string match *rescap/res_high__cap_high__lin.spice* $text] [llength [regexp -all -inline {\.include} $text]]
} -result {1 1 1 13}

test header-sf {sf takes its own files and the typical resistor and capacitor corner} -body {
    set text [golden::gain::header /kit/combined/sky130.lib.spice sf]
    list [string match *continuous/parameters_fet_sf.spice* $text] [string match *corners/sf.spice* $text] \
        [string match *corners/sf/specialized_cells.spice* $text] [string match *parameters_res_nom.spice* $text] \
        [string match *rescap/res_typical__cap_typical.spice* $text] [llength [regexp -all -inline {\.include} $text]]
} -result {1 1 1 1 1 13}

test header-fs {fs takes its own files} -body {
    set text [golden::gain::header /kit/combined/sky130.lib.spice fs]
    list [string match *parameters_fet_fs.spice* $text] [string match *corners/fs.spice* $text] \
        [string match *_sf* $text]
} -result {1 1 0}

test header-corner {a corner given apart from the process replaces the rescap files} -body {
    set text [golden::gain::header /kit/combined/sky130.lib.spice ss res_low__cap_low]
    list [string match *parameters_fet_ss.spice* $text] [string match *parameters_res_low.spice* $text] \
        [string match *parameters_cap_low.spice* $text] [string match *rescap/res_low__cap_low.spice* $text] \
        [string match *rescap/res_low__cap_low__lin.spice* $text] [string match *high* $text]
} -result {1 1 1 1 1 0}

test header-corner-split {resistors and capacitors may take different corners} -body {
    set text [golden::gain::header /kit/combined/sky130.lib.spice tt res_high__cap_low]
    list [string match *parameters_res_high.spice* $text] [string match *parameters_cap_low.spice* $text] \
        [string match *rescap/res_high__cap_low.spice* $text]
} -result {1 1 1}

test header-corner-own {the process's own corner given by name changes nothing} -body {
    string equal [golden::gain::header /kit/combined/sky130.lib.spice ff] \
        [golden::gain::header /kit/combined/sky130.lib.spice ff res_low__cap_low]
} -result 1

test header-unknown {a process without a resistor corner is refused} -body {
    refusal {golden::gain::header /kit/combined/sky130.lib.spice mc}
} -result {GOLDEN GAIN}

test header-corner-unknown {a corner that the kit lacks is refused} -body {
    list [refusal {golden::gain::header /kit/combined/sky130.lib.spice tt res_nom__cap_nom}] \
        [refusal {golden::gain::header /kit/combined/sky130.lib.spice tt high}]
} -result {{GOLDEN GAIN} {GOLDEN GAIN}}

# ------------------------------------------------------------------
# Refusals before any run
# ------------------------------------------------------------------
set profile {name spectroscopy vdd 3.3 input_min 0.5 input_max 2.5}
set constants {drive {ss_m40 {vgate 1.68} ss_85 {vgate 1.84}}}

test measure-no-netlist {a missing channel netlist is refused} -body {
    refusal {golden::gain::measure $profile $constants [file join $work none.spice] $work -tail 8}
} -result {GOLDEN GAIN}

test measure-no-mirror {a netlist without Mg is refused} -setup {
    file mkdir $work
    set path [file join $work nomirror.spice]
    set channel [open $path w]
    puts $channel ".subckt spectroscopy vdd vss in out rst ibias\nR1 vdd vss 1k\n.ends"
    close $channel
} -body {
    refusal {golden::gain::measure $profile $constants $path $work -tail 8}
} -result {GOLDEN NETLIST}

test measure-bad-tail {a tail count that is not a whole number is refused} -body {
    refusal {golden::gain::measure $profile $constants [file join $work none.spice] $work -tail 8.5}
} -result {GOLDEN GAIN}

cleanupTests
