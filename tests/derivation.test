# ------------------------------------------------------------------
# derivation.test -- sympy checks and the tool's equations against the notes
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root golden checks.tcl]

set cases [file join $root tests cases derivation]
set work [file join $root build derivationtest]
set script [file join $root notes derivation.py]
set python [expr {[info exists ::env(NOTES_PYTHON)] && $::env(NOTES_PYTHON) ne "" ? $::env(NOTES_PYTHON) : "python3"}]

# Exit status and output of the notes' script
proc notes {path args} {
    set status [catch {exec $::python $path {*}$args 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            return [list error $output]
        }
        # exec adds this line to the output of a command that exits non-zero
        regsub {\n?child process exited abnormally$} $output {} output
        return [list [lindex [dict get $options -errorcode] 2] $output]
    }
    return [list 0 $output]
}

# A copy of the notes' script with one patch applied
proc mutated {name} {
    set folder [file join $::work $name notes]
    file delete -force [file join $::work $name]
    file mkdir $folder
    file copy $::script $folder
    exec patch -s -p1 -d [file join $::work $name] -i [file join $::cases $name.patch]
    return [file join $folder derivation.py]
}

# Lines "NAME VALUE" as a dict; a line out of form raises
proc pairs {text} {
    set found {}
    foreach line [split [string trim $text] \n] {
        if {[llength $line] != 2 || ![golden::checks::number [lindex $line 1] value]} {
            error "unparsed line '$line'"
        }
        dict set found [lindex $line 0] $value
    }
    return $found
}

# The tool's results of an equations file: "result NAME VALUE"
proc results {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        if {[lindex $line 0] eq "result"} {
            dict set found [lindex $line 1] [lindex $line 2]
        }
    }
    return $found
}

# Names whose values differ by more than the relative tolerance, or that
# one side lacks
proc differences {ours theirs tolerance} {
    set differ {}
    foreach name [lsort -unique [concat [dict keys $ours] [dict keys $theirs]]] {
        if {![dict exists $ours $name] || ![dict exists $theirs $name]} {
            lappend differ $name
            continue
        }
        set a [dict get $ours $name]
        set b [dict get $theirs $name]
        if {abs($a - $b) > $tolerance * max(abs($a), abs($b))} {
            lappend differ $name
        }
    }
    return $differ
}

# ------------------------------------------------------------------
# The steps
# ------------------------------------------------------------------
test steps-hold {every step of the notes holds} -body {
    lassign [notes $script] status output
    list $status [lindex [split [string trim $output] \n] end]
} -result {0 {derivation: 27 steps hold}}

test mutation-damping {a factor of 2 in A.2 fails at that step} -body {
    lassign [notes [mutated damping_halved]] status output
    list $status [lindex [split [string trim $output] \n] end]
} -result {1 {derivation: step A.2 damping factor failed}}

test mutation-lambda {a sign turned in C.5 fails at that step} -body {
    lassign [notes [mutated lambda_sign]] status output
    list $status [lindex [split [string trim $output] \n] end]
} -result {1 {derivation: step C.5 lambda failed}}

test mutation-peak {a sign turned in the CR-RC2 peak term fails at that step} -body {
    lassign [notes [mutated peak_sign]] status output
    list $status [lindex [split [string trim $output] \n] end]
} -result {1 {derivation: step Eq. 18 lag and peak failed}}

test mutation-slow-peak {the slow-peak current without its square root fails at that step} -body {
    lassign [notes [mutated slow_peak_root]] status output
    list $status [lindex [split [string trim $output] \n] end]
} -result {1 {derivation: step Eq. 9 refined finite gain failed}}

# ------------------------------------------------------------------
# Values and the comparison
# ------------------------------------------------------------------
test values-missing-file {a missing inputs file fails} -body {
    lindex [notes $script --values [file join $cases none.txt]] 0
} -result 1

test values-missing-input {an inputs file without an input fails and names it} -body {
    lassign [notes $script --values [file join $cases inputs_no_omega.txt]] status output
    list $status [string match "*no input omega*" $output]
} -result {1 1}

test values-garbled {a garbled input fails} -body {
    lassign [notes $script --values [file join $cases inputs_garbled.txt]] status output
    list $status [string match "*is not a number*" $output]
} -result {1 1}

# Hand values of the case inputs: Eq. 18, 0.01 x 3.3 / (2e-12 x 3.75e6) =
# 4400 Ohm; Eq. 17 as derived, 1 / (1.5e8 x 2e-12) = 3333.33 Ohm; C.9,
# 2e-12 / (0.0028 x 1.68e-6 x 0.5e-6 x (1/3 + 0.15)) = 1759.32.
test values-hand {the notes' forms at hand-checked points} -body {
    lassign [notes $script --values [file join $cases inputs.txt]] status output
    set found [pairs $output]
    list $status [differences [dict filter $found key eq18_accuracy eq17_stability c9_bound] \
        {eq18_accuracy 4400 eq17_stability 3333.33333333333 c9_bound 1759.32441942294} 1e-9]
} -result {0 {}}

test differences-orders {a value past the tolerance is found whichever side is larger} -body {
    list [differences {a 1.0} {a 1.00000001} 1e-9] [differences {a 1.00000001} {a 1.0} 1e-9] \
        [differences {a 1.0} {a 1.0000000001} 1e-9] [differences {a 1.0} {} 1e-9]
} -result {a a {} a}

set built [file readable [file join $root build spectroscopy equations.txt]]
testConstraint built $built

test values-tool {the tool's results at the spectroscopy channel within 1e-9 of the notes} -constraints built -body {
    set path [file join $root build spectroscopy equations.txt]
    lassign [notes $script --values $path] status output
    set ours [results $path]
    list $status [dict size $ours] [differences $ours [pairs $output] 1e-9]
} -result {0 13 {}}

test built-present {the comparison ran on a built channel} -body {
    set built
} -result 1

cleanupTests
