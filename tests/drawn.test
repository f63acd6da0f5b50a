# ------------------------------------------------------------------
# drawn.test -- sizes files against the channel's own rules
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach source {profile drawn views margins size} {
    source [file join $root golden $source.tcl]
}

set golden::runner::progress [open /dev/null w]
set work [file join $root build drawntest]
file mkdir $work

proc refusal {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [lrange [dict get $options -errorcode] 0 1]
    }
    return "no error"
}

proc changed {sizes device args} {
    return [dict replace $sizes $device [dict replace [dict get $sizes $device] {*}$args]]
}

# The views tests' sizes file, unlike the channel: CH is two units of
# 10 um by 12 um, 2 fF/um2 over (10.15 um) (12.15 um) each, 0.493245 pF
set case [file join $root tests cases views sizes.tcl]
set sizes [golden::size::read_set $case sizes]
set bounds [golden::size::read_set $case bounds]
set drawn_ch 4.93245e-13

proc problems {sizes {bounds ""}} {
    if {$bounds eq ""} {set bounds $::bounds}
    golden::drawn::problems $sizes $bounds
}

# ------------------------------------------------------------------
# Matched pairs and the mirror's unit
# ------------------------------------------------------------------
test clean {the views case meets every rule} -body {
    problems $sizes
} -result {}

test pair-width-order {a pair whose halves differ in width fails, either half wider} -body {
    list [problems [changed $sizes MI1 w 13]] [problems [changed $sizes MI2 w 13]]
} -result {{{MI1 and MI2 are a matched pair, but w is 13 against 12.5}} {{MI1 and MI2 are a matched pair, but w is 12.5 against 13}}}

test pair-units {ML1 with one unit more than ML2 fails} -body {
    problems [changed $sizes ML1 m 4]
} -result {{ML1 and ML2 are a matched pair, but m is 4 against 3}}

test pair-length {MC2 longer than MC1 fails} -body {
    problems [changed $sizes MC2 l 1.2]
} -result {{MC1 and MC2 are a matched pair, but l is 1.1 against 1.2}}

test pair-each {every pair is held: MP, MN and the loads} -body {
    llength [problems [changed [changed [changed $sizes MP2 w 8] MN4 l 1] ML2 w 4]]
} -result 3

test mirror-unit {Mg drawn from another unit than M1 fails, its unit count may differ} -body {
    list [problems [changed $sizes MG w 0.5]] [problems [changed $sizes MG m 30]]
} -result {{{M1 and MG are drawn from one unit, but w is 0.42 against 0.5}} {}}

# ------------------------------------------------------------------
# Hold capacitance
# ------------------------------------------------------------------
test ch-model {the MiM array's capacitance from the kit's nominal model} -body {
    format %.6g [golden::drawn::mim 15.7 15.7 4]
} -result 2.00978e-12

test ch-band-high {a drawn CH 2.99 % over the profile's passes, 3.01 % over fails} -body {
    set inside [dict replace $bounds hold_cap [expr {$drawn_ch / 1.0299}]]
    set outside [dict replace $bounds hold_cap [expr {$drawn_ch / 1.0301}]]
    list [llength [problems $sizes $inside]] [llength [problems $sizes $outside]]
} -result {0 1}

