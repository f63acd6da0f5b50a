# ------------------------------------------------------------------
# margins.tcl -- saturation margins and folded-branch currents
# ------------------------------------------------------------------

package require Tcl 8.6

foreach source {runner checks netlist constants gain} {
    if {[info commands ::golden::${source}::*] eq ""} {
        source [file join [file dirname [file normalize [info script]]] $source.tcl]
    }
}

namespace eval golden::margins {
    # Least Vds - Vdsat near the peak and while holding, and while
    # tracking the full slope, in V
    variable saturation 0.1
    variable slope_floor 0.0

    # Least current of a folded branch, as a share of its quiescent
    # current, and the devices that carry the two branches
    variable branch_floor 0.2
    variable branches {MC1 MC2}

    # Load near the peak, as a share of Ch V'imax
    variable near 0.01

    # Mismatch runs of the branch currents: samples in decks of a few
    # channels each, one seed a deck, because the operating point of
    # one large deck takes far longer than that of its parts
    variable samples 40
    variable per_deck 2
    variable seed    1201
    variable sample_point tt_27


    # Devices whose role asks for another region in some cases. Each
    # entry is device, kind of case (near, slope or holding), level (one
    # of baseline, input_min, middle and input_max, or "*" for every
    # level) and reason.
    variable roles {
        MG  holding *
            "the mirror's diode carries nothing while the pull-up holds gate at vdd"
        MS  holding *
            "the OTA's output sits at its rail while the input is below the held value, and the cascode into gate passes no current"
        MC2 holding *
            "the OTA's output x sits at its upper rail, so the output cascode leaves saturation and its branch carries what MN4 sinks"
        MP2 holding *
            "as MC2: the output side's source leaves saturation with x at its rail"
        MT  near baseline
            "at the baseline the pair's common source sits within about 0.1 V of vss; the channel reads no peak there, and the OTA keeps the sign of its output on a starved tail"
        MT  holding input_min
            "while the lowest peak is held, the hold-side device carries the whole tail and its source sits about 0.15 V above vss; the tail keeps its current within about 7 %, and the OTA's output stays at its rail"
        MFB near baseline
            "out sits within about 0.1 V of vss at the baseline, where nothing is read"
    }
}

proc golden::margins::refuse {message} {
    return -code error -errorcode {GOLDEN MARGINS} "margins: $message"
}

# ------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------

# Each case is a dict: label, kind (near, slope or holding), level,
# load out of hold in A (tracking) and the input (holding).
proc golden::margins::cases {profile} {
    variable near
    set full [expr {[golden::constants::profile_value $profile hold_cap] \
        * [golden::constants::profile_value $profile slope_max]}]
    set baseline [golden::constants::profile_value $profile baseline]
    set low [golden::constants::profile_value $profile input_min]
    set high [golden::constants::profile_value $profile input_max]
    set middle [expr {($low + $high) / 2.0}]

    set cases {}
    foreach {where level} [list baseline $baseline input_min $low middle $middle input_max $high] {
        lappend cases [dict create label "near the peak at [format %g $level] V" kind near \
            level $level at $where load [expr {$near * $full}] input $level \
            quiescent [expr {$where eq "middle"}]]
    }
    foreach {where level} [list input_min $low middle $middle input_max $high] {
        lappend cases [dict create label "tracking the full slope at [format %g $level] V" kind slope \
            level $level at $where load $full input $level quiescent 0]
    }
    foreach {where level} [list input_min $low middle $middle input_max $high] {
        lappend cases [dict create label "holding [format %g $level] V, input at [format %g $baseline] V" \
            kind holding level $level at $where load 0 input $baseline quiescent 0]
    }
    return $cases
}

# Index of the case whose branch currents are the quiescent ones
proc golden::margins::quiescent {cases} {
    set index 0
    foreach case $cases {
        if {[dict exists $case quiescent] && [dict get $case quiescent]} {
            return $index
        }
        incr index
    }
    refuse "no case is marked as the quiescent one"
}

