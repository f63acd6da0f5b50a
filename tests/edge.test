# ------------------------------------------------------------------
# edge.test -- pulse bench with poly edge capacitance, on a stand-in
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set work  [file join $root build edgetest]
set bench [file join $root benches edge.tcl]

# The stand-in channel with one res_high_po strip from vss to a node tied
# back to vss, so the strip and its edge capacitors carry no current.
proc standin {params {strip 1} {hold hold}} {
    set channel [open [file join $::root tests cases standin.spice]]
    set text [read $channel]
    close $channel
    dict for {name value} $params {
        regsub -line "^\\.param $name\\s*=.*\$" $text ".param $name = $value" text
    }
    if {$strip} {
        regsub {\.ends spectroscopy} $text "Xstrip vss far vss sky130_fd_pr__res_high_po_0p35 L=20 mult=1\nRtie far vss 1k\n.ends spectroscopy" text
    }
    if {$hold ne "hold"} {
        set text [string map [list "Bhold    hold" "Bhold    $hold" v(hold) v($hold)] $text]
    }
    return $text
}

# Runs the bench in a fresh folder. Returns its exit status, its figures
# and the deck it wrote.
proc edge {case netlist {settings {}}} {
    set folder [file join $::work $case]
    file delete -force $folder
    file mkdir $folder
    set header [file join $folder header.spice]
    set channel [open $header w]
    puts $channel ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=3.3"
    close $channel
    set path [file join $folder cells.spice]
    set channel [open $path w]
    puts $channel $netlist
    close $channel

    set environment [dict merge [dict create SIGNOFF_HEADER $header SIGNOFF_NETLIST $path \
        SIGNOFF_DIR $folder SIGNOFF_VDD 3.3 SIGNOFF_SEED 1] $settings]
    set command [list env]
    dict for {name value} $environment {
        if {$value ne "unset"} {lappend command $name=$value}
    }
    set status 0
    if {[catch {exec {*}$command tclsh $::bench spectroscopy 2>@1} output options]} {
        set status 1
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    set deck ""
    if {[file exists [file join $folder edge deck.spice]]} {
        set channel [open [file join $folder edge deck.spice]]
        set deck [read $channel]
        close $channel
    }
    return [list $status $figures $deck]
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ------------------------------------------------------------------
# Figures come through
# ------------------------------------------------------------------
# A constant +10 mV error is held at every peak, and the stand-in then
# sits 10 mV above each peak, so overshoot reads 10 mV as well.
test edge-standin {the stand-in's figures come through with the edge capacitors in} -body {
    lassign [edge standin [standin {standin_error0 0.01}]] status figures deck
    list $status [within [dict get $figures error_max] 0.01 2e-4] \
        [within [dict get $figures error_2v5] 0.01 2e-4] [within [dict get $figures overshoot] 0.01 2e-4] \
        [within [dict get $figures idd] 10e-6 1e-7] [llength [regexp -all -inline {cedge\d+ \S+ vss 1.2204e-15} $deck]]
} -result {0 1 1 1 1 2}

test edge-past-limit {an error just past the peak error limit is printed as it is} -body {
    lassign [edge past [standin {standin_error0 0.0335}]] status figures
    list $status [within [dict get $figures error_max] 0.0335 2e-4]
} -result {0 1}

# ------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------
test edge-no-strip {a netlist without a poly resistor fails} -body {
    lindex [edge nostrip [standin {} 0]] 0
} -result 1

test edge-no-hold {a failed measurement of the hold node fails the bench} -body {
    lindex [edge nohold [standin {} 1 held]] 0
} -result 1

test edge-no-header {a missing header setting fails} -body {
    lindex [edge noheader [standin {}] {SIGNOFF_HEADER unset}] 0
} -result 1

test edge-garbled-supply {a supply that is not a number fails} -body {
    lindex [edge garbled [standin {}] {SIGNOFF_VDD 3.3V}] 0
} -result 1

test edge-wrong-cell {a netlist whose cell has another name fails} -body {
    lindex [edge wrongcell [string map {spectroscopy nocell} [standin {}]]] 0
} -result 1

cleanupTests
