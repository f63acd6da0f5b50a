# ------------------------------------------------------------------
# margins.test -- saturation margins and folded-branch currents
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach source {profile margins size} {
    source [file join $root golden $source.tcl]
}

set golden::runner::progress [open /dev/null w]
set work [file join $root build marginstest]

proc refusal {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [lrange [dict get $options -errorcode] 0 1]
    }
    return "no error"
}

set profile {
    name test slope_max 3.75e6 hold_cap 2.0e-12 accuracy 0.01 vdd 3.3 cgp 50e-15
    input_min 0.5 input_max 2.5 baseline 0.3 peaking_time 1.0e-6
}
set cases [golden::margins::cases $profile]

# Index of a case by its kind and level name
proc case_index {kind at} {
    set index 0
    foreach case $::cases {
        if {[dict get $case kind] eq $kind && [dict get $case at] eq $at} {
            return $index
        }
        incr index
    }
    error "no case $kind $at"
}

# One point's table: every device saturated with 0.5 V and carrying
# 50 uA in every case, then the given changes as device case margin
# current
proc table {changes} {
    set rows [lrepeat [llength $::cases] {0.5 50e-6}]
    set table [dict create MX $rows MC1 $rows MC2 $rows MT $rows]
    foreach {device index margin current} $changes {
        set row [dict get $table $device]
        lset row $index [list $margin $current]
        dict set table $device $row
    }
    return $table
}

proc texts {judged} {
    lmap miss [dict get $judged misses] {dict get $miss text}
}

# ------------------------------------------------------------------
# Cases and roles
# ------------------------------------------------------------------
test cases-spectroscopy {near the peak at four levels, the full slope and holding at three} -body {
    list [llength $cases] [lmap case $cases {dict get $case kind}] \
        [lmap case $cases {dict get $case level}] [golden::margins::quiescent $cases]
} -result {10 {near near near near slope slope slope holding holding holding} {0.3 0.5 1.5 2.5 0.5 1.5 2.5 0.5 1.5 2.5} 2}

test cases-loads {1 % of Ch V'imax near the peak, all of it at the full slope, none while holding} -body {
    lmap index {1 4 7} {format %.4g [dict get [lindex $cases $index] load]}
} -result {7.5e-08 7.5e-06 0}

test cases-holding-input {a holding case sets the input to the baseline} -body {
    dict get [lindex $cases [case_index holding input_max]] input
} -result 0.3

test roles-level {a role holds only at its level} -body {
    list [expr {[golden::margins::role MT [lindex $cases [case_index near baseline]]] ne ""}] \
        [expr {[golden::margins::role MT [lindex $cases [case_index near input_min]]] ne ""}] \
        [expr {[golden::margins::role MT [lindex $cases [case_index holding input_min]]] ne ""}] \
        [expr {[golden::margins::role MT [lindex $cases [case_index slope input_min]]] ne ""}] \
        [expr {[golden::margins::role MS [lindex $cases [case_index holding middle]]] ne ""}]
} -result {1 0 1 0 1}

test limits-by-kind {0.1 V near the peak and holding, 0 V at the full slope, none where a role exempts} -body {
    list [golden::margins::limit MX [lindex $cases [case_index near middle]]] \
        [golden::margins::limit MX [lindex $cases [case_index holding middle]]] \
        [golden::margins::limit MX [lindex $cases [case_index slope middle]]] \
        [golden::margins::limit MG [lindex $cases [case_index holding middle]]]
} -result {0.1 0.1 0.0 {}}

# ------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------
test judge-clean {a table with every margin and branch met has no miss} -body {
    llength [dict get [golden::margins::judge [dict create p1 [table {}]] {} $cases] misses]
} -result 0

test judge-near-edge {0.0999 V near the peak misses, 0.1001 V passes} -body {
    set index [case_index near input_min]
    list [texts [golden::margins::judge [dict create p1 [table [list MX $index 0.0999 50e-6]]] {} $cases]] \
        [texts [golden::margins::judge [dict create p1 [table [list MX $index 0.1001 50e-6]]] {} $cases]]
} -result {{{MX near the peak at 0.5 V, p1: Vds - Vdsat 99.9 mV under 100 mV}} {}}

test judge-slope-edge {-0.1 mV at the full slope misses, +0.1 mV passes} -body {
    set index [case_index slope input_max]
    list [llength [dict get [golden::margins::judge [dict create p1 [table [list MX $index -0.0001 50e-6]]] {} $cases] misses]] \
        [llength [dict get [golden::margins::judge [dict create p1 [table [list MX $index 0.0001 50e-6]]] {} $cases] misses]]
} -result {1 0}