# Reason of a device's role in a case, or ""
proc golden::margins::role {device case} {
    variable roles
    foreach {name kind level reason} $roles {
        if {$name ne $device || $kind ne [dict get $case kind]} continue
        if {$level eq "*" || $level eq [dict get $case at]} {
            return $reason
        }
    }
    return ""
}

# ------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------

# Transistors of a channel netlist, in order: device name and model.
# The netlist is one subcircuit whose instances are the kit's devices.
proc golden::margins::transistors {text} {
    set found {}
    foreach line [golden::netlist::lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[string toupper [string index [lindex $words 0] 0]] ne "X"} continue
        set model [lsearch -inline -regexp $words {^sky130_fd_pr__}]
        if {![regexp {^sky130_fd_pr__([np]fet_\S+)$} $model -> device]} continue
        set name [string range [lindex $words 0] 1 end]
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            refuse "transistor '[lindex $words 0]' has a name that a probe cannot reach"
        }
        lappend found [string toupper $name] $device
    }
    if {[llength $found] == 0} {
        refuse "the netlist holds no transistor"
    }
    return $found
}

proc golden::margins::probe {instance device model quantity} {
    return "\$&@m.$instance.x[string tolower $device].msky130_fd_pr__$model\[$quantity\]"
}

# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

# Lines of one tracking and one holding channel, with a suffix that
# tells copies apart
proc golden::margins::channels {name suffix input level} {
    set ibias $golden::gain::ibias
    return [list \
        "ibias_track$suffix vdd ibias_track$suffix $ibias" \
        "vin_track$suffix in_track$suffix 0 $level" \
        "iload_track$suffix xtrack$suffix.hold 0 0" \
        "cload_track$suffix out_track$suffix 0 1p" \
        "xtrack$suffix vdd 0 in_track$suffix out_track$suffix rst ibias_track$suffix $name" \
        "ibias_hold$suffix vdd ibias_hold$suffix $ibias" \
        "vin_hold$suffix in_hold$suffix 0 $input" \
        "vhold$suffix xhold$suffix.hold 0 $level" \
        "cload_hold$suffix out_hold$suffix 0 1p" \
        "xhold$suffix vdd 0 in_hold$suffix out_hold$suffix rst ibias_hold$suffix $name"]
}

# Steps that set one case on every copy
proc golden::margins::set_case {case suffixes} {
    set steps {}
    foreach suffix $suffixes {
        if {[dict get $case kind] eq "holding"} {
            lappend steps "alter vhold$suffix dc = [dict get $case level]" \
                "alter vin_hold$suffix dc = [dict get $case input]"
        } else {
            lappend steps "alter vin_track$suffix dc = [dict get $case input]" \
                "alter iload_track$suffix dc = [dict get $case load]"
        }
    }
    return $steps
}

proc golden::margins::instance {case suffix} {
    return [expr {[dict get $case kind] eq "holding" ? "xhold$suffix" : "xtrack$suffix"}]
}

# Deck of one corner point: every transistor's Vds, Vdsat and drain
# current in every case
proc golden::margins::point_run {profile name netlist point_name folder transistors cases} {
    set point [dict get $golden::gain::points $point_name]
    set steps {}
    set expect {}
    set index 0
    foreach case $cases {
        incr index
        lappend steps {*}[set_case $case {""}] op
        set instance [instance $case ""]
        foreach quantity {vds vdsat id} {
            set probes [lmap {device model} $transistors {probe $instance $device $model $quantity}]
            lappend steps "echo golden ${quantity}_$index = [join $probes]"
            lappend expect ${quantity}_$index
        }
    }
    set first [lindex $cases 0]
    set tokens [dict create \
        header [golden::gain::header [golden::runner::library] [dict get $point process]] \
        temp [dict get $point temp] netlist $netlist \
        vdd [golden::gain::supply $point $profile] \
        channels [join [channels $name "" [dict get $first input] [dict get $first level]] \n] \
        steps [join $steps \n]]
    return [dict create name margins_$point_name folder [file join $folder $point_name] \
        deck [golden::constants::fill operating.spice $tokens] expect $expect point $point_name]
}

