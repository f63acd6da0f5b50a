# ------------------------------------------------------------------
# spec.test -- specification rows of the sign-off TOML files
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases spec]
set limits [file join $root signoff spectroscopy.limits.toml]
set config [file join $root signoff spectroscopy.toml]
source [file join $root golden spec.tcl]

file delete -force $cases
file mkdir $cases

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------
proc path {name} {
    file join $::cases $name.toml
}

# Writes a case file with its lines trimmed, so line 1 is the first
# line of text.
proc case {name text} {
    set lines {}
    foreach line [split [string trim $text] \n] {
        lappend lines [string trim $line]
    }
    set channel [open [path $name] w]
    puts $channel [join $lines \n]
    close $channel
    return [path $name]
}

proc row {path name} {
    foreach row [golden::spec::rows $path] {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "no spec row $name in $path"
}

# ------------------------------------------------------------------
# Sign-off files
# ------------------------------------------------------------------
test spec-limits {the locked file reads back its tables and rows} -body {
    set doc [golden::spec::read $limits]
    list [dict keys $doc] [dict get $doc kind] [dict get $doc kit] \
        [llength [dict get $doc corner]] [llength [dict get $doc spec]] \
        [llength [dict get $doc fault]]
} -result {{kind kit corner spec fault} analog sky130 3 12 5}

test spec-config {the project file reads back its include, tables and rows} -body {
    set doc [golden::spec::read $config]
    list [dict get $doc include] [dict get $doc vars top] \
        [dict get $doc library lef] [llength [dict get $doc bench]] \
        [llength [dict get $doc spec]] [llength [dict get $doc rebuilt]]
} -result {signoff/spectroscopy.limits.toml spectroscopy lef/spectroscopy.lef 3 4 5}

test spec-peak-error {peak_error row with its three temperatures} -body {
    set row [row $limits peak_error]
    list [dict keys $row] [dict get $row figure] [dict get $row max] \
        [dict get $row unit] [dict get $row at]
} -result {{name figure max unit at about} pulse.error_max 0.033 V {temp {-40 27 85}}}

test spec-readout-gain {readout_gain row of the project file} -body {
    set row [row $config readout_gain]
    list [dict get $row min] [dict exists $row max] [dict get $row unit]
} -result {0.75 0 V/V}

test spec-linearity {linearity is a stretch row with its limit as written} -body {
    set row [row $limits linearity]
    list [dict get $row stretch] [dict get $row max]
} -result {true 1.0e-3}

test spec-sigma {the sigma rows take 40 samples} -body {
    set found {}
    foreach row [golden::spec::rows $limits] {
        if {[dict exists $row statistic]} {
            lappend found [dict get $row name] [dict get $row samples] [dict get $row statistic]
        }
    }
    set found
} -result {error_sigma_0v5 40 sigma error_sigma_1v5 40 sigma error_sigma_2v5 40 sigma}

test spec-rows-both {rows of both files in order} -body {
    set rows [golden::spec::rows $limits $config]
    list [llength $rows] [dict get [lindex $rows 0] name] \
        [dict get [lindex $rows 11] name] [dict get [lindex $rows 12] name] \
        [dict get [lindex $rows end] name]
} -result {16 peak_error droop_hot readout_gain overshoot_edge}

# ------------------------------------------------------------------
# Forms
# ------------------------------------------------------------------
test spec-comments {comments after values, arrays and inline tables} -body {
    golden::spec::read [case comments {
        # sample rows
        kind = "analog"  # top-level key

        [[spec]]   # first row
        name  = "droop"   # name
        max   = 5.0#glued
        at    = {temp = [27, 85]}  # two temperatures
        about = "largest # of | marks"  # hash inside a string
    }]
} -result {kind analog spec {{name droop max 5.0 at {temp {27 85}} about {largest # of | marks}}}}

test spec-exponents {numbers with an exponent keep their text} -body {
    set row [lindex [golden::spec::rows [case exponents {
        [[spec]]
        name   = "supply_current"
        max    = 300e-6
        min    = -1.5E+3
        at     = {temp = [-40, 27, 85], vdd = [3.0e0, 3.6]}
    }]] 0]
    list [dict get $row max] [dict get $row min] [dict get $row at]
} -result {300e-6 -1.5E+3 {temp {-40 27 85} vdd {3.0e0 3.6}}}

test spec-escapes {a quote and a backslash inside a string} -body {
    dict get [golden::spec::read [case escapes {
        about = "the \"hold\" node, a\\b"
    }]] about
} -result {the "hold" node, a\b}

# ------------------------------------------------------------------
# Refused lines
# ------------------------------------------------------------------
foreach {name line text reason} {
    two_points    3  {max = 0.0.3}
        "value 0.0.3 is not a string, number, boolean, array or inline table"
    no_equals     2  {name "x"}
        "expected key = value or a table header"
    open_header   1  {[[spec}
        "table header \[\[spec is not one bare name in brackets"
    no_value      3  {max =}
        "key max has no value"
    infinity      3  {max = inf}
        "value inf is not a string, number, boolean, array or inline table"
    newline       3  {about = "hold\n"}
        "escape \\n in a string is not read"
    after_value   3  {max = 0.033 V}
        "text after the value of key max: V"
    open_table    3  "at = \{temp = \[-40, 27, 85\]"
        "unterminated inline table"
} {
    set lines [lreplace {{[[spec]]} {name = "peak_error"} {max = 0.033}} $line-1 $line-1 $text]
    test spec-garbled-$name "line $text is refused" -body {
        golden::spec::read [case $name [join $lines \n]]
    } -returnCodes error -errorCode {GOLDEN SPEC} -result "[path $name]:$line: $reason"
}

test spec-unterminated-string {a string without its closing quote} -body {
    golden::spec::read [case unterminated_string {
        [[spec]]
        name  = "peak_error
        max   = 0.033
    }]
} -returnCodes error -errorCode {GOLDEN SPEC} \
  -result "[path unterminated_string]:2: unterminated string"

test spec-array-brace {an array closed by a brace} -body {
    golden::spec::read [case array_brace {
        [[spec]]
        name = "peak_error"
        at   = {temp = [-40, 27, 85}
    }]
} -returnCodes error -errorCode {GOLDEN SPEC} \
  -result "[path array_brace]:3: expected , or \] in an array before \}"

test spec-unterminated-list {an array that runs on to the next line} -body {
    golden::spec::read [case unterminated_list {
        [[spec]]
        name = "peak_error"
        temp = [-40, 27,
                85]
    }]
} -returnCodes error -errorCode {GOLDEN SPEC} \
  -result "[path unterminated_list]:3: unterminated array"

# ------------------------------------------------------------------
# Names given twice
# ------------------------------------------------------------------
test spec-duplicate-key {a key given twice in one row} -body {
    golden::spec::read [case duplicate_key {
        [[spec]]
        name = "droop"
        max  = 5.0

        [[spec]]
        name = "overshoot"
        max  = 0.010
        unit = "V"
        max  = 0.020
    }]
} -returnCodes error -errorCode {GOLDEN SPEC} \
  -result "[path duplicate_key]:9: key max given twice, first on line 7"

test spec-duplicate-table {a table header given twice} -body {
    golden::spec::read [case duplicate_table {
        [vars]
        top = "spectroscopy"
        [vars]
    }]
} -returnCodes error -errorCode {GOLDEN SPEC} \
  -result "[path duplicate_table]:3: name vars already used on line 1"

test spec-duplicate-row {a row name in both files} -body {
    golden::spec::rows [case first_rows {
        [[spec]]
        name = "droop"
        max  = 5.0
    }] [case second_rows {
        [[spec]]
        name = "overshoot"
        max  = 0.010

        [[spec]]
        name = "droop"
        max  = 4.0
    }]
} -returnCodes error -errorCode {GOLDEN SPEC} \
  -result "[path second_rows]:5: spec row droop given twice, first at [path first_rows]:1"

test spec-row-unnamed {a row without a name} -body {
    golden::spec::rows [case unnamed {
        [[spec]]
        max = 5.0
    }]
} -returnCodes error -errorCode {GOLDEN SPEC} \
  -result "[path unnamed]:1: spec row has no name"

# ------------------------------------------------------------------
# Files
# ------------------------------------------------------------------
test spec-no-file {a missing file is refused} -body {
    golden::spec::rows $limits [path absent]
} -returnCodes error -errorCode {GOLDEN SPEC} -result "[path absent]: no such file"

test spec-folder {a folder is refused} -body {
    golden::spec::read $cases
} -returnCodes error -errorCode {GOLDEN SPEC} -result "$cases: no such file"

cleanupTests
