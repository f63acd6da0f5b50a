# ------------------------------------------------------------------
# profile.test -- channel profile reader
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases profiles]
source [file join $root golden profile.tcl]

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------
proc case {name} {
    file join $::cases $name.profile
}

proc value {name key} {
    dict get [golden::profile::read [case $name]] $key
}

# Most case files start with one comment line and list the keys in the order
# of the shipped profile, so name is on line 2 and peaking_time on line 11.
proc refused {name line key reason} {
    return "[case $name]:$line: key $key: $reason"
}

# ------------------------------------------------------------------
# Spectroscopy profile
# ------------------------------------------------------------------
test profile-spectroscopy {the shipped profile reads back its ten values} -body {
    set profile [golden::profile::read [file join $root profiles spectroscopy.profile]]
    set expected {
        name          spectroscopy
        slope_max     3.75e6
        hold_cap      2.0e-12
        accuracy      0.01
        vdd           3.3
        cgp           50e-15
        input_min     0.5
        input_max     2.5
        baseline      0.3
        peaking_time  1.0e-6
    }
    set problems {}
    dict for {key want} $expected {
        set got [dict get $profile $key]
        if {$key eq "name" ? $got ne $want : $got != $want} {
            lappend problems "$key = $got, expected $want"
        }
    }
    list [dict keys $profile] $problems
} -result {{name slope_max hold_cap accuracy vdd cgp input_min input_max baseline peaking_time} {}}

test profile-plain-forms {other spellings, order, blanks and comments} -body {
    set profile [golden::profile::read [case plain_forms]]
    list [dict get $profile slope_max] [dict get $profile hold_cap] \
        [dict get $profile accuracy] [dict get $profile vdd] [dict get $profile cgp] \
        [dict get $profile input_min] [dict get $profile input_max] \
        [dict get $profile baseline] [dict get $profile peaking_time]
} -result {3750000.0 2e-12 0.01 3.3 5e-14 0.5 2.5 0.3 1e-6}

# ------------------------------------------------------------------
# Cross limits
# ------------------------------------------------------------------
test profile-input-max-inside {input_max just below vdd} -body {
    value input_max_inside input_max
} -result 3.2999

test profile-input-max-at-vdd {input_max at vdd} -body {
    golden::profile::read [case input_max_at_vdd]
} -returnCodes error -errorCode {GOLDEN PROFILE} \
  -result [refused input_max_at_vdd 9 input_max "value 3.3 must be below vdd (3.3)"]

test profile-input-max-before-vdd {input_max at vdd, vdd on a later line} -body {
    golden::profile::read [case input_max_before_vdd]
} -returnCodes error -errorCode {GOLDEN PROFILE} \
  -result [refused input_max_before_vdd 6 input_max "value 3.3 must be below vdd (3.3)"]

test profile-input-min-equal {input_min equal to input_max} -body {
    value input_min_equal input_min
} -result 2.5

test profile-input-min-above {input_min just above input_max} -body {
    golden::profile::read [case input_min_above]
} -returnCodes error -errorCode {GOLDEN PROFILE} \
  -result [refused input_min_above 8 input_min "value 2.5001 must not exceed input_max (2.5)"]

# The spectroscopy pulse, 2.2 V over a 1 us peaking time, rises at most at
# 0.852 * 2.2 / 0.5e-6 = 3.7488e6 V/s.
test profile-slope-max-above-pulse {slope just above the largest slope of the pulse} -body {
    value slope_max_above_pulse slope_max
} -result 3748900.0

test profile-slope-max-below-pulse {slope just below the largest slope of the pulse} -body {
    golden::profile::read [case slope_max_below_pulse]
} -returnCodes error -errorCode {GOLDEN PROFILE} \
  -result [refused slope_max_below_pulse 3 slope_max \
      "value 3.7487e6 must not be below the largest slope of the CR-RC2 pulse (3.7488e+06)"]

test profile-peaking-time-femto {peaking time of 1e-15 s, charged to slope_max} -body {
    golden::profile::read [case peaking_time_femto]
} -returnCodes error -errorCode {GOLDEN PROFILE} \
  -result [refused peaking_time_femto 3 slope_max \
      "value 3.75e6 must not be below the largest slope of the CR-RC2 pulse (3.7488e+15)"]

test profile-baseline-inside {baseline just below input_min} -body {
    value baseline_inside baseline
} -result 0.4999

test profile-baseline-at-input-min {baseline at input_min} -body {
    golden::profile::read [case baseline_at_input_min]
} -returnCodes error -errorCode {GOLDEN PROFILE} \
  -result [refused baseline_at_input_min 10 baseline "value 0.5 must be below input_min (0.5)"]

# ------------------------------------------------------------------
# Single limits
# ------------------------------------------------------------------
test profile-baseline-zero {baseline at zero} -body {
    value baseline_zero baseline
} -result 0.0

test profile-baseline-negative {baseline just below zero} -body {
    golden::profile::read [case baseline_negative]
} -returnCodes error -errorCode {GOLDEN PROFILE} \
  -result [refused baseline_negative 10 baseline "value -1e-18 must not be negative"]

