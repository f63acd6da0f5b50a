# ------------------------------------------------------------------
# golden.test -- command line of the sizing tool
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set golden  [file join $root bin golden]
set cases   [file join $root tests cases profiles]
set work    [file join $root build goldentest]

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------
# Runs the tool and returns its exit status and its last line of output.
proc golden {args} {
    set status 0
    if {[catch {exec tclsh $::golden {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status [lindex [split [string trim $output] \n] end]
}

proc fresh {} {
    file delete -force $::work
    file mkdir $::work
}

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
test golden-help {--help prints the usage and exits 0} -body {
    golden --help
} -match glob -result {0 {PDK_ROOT must name*}}

test golden-no-command {no command prints the usage and fails} -body {
    lindex [golden] 0
} -result 1

test golden-unknown-command {an unknown command fails} -body {
    golden size-everything
} -result {1 {golden: unknown command 'size-everything'; see golden --help}}

test golden-no-profile {constants without a profile fails} -body {
    golden constants
} -result {1 {golden: constants: give exactly one profile}}

test golden-bad-option {an unknown option fails} -body {
    lindex [golden constants -speed 3 [file join $root profiles spectroscopy.profile]] 0
} -result 1

# ------------------------------------------------------------------
# Nothing written on a refused input
# ------------------------------------------------------------------
test golden-bad-profile {a refused profile names its line and key and writes nothing} -setup {
    fresh
} -body {
    set result [golden constants -build $work [file join $cases input_max_at_vdd.profile]]
    list [lindex $result 0] [regexp {input_max_at_vdd.profile:\d+: key input_max:} [lindex $result 1]] \
        [glob -nocomplain -directory $work *]
} -result {1 1 {}}

test golden-missing-profile {a missing profile writes nothing} -setup {
    fresh
} -body {
    set result [golden constants -build $work [file join $cases absent.profile]]
    list [lindex $result 0] [string match "*absent.profile: no such file" [lindex $result 1]] \
        [glob -nocomplain -directory $work *]
} -result {1 1 {}}

test golden-no-kit {a kit that is not there stops the tool and writes nothing} -setup {
    fresh
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) [file join $work nokit]
} -body {
    set result [golden constants -build $work [file join $root profiles spectroscopy.profile]]
    list [lindex $result 0] [string match "*no sky130 library at*nokit*" [lindex $result 1]] \
        [glob -nocomplain -directory $work *]
} -cleanup {
    unset -nocomplain ::env(PDK_ROOT)
    array set ::env $saved
} -result {1 1 {}}

# ------------------------------------------------------------------
# gain
# ------------------------------------------------------------------
test golden-gain-no-profile {gain without a profile fails} -body {
    golden gain
} -result {1 {golden: gain: give exactly one profile}}

test golden-gain-no-build {gain before make names the missing constants and writes nothing} -setup {
    fresh
} -body {
    set result [golden gain -build $work [file join $root profiles spectroscopy.profile]]
    list [lindex $result 0] [string match "*constants.tcl; run make first" [lindex $result 1]] \
        [glob -nocomplain -directory $work *]
} -result {1 1 {}}

test golden-gain-garbled-sizes {gain refuses a sizes file that does not read} -setup {
    fresh
    file mkdir [file join $work spectroscopy]
    set channel [open [file join $work spectroscopy constants.tcl] w]
    puts $channel {set constants {drive {}}}
    close $channel
    set channel [open [file join $work spectroscopy sizes.tcl] w]
    puts $channel "set sizes \{MT \{w 4 l 2"
    close $channel
} -body {
    set result [golden gain -build $work [file join $root profiles spectroscopy.profile]]
    list [lindex $result 0] [string match "*cannot read*sizes.tcl*" [lindex $result 1]] \
        [file exists [file join $work spectroscopy gain.tcl]]
} -result {1 1 0}

# ------------------------------------------------------------------
# size
# ------------------------------------------------------------------
test golden-size-no-profile {size without a profile fails} -body {
    golden size
} -result {1 {golden: size: give exactly one profile}}

test golden-size-no-constants {size before the constants names the missing file and writes nothing} -setup {
    fresh
} -body {
    set result [golden size -build $work [file join $root profiles spectroscopy.profile]]
    list [lindex $result 0] [string match "*constants.tcl; run make first" [lindex $result 1]] \
        [glob -nocomplain -directory $work *]
} -result {1 1 {}}

test golden-size-garbled-constants {size refuses a constants file that does not read} -setup {
    fresh
    file mkdir [file join $work spectroscopy]
    file copy [file join $root tests cases size garbled.tcl] [file join $work spectroscopy constants.tcl]
} -body {
    set result [golden size -build $work [file join $root profiles spectroscopy.profile]]
    list [lindex $result 0] [string match "*cannot read constants from*" [lindex $result 1]] \
        [file exists [file join $work spectroscopy sizes.tcl]]
} -result {1 1 0}

# ------------------------------------------------------------------
# Bad profiles: refused, and nothing left behind
# ------------------------------------------------------------------
# Three are refused by the profile reader, two by the sizing once it has
# measured the draft's gain. The sizing cases reuse the built constants,
# and start from a build folder that holds an earlier run's outputs.
set size_cases [file join $root tests cases size]
set built_constants [file join $root build spectroscopy constants.tcl]
testConstraint constants [file readable $built_constants]

proc stale {folder} {
    file mkdir $folder
    foreach file {sizes.tcl budget.md budget.csv equations.txt margins.md spectroscopy.sch spectroscopy.sym spectroscopy.spice} {
        set channel [open [file join $folder $file] w]
        puts $channel "an earlier run's output"
        close $channel
    }
}

proc sized {case} {
    global work root size_cases built_constants
    fresh
    file mkdir [file join $work profile]
    file copy [file join $size_cases $case.profile] [file join $work profile spectroscopy.profile]
    file copy [file join $root profiles spectroscopy.drawn.tcl] [file join $work profile spectroscopy.drawn.tcl]
    set folder [file join $work build spectroscopy]
    stale $folder
    file copy $built_constants [file join $folder constants.tcl]
    set result [golden size -build [file join $work build] [file join $work profile spectroscopy.profile]]
    set left [lsort [glob -nocomplain -tails -directory $folder -types f *]]
    list [lindex $result 0] [lindex $result 1] $left [file exists [file join $folder size final]]
}

test bad-vdd-rating {a supply of 12 V is refused by the reader, nothing written} -setup {
    fresh
} -body {
    set result [golden size -build $work [file join $cases vdd_twelve.profile]]
    list [lindex $result 0] [regexp {vdd_twelve.profile:6: key vdd:} [lindex $result 1]] \
        [glob -nocomplain -directory $work *]
} -result {1 1 {}}

test bad-peaking-time {a peaking time of 1e-15 s is refused on the slope line} -setup {
    fresh
} -body {
    set result [golden size -build $work [file join $cases peaking_time_femto.profile]]
    list [lindex $result 0] [regexp {peaking_time_femto.profile:3: key slope_max:} [lindex $result 1]] \
        [glob -nocomplain -directory $work *]
} -result {1 1 {}}

test bad-slope {a slope under the profile's own pulse is refused} -setup {
    fresh
} -body {
    set result [golden size -build $work [file join $cases slope_max_below_pulse.profile]]
    list [lindex $result 0] [regexp {slope_max_below_pulse.profile:3: key slope_max:} [lindex $result 1]] \
        [glob -nocomplain -directory $work *]
} -result {1 1 {}}

test bad-cgp {a Cgp of 5 nF asks for a sink the OTA cannot give: refused before the views, and no output left} -constraints constants -body {
    lassign [sized cgp_huge] status message left final
    list $status [string match "*sink rule: lambda * asks for *A of sink, while the OTA sinks*" $message] $left $final
} -result {1 1 constants.tcl 0}

# A 0.2 pF hold capacitance would also put A0,max past the C.9 bound, but
# the pair it asks for sits at its sigma floor, and the draft's margins
# refuse that first: the tail leaves saturation at a 0.5 V peak.
test bad-hold-cap {a 0.2 pF hold capacitance is refused by the draft's margins, and no output left} -constraints constants -body {
    lassign [sized hold_cap_small] status message left final
    list $status [string match "MT near the peak at 0.5 V, ff_*" $message] $left $final
} -result {1 1 constants.tcl 0}

cleanupTests
