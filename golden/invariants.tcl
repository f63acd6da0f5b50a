# ------------------------------------------------------------------
# invariants.tcl -- each budget term against the bench that isolates it
# ------------------------------------------------------------------
#
# The budget of bin/golden size gives the ten error terms of the paper's
# Section 2.2 (Analog CMOS peak detect and hold circuits, Part 1) and the
# M1 drive of Eq. 1, each for the condition of its isolating bench. The
# benches in invariants/ run on the sized channel's netlist, with
# stand-ins in the bench only, and each bench figure is compared with
# its term: same sign, ratio between 0.7 and 1.4.

package require Tcl 8.6
package require math::statistics

foreach source {checks runner constants netlist gain views} {
    if {[info commands ::golden::${source}::*] eq ""} {
        source [file join [file dirname [file normalize [info script]]] $source.tcl]
    }
}

namespace eval golden::invariants {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable band {0.7 1.4}

    # A listed miss keeps its figures while each stays within this share
    # of the listed value, or within the floor for figures near zero.
    variable share 0.02
    variable floor {V 2e-6 A 2e-9}

    # The benches run at the budget's point
    variable point {process tt temp 27}

    # Slow peaks: CR-RC2 pulses of this many times the profile's peaking
    # time, so that the slope and curvature at the peak leave only the
    # static terms. The falling edge of the Cc bench comes this long after
    # the peak, once the OTA has turned M1 off.
    variable slowness 20
    variable edge_delay 2e-6

    # Offset: samples of the input pair, seed, and the servo that holds
    # the pair's drain currents equal
    variable samples 40
    variable seed 1101
    variable servo 1e6

    # Devices of the OTA. The ideal-gain bench replaces all of them; the
    # offset bench keeps the input pair and its tail and replaces the rest.
    variable ota {XMI1 XMI2 XMT XMP1 XMP2 XMC1 XMC2 XMN3 XMN4 XML1 XML2 XMS XRP*}
    variable after_pair {XMP1 XMP2 XMC1 XMC2 XMN3 XMN4 XML1 XML2 XMS XRP*}

    # Drain voltage of the input pair in the offset bench, V below vdd
    variable pair_drain 0.4

    # Hold-side input device, which the turn-off bench takes out
    variable hold_side XMI1

    # Solver settings: the benches as compared, and ten times tighter
    # tolerances at half the time step, whose difference is each bench
    # figure's resolution. A bench figure must stand this many times
    # above its resolution.
    variable settings {
        default {options ""                     fine 0.1n   slow 5n}
        tight   {options ".options reltol=1e-4" fine 0.05n  slow 2.5n}
    }
    variable resolved 5

    # The benches print six significant digits, so a resolution is never
    # taken below the last digit of a millivolt or microampere figure
    variable last_digit {V 1e-8 A 1e-11}

    # Terms in the order of the budget, each with its bench, figure unit
    # and the budget rows that make up its estimate
    variable terms {
        turnoff         {rows {cgd qch}         unit V bench turnoff}
        cd              {rows cd                unit V bench turnoff}
        a0              {rows a0                unit V bench gain}
        vocm            {rows vocm              unit V bench {slow gain}}
        offset          {rows offset            unit V bench offset}
        cmrr_input_min  {rows cmrr_input_min    unit V bench {slow gain}}
        cmrr_input_max  {rows cmrr_input_max    unit V bench {slow gain}}
        cc              {rows cc                unit V bench slow}
        ci              {rows ci                unit V bench slow}
        speed           {rows speed             unit V bench {speed slow turnoff}}
    }
    variable drive_points {tt_27 ss_m40 ss_85}
}

proc golden::invariants::refuse {message} {
    return -code error -errorcode {GOLDEN INVARIANTS} "invariants: $message"
}

# ------------------------------------------------------------------
# Budget and listed misses
# ------------------------------------------------------------------

# A file's text, read as the views command reads its own
proc golden::invariants::text_of {path what} {
    if {[catch {golden::views::slurp $path} text]} {
        refuse "$what: $text"
    }
    return $text
}