# Decks of the mismatch samples: the branch currents of every copy in
# every case, each copy drawing its own mismatch
proc golden::margins::sample_runs {profile name netlist folder transistors cases samples} {
    variable per_deck
    variable seed
    variable sample_point
    variable branches
    set point [dict get $golden::gain::points $sample_point]
    set header [golden::gain::header [golden::runner::library] [dict get $point process]]
    set mismatch [string map {".param MC_MM_SWITCH=0" ".param MC_MM_SWITCH=1"} $header]
    if {$mismatch eq $header} {
        refuse "the model header sets no MC_MM_SWITCH"
    }

    set runs {}
    set first [lindex $cases 0]
    for {set start 1} {$start <= $samples} {incr start $per_deck} {
        set suffixes {}
        set lines {}
        for {set copy $start} {$copy < $start + $per_deck && $copy <= $samples} {incr copy} {
            lappend suffixes $copy
            lappend lines {*}[channels $name $copy [dict get $first input] [dict get $first level]]
        }
        set steps {}
        set expect {}
        set index 0
        foreach case $cases {
            incr index
            lappend steps {*}[set_case $case $suffixes] op
            foreach branch $branches {
                set model [dict get $transistors $branch]
                set probes [lmap suffix $suffixes {probe [instance $case $suffix] $branch $model id}]
                lappend steps "echo golden [string tolower $branch]_$index = [join $probes]"
                lappend expect [string tolower $branch]_$index
            }
        }
        set tokens [dict create header $mismatch temp [dict get $point temp] netlist $netlist \
            vdd [golden::gain::supply $point $profile] channels [join $lines \n] steps [join $steps \n]]
        lappend runs [dict create name margins_samples_$start folder [file join $folder samples_$start] \
            seed [expr {$seed + $start - 1}] deck [golden::constants::fill operating.spice $tokens] \
            expect $expect point samples copies [llength $suffixes]]
    }
    return $runs
}

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

# A list of numbers of the expected length, or an error naming the deck
proc golden::margins::values {figures name count deck} {
    if {![dict exists $figures $name]} {
        refuse "figure $name is missing: deck $deck"
    }
    set values [dict get $figures $name]
    if {[llength $values] != $count} {
        refuse "$name holds [llength $values] values, $count expected: deck $deck"
    }
    return [lmap value $values {golden::checks::value $value $name $deck}]
}

# Margins of one corner point: a dict device -> list of {margin current}
# over the cases, in case order
proc golden::margins::read_point {figures transistors cases deck} {
    set count [expr {[llength $transistors] / 2}]
    set table {}
    set index 0
    foreach case $cases {
        incr index
        set vds [values $figures vds_$index $count $deck]
        set vdsat [values $figures vdsat_$index $count $deck]
        set id [values $figures id_$index $count $deck]
        set position 0
        foreach {device model} $transistors {
            dict lappend table $device [list \
                [expr {[lindex $vds $position] - [lindex $vdsat $position]}] \
                [expr {abs([lindex $id $position])}]]
            incr position
        }
    }
    return $table
}

# Branch currents of the samples: a dict branch -> per case, the list of
# the copies' currents
proc golden::margins::read_samples {figures cases copies deck} {
    variable branches
    set table {}
    foreach branch $branches {
        set index 0
        foreach case $cases {
            incr index
            dict lappend table $branch [lmap value \
                [values $figures [string tolower $branch]_$index $copies $deck] {expr {abs($value)}}]
        }
    }
    return $table
}

# ------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------

