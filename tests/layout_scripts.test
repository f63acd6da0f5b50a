# ------------------------------------------------------------------
# layout_scripts.test -- coupling and supply merge scripts
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root     [file dirname [file dirname [file normalize [info script]]]]
set cases    [file join $root tests cases coupling]
set coupling [file join $root layout coupling.tcl]
source [file join $root layout supply_merge.tcl]

# Runs coupling.tcl on a case. Returns its exit status and output.
proc coupling {case} {
    set status [catch {exec tclsh $::coupling [file join $::cases $case] 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        }
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc last {output} {
    lindex [split $output \n] end
}

proc refusal {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [lrange [dict get $options -errorcode] 0 1]
    }
    return "no error"
}

# Element lines of a netlist text, comments and dot lines left out
proc elements {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^[A-Za-z]} $line]} {
            lappend found $line
        }
    }
    return $found
}

# Figures of one run, each voltage moved by the given mV
proc figures {{moves {}}} {
    set values [dict create error_max 6.85e-3 error_0v5 -4.04e-3 error_1v5 -5.20e-3 \
        error_2v5 -6.85e-3 overshoot 0.0 inl 0.15e-3 idd 219.2e-6 out_gain_min 0.8402]
    dict for {figure move} $moves {
        dict set values $figure [expr {[dict get $values $figure] + $move * 1e-3}]
    }
    return $values
}

# ------------------------------------------------------------------
# Coupling limits
# ------------------------------------------------------------------

test coupling-inside {0.99 fF sense-gate and 0.49 fF hold-rst pass} -body {
    lassign [coupling inside.spice] status output
    list $status [last $output]
} -result {0 {coupling: 2 pairs within limits}}

test coupling-past-gate {1.01 fF sense-gate fails} -body {
    lassign [coupling past_gate.spice] status output
    list $status [last $output]
} -result {1 {coupling failed: sense-gate 1.010 fF above 1.0 fF}}

test coupling-past-rst {0.51 fF hold-rst fails} -body {
    lassign [coupling past_rst.spice] status output
    list $status [last $output]
} -result {1 {coupling failed: hold-rst 0.510 fF above 0.5 fF}}

test coupling-summed {pieces written in either order are summed by net, and only the sum is past the limit} -body {
    lassign [coupling summed.spice] status output
    list $status {*}[lrange [split $output \n] end-1 end]
} -result {1 {coupling failed: sense-gate 1.050 fF above 1.0 fF} {coupling failed: hold-x 0.550 fF above 0.5 fF}}

test coupling-order {nets are printed largest first, whichever order they were written in} -body {
    lassign [coupling order.spice] status output
    set printed {}
    foreach line [lrange [split $output \n] 1 end-1] {
        lappend printed [lrange $line 0 2]
    }
    list $status $printed
} -result {0 {{sense vss 0.300} {sense pb 0.200} {sense vdd 0.100} {hold vss 3.000} {hold out 2.000} {hold vdd 1.000}}}

test coupling-unlimited {supplies and quiet nets are printed as not limited} -body {
    lassign [coupling inside.spice] status output
    lsearch -all -inline [split $output \n] "*not limited"
} -result {{sense   vdd             3.000  not limited} {hold    vss           100.000  not limited}}

# ------------------------------------------------------------------
# Coupling inputs
# ------------------------------------------------------------------

test coupling-garbled-value {a capacitance that is not a number fails} -body {
    coupling garbled_value.spice
} -result {1 {coupling: unparsed line 'Cw0 sense__label1xt0 gate__label2xt0 0.4e-15x': value '0.4e-15x' is not a number}}

test coupling-few-fields {a capacitor line without its value fails} -body {
    lindex [coupling few_fields.spice] 0
} -result 1

test coupling-garbled-resistor {a resistance that is not a number fails} -body {
    lindex [coupling garbled_resistor.spice] 0
} -result 1