# Lines of a CSV file after its header, each with its line number.
# Blank lines and comments are skipped; the first other line must be
# the header.
proc golden::invariants::rows {path what header} {
    set text [text_of $path "the $what"]
    set found {}
    set number 0
    set seen 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        if {!$seen} {
            if {$line ne $header} {
                refuse "$path:$number: the header is not $header"
            }
            set seen 1
            continue
        }
        lappend found $number $line
    }
    if {!$seen} {
        refuse "$path holds no $what"
    }
    return $found
}

# Rows of budget.csv: term -> value in SI units
proc golden::invariants::read_budget {path} {
    set rows {}
    foreach {number line} [rows $path budget "term,equation,bench,value_V,paper_V,note"] {
        # term,equation,"bench",value,paper,"note"
        if {![regexp {^([A-Za-z0-9_]+),([^,]*),"([^"]*)",([^,]*),([^,]*),"[^"]*"$} $line -> term equation bench value paper]} {
            refuse "$path:$number: unparsed line '$line'"
        }
        if {![golden::checks::number $paper ignored]} {
            refuse "$path:$number: the paper's form '$paper' of $term is not a number"
        }
        if {![golden::checks::number $value parsed]} {
            refuse "$path:$number: value '$value' of $term is not a number"
        }
        if {[dict exists $rows $term]} {
            refuse "$path:$number: $term is given twice"
        }
        dict set rows $term $parsed
    }
    return $rows
}

# invariants/misses: one term a line, "TERM budget X bench Y REASON"
proc golden::invariants::read_misses {path} {
    set text [text_of $path "the listed misses"]
    set misses {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+budget\s+(\S+)\s+bench\s+(\S+)\s+(\S.*)$} $line -> term budget bench reason]} {
            refuse "$path:$number: a listed miss needs 'TERM budget X bench Y' and a reason"
        }
        foreach value [list $budget $bench] {
            if {![golden::checks::number $value parsed]} {
                refuse "$path:$number: '$value' of $term is not a number"
            }
        }
        if {[string match m1_drive* $term]} {
            refuse "$path:$number: the M1-drive comparison is never a listed miss"
        }
        if {[dict exists $misses $term]} {
            refuse "$path:$number: $term is listed twice"
        }
        dict set misses $term [dict create budget $budget bench $bench reason $reason]
    }
    return $misses
}

# ------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------

# One term: pass when both figures have the same sign and the ratio of
# bench to budget lies in the band. A zero budget can't be compared by
# ratio and fails.
proc golden::invariants::compare {term budget bench} {
    variable band
    foreach {what value} [list budget $budget bench $bench] {
        if {![golden::checks::number $value parsed]} {
            refuse "$term: the $what figure '$value' is not a number"
        }
    }
    if {$budget == 0} {
        return [dict create budget $budget bench $bench ratio none state fail]
    }
    # The tool's own comparison: a ratio of the other sign is out of band
    set check [golden::checks::compare $term $bench $budget "invariant $term" invariants -band $band]
    return [dict create budget $budget bench $bench ratio [dict get $check ratio] \
        state [dict get $check status]]
}

# Whether a listed figure still stands for the figure found now
proc golden::invariants::same {listed found unit} {
    variable share
    variable floor
    set allowed [expr {max($share * abs($listed), [dict get $floor $unit])}]
    return [expr {abs($found - $listed) <= $allowed}]
}

proc golden::invariants::show {value unit} {
    return [format "%.4g %s" $value $unit]
}