test profile-accuracy-high-inside {accuracy just below one} -body {
    value accuracy_high_inside accuracy
} -result 0.999

test profile-accuracy-one {accuracy at one} -body {
    golden::profile::read [case accuracy_one]
} -returnCodes error -errorCode {GOLDEN PROFILE} \
  -result [refused accuracy_one 5 accuracy "value 1 must lie between 0 and 1, both excluded"]

test profile-accuracy-low-inside {accuracy just above zero} -body {
    value accuracy_low_inside accuracy
} -result 1e-6

test profile-accuracy-zero {accuracy at zero} -body {
    golden::profile::read [case accuracy_zero]
} -returnCodes error -errorCode {GOLDEN PROFILE} \
  -result [refused accuracy_zero 5 accuracy "value 0 must lie between 0 and 1, both excluded"]

test profile-hold-cap-inside {smallest hold capacitance} -body {
    value hold_cap_inside hold_cap
} -result 1e-18

test profile-hold-cap-zero {no hold capacitance} -body {
    golden::profile::read [case hold_cap_zero]
} -returnCodes error -errorCode {GOLDEN PROFILE} \
  -result [refused hold_cap_zero 4 hold_cap "value 0 must be above zero"]

test profile-hold-cap-negative {negative hold capacitance} -body {
    golden::profile::read [case hold_cap_negative]
} -returnCodes error -errorCode {GOLDEN PROFILE} \
  -result [refused hold_cap_negative 4 hold_cap "value -2.0e-12 must be above zero"]

test profile-cgp-zero {no OTA output parasitic} -body {
    value cgp_zero cgp
} -result 0.0

test profile-cgp-negative {OTA output parasitic just below zero} -body {
    golden::profile::read [case cgp_negative]
} -returnCodes error -errorCode {GOLDEN PROFILE} \
  -result [refused cgp_negative 7 cgp "value -1e-18 must not be negative"]

test profile-slope-max-inside {smallest slope} -body {
    value slope_max_inside slope_max
} -result 1e-6

test profile-slope-max-zero {zero slope} -body {
    golden::profile::read [case slope_max_zero]
} -returnCodes error -errorCode {GOLDEN PROFILE} \
  -result [refused slope_max_zero 3 slope_max "value 0 must be above zero"]

test profile-slope-max-negative {negative slope} -body {
    golden::profile::read [case slope_max_negative]
} -returnCodes error -errorCode {GOLDEN PROFILE} \
  -result [refused slope_max_negative 3 slope_max "value -3.75e6 must be above zero"]

test profile-vdd-inside {smallest supply with every input below it} -body {
    golden::profile::read [case vdd_inside]
} -result {name spectroscopy slope_max 3750000.0 hold_cap 2e-12 accuracy 0.01 vdd 1e-6 cgp 5e-14 input_min 5e-7 input_max 5e-7 baseline 0.0 peaking_time 1e-6}

test profile-vdd-rated {supply at the device rating} -body {
    value vdd_rated vdd
} -result 5.0

test profile-vdd-over {supply just past the device rating} -body {
    golden::profile::read [case vdd_over]
} -returnCodes error -errorCode {GOLDEN PROFILE} \
  -result [refused vdd_over 6 vdd "value 5.01 must not exceed the rated supply (5.0)"]

test profile-vdd-twelve {12 V supply} -body {
    golden::profile::read [case vdd_twelve]
} -returnCodes error -errorCode {GOLDEN PROFILE} \
  -result [refused vdd_twelve 6 vdd "value 12 must not exceed the rated supply (5.0)"]

# vdd 0 also puts input_max above vdd, but on a later line.
test profile-vdd-zero {zero supply} -body {
    golden::profile::read [case vdd_zero]
} -returnCodes error -errorCode {GOLDEN PROFILE} \
  -result [refused vdd_zero 6 vdd "value 0 must be above zero"]

test profile-vdd-negative {negative supply} -body {
    golden::profile::read [case vdd_negative]
} -returnCodes error -errorCode {GOLDEN PROFILE} \
  -result [refused vdd_negative 6 vdd "value -3.3 must be above zero"]

test profile-peaking-time-inside {shortest peaking time} -body {
    value peaking_time_inside peaking_time
} -result 1e-12

test profile-peaking-time-zero {zero peaking time} -body {
    golden::profile::read [case peaking_time_zero]
} -returnCodes error -errorCode {GOLDEN PROFILE} \
  -result [refused peaking_time_zero 11 peaking_time "value 0 must be above zero"]

test profile-peaking-time-negative {negative peaking time} -body {
    golden::profile::read [case peaking_time_negative]
} -returnCodes error -errorCode {GOLDEN PROFILE} \
  -result [refused peaking_time_negative 11 peaking_time "value -1.0e-6 must be above zero"]

