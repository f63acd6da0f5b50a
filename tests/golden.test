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

cleanupTests