# Lines to print and the count of failures. comparisons: term -> the dict
# of compare plus unit.
proc golden::invariants::judge {comparisons misses} {
    set lines {}
    set failed 0
    dict for {term miss} $misses {
        if {![dict exists $comparisons $term]} {
            lappend lines "invariant failed: the listed miss $term names no compared term"
            incr failed
        }
    }
    dict for {term found} $comparisons {
        set unit [dict get $found unit]
        set budget [dict get $found budget]
        set bench [dict get $found bench]
        set figures "budget [show $budget $unit] bench [show $bench $unit]"
        set listed [dict exists $misses $term]
        if {[dict get $found state] eq "pass"} {
            if {$listed} {
                lappend lines "invariant failed: $term is listed as a miss but passes now, $figures ratio [dict get $found ratio]"
                incr failed
            } else {
                lappend lines "invariant passed: $term $figures ratio [dict get $found ratio]"
            }
            continue
        }
        if {!$listed} {
            lappend lines "invariant failed: $term $figures ratio [dict get $found ratio]"
            incr failed
            continue
        }
        set miss [dict get $misses $term]
        if {![same [dict get $miss budget] $budget $unit] || ![same [dict get $miss bench] $bench $unit]} {
            lappend lines "invariant failed: $term listed miss changed, listed budget [show [dict get $miss budget] $unit] bench [show [dict get $miss bench] $unit], now $figures"
            incr failed
            continue
        }
        lappend lines "invariant listed miss: $term $figures ratio [dict get $found ratio] ([dict get $miss reason])"
    }
    return [list $lines $failed]
}

# ------------------------------------------------------------------
# Netlist stand-ins
# ------------------------------------------------------------------

# The netlist without the instances of the top cell that the patterns
# name. Each pattern must name at least one instance.
proc golden::invariants::standin {text patterns} {
    set kept {}
    set hits [dict create]
    foreach pattern $patterns {dict set hits $pattern 0}
    foreach line [golden::netlist::lines $text] {
        set name [lindex [regexp -all -inline {\S+} $line] 0]
        set drop 0
        foreach pattern $patterns {
            if {$name ne "" && [string match -nocase $pattern $name]} {
                dict incr hits $pattern
                set drop 1
            }
        }
        if {!$drop} {lappend kept $line}
    }
    dict for {pattern count} $hits {
        if {$count == 0} {
            refuse "no instance of the netlist matches $pattern"
        }
    }
    return [join $kept \n]
}

# Subcircuit name of a netlist, which must hold exactly one
proc golden::invariants::cell {text} {
    if {[catch {golden::netlist::cell $text} name]} {
        refuse $name
    }
    return $name
}

# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

# A bench of invariants/ with its tokens filled, as the tool fills its decks
proc golden::invariants::fill {file tokens} {
    if {[catch {golden::constants::fill $file $tokens invariants} text]} {
        refuse $text
    }
    return $text
}

proc golden::invariants::write_netlist {text path} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return [file normalize $path]
}

# CR-RC2 control steps for one slow pulse to a level, with the falling
# edge after the peak. meas keeps the seven digits that it prints, so
# every figure is measured on a difference that is already small.
proc golden::invariants::slow_steps {suffix amplitude tau start edge tail step} {
    set peak [expr {$start + 2 * $tau}]
    set before [expr {$edge - 10e-9}]
    set after [expr {$edge + 400e-9}]
    set steps [list \
        "alterparam amp = $amplitude" \
        "reset" \
        "tran $step [expr {$edge + 500e-9}] 0 $step" \
        "let difference = v(xdut.hold) - v(in)" \
        "meas tran error_$suffix find difference at=$peak" \
        "meas tran gate_$suffix find v(xdut.gate) at=$peak" \
        "meas tran input_$suffix find v(in) at=$peak" \
        "echo golden error_$suffix = \$&error_$suffix" \
        "echo golden gate_$suffix = \$&gate_$suffix" \
        "echo golden input_$suffix = \$&input_$suffix" \
        "meas tran held_$suffix find v(xdut.hold) at=$before" \
        "let moved = v(xdut.hold) - held_$suffix" \
        "meas tran before_$suffix find moved at=$before" \
        "meas tran after_$suffix find moved at=$after" \
        "let edge_$suffix = after_$suffix - before_$suffix" \
        "echo golden edge_$suffix = \$&edge_$suffix"]
    # The common source of the pair, where the OTA has one
    if {$tail} {
        lappend steps \
            "meas tran source_$suffix find v(xdut.tail) at=$before" \
            "let swing = v(xdut.tail) - source_$suffix" \
            "meas tran stepped_$suffix find swing at=$after" \
            "echo golden tail_$suffix = \$&stepped_$suffix"
    }
    lappend steps "destroy all"
    return [join $steps \n]
}