# ------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------
foreach {name line key text} {
    suffix        4  hold_cap   2p
    nan           5  accuracy   nan
    inf           3  slope_max  inf
    hex           7  cgp        0x32
    overflow      3  slope_max  1e999
    unit_glued    6  vdd        3.3V
    comma         8  input_min  0,5
    substitution  4  hold_cap   {[pid]}
    braces        6  vdd        {{3.3}}
} {
    test profile-number-$name "value $text is refused" -body {
        golden::profile::read [case $name]
    } -returnCodes error -errorCode {GOLDEN PROFILE} \
      -result [refused $name $line $key "value $text is not a plain number"]
}

# ------------------------------------------------------------------
# Name
# ------------------------------------------------------------------
test profile-name-inside {name with digits and an underscore} -body {
    value name_inside name
} -result fast_timing2

foreach {name text} {
    name_upper  Spectroscopy
    name_digit  9lives
    name_dash   fast-timing
} {
    test profile-$name "name $text is refused" -body {
        golden::profile::read [case $name]
    } -returnCodes error -errorCode {GOLDEN PROFILE} \
      -result [refused $name 2 name "value $text is not a lower-case word"]
}

# ------------------------------------------------------------------
# Line shape
# ------------------------------------------------------------------
foreach name {key_only three_words equals unit_word hash_glued} {
    test profile-shape-$name "line $name is refused" -body {
        golden::profile::read [case $name]
    } -returnCodes error -errorCode {GOLDEN PROFILE} \
      -result [refused $name 6 vdd "expected exactly a key and a value"]
}

# ------------------------------------------------------------------
# Keys
# ------------------------------------------------------------------
test profile-unknown-key {key that is not in the profile} -body {
    golden::profile::read [case unknown_key]
} -returnCodes error -errorCode {GOLDEN PROFILE} \
  -result [refused unknown_key 12 gain "unknown key"]

test profile-upper-key {key in upper case} -body {
    golden::profile::read [case upper_key]
} -returnCodes error -errorCode {GOLDEN PROFILE} \
  -result [refused upper_key 6 VDD "unknown key"]

test profile-duplicate {key given twice} -body {
    golden::profile::read [case duplicate]
} -returnCodes error -errorCode {GOLDEN PROFILE} \
  -result [refused duplicate 12 vdd "given twice, first on line 6"]

test profile-missing {missing key on the line after the last} -body {
    golden::profile::read [case missing_baseline]
} -returnCodes error -errorCode {GOLDEN PROFILE} \
  -result [refused missing_baseline 11 baseline missing]

test profile-missing-no-newline {last line without a newline} -body {
    golden::profile::read [case missing_no_newline]
} -returnCodes error -errorCode {GOLDEN PROFILE} \
  -result [refused missing_no_newline 11 peaking_time missing]

test profile-missing-two {first missing key in key order} -body {
    golden::profile::read [case missing_two]
} -returnCodes error -errorCode {GOLDEN PROFILE} \
  -result [refused missing_two 10 vdd missing]

test profile-comments-only {comment and nothing else} -body {
    golden::profile::read [case comments_only]
} -returnCodes error -errorCode {GOLDEN PROFILE} \
  -result [refused comments_only 2 name missing]

test profile-empty {empty file} -body {
    golden::profile::read [case empty]
} -returnCodes error -errorCode {GOLDEN PROFILE} \
  -result [refused empty 1 name missing]

# ------------------------------------------------------------------
# Several faults
# ------------------------------------------------------------------
test profile-fault-before-missing {a line fault is reported ahead of a missing key} -body {
    golden::profile::read [case fault_before_missing]
} -returnCodes error -errorCode {GOLDEN PROFILE} \
  -result [refused fault_before_missing 4 hold_cap "value 2p is not a plain number"]

test profile-two-faults-number-first {bad number on line 4, range fault on line 9} -body {
    golden::profile::read [case two_faults_number_first]
} -returnCodes error -errorCode {GOLDEN PROFILE} \
  -result [refused two_faults_number_first 4 hold_cap "value 2p is not a plain number"]

test profile-two-faults-range-first {range fault on line 4, bad number on line 9} -body {
    golden::profile::read [case two_faults_range_first]
} -returnCodes error -errorCode {GOLDEN PROFILE} \
  -result [refused two_faults_range_first 4 input_max "value 3.3 must be below vdd (3.3)"]

# The slope rule needs peaking_time, so only the bad number is reported.
test profile-peaking-time-garbled {bad peaking time with a slope below any pulse} -body {
    golden::profile::read [case peaking_time_garbled]
} -returnCodes error -errorCode {GOLDEN PROFILE} \
  -result [refused peaking_time_garbled 11 peaking_time "value 1.0us is not a plain number"]

# ------------------------------------------------------------------
# Files
# ------------------------------------------------------------------
test profile-no-file {a missing file is refused} -body {
    golden::profile::read [case absent]
} -returnCodes error -errorCode {GOLDEN PROFILE} -result "[case absent]: no such file"

test profile-folder {a folder is refused} -body {
    golden::profile::read $cases
} -returnCodes error -errorCode {GOLDEN PROFILE} -result "$cases: no such file"

cleanupTests
