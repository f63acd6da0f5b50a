# ------------------------------------------------------------------
# coupling.tcl -- wiring capacitance from sense and hold
# ------------------------------------------------------------------

# usage: tclsh layout/coupling.tcl NETLIST

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
foreach source {checks netlist} {
    if {[info commands ::golden::${source}::*] eq ""} {
        source [file join $root golden $source.tcl]
    }
}

namespace eval golden::coupling {
    # Coupling limits in fF. These nets swing at the peak or at reset.
    variable limits {
        sense-gate  1.0
        sense-x     0.5
        sense-rst   0.5
        sense-in    0.5
        hold-gate   0.5
        hold-x      0.5
        hold-rst    0.5
        hold-in     0.5
    }

    variable victims {sense hold}
}

proc golden::coupling::refuse {message} {
    return -code error -errorcode {GOLDEN COUPLING} $message
}

# ------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------

# Net of a piece, as Magic names it (NET__suffix), in lower case
# because SPICE names are.
proc golden::coupling::net {piece} {
    regsub {__.*$} [string tolower $piece] {} name
    return $name
}

# The netlist's lines with continuations joined.
proc golden::coupling::netlist {path} {
    if {![file isfile $path] || [catch {open $path} channel]} {
        refuse "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return [golden::netlist::lines $text]
}

# Returns {name first second value} of an R or C line, the value a
# plain number. Extra words are refused as well, because a multiplier
# or a model would change what the value means.
proc golden::coupling::element {line} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] != 4} {
        refuse "unparsed line '[string trim $line]': four words expected"
    }
    lassign $words name first second value
    if {![golden::checks::number $value parsed]} {
        refuse "unparsed line '[string trim $line]': value '$value' is not a number"
    }
    return [list $name $first $second $parsed]
}

proc golden::coupling::kind {line} {
    return [string toupper [string index [string trimleft $line] 0]]
}

# Every net named in an element or subcircuit line.
proc golden::coupling::nets {lines} {
    set found [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$first eq "" || [string index $first 0] eq "*"} continue
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} continue
            dict set found [net $word] 1
        }
    }
    return [dict keys $found]
}

# Wiring capacitance in F between nets, as a dict net -> net -> sum,
# filled both ways. R lines are only checked.
proc golden::coupling::sums {lines} {
    set sums [dict create]
    foreach line $lines {
        set kind [kind $line]
        if {$kind ni {R C}} continue
        lassign [element $line] name first second value
        if {$kind eq "R"} continue

        set first [net $first]
        set second [net $second]
        if {$first eq $second} continue
        foreach {from to} [list $first $second $second $first] {
            set total 0.0
            if {[dict exists $sums $from $to]} {
                set total [dict get $sums $from $to]
            }
            dict set sums $from $to [expr {$total + $value}]
        }
    }
    return $sums
}

# ------------------------------------------------------------------
# Table
# ------------------------------------------------------------------

# Limit of a pair in fF, or "" when the pair is not limited.
proc golden::coupling::limit {victim other} {
    variable limits
    if {[dict exists $limits $victim-$other]} {
        return [dict get $limits $victim-$other]
    }
    return ""
}

# Rows {victim other fF limit}, each victim's nets largest first.
proc golden::coupling::rows {lines} {
    variable victims
    variable limits
    # A limited net that is missing would pass unseen, so it fails.
    set present [nets $lines]
    set needed $victims
    foreach pair [dict keys $limits] {
        lappend needed {*}[split $pair -]
    }
    set sums [sums $lines]
    foreach net [lsort -unique $needed] {
        if {$net ni $present} {
            refuse "no $net net in the netlist"
        }
    }
    set rows {}
    foreach victim $victims {
        if {![dict exists $sums $victim]} continue
        set coupled {}
        dict for {other farad} [dict get $sums $victim] {
            lappend coupled [list $other [expr {$farad * 1e15}]]
        }
        # lsort is stable, so equal values stay in the order of names
        set coupled [lsort -index 0 $coupled]
        set coupled [lsort -real -decreasing -index 1 $coupled]
        foreach pair $coupled {
            lassign $pair other femto
            lappend rows [list $victim $other $femto [limit $victim $other]]
        }
    }
    return $rows
}

# Failure lines of the rows past their limits. A value equal to its
# limit in print passes, so float noise in a sum can't fail it.
proc golden::coupling::failures {rows} {
    set failed {}
    foreach row $rows {
        lassign $row victim other femto limit
        if {$limit ne "" && $femto > $limit * (1 + 1e-9)} {
            lappend failed [format "coupling failed: %s-%s %.3f fF above %s fF" \
                $victim $other $femto $limit]
        }
    }
    return $failed
}

proc golden::coupling::show {rows} {
    set width [string length "coupled to"]
    foreach row $rows {
        set width [expr {max($width, [string length [lindex $row 1]])}]
    }
    set lines [list [format "%-6s  %-*s  %9s  %s" net $width "coupled to" fF limit]]
    foreach row $rows {
        lassign $row victim other femto limit
        set mark "not limited"
        if {$limit ne ""} {
            set mark "limit $limit fF"
        }
        lappend lines [format "%-6s  %-*s  %9.3f  %s" $victim $width $other $femto $mark]
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------
# Command
# ------------------------------------------------------------------

proc golden::coupling::main {arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh layout/coupling.tcl NETLIST"
        return 1
    }
    if {[catch {rows [netlist [lindex $arguments 0]]} rows]} {
        puts stderr "coupling: $rows"
        return 1
    }

    puts [show $rows]
    set failed [failures $rows]
    if {[llength $failed] > 0} {
        puts [join $failed \n]
        return 1
    }
    set limited 0
    foreach row $rows {
        if {[lindex $row 3] ne ""} {incr limited}
    }
    puts "coupling: $limited pairs within limits"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [golden::coupling::main $argv]
}