# Runs of every bench. budget: the budget's rows. setting: a key of
# settings; the runs of a setting other than the default carry its name.
proc golden::invariants::runs {profile budget netlist_path folder {setting default}} {
    variable settings
    variable hold_side
    variable point
    variable slowness
    variable edge_delay
    variable samples
    variable seed
    variable servo
    variable ota
    variable after_pair
    variable pair_drain
    variable drive_points

    if {![file readable $netlist_path]} {
        refuse "cannot read the channel netlist $netlist_path"
    }
    set channel [open $netlist_path]
    set text [read $channel]
    close $channel
    set name [cell $text]
    set netlist [file normalize $netlist_path]

    foreach key {vdd hold_cap slope_max input_min input_max baseline peaking_time} {
        set $key [golden::constants::profile_value $profile $key]
    }
    foreach row [concat a0max [lmap p $drive_points {string cat m1_drive_ $p}]] {
        if {![dict exists $budget $row]} {
            refuse "the budget gives no $row"
        }
    }
    set library [golden::runner::library]
    set header [golden::gain::header $library [dict get $point process]]
    set temp [dict get $point temp]
    set ibias $golden::gain::ibias
    set middle [expr {($input_min + $input_max) / 2.0}]
    if {![dict exists $settings $setting]} {
        refuse "no solver setting $setting"
    }
    set solver [dict get $settings $setting]
    set tag [expr {$setting eq "default" ? "" : "_$setting"}]
    set folder [file join $folder {*}[expr {$tag eq "" ? "" : $setting}]]
    set base [dict create header $header temp $temp netlist $netlist cell $name vdd $vdd \
        ibias $ibias baseline $baseline options [dict get $solver options] step [dict get $solver fine]]
    set runs {}

    # Turn-off charge: the gate at the Eq. 1 gate, stepped to vdd when
    # the hold node crosses input_min and input_max; Rh shorted and the
    # hold-side input device out. The step is read 1 ns after the edge.
    set ramp [expr {$input_max / $slope_max}]
    set bare [write_netlist [standin $text [list $hold_side]] [file join $folder netlists turnoff.spice]]
    lappend runs [dict create name turnoff$tag folder [file join $folder turnoff] \
        deck [fill turnoff.spice [dict merge $base [dict create netlist $bare \
            gate [dict get $budget m1_drive_tt_27] low $input_min high $input_max \
            search [format %.4g [expr {201e-9 + 3 * $ramp}]] \
            settle 1e-9]]] \
        expect {level_low level_high step_low step_high}]

    # Triangular peak at V'imax with a 1 ps fall; Rh shorted
    set rise [expr {($input_max - $baseline) / $slope_max}]
    lappend runs [dict create name speed$tag folder [file join $folder speed] \
        deck [fill speed.spice [dict merge $base [dict create \
            peak $input_max start 1e-06 top [format %.9g [expr {1e-6 + $rise}]] \
            fall [format %.9g [expr {1e-6 + $rise + 1e-12}]] \
            stop [format %.6g [expr {1e-6 + $rise + 500e-9}]] \
            held [format %.6g [expr {1e-6 + $rise + 400e-9}]] \
            lag [format %.6g [expr {1e-6 + $rise - 1e-9}]]]]] \
        expect {error lag}]

    # Slow peaks at three levels, on the channel and on the ideal-gain
    # stand-in
    set tau [expr {$slowness * $peaking_time / 2.0}]
    set start 1e-6
    set edge [expr {$start + 2 * $tau + $edge_delay}]
    set levels [dict create min $input_min mid $middle max $input_max]
    set steps {}
    set ideal_steps {}
    dict for {suffix level} $levels {
        lappend steps [slow_steps $suffix [expr {$level - $baseline}] $tau $start $edge 1 [dict get $solver slow]]
        lappend ideal_steps [slow_steps $suffix [expr {$level - $baseline}] $tau $start $edge 0 [dict get $solver slow]]
    }
    set slow_tokens [dict merge $base [dict create tau $tau start $start edge $edge slowness $slowness \
        steps [join $steps \n]]]
    set expect {}
    foreach suffix [dict keys $levels] {
        lappend expect error_$suffix gate_$suffix input_$suffix edge_$suffix
    }
    lappend runs [dict create name slow$tag folder [file join $folder slow] \
        deck [fill slow.spice $slow_tokens] expect [concat $expect tail_max]]

    set ideal [write_netlist [standin $text $ota] [file join $folder netlists ideal_gain.spice]]
    lappend runs [dict create name gain$tag folder [file join $folder gain] \
        deck [fill gain.spice [dict merge $slow_tokens [dict create netlist $ideal \
            steps [join $ideal_steps \n] gain [dict get $budget a0max]]]] expect $expect]

    # Offset: the input pair and its tail of 40 channels, the rest ideal
    set pair [write_netlist [standin $text $after_pair] [file join $folder netlists pair.spice]]
    set copies {}
    set measures {}
    for {set index 1} {$index <= $samples} {incr index} {
        lappend copies \
            "xdut$index vdd 0 in out$index 0 ibias$index $name" \
            "ibias$index vdd ibias$index $ibias" \
            "vdrain_a$index drain xdut$index.d1 0" \
            "vdrain_b$index drain xdut$index.d2 0" \
            "bservo$index xdut$index.sense 0 V = v(in) + $servo * (i(vdrain_b$index) - i(vdrain_a$index))"
        lappend measures "let offset\[[expr {$index - 1}]\] = v(xdut$index.sense) - v(in)"
    }
    set mismatch [string map {".param MC_MM_SWITCH=0" ".param MC_MM_SWITCH=1"} $header]
    if {$mismatch eq $header} {
        refuse "the model header sets no MC_MM_SWITCH"
    }
    lappend runs [dict create name offset$tag folder [file join $folder offset] seed $seed \
        deck [fill offset.spice [dict merge $base [dict create header $mismatch netlist $pair \
            level $middle drain [expr {$vdd - $pair_drain}] samples $samples \
            copies [join $copies \n] measures [join $measures \n]]]] \
        expect offset]

    # M1 drive at the Eq. 1 gate of each drive point, drain at input_max
    foreach name_point $drive_points {
        set entry [dict get $golden::constants::points $name_point]
        set supply [dict get $entry vdd]
        if {$supply eq "profile"} {set supply $vdd}
        lappend runs [dict create name drive_$name_point$tag folder [file join $folder drive_$name_point] \
            deck [fill drive.spice [dict merge $base [dict create \
                header [golden::gain::header $library [dict get $entry corner]] \
                temp [dict get $entry temp] vdd $supply \
                gate [dict get $budget m1_drive_$name_point] drain $input_max]]] \
            expect current]
    }
    return $runs
}

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

