# ------------------------------------------------------------------
# layout_rules.test -- layout rules on drawn matched pairs
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases layout]
set work [file join $root build layout_rules_test]
set script [file join $root layout layout_rules.py]
set groups [file join $cases groups.txt]

# The cases are drawn by KLayout's Python, which PYTHON_EXE names. Without
# it the drawing test fails, and so does every case.
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : ""}]
file delete -force $work
file mkdir $work
if {$python eq ""} {
    set drawing "PYTHON_EXE is not set"
} elseif {[catch {exec $python [file join $cases draw.py] $work 2>@1} message]} {
    set drawing $message
} else {
    set drawing drawn
}

# Exit status and output of the rules
proc rules {gds netlist {groups ""}} {
    if {$groups eq ""} {
        set groups $::groups
    }
    if {$::python eq ""} {
        return [list error "PYTHON_EXE is not set"]
    }
    set status [catch {exec $::python $::script --gds $gds --netlist $netlist --groups $groups 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list error $output]
        }
        # exec adds this line to the output of a command that exits non-zero
        regsub {\n?child process exited abnormally$} $output {} output
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

# Exit status and the line of the pair, for a drawn case with its own
# netlist or another one
proc pair {case {netlist ""}} {
    if {$netlist eq ""} {
        set netlist $case
    }
    lassign [rules [file join $::work $case.gds] [file join $::work $netlist.spice]] status output
    set line [lsearch -inline [split $output \n] "pair *"]
    return [list $status [expr {$line eq "" ? $output : $line}]]
}

# Exit status and the last line of the output
proc closing {gds netlist {groups ""}} {
    lassign [rules $gds $netlist $groups] status output
    return [list $status [lindex [split [string trim $output] \n] end]]
}

set fixed "units 2+2  centroid dx 0.000 um dy 0.000 um  dummies left right  ring closed"

test drawing {the cases are drawn with PYTHON_EXE and its klayout module} -body {
    set drawing
} -result drawn

# ------------------------------------------------------------------
# Common centroid
# ------------------------------------------------------------------
test correct {dummy A B B A dummy in a closed ring passes} -body {
    lassign [rules [file join $work correct.gds] [file join $work correct.spice]] status output
    list $status [split [string trim $output] \n]
} -result [list 0 [list "pair  $fixed  pass" "layout rules: 1 groups pass"]]

test side-by-side {dummy A A B B dummy fails on the x centroid} -body {
    pair side_by_side
} -result {1 {pair  units 2+2  centroid dx -5.000 um dy 0.000 um  dummies left right  ring closed  fail: centroids differ by 5.000 um in x}}

test offset-inside {centroids 0.090 um apart in x pass} -body {
    pair offset_inside
} -result {0 {pair  units 2+2  centroid dx 0.090 um dy 0.000 um  dummies left right  ring closed  pass}}

test offset-past {centroids 0.110 um apart in x fail} -body {
    pair offset_past
} -result {1 {pair  units 2+2  centroid dx 0.110 um dy 0.000 um  dummies left right  ring closed  fail: centroids differ by 0.110 um in x}}

test offset-past-other-half {a unit of half b moved fails the same} -body {
    pair offset_past_b
} -result {1 {pair  units 2+2  centroid dx -0.110 um dy 0.000 um  dummies left right  ring closed  fail: centroids differ by 0.110 um in x}}

test offset-y-inside {centroids 0.090 um apart in y pass} -body {
    pair offset_y_inside
} -result {0 {pair  units 2+2  centroid dx 0.000 um dy -0.090 um  dummies left right  ring closed  pass}}

test offset-y-past {centroids 0.109 um apart in y fail} -body {
    pair offset_y_past
} -result {1 {pair  units 2+2  centroid dx 0.000 um dy -0.109 um  dummies left right  ring closed  fail: centroids differ by 0.109 um in y}}

test offset-y-past-other-half {the wider units in the upper row fail the same} -body {
    pair offset_y_past_b
} -result {1 {pair  units 2+2  centroid dx 0.000 um dy 0.109 um  dummies left right  ring closed  fail: centroids differ by 0.109 um in y}}

# ------------------------------------------------------------------
# Dummies and rings
# ------------------------------------------------------------------
test missing-left {a row without its left dummy fails} -body {
    pair missing_left
} -result {1 {pair  units 2+2  centroid dx 0.000 um dy 0.000 um  dummies right  ring closed  fail: no dummy at the left end of row 1}}

test missing-right {a row without its right dummy fails} -body {
    pair missing_right
} -result {1 {pair  units 2+2  centroid dx 0.000 um dy 0.000 um  dummies left  ring closed  fail: no dummy at the right end of row 1}}

test dummy-narrow {a dummy narrower than its neighbour fails, at either end} -body {
    list [pair dummy_narrow] [pair dummy_narrow_right]
} -result [list \
    {1 {pair  units 2+2  centroid dx 0.000 um dy 0.000 um  dummies right  ring closed  fail: the dummy at the left end of row 1 is w 1.5 l 0.5 um, its neighbour w 2 l 0.5 um}} \
    {1 {pair  units 2+2  centroid dx 0.000 um dy 0.000 um  dummies left  ring closed  fail: the dummy at the right end of row 1 is w 1.5 l 0.5 um, its neighbour w 2 l 0.5 um}}]

test two-rows {two rows of p units, crossed, pass} -body {
    pair two_rows
} -result [list 0 "pair  $fixed  pass"]

test two-rows-missing {the second row without its right dummy fails and is named} -body {
    pair two_rows_missing
} -result {1 {pair  units 2+2  centroid dx 0.000 um dy 0.000 um  dummies left  ring closed  fail: no dummy at the right end of row 2}}

test ring-gap {a gap in the tap ring fails} -body {
    pair ring_gap
} -result {1 {pair  units 2+2  centroid dx 0.000 um dy 0.000 um  dummies -  ring open  fail: no closed guard ring around the group}}

test foreign-inside {a ring that holds another device fails} -body {
    pair foreign_inside
} -result {1 {pair  units 2+2  centroid dx 0.000 um dy 0.000 um  dummies -  ring open  fail: no closed guard ring around the group alone (1 gate of other devices inside)}}

test nested {the inner of two rings holds the pair alone and passes} -body {
    pair nested
} -result [list 0 "pair  $fixed  pass"]

test nested-inside {the inner of two rings holding another device fails} -body {
    pair nested_inside
} -result {1 {pair  units 2+2  centroid dx 0.000 um dy 0.000 um  dummies -  ring open  fail: no closed guard ring around the group alone (1 gate of other devices inside)}}

# ------------------------------------------------------------------
# Netlist against layout
# ------------------------------------------------------------------
test count-short {a netlist with one device fewer fails} -body {
    pair correct count_short
} -result [list 1 "pair  $fixed  fail: half a has 1 device in the netlist, 2 in the layout"]

test count-extra {a netlist with one device more fails} -body {
    pair correct count_extra
} -result [list 1 "pair  $fixed  fail: half a has 3 devices in the netlist, 2 in the layout"]

test width-inside {total w 0.9 % above or below the layout's passes} -body {
    list [lindex [pair correct width_inside] 0] [lindex [pair correct width_inside_low] 0]
} -result {0 0}

test width-past {total w 1.1 % above or below the layout's fails} -body {
    list [pair correct width_past] [pair correct width_past_low]
} -result [list \
    [list 1 "pair  $fixed  fail: half a totals w 4.044 um in the netlist, 4.000 um in the layout"] \
    [list 1 "pair  $fixed  fail: half a totals w 3.956 um in the netlist, 4.000 um in the layout"]]

test length-differs {a device of another l in the netlist fails} -body {
    pair correct length_differs
} -result [list 1 "pair  $fixed  fail: half b has l 0.5 0.6 um in the netlist, 0.5 um in the layout"]

# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------
test gds-garbled {a GDS of a few junk bytes fails} -body {
    set found [closing [file join $work garbled.gds] [file join $work correct.spice]]
    list [lindex $found 0] [string match "layout rules failed: KLayout cannot read the GDS *" [lindex $found 1]]
} -result {1 1}

test drains-shorted {two nets of the groups file on one layout net fail} -body {
    closing [file join $work drains_shorted.gds] [file join $work correct.spice]
} -result {1 {layout rules failed: labels da and db are on one net in the GDS}}

test gds-missing {a missing GDS fails} -body {
    closing [file join $work none.gds] [file join $work correct.spice]
} -result [list 1 "layout rules failed: no GDS at [file join $work none.gds]"]

test netlist-garbled {a device line with a width that is not a number fails} -body {
    set found [closing [file join $work correct.gds] [file join $work netlist_garbled.spice]]
    list [lindex $found 0] [string match "layout rules failed: unparsed device on line 2 of the netlist: *" [lindex $found 1]]
} -result {1 1}

test netlist-missing {a missing netlist fails} -body {
    set found [closing [file join $work correct.gds] [file join $work none.spice]]
    list [lindex $found 0] [string match "layout rules failed: cannot read the netlist *" [lindex $found 1]]
} -result {1 1}

test groups-unparsed {a groups line of four words fails} -body {
    closing [file join $work correct.gds] [file join $work correct.spice] [file join $cases groups_unparsed.txt]
} -result {1 {layout rules failed: unparsed line 4 of the groups file: pair     b     db     gb}}

test groups-one-half {a group with one half fails} -body {
    closing [file join $work correct.gds] [file join $work correct.spice] [file join $cases groups_one_half.txt]
} -result {1 {layout rules failed: group pair has one half in the groups file}}

test groups-missing {a missing groups file fails} -body {
    set found [closing [file join $work correct.gds] [file join $work correct.spice] [file join $cases none.txt]]
    list [lindex $found 0] [string match "layout rules failed: cannot read the groups file *" [lindex $found 1]]
} -result {1 1}

test groups-unlabelled {a net with no label in the GDS fails its group} -body {
    lassign [rules [file join $work correct.gds] [file join $work correct.spice] \
        [file join $cases groups_unlabelled.txt]] status output
    list $status [split [string trim $output] \n]
} -result {1 {{pair  fail: no label in the GDS for net dc} {layout rules failed: 1 of 1 groups fail}}}

test groups-no-device {a half that no device matches fails its group} -body {
    lassign [rules [file join $work correct.gds] [file join $work correct.spice] \
        [file join $cases groups_no_device.txt]] status output
    list $status [split [string trim $output] \n]
} -result {1 {{pair  units 0+2  fail: half a has no device in the netlist} {layout rules failed: 1 of 1 groups fail}}}

test channel-groups {the channel's groups file is read, every group in order} -body {
    lassign [rules [file join $work correct.gds] [file join $work correct.spice] \
        [file join $root layout groups.txt]] status output
    set names {}
    foreach line [lrange [split [string trim $output] \n] 0 end-1] {
        lappend names [lindex $line 0]
    }
    list $status $names
} -result {1 {input_pair loads sources mirror}}

cleanupTests