# Limit of a device's margin in a case, or "" where its role exempts it
proc golden::margins::limit {device case} {
    variable saturation
    variable slope_floor
    if {[role $device $case] ne ""} {
        return ""
    }
    return [expr {[dict get $case kind] eq "slope" ? $slope_floor : $saturation}]
}

# Every margin and branch current of the points and samples against its
# limit. Returns a dict: misses (each a dict of device, case label,
# where, figure, limit and text), worst (device -> least margin over the
# cases its limit holds in, where and case) and floor (least branch
# share, where and case).
proc golden::margins::judge {points samples cases} {
    variable branches
    variable branch_floor
    set quiet [quiescent $cases]
    set misses {}
    set worst {}
    set floor [dict create share Inf where "" case "" branch ""]

    dict for {where table} $points {
        dict for {device rows} $table {
            if {[llength $rows] != [llength $cases]} {
                refuse "$device at $where has [llength $rows] cases, [llength $cases] expected"
            }
            set index 0
            foreach row $rows case $cases {
                lassign $row margin current
                set limit [limit $device $case]
                if {$limit ne ""} {
                    if {![dict exists $worst $device] || $margin < [dict get $worst $device margin]} {
                        dict set worst $device [dict create margin $margin where $where \
                            case [dict get $case label] limit $limit]
                    }
                    if {$margin < $limit} {
                        lappend misses [dict create device $device case [dict get $case label] \
                            where $where figure $margin limit $limit \
                            text [format "%s %s, %s: Vds - Vdsat %.1f mV under %.0f mV" \
                                $device [dict get $case label] $where [expr {1e3 * $margin}] [expr {1e3 * $limit}]]]
                    }
                }
                incr index
            }
        }
        foreach branch $branches {
            if {![dict exists $table $branch]} {
                refuse "the netlist has no folded branch device $branch"
            }
            set currents [lmap row [dict get $table $branch] {lindex $row 1}]
            set floor [branch_floor $branch $currents $cases $quiet $where $floor misses]
        }
    }
    dict for {branch per_case} $samples {
        set count [llength [lindex $per_case 0]]
        for {set copy 0} {$copy < $count} {incr copy} {
            set currents [lmap values $per_case {lindex $values $copy}]
            set floor [branch_floor $branch $currents $cases $quiet "sample [expr {$copy + 1}]" $floor misses]
        }
    }
    return [dict create misses $misses worst $worst floor $floor]
}

# One branch's currents over the cases against the floor; appends its
# misses and returns the least share found so far
proc golden::margins::branch_floor {branch currents cases quiet where floor missesName} {
    variable branch_floor
    upvar 1 $missesName misses
    set reference [lindex $currents $quiet]
    if {!($reference > 0)} {
        refuse "$branch at $where carries no quiescent current"
    }
    foreach current $currents case $cases {
        set share [expr {$current / $reference}]
        if {$share < [dict get $floor share]} {
            set floor [dict create share $share where $where case [dict get $case label] branch $branch]
        }
        if {$share < $branch_floor} {
            lappend misses [dict create device $branch case [dict get $case label] \
                where $where figure $share limit $branch_floor \
                text [format "%s %s, %s: branch current %.3g A, %.1f %% of its quiescent %.3g A, under %.0f %%" \
                    $branch [dict get $case label] $where $current [expr {100 * $share}] \
                    $reference [expr {100 * $branch_floor}]]]
        }
    }
    return $floor
}

# ------------------------------------------------------------------
# Check
# ------------------------------------------------------------------