# One figure of one bench, read as the gain tool reads its own
proc golden::invariants::one {results run name} {
    if {![dict exists $results $run]} {
        refuse "bench $run gave no figures"
    }
    if {[catch {golden::gain::single [dict get $results $run] $name invariants/$run} value]} {
        refuse $value
    }
    return $value
}

# Sample standard deviation
proc golden::invariants::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        refuse "$count samples can't give a spread"
    }
    foreach value $values {
        if {![golden::checks::number $value parsed]} {
            refuse "sample '$value' is not a number"
        }
    }
    return [math::statistics::stdev $values]
}

# Bench figures of every term from the benches' printed figures. Each
# figure is named as the bench prints it.
proc golden::invariants::figures {results profile {tag ""}} {
    variable samples
    variable drive_points
    set input_max [golden::constants::profile_value $profile input_max]
    set current [expr {[golden::constants::profile_value $profile hold_cap] \
        * [golden::constants::profile_value $profile slope_max]}]

    # Turn-off steps at two levels: a line through them, whose slope at
    # input_max is the drain-capacitance term and whose value at zero is
    # the turn-off charge of Cgd and the channel
    set low [one $results turnoff$tag level_low]
    set high [one $results turnoff$tag level_high]
    set step_low [one $results turnoff$tag step_low]
    set step_high [one $results turnoff$tag step_high]
    if {$high - $low < 0.5} {
        refuse "the turn-off levels $low V and $high V are too close for a slope"
    }
    set slope [expr {($step_high - $step_low) / ($high - $low)}]
    set figures [dict create \
        turnoff [expr {$step_low - $slope * $low}] \
        cd [expr {$slope * $input_max}]]

    # Static errors at the slow peaks
    foreach suffix {min mid max} {
        set real($suffix) [one $results slow$tag error_$suffix]
        set ideal($suffix) [one $results gain$tag error_$suffix]
        set edge($suffix) [one $results slow$tag edge_$suffix]
    }
    dict set figures a0 $ideal(mid)
    dict set figures vocm [expr {$real(mid) - $ideal(mid)}]
    dict set figures cmrr_input_min [expr {($real(min) - $ideal(min)) - ($real(mid) - $ideal(mid))}]
    dict set figures cmrr_input_max [expr {($real(max) - $ideal(max)) - ($real(mid) - $ideal(mid))}]

    # Falling edge after a held peak at input_max; the part of it that
    # grows with the held level between the middle level and input_max,
    # taken to input_max as Eq. 13 scales
    dict set figures cc $edge(max)
    set mid_level [one $results slow$tag input_mid]
    set max_level [one $results slow$tag input_max]
    dict set figures ci [expr {($edge(max) - $edge(mid)) / ($max_level - $mid_level) * $max_level}]

    # Finite speed: the triangular peak's error less the static error,
    # the turn-off charge and the edge coupling at input_max
    dict set figures speed [expr {[one $results speed$tag error] - $real(max) - $step_high - $edge(max)}]

    # Offset spread of the pair
    if {![dict exists $results offset$tag offset]} {
        refuse "bench offset$tag printed no offset"
    }
    set offsets [dict get $results offset$tag offset]
    if {[llength $offsets] != $samples} {
        refuse "bench offset printed [llength $offsets] samples, $samples expected"
    }
    dict set figures offset [sigma $offsets]

    # M1 current at each point's Eq. 1 gate
    foreach name $drive_points {
        dict set figures m1_drive_$name [one $results drive_$name$tag current]
    }
    return [dict create figures $figures current $current \
        info [dict create level_low $low level_high $high step_low $step_low step_high $step_high \
            lag [one $results speed$tag lag] triangle [one $results speed$tag error] \
            gate_mid [one $results gain$tag gate_mid] gate_min [one $results slow$tag gate_min] \
            gate_max [one $results slow$tag gate_max] tail_max [one $results slow$tag tail_max]]]
}

