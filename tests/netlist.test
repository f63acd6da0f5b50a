# ------------------------------------------------------------------
# netlist.test -- channel netlist edits for the tool's own decks
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root golden netlist.tcl]

proc refusal {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [lrange [dict get $options -errorcode] 0 1]
    }
    return "no error"
}

set channel {.subckt chan vdd vss in gate
XM1 d g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42
+ ad=0.1 as=0.1 m=4
XMG gate gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5
+ W=0.42 m=22
XRP1 rp_1 vdd vss sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
XRP2 gate rp_1 vss sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
.ends
.subckt other a b
R1 a b 1k
.ends}

# ------------------------------------------------------------------
# Instance removal
# ------------------------------------------------------------------
test without-instance {an instance goes with its continuation lines} -body {
    set text [golden::netlist::without $channel XMG]
    list [string match *XMG* $text] [string match *W=0.42\ m=22* $text] \
        [string match "*XM1 d g vdd vdd*m=4*" $text] [string match *XRP2* $text]
} -result {0 0 1 1}

test without-comment-between {a continuation after a comment line joins the element} -body {
    set text [golden::netlist::without ".subckt chan a b\nXMG a b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5\n* units\n+ W=0.42 m=22\n.ends" XMG]
    list [string match *m=22* $text] [string match {*\* units*} $text]
} -result {0 1}

test without-case {the instance name is matched without case} -body {
    string match *XMG* [golden::netlist::without $channel xmg]
} -result 0

test without-missing {a missing instance is refused} -body {
    refusal {golden::netlist::without $channel XMB}
} -result {GOLDEN NETLIST}

test without-twice {an instance found twice is refused} -body {
    refusal {golden::netlist::without "$channel\n$channel" XMG}
} -result {GOLDEN NETLIST}

# ------------------------------------------------------------------
# Edge capacitance
# ------------------------------------------------------------------
# By hand: 55.27 aF/um on each of two edges over 20 + 2.08 um, half at each
# end, is 1.2204 fF per end.
test edges-hand {two capacitors per strip, 1.2204 fF each for a 20 um strip} -body {
    set lines [golden::netlist::edges $channel]
    set values [lmap line $lines {lindex $line 3}]
    list [llength $lines] [lsort -unique $values] [lmap line $lines {lrange $line 1 2}]
} -result {4 1.2204e-15 {{rp_1 vss} {vdd vss} {gate vss} {rp_1 vss}}}

test edges-length {the capacitance follows the strip's length} -body {
    set line [lindex [golden::netlist::edges "XR a b vss sky130_fd_pr__res_high_po_0p35 l=3.4"] 0]
    expr {abs([lindex $line 3] - 55.27e-18*(3.4 + 2.08)) < 1e-21}
} -result 1

test edges-xhigh {an xhigh strip counts, a MOS device does not} -body {
    llength [golden::netlist::edges "XR a b vss sky130_fd_pr__res_xhigh_po_0p35 L=5\nXM d g s b sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1"]
} -result 2

test edges-none {a netlist with no poly resistor gives no capacitor} -body {
    golden::netlist::edges "XM d g s b sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1"
} -result {}

test edges-garbled {a garbled strip length is refused} -body {
    refusal {golden::netlist::edges "XR a b vss sky130_fd_pr__res_high_po_0p35 L=2Ou"}
} -result {GOLDEN NETLIST}

test edges-no-length {a strip without a length is refused} -body {
    refusal {golden::netlist::edges "XR a b vss sky130_fd_pr__res_high_po_0p35 mult=1"}
} -result {GOLDEN NETLIST}

test edges-zero {a strip of zero length is refused} -body {
    refusal {golden::netlist::edges "XR a b vss sky130_fd_pr__res_high_po_0p35 L=0"}
} -result {GOLDEN NETLIST}

# ------------------------------------------------------------------
# Insertion
# ------------------------------------------------------------------
test insert-named {lines go before the .ends of the named cell only} -body {
    set lines [split [golden::netlist::insert $channel chan [list {C1 a 0 1f}]] \n]
    set at [lsearch $lines {C1 a 0 1f}]
    list [lindex $lines [expr {$at + 1}]] [lindex $lines [expr {$at + 2}]] \
        [llength [lsearch -all $lines {C1 a 0 1f}]]
} -result {.ends {.subckt other a b} 1}

test insert-missing {a missing cell is refused} -body {
    refusal {golden::netlist::insert $channel nocell [list {C1 a 0 1f}]}
} -result {GOLDEN NETLIST}

test insert-twice {a cell defined twice is refused} -body {
    refusal {golden::netlist::insert "$channel\n$channel" chan [list {C1 a 0 1f}]}
} -result {GOLDEN NETLIST}

# ------------------------------------------------------------------
# Bench body
# ------------------------------------------------------------------

set bench "Title\nV1 a 0 1\n.control\ntran 1n 1u\n.endc\n.control\nmeas\n.endc\n.end\n"

test body-echoes {the title and .end go, and the echoes stand before the last .endc} -body {
    golden::netlist::bench_body $bench {one two}
} -result {{V1 a 0 1} .control {tran 1n 1u} .endc .control meas {echo golden one = $&one} {echo golden two = $&two} .endc}

test body-no-end {a bench without .end is refused} -body {
    refusal {golden::netlist::bench_body [string map {.end\n {}} $bench] one}
} -result {GOLDEN NETLIST}

test body-no-endc {a bench without .endc is refused} -body {
    refusal {golden::netlist::bench_body "Title\nV1 a 0 1\n.end\n" one}
} -result {GOLDEN NETLIST}

test cell-one {the one subcircuit of a netlist is named} -body {
    golden::netlist::cell ".subckt spectroscopy vdd vss\nR1 vdd vss 1k\n.ends\n"
} -result spectroscopy

test cell-none-or-two {a netlist with no subcircuit or two is refused} -body {
    list [refusal {golden::netlist::cell "R1 a 0 1k\n"}] \
        [refusal {golden::netlist::cell ".subckt one a\n.ends\n.SUBCKT two a\n.ends\n"}]
} -result {{GOLDEN NETLIST} {GOLDEN NETLIST}}

cleanupTests