test ch-band-low {a drawn CH 2.99 % under the profile's passes, 3.01 % under fails} -body {
    set inside [dict replace $bounds hold_cap [expr {$drawn_ch / 0.9701}]]
    set outside [dict replace $bounds hold_cap [expr {$drawn_ch / 0.9699}]]
    list [llength [problems $sizes $inside]] [problems $sizes $outside]
} -result {0 {{CH draws 4.933e-13 F against the profile's 5.086e-13 F, -3.0 % (band 3 %)}}}

# ------------------------------------------------------------------
# Rh window
# ------------------------------------------------------------------
test rh-window {RH inside its window passes, just outside on either side fails} -body {
    list [llength [problems [changed $sizes RH l 2.5]]] [llength [problems [changed $sizes RH l 3]]] \
        [problems [changed $sizes RH l 2.49]] [llength [problems [changed $sizes RH l 3.01]]]
} -result {0 0 {{RH is 2.49 um long, outside the window of 2.5 um to 3 um that Eqs. 17 and 18 give}} 1}

test rh-empty {an empty window fails whatever the length} -body {
    problems $sizes [dict replace $bounds RH {l_min 3 l_max 2.5}]
} -result {{Rh has no window: Eq. 17 asks for 3 um or more and Eq. 18 for 2.5 um or less}}

# ------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------
test missing-bound {a sizes file without the hold capacitance fails} -body {
    refusal {problems $sizes [dict remove $bounds hold_cap]}
} -result {GOLDEN DRAWN}

test garbled-bound {a window that is not a number fails} -body {
    refusal {problems $sizes [dict replace $bounds RH {l_min two l_max 3}]}
} -result {GOLDEN DRAWN}

test missing-size {a pair half with no width fails} -body {
    refusal {problems [dict replace $sizes MI2 {l 1.2 m 1}]}
} -result {GOLDEN DRAWN}

test garbled-size {a width that is not a number fails} -body {
    refusal {problems [changed $sizes MP1 w 7.0.1]}
} -result {GOLDEN DRAWN}

test check-raises {check raises with every problem in one message} -body {
    catch {golden::drawn::check [changed [changed $sizes MI1 w 13] RH l 9] $bounds here} message
    set message
} -result {drawn: here: MI1 and MI2 are a matched pair, but w is 13 against 12.5; RH is 9 um long, outside the window of 2.5 um to 3 um that Eqs. 17 and 18 give}

test mim-garbled-kit {a parameter file without the MiM's area capacitance fails} -body {
    set kit [file join $work kit sky130A libs.tech combined continuous]
    file mkdir $kit
    set channel [open [file join $kit parameters_cap_nom.spice] w]
    puts $channel ".param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}"
    close $channel
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $work kit]
    set found [refusal {golden::drawn::mim 15.7 15.7 4}]
    set env(PDK_ROOT) $saved
    set found
} -result {GOLDEN DRAWN}

test mim-no-kit {a kit without the parameter file fails} -body {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $work nokit]
    set found [refusal {golden::drawn::mim 15.7 15.7 4}]
    set env(PDK_ROOT) $saved
    set found
} -result {GOLDEN DRAWN}

# ------------------------------------------------------------------
# The MiM array against a second simulation
# ------------------------------------------------------------------
# Four units of 15.7 um driven by a 1 V/us ramp in ngspice at tt: the
# current over the ramp rate is the array's capacitance
test ch-simulated {the model's capacitance against a transient of the kit's cap_mim_m3_1} -body {
    set deck [join [list "MiM array against a ramp" \
        [golden::gain::header [golden::runner::library] tt] \
        "vramp top 0 pwl(0 0 1u 1)" \
        "xch top 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mult=4 m=4" \
        ".control" "tran 1n 1u" "meas tran current find i(vramp) at=0.5u" \
        "let capacitance = -current / 1e6" "echo golden capacitance = \$&capacitance" "quit" ".endc" ".end"] \n]
    set results [golden::runner::run_all [list [dict create name mim folder [file join $work mim] \
        deck $deck expect capacitance]] -jobs 1 -label test]
    set simulated [lindex [dict get $results mim capacitance] 0]
    set ratio [expr {$simulated / [golden::drawn::mim 15.7 15.7 4]}]
    expr {abs($ratio - 1) < 0.01 ? "ok" : "ratio $ratio"}
} -result ok

# ------------------------------------------------------------------
# Readers of a sizes file
# ------------------------------------------------------------------
proc write_case {path sizes bounds} {
    set channel [open $path w]
    puts $channel "set sizes [list $sizes]"
    puts $channel "set bounds [list $bounds]"
    close $channel
}

test views-refuses {bin/golden views refuses a sizes file that breaks a rule and writes nothing} -body {
    set folder [file join $work views]
    file delete -force $folder
    file mkdir $folder
    write_case [file join $work mutant.tcl] [changed $sizes RH l 1.5] $bounds
    set status [catch {exec tclsh [file join $root bin golden] views [file join $work mutant.tcl] \
        [file join $folder out] cell 2>@1} output]
    list $status [glob -nocomplain -directory [file join $folder out] *] \
        [string match "*RH is 1.5 um long, outside the window*" $output]
} -result {1 {} 1}

test views-no-bounds {bin/golden views refuses a sizes file with no bounds} -body {
    set path [file join $work nobounds.tcl]
    set channel [open $path w]
    puts $channel "set sizes [list $sizes]"
    close $channel
    set status [catch {exec tclsh [file join $root bin golden] views $path \
        [file join $work nobounds] cell 2>@1} output]
    list $status [string match "*cannot read bounds*" $output]
} -result {1 1}

# The layout generator runs in Magic from the repository's root; a root of
# links to the sources, with a sizes file of its own, keeps the build apart
test layout-refuses {the layout generator refuses a sizes file that breaks a rule} -body {
    set top [file join $work layout]
    file delete -force $top
    file mkdir [file join $top build spectroscopy]
    foreach folder {layout golden} {
        file link -symbolic [file join $top $folder] [file join $root $folder]
    }
    write_case [file join $top build spectroscopy sizes.tcl] [changed $sizes ML1 m 4] $bounds
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set status [catch {exec sh -c {cd "$1" && magic -dnull -noconsole -rcfile "$2" layout/channel.tcl < /dev/null} \
        sh $top $rc 2>@1} output]
    list $status [string match "*ML1 and ML2 are a matched pair, but m is 4 against 3*" $output] \
        [file exists [file join $top build spectroscopy spectroscopy.gds]]
} -result {1 1 0}

# ------------------------------------------------------------------
# Survivors of the random draws
# ------------------------------------------------------------------
# Each case file names one change of the sized channel. A change of the
# sizes file is held to the rules here; a change of the drawn sizes is
# run through the margin check on its netlist at the nine corner points,
# as the sizing runs it on its own netlists.
set build [file join $root build spectroscopy]
set built [expr {[file readable [file join $build sizes.tcl]] && [file readable [file join $build spectroscopy.spice]]}]
testConstraint built $built

proc survivor {name} {
    global root build
    set channel [open [file join $root tests cases survivors $name.tcl]]
    set text [read $channel]
    close $channel
    eval $text
    lassign $change device key how value
    set sizes [golden::size::read_set [file join $build sizes.tcl] sizes]
    set old [dict get $sizes $device $key]
    switch $how {
        set   {set new $value}
        add   {set new [expr {$old + $value}]}
        scale {set new [golden::size::tidy [expr {$old * $value}]]}
    }
    return [changed $sizes $device $key $new]
}

proc sized_problems {name} {
    golden::drawn::problems [survivor $name] [golden::size::read_set [file join $::build sizes.tcl] bounds]
}

proc margin_misses {name} {
    global work root
    set folder [file join $work survivors $name]
    file delete -force $folder
    file mkdir $folder
    set netlist [golden::views::build [survivor $name] $folder spectroscopy "the $name case"]
    set profile [golden::profile::read [file join $root profiles spectroscopy.profile]]
    set judged [golden::margins::check $profile $netlist [file join $folder margins] -samples 0 -label test]
    lsort -unique [lmap miss [dict get $judged misses] {dict get $miss device}]
}

test survivor-ch_units_3 {CH at three units is refused against the profile's hold capacitance} -constraints built -body {
    string match "CH draws 1.50*e-12 F against the profile's 2e-12 F, -24.* %*" [join [sized_problems ch_units_3] "; "]
} -result 1

test survivor-ml1_units_5 {ML1 at one unit more than ML2 is refused as a matched pair} -constraints built -body {
    sized_problems ml1_units_5
} -result {{ML1 and ML2 are a matched pair, but m is 5 against 4}}

test survivor-rh_l_half {RH at half length is refused below its window} -constraints built -body {
    string match "RH is 1.47 um long, outside the window of *" [join [sized_problems rh_l_half] "; "]
} -result 1

test survivor-mpb4_half {MPB4 at half width starves the loads' margins} -constraints built -body {
    margin_misses mpb4_half
} -result {ML1 ML2}

test survivor-mpb3_w_half {MPB3 at half width takes the input pair out of saturation at the highest peak} -constraints built -body {
    expr {"MI1" in [margin_misses mpb3_w_half]}
} -result 1

# Listed miss: the follower keeps its margins with MF at half width, so
# no check set from the design's margins refuses it; the row stays open.
test survivor-mf_w_half-miss {MF at half width passes every margin check (listed miss)} -constraints built -body {
    margin_misses mf_w_half
} -result {}

cleanupTests