# Comparisons of every term: term -> compare dict with unit
proc golden::invariants::comparisons {budget figures current} {
    variable terms
    variable drive_points
    set found {}
    dict for {term entry} $terms {
        set estimate 0.0
        foreach row [dict get $entry rows] {
            if {![dict exists $budget $row]} {
                refuse "the budget gives no $row"
            }
            set estimate [expr {$estimate + [dict get $budget $row]}]
        }
        if {![dict exists $figures $term]} {
            refuse "no bench figure of $term"
        }
        dict set found $term [dict merge [compare $term $estimate [dict get $figures $term]] \
            [dict create unit [dict get $entry unit]]]
    }
    foreach name $drive_points {
        set term m1_drive_$name
        if {![dict exists $figures $term]} {
            refuse "no bench figure of $term"
        }
        dict set found $term [dict merge [compare $term $current [dict get $figures $term]] \
            [dict create unit A]]
    }
    return $found
}

# ------------------------------------------------------------------
# Command
# ------------------------------------------------------------------

proc golden::invariants::write_report {comparisons info path} {
    set channel [open $path w]
    puts $channel "# Written by bin/golden invariants from the benches in invariants/."
    puts $channel "term,budget,bench,ratio,state,unit"
    dict for {term found} $comparisons {
        puts $channel [join [list $term [format %.6g [dict get $found budget]] \
            [format %.6g [dict get $found bench]] [dict get $found ratio] \
            [dict get $found state] [dict get $found unit]] ,]
    }
    dict for {key value} $info {
        puts $channel "# $key [format %.6g $value]"
    }
    close $channel
}

