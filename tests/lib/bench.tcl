# ------------------------------------------------------------------
# bench.tcl -- run a bench deck against a stand-in channel
# ------------------------------------------------------------------

namespace eval bench {
    variable root      [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable work      [file join $root build benchtest]
    variable relative  0.01
    # floors for figures whose expected value is exactly zero
    variable floor     {V 2e-5  V/s 0.01  A 1e-8  {} 1e-4}
    variable units     {
        error_max V  error_0v5 V  error_1v5 V  error_2v5 V  overshoot V  inl V
        idd A  out_gain_min {}  droop V/s  droop_0v5 V/s  droop_2v5 V/s
    }
    # simulator settings as the sign-off tool gives them for sky130
    variable init {
        set num_threads=1
        set ng_nomodcheck
        set norefvalue
        set numdgt=10
        set ngbehavior=hsa
    }
}

# ------------------------------------------------------------------
# Known misses
# ------------------------------------------------------------------
# tests/misses holds one test name per line, then its reason. A listed test is
# given the knownBug constraint, so it is reported as skipped and never run.
proc bench::misses {} {
    variable root
    set path [file join $root tests misses]
    set found {}
    if {[file exists $path]} {
        set channel [open $path]
        foreach line [split [read $channel] \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} continue
            dict set found [lindex $line 0] [lrange $line 1 end]
        }
        close $channel
    }
    return $found
}

proc bench::constraint {name} {
    if {[dict exists [misses] $name]} {
        return knownBug
    }
    return {}
}

# ------------------------------------------------------------------
# Deck assembly and run
# ------------------------------------------------------------------
# Returns a dict: figures (name -> value text), faults (list), log (path).
proc bench::run {case deck standin {params {}}} {
    variable root
    variable work
    variable init

    set deckPath    [file join $root benches $deck]
    set standinPath [file join $root tests cases $standin]
    foreach path [list $deckPath $standinPath] {
        if {![file readable $path]} {
            error "no such file: [file tail $path]"
        }
    }

    set folder [file join $work $case]
    file delete -force $folder
    file mkdir $folder

    set channel [open $deckPath]
    set text [read $channel]
    close $channel

    # Drop the final .end, then add what the sign-off tool appends.
    set lines [split [string trimright $text] \n]
    if {![string equal -nocase [string trim [lindex $lines end]] .end]} {
        error "$deck does not end with .end"
    }
    set lines [lrange $lines 0 end-1]
    lappend lines "* case $case" ".include \"$standinPath\"" ".temp 27" ".param vdd=3.3"
    dict for {name value} $params {
        lappend lines ".param $name=$value"
    }
    lappend lines .end

    set channel [open [file join $folder deck.spice] w]
    puts $channel [join $lines \n]
    close $channel

    set channel [open [file join $folder .spiceinit] w]
    foreach line [split [string trim $init] \n] {
        puts $channel [string trim $line]
    }
    close $channel

    set log [file join $folder run.log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.spice >& run.log} message]
    cd $here

    set result [parse $log]
    if {$status} {
        dict lappend result faults "ngspice exited with an error: [lindex [split $message \n] 0]"
    }
    return $result
}

# ------------------------------------------------------------------
# Log parser
# ------------------------------------------------------------------
proc bench::parse {log} {
    set figures {}
    set faults {}
    if {![file readable $log]} {
        return [dict create figures {} faults [list "no log"] log $log]
    }
    set channel [open $log]
    set text [read $channel]
    close $channel

    set number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value]
                && [regexp "^$number\$" $value]} {
            dict set figures [string tolower $name] $value
        }
        if {[regexp -nocase {^\s*(error|fatal)\M|failed!|simulation\(s\) aborted|timestep too small} $line]} {
            lappend faults [string trim $line]
        }
    }
    return [dict create figures $figures faults $faults log $log]
}

# ------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------
# Returns one line per problem, so an empty result is a pass. A figure that is
# missing, unreadable or off its expected value is a problem, as is any
# simulator fault in the log.
proc bench::compare {result expected} {
    variable relative
    variable floor
    variable units

    set problems {}
    foreach fault [lrange [dict get $result faults] 0 4] {
        lappend problems "fault: $fault"
    }
    set figures [dict get $result figures]
    dict for {name want} $expected {
        if {![dict exists $figures $name]} {
            lappend problems "$name missing"
            continue
        }
        set got [dict get $figures $name]
        if {![string is double -strict $got]} {
            lappend problems "$name unreadable ($got)"
            continue
        }
        if {$want == 0} {
            set unit [expr {[dict exists $units $name] ? [dict get $units $name] : {}}]
            set tolerance [dict get $floor $unit]
        } else {
            set tolerance [expr {$relative*abs($want)}]
        }
        if {abs($got - $want) > $tolerance} {
            lappend problems [format "%s = %s, expected %.6g within %.3g" $name $got $want $tolerance]
        }
    }
    return [join $problems \n]
}