test judge-role {a margin in an exempt case is neither judged nor the worst} -body {
    set index [case_index holding middle]
    set table [table [list MT $index -0.5 50e-6]]
    dict set table MG [dict get $table MX]
    set row [dict get $table MG]
    lset row $index {-0.5 50e-6}
    dict set table MG $row
    set judged [golden::margins::judge [dict create p1 $table] {} $cases]
    list [texts $judged] [dict get $judged worst MG margin] [dict get $judged worst MT margin]
} -result {{{MT holding 1.5 V, input at 0.3 V, p1: Vds - Vdsat -500.0 mV under 100 mV}} 0.5 -0.5}

test judge-worst-order {the least margin is the worst, whichever point comes first} -body {
    set index [case_index near middle]
    set low [table [list MX $index 0.2 50e-6]]
    set high [table [list MX $index 0.3 50e-6]]
    list [dict get [golden::margins::judge [dict create p1 $low p2 $high] {} $cases] worst MX where] \
        [dict get [golden::margins::judge [dict create p2 $high p1 $low] {} $cases] worst MX where]
} -result {p1 p1}

test branch-edge {19.9 % of the quiescent current misses, 20.1 % passes} -body {
    set index [case_index holding input_max]
    list [texts [golden::margins::judge [dict create p1 [table [list MC2 $index 0.5 9.95e-6]]] {} $cases]] \
        [llength [dict get [golden::margins::judge [dict create p1 [table [list MC2 $index 0.5 10.05e-6]]] {} $cases] misses]]
} -result {{{MC2 holding 2.5 V, input at 0.3 V, p1: branch current 9.95e-06 A, 19.9 % of its quiescent 5e-05 A, under 20 %}} 0}

test branch-floor-order {the least share is the floor, whichever branch or point comes first} -body {
    set index [case_index holding middle]
    set one [table [list MC1 $index 0.5 20e-6]]
    set two [table [list MC2 $index 0.5 15e-6]]
    set a [dict get [golden::margins::judge [dict create p1 $one p2 $two] {} $cases] floor]
    set b [dict get [golden::margins::judge [dict create p2 $two p1 $one] {} $cases] floor]
    list [dict get $a branch] [dict get $a where] [format %.2f [dict get $a share]] \
        [dict get $b branch] [dict get $b where]
} -result {MC2 p2 0.30 MC2 p2}

test branch-samples {a sample's branch under the floor misses and names the sample} -body {
    set index [case_index holding input_max]
    set clean [lrepeat [llength $cases] {50e-6 52e-6}]
    set low $clean
    lset low $index {50e-6 5e-6}
    set judged [golden::margins::judge [dict create p1 [table {}]] [dict create MC1 $clean MC2 $low] $cases]
    list [llength [dict get $judged misses]] [dict get $judged floor where] [dict get $judged floor branch]
} -result {1 {sample 2} MC2}

test branch-no-quiescent {a branch with no quiescent current cannot be judged} -body {
    set index [golden::margins::quiescent $cases]
    refusal {golden::margins::judge [dict create p1 [table [list MC1 $index 0.5 0]]] {} $cases}
} -result {GOLDEN MARGINS}

test branch-missing {a table without a branch device cannot be judged} -body {
    set table [table {}]
    dict unset table MC2
    refusal {golden::margins::judge [dict create p1 $table] {} $cases}
} -result {GOLDEN MARGINS}

test judge-short-table {a device with fewer cases than asked cannot be judged} -body {
    set table [table {}]
    dict set table MX [lrange [dict get $table MX] 1 end]
    refusal {golden::margins::judge [dict create p1 $table] {} $cases}
} -result {GOLDEN MARGINS}

test write-tables {the report gives each device's least margin by kind, and an exempt one as exempt} -body {
    set index [case_index holding middle]
    set table [table [list MX [case_index near input_min] 0.25 50e-6 MX [case_index slope middle] 0.05 50e-6]]
    dict set table MG [lrepeat [llength $cases] {0.3 50e-6}]
    set judged [golden::margins::judge [dict create p1 $table] {} $cases]
    dict set judged points [dict create p1 $table]
    dict set judged cases $cases
    file mkdir $work
    set path [file join $work margins.md]
    golden::margins::write $judged $path test
    set channel [open $path]
    set text [read $channel]
    close $channel
    list [regexp -line {^\| MX \| 250 \| near the peak at 0.5 V, p1 \|$} $text] \
        [regexp -line {^\| MX \| 50 \| tracking the full slope at 1.5 V, p1 \|$} $text] \
        [regexp -line {^\| MG \| 300 \| } $text]
} -result {1 1 1}

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------
set two {MA nfet_g5v0d10v5 MB pfet_g5v0d10v5}
set one_case [list [lindex $cases 0]]

test read-point {margin is Vds - Vdsat and the current is taken unsigned} -body {
    set figures {vds_1 {1.0 0.8} vdsat_1 {0.25 0.3} id_1 {1e-5 -2e-5}}
    golden::margins::read_point $figures $two $one_case deck.spice
} -result {MA {{0.75 1e-5}} MB {{0.5 2e-5}}}