# invariants/resolution.csv: term -> resolution, in the figure's unit
proc golden::invariants::read_resolution {path} {
    set found {}
    foreach {number line} [rows $path "resolution file" "term,bench,tight,resolution,unit"] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            refuse "$path:$number: unparsed line '$line'"
        }
        lassign $fields term bench tight resolution unit
        foreach value [list $bench $tight $resolution] {
            if {![golden::checks::number $value parsed]} {
                refuse "$path:$number: '$value' of $term is not a number"
            }
        }
        if {$resolution < 0} {
            refuse "$path:$number: the resolution $resolution of $term is negative"
        }
        if {[dict exists $found $term]} {
            refuse "$path:$number: $term is given twice"
        }
        dict set found $term $resolution
    }
    return $found
}

# A line and a failure for every bench figure under the resolved
# multiple of its resolution
proc golden::invariants::resolve {comparisons resolution} {
    variable resolved
    set lines {}
    set failed 0
    dict for {term found} $comparisons {
        if {![dict exists $resolution $term]} {
            refuse "the resolution file gives no $term"
        }
        set limit [expr {$resolved * [dict get $resolution $term]}]
        set bench [dict get $found bench]
        if {abs($bench) < $limit} {
            lappend lines "invariant failed: $term bench [show $bench [dict get $found unit]] is under $resolved times its resolution [show [dict get $resolution $term] [dict get $found unit]]"
            incr failed
        }
    }
    return [list $lines $failed]
}

proc golden::invariants::write_resolution {default tight path source} {
    variable last_digit
    set channel [open $path w]
    puts $channel "# Generated by $source. Do not edit."
    puts $channel "# Each bench figure at the default tolerances and at reltol 1e-4 with"
    puts $channel "# half the time step; the difference, or the last printed digit where"
    puts $channel "# that is larger, is the figure's resolution."
    puts $channel "term,bench,tight,resolution,unit"
    dict for {term found} $default {
        set other [dict get $tight $term bench]
        set bench [dict get $found bench]
        puts $channel [join [list $term [format %.6g $bench] [format %.6g $other] \
            [format %.3g [expr {max(abs($bench - $other), [dict get $last_digit [dict get $found unit]])}]] \
            [dict get $found unit]] ,]
    }
    close $channel
}

# Options: -jobs N; -resolution SOURCE, which also runs every bench at the
# tight setting and writes the resolution file instead of reading it
proc golden::invariants::run {profile budget_path netlist_path misses_path resolution_path folder args} {
    set jobs [golden::runner::cores]
    set measure ""
    foreach {option value} $args {
        switch -- $option {
            -jobs {set jobs $value}
            -resolution {set measure $value}
            default {refuse "unknown option $option"}
        }
    }
    set budget [read_budget $budget_path]
    set misses [read_misses $misses_path]
    if {$measure eq ""} {
        set resolution [read_resolution $resolution_path]
    }
    file mkdir $folder
    set runs [runs $profile $budget $netlist_path $folder]
    if {$measure ne ""} {
        lappend runs {*}[runs $profile $budget $netlist_path $folder tight]
    }
    set results [golden::runner::run_all $runs -jobs $jobs -label "invariants"]
    set measured [figures $results $profile]
    set found [comparisons $budget [dict get $measured figures] [dict get $measured current]]
    lassign [judge $found $misses] lines failed
    write_report $found [dict get $measured info] [file join $folder invariants.csv]
    if {$measure ne ""} {
        set tight [figures $results $profile _tight]
        set other [comparisons $budget [dict get $tight figures] [dict get $tight current]]
        write_resolution $found $other $resolution_path $measure
        set resolution [read_resolution $resolution_path]
    }
    lassign [resolve $found $resolution] more count
    return [list [concat $lines $more] [expr {$failed + $count}]]
}