test coupling-missing-file {a missing netlist fails} -body {
    coupling none.spice
} -result [list 1 "coupling: cannot read [file join $cases none.spice]"]

test coupling-no-hold {a netlist without a hold net fails} -body {
    coupling no_hold.spice
} -result {1 {coupling: no hold net in the netlist}}

test coupling-no-gate {a netlist without a limited net fails, as its pair would pass unseen} -body {
    coupling no_gate.spice
} -result {1 {coupling: no gate net in the netlist}}

# ------------------------------------------------------------------
# Supply merge
# ------------------------------------------------------------------

test merge-renamed {supply pieces take the bare name and the resistors and capacitors inside a supply go} -body {
    set merged [golden::merge::merge [golden::coupling::netlist [file join $cases merge.spice]]]
    elements [dict get $merged text]
} -result {{X0 out__a_100_200t0 in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1} {X1 out__a_100_200t0 in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1} {Rw4 vdd out__a_100_200t0 1e3} {Rw5 out__a_100_200t0 out 2.0} {Cw1 vdd vss 2e-15} {Cw2 out__a_100_200t0 vss 3e-15}}

test merge-counts {the resistor counts before and after the merge} -body {
    set merged [golden::merge::merge [golden::coupling::netlist [file join $cases merge.spice]]]
    list [dict get $merged before] [dict get $merged after]
} -result {6 2}

test merge-garbled {a garbled resistor fails even inside a supply} -body {
    refusal {golden::merge::merge [golden::coupling::netlist [file join $cases merge_garbled.spice]]}
} -result {GOLDEN COUPLING}

test merge-missing-file {a missing netlist fails} -body {
    refusal {golden::coupling::netlist [file join $cases none.spice]}
} -result {GOLDEN COUPLING}

test merge-deck {the deck holds the tt models, the options, the netlist and every figure's echo} -body {
    set deck [split [golden::merge::deck Title /nokit/libs.tech/combined/sky130.lib.spice /nokit/cells.spice] \n]
    set endc [lsearch -exact $deck .endc]
    list [lindex $deck 0] [expr {".include /nokit/libs.tech/combined/corners/tt.spice" in $deck}] \
        [expr {".option reltol=1e-4" in $deck}] [expr {".temp 27" in $deck}] \
        [expr {".include /nokit/cells.spice" in $deck}] \
        [lindex $deck [expr {$endc - 1}]] [llength [lsearch -all $deck "echo golden *"]] [lindex $deck end]
} -result {Title 1 1 1 1 {echo golden out_gain_min = $&out_gain_min} 8 .end}

# ------------------------------------------------------------------
# Figure moves
# ------------------------------------------------------------------

test judge-inside {a voltage moved by 0.19 mV either way passes} -body {
    list [golden::merge::judge [figures] [figures {error_max 0.19}]] \
        [golden::merge::judge [figures] [figures {inl -0.19}]]
} -result {{} {}}

test judge-past {a voltage moved by 0.21 mV either way fails} -body {
    concat [golden::merge::judge [figures] [figures {error_max 0.21}]] \
        [golden::merge::judge [figures] [figures {error_2v5 -0.21}]]
} -result {{supply merge failed: error_max moved +0.210 mV, more than 0.2 mV} {supply merge failed: error_2v5 moved -0.210 mV, more than 0.2 mV}}

test judge-current {the supply current and the gain are shown but not judged} -body {
    set merged [dict merge [figures] {idd 250e-6 out_gain_min 0.9}]
    golden::merge::judge [figures] $merged
} -result {}

test judge-missing {a figure missing from one run fails} -body {
    refusal {golden::merge::judge [figures] [dict remove [figures] out_gain_min]}
} -result {GOLDEN MERGE}

test values-missing {a figure the runner did not return fails} -body {
    refusal {golden::merge::values [dict create merged [dict remove [figures] inl]] merged}
} -result {GOLDEN MERGE}

cleanupTests