# Runs the nine corner points and the mismatch samples on a channel
# netlist and judges them. Returns the judgement with the points' tables.
proc golden::margins::check {profile netlist_path folder args} {
    variable samples
    set jobs [golden::runner::cores]
    set label margins
    set count $samples
    foreach {option value} $args {
        switch -- $option {
            -jobs    {set jobs $value}
            -label   {set label $value}
            -samples {set count $value}
            default  {refuse "unknown option $option"}
        }
    }
    if {![string is integer -strict $count] || $count < 0} {
        refuse "sample count '$count' is not a whole number"
    }
    if {[catch {open $netlist_path} channel]} {
        refuse "cannot read the channel netlist $netlist_path"
    }
    set text [read $channel]
    close $channel
    set transistors [transistors $text]
    set name [dict get $profile name]
    set netlist [file normalize $netlist_path]
    set cases [cases $profile]

    set runs {}
    foreach point [dict keys $golden::gain::points] {
        lappend runs [point_run $profile $name $netlist $point $folder $transistors $cases]
    }
    if {$count > 0} {
        lappend runs {*}[sample_runs $profile $name $netlist $folder $transistors $cases $count]
    }
    set results [golden::runner::run_all [lmap run $runs {dict filter $run key name folder deck expect seed}] \
        -jobs $jobs -label $label]

    set points {}
    set sampled {}
    foreach run $runs {
        set deck [file join [file normalize [dict get $run folder]] deck.spice]
        set figures [dict get $results [dict get $run name]]
        if {[dict get $run point] eq "samples"} {
            dict for {branch per_case} [read_samples $figures $cases [dict get $run copies] $deck] {
                if {![dict exists $sampled $branch]} {
                    dict set sampled $branch $per_case
                    continue
                }
                dict set sampled $branch [lmap old [dict get $sampled $branch] new $per_case {
                    concat $old $new
                }]
            }
        } else {
            dict set points [dict get $run point] [read_point $figures $transistors $cases $deck]
        }
    }
    set judged [judge $points $sampled $cases]
    dict set judged points $points
    dict set judged cases $cases
    return $judged
}

# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

# Markdown tables of each device's least margin at each point, near the
# peak and while holding, and while tracking the full slope, over the
# cases its limit holds in, with the exempt cases named below
proc golden::margins::write {judged path source} {
    variable roles
    set points [dict get $judged points]
    set cases [dict get $judged cases]
    set names [dict keys $points]
    set devices [dict keys [dict get $points [lindex $names 0]]]
    set channel [open $path w]
    puts $channel "<!-- Generated by bin/golden size from $source. Do not edit. -->"
    puts $channel "# Saturation margins"
    foreach {title kinds} {
        "Near the peak and while holding (limit 100 mV)" {near holding}
        "Tracking the full slope (limit 0 mV)" {slope}
    } {
        puts $channel ""
        puts $channel "## $title"
        puts $channel ""
        puts $channel "Least Vds - Vdsat of each transistor in mV, over the cases in which its limit holds."
        puts $channel ""
        puts $channel "| Device | [join $names { | }] | Worst case |"
        puts $channel "|---[string repeat {|---} [llength $names]]|---|"
        foreach device $devices {
            set row {}
            set worst Inf
            set where ""
            foreach name $names {
                set least Inf
                foreach entry [dict get $points $name $device] case $cases {
                    if {[dict get $case kind] ni $kinds || [limit $device $case] eq ""} continue
                    set margin [lindex $entry 0]
                    set least [expr {min($least, $margin)}]
                    if {$margin < $worst} {
                        set worst $margin
                        set where "[dict get $case label], $name"
                    }
                }
                lappend row [expr {$least == Inf ? "exempt" : [format %.0f [expr {1e3 * $least}]]}]
            }
            puts $channel "| $device | [join $row { | }] | $where |"
        }
    }
    puts $channel ""
    set floor [dict get $judged floor]
    puts $channel [format "Least folded-branch current: %.1f %% of its quiescent current (%s, %s, %s)." \
        [expr {100 * [dict get $floor share]}] [dict get $floor branch] [dict get $floor case] [dict get $floor where]]
    puts $channel ""
    puts $channel "| Device | Cases exempt | Reason |"
    puts $channel "|---|---|---|"
    foreach {device kind level reason} $roles {
        puts $channel "| $device | $kind, [expr {$level eq "*" ? "every level" : [string map {_ " "} $level]}] | $reason |"
    }
    close $channel
}