test read-point-missing {a figure that did not print fails, naming it and the deck} -body {
    catch {golden::margins::read_point {vds_1 {1.0 0.8} id_1 {1e-5 1e-5}} $two $one_case deck.spice} message
    set message
} -result {margins: figure vdsat_1 is missing: deck deck.spice}

test read-point-short {a line with too few values fails} -body {
    refusal {golden::margins::read_point {vds_1 {1.0} vdsat_1 {0.2 0.2} id_1 {1e-5 1e-5}} $two $one_case deck.spice}
} -result {GOLDEN MARGINS}

test read-point-garbled {a value that is not a number fails} -body {
    refusal {golden::margins::read_point {vds_1 {1.0 abc} vdsat_1 {0.2 0.2} id_1 {1e-5 1e-5}} $two $one_case deck.spice}
} -result {GOLDEN CHECK}

test read-garbled-line {a garbled operating-point line in the log stops the run} -body {
    refusal {golden::runner::parse "golden vds_1 = 1.0 0.8\ngolden vdsat_1 = 0.2 x0.2\n" deck.spice {vds_1 vdsat_1}}
} -result {GOLDEN RUN}

test transistors-netlist {the kit's transistors of a netlist, in order, resistors left out} -body {
    golden::margins::transistors "* netlist\n.subckt cell a b\nXMA a b a a sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1\n+ m=2\nXR a b a sky130_fd_pr__res_high_po_0p35 L=2\nXmb b a b b sky130_fd_pr__pfet_g5v0d10v5 L=1 W=1\n.ends"
} -result {MA nfet_g5v0d10v5 MB pfet_g5v0d10v5}

test transistors-none {a netlist with no transistor fails} -body {
    refusal {golden::margins::transistors ".subckt cell a b\nXR a b a sky130_fd_pr__res_high_po_0p35 L=2\n.ends"}
} -result {GOLDEN MARGINS}

test transistors-unreachable {a transistor whose name a probe cannot reach fails} -body {
    refusal {golden::margins::transistors "XM\[0\] a b a a sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1"}
} -result {GOLDEN MARGINS}

test check-bad-samples {a sample count that is not whole fails before any run} -body {
    refusal {golden::margins::check $profile none.spice $work -samples 2.5}
} -result {GOLDEN MARGINS}

# ------------------------------------------------------------------
# Hand figures on the built channel
# ------------------------------------------------------------------
# One corner point of the sized netlist, tt at 3.3 V and 27 C
set build [file join $root build spectroscopy]
set built [expr {[file readable [file join $build spectroscopy.spice]]
    && [file readable [file join $build sizes.tcl]] && [file readable [file join $build constants.tcl]]}]
testConstraint built $built

if {$built} {
    set real [golden::profile::read [file join $root profiles spectroscopy.profile]]
    set real_cases [golden::margins::cases $real]
    set channel [open [file join $build spectroscopy.spice]]
    set transistors [golden::margins::transistors [read $channel]]
    close $channel
    set run [golden::margins::point_run $real spectroscopy [file join $build spectroscopy.spice] \
        tt_27 [file join $work points] $transistors $real_cases]
    set results [golden::runner::run_all [list [dict filter $run key name folder deck expect]] -jobs 1 -label test]
    set point [golden::margins::read_point [dict get $results [dict get $run name]] $transistors \
        $real_cases [file join [dict get $run folder] deck.spice]]
    set sizes [golden::size::read_set [file join $build sizes.tcl] sizes]
    set constants [golden::size::read_set [file join $build constants.tcl] constants]
}

proc ratio {measured hand} {
    set value [expr {$measured / $hand}]
    return [expr {$value >= 0.7 && $value <= 1.4 ? "ok" : "ratio [format %.3f $value]"}]
}

# A diode-connected device's Vds - Vdsat is its Vgs less its overdrive,
# about its threshold: the nfet's VT fitted at L = 1 um
test hand-diode {MNB's margin against the nfet threshold} -constraints built -body {
    set margin [lindex [dict get $point MNB] [golden::margins::quiescent $real_cases] 0]
    ratio $margin [golden::size::constant $constants nfet_g5v0d10v5 1 vt]
} -result ok

# A folded branch at rest carries its source's current less half the
# tail: the reference mirrored by the drawn width ratios
test hand-branch {MC1's quiescent current against P - T / 2} -constraints built -body {
    proc strength {device} {
        expr {[dict get $::sizes $device m] * [dict get $::sizes $device w] / [dict get $::sizes $device l]}
    }
    set pb [expr {10e-6 * [strength MNB2] / [strength MNB]}]
    set source [expr {$pb * [strength MP1] / [strength MPB]}]
    set hand [expr {$source - [golden::size::tail_current $sizes] / 2}]
    ratio [lindex [dict get $point MC1] [golden::margins::quiescent $real_cases] 1] $hand
} -result ok

cleanupTests
