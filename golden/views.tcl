# ------------------------------------------------------------------
# views.tcl -- filled schematic, symbol and netlists from the drawing
# ------------------------------------------------------------------

package require Tcl 8.6

foreach source {checks drawn} {
    if {[info commands ::golden::${source}::*] eq ""} {
        source [file join [file dirname [file normalize [info script]]] $source.tcl]
    }
}

namespace eval golden::views {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # The channel as drawn once in xschem, with placeholder sizes
    variable drawing xschem/channel.sch

    # The kit's settings, for the channel, and the kit's settings with this
    # project's views, for the testbenches that place the channel's symbol
    variable rcfiles {kit sky130A/libs.tech/xschem/xschemrc project xschem/xschemrc}

    # Symbol geometry: box half-width, pin stub and pin pitch
    variable box_half  120
    variable stub      40
    variable pitch     40
}

proc golden::views::refuse {message} {
    return -code error -errorcode {GOLDEN VIEWS} "views: $message"
}

proc golden::views::slurp {path} {
    if {![file readable $path]} {
        refuse "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------
# Reading an xschem file
# ------------------------------------------------------------------

# The records of an xschem file, each a Tcl list whose braces balance.
# A record may run over several lines.
proc golden::views::records {text what} {
    set records {}
    set pending ""
    foreach line [split $text \n] {
        if {$pending eq "" && [string trim $line] eq ""} continue
        append pending [expr {$pending eq "" ? "" : "\n"}] $line
        if {[info complete $pending]} {
            if {[catch {llength $pending}]} {
                refuse "$what: a record is not a list: [string range $pending 0 60]"
            }
            lappend records $pending
            set pending ""
        }
    }
    if {$pending ne ""} {
        refuse "$what: the last record does not close its braces"
    }
    if {[llength $records] == 0 || ![string match {v \{xschem version=*} [lindex $records 0]]} {
        refuse "$what is not an xschem file: it has no version record first"
    }
    return $records
}

# Value of one name=value word of an attribute string, or "" when the
# attribute is absent
proc golden::views::attribute {attributes key} {
    if {[regexp "(?:^|\\s)[string map {. \\.} $key]=(\"\[^\"\]*\"|\\S+)" $attributes -> value]} {
        return [string trim $value \"]
    }
    return ""
}

# Replaces the value of an attribute that the drawing carries
proc golden::views::replace {attributes key value what} {
    set pattern "(^|\\s)$key=\\S+"
    if {![regexp $pattern $attributes]} {
        refuse "$what has no $key attribute in the drawing"
    }
    regsub $pattern $attributes "\\1$key=$value" attributes
    return $attributes
}

# Kind of a kit symbol, or "" for a symbol that is not a device
proc golden::views::kind {symbol} {
    switch -glob -- $symbol {
        sky130_fd_pr/nfet*  -
        sky130_fd_pr/pfet*  { return mos }
        sky130_fd_pr/res_*  { return resistor }
        sky130_fd_pr/cap_*  { return capacitor }
        sky130_fd_pr/*      { refuse "no size filler for the kit symbol $symbol" }
    }
    return ""
}

# Ports of a drawing, in its order: a list of name and direction
proc golden::views::ports {records} {
    set directions {ipin.sym in opin.sym out iopin.sym inout}
    set ports {}
    foreach record $records {
        if {[lindex $record 0] ne "C" || ![dict exists $directions [lindex $record 1]]} continue
        set name [attribute [lindex $record 6] lab]
        if {$name eq ""} {
            refuse "a port of the drawing has no lab"
        }
        lappend ports $name [dict get $directions [lindex $record 1]]
    }
    if {[llength $ports] == 0} {
        refuse "the drawing has no port"
    }
    return $ports
}

# ------------------------------------------------------------------
# Size values
# ------------------------------------------------------------------

proc golden::views::positive {entry key device} {
    if {![dict exists $entry $key]} {
        refuse "the size of $device has no $key"
    }
    set text [dict get $entry $key]
    if {![golden::checks::number $text value] || $value <= 0} {
        refuse "$key of $device '$text' is not a positive number"
    }
    return $text
}

proc golden::views::count {entry key device least} {
    if {![dict exists $entry $key]} {
        refuse "the size of $device has no $key"
    }
    set text [dict get $entry $key]
    if {![string is integer -strict $text] || $text < $least} {
        refuse "$key of $device '$text' is not a whole number of $least or more"
    }
    return [expr {$text}]
}

# Width of a fixed-width poly resistor model, from its name
# (res_high_po_0p35 is 0.35 um wide)
proc golden::views::strip_width {model} {
    if {![regexp {_([0-9]+)p([0-9]+)$} $model -> whole fraction]} {
        refuse "no fixed width in the resistor model $model"
    }
    return "$whole.$fraction"
}

# An instance record as xschem writes it, with the symbol and the
# attributes in braces
proc golden::views::instance {symbol x y rotation flip attributes} {
    return "C \{$symbol\} $x $y $rotation $flip \{$attributes\}"
}

# ------------------------------------------------------------------
# Filling the drawing
# ------------------------------------------------------------------

# The drawing with every device's W, L, units and strip count taken from
# the sizes dict. A device of the drawing with no size, a size with no
# device in the drawing, or a value that is not a number is an error.
# A chain of strips is drawn as a vector instance NAME[K:0] whose inner
# nets are labelled name[K-1:0] (the device's name in lower case).
proc golden::views::fill {text sizes note {what "the drawing"}} {
    set records [records $text $what]
    if {[catch {dict size $sizes}]} {
        refuse "the sizes are not a dict"
    }
    set seen {}
    set chains {}
    set filled {}
    foreach record $records {
        if {[lindex $record 0] ne "C" || [llength $record] != 7} {
            lappend filled $record
            continue
        }
        lassign $record - symbol x y rotation flip attributes
        set kind [kind $symbol]
        if {$kind eq ""} {
            lappend filled $record
            continue
        }
        set name [attribute $attributes name]
        if {![regexp {^([A-Za-z][A-Za-z0-9_]*)(?:\[([0-9]+):0\])?$} $name -> device top]} {
            refuse "$what has a device named '$name'"
        }
        if {$device in $seen} {
            refuse "$what draws $device twice"
        }
        lappend seen $device
        if {![dict exists $sizes $device]} {
            refuse "no size for $device, which $what has"
        }
        set entry [dict get $sizes $device]
        if {[catch {dict size $entry}]} {
            refuse "the size of $device is not a list of keys and values"
        }
        set units [count $entry m $device 1]
        switch $kind {
            mos {
                set attributes [replace $attributes W [positive $entry w $device] $device]
                set attributes [replace $attributes L [positive $entry l $device] $device]
                set attributes [replace $attributes mult $units $device]
            }
            resistor {
                set model [attribute $attributes model]
                set width [strip_width $model]
                set w [positive $entry w $device]
                if {abs($w - $width) > 1e-9} {
                    refuse "$device is drawn as $model, $width um wide, but its size has w $w"
                }
                set attributes [replace $attributes L [positive $entry l $device] $device]
                set attributes [replace $attributes mult $units $device]
            }
            capacitor {
                set attributes [replace $attributes W [positive $entry w $device] $device]
                set attributes [replace $attributes L [positive $entry l $device] $device]
                set attributes [replace $attributes MF $units $device]
            }
        }
        # strips in series
        set series 1
        if {[dict exists $entry series]} {
            set series [count $entry series $device 1]
        }
        if {$top eq "" && $series > 1} {
            refuse "$device has $series strips in series, but $what draws it as one device"
        }
        if {$top ne ""} {
            if {$kind ne "resistor"} {
                refuse "$what chains $device, which is not a resistor"
            }
            if {$series < 2} {
                refuse "$what chains $device, so its size needs a series count of 2 or more"
            }
            set attributes [replace $attributes name "$device\[[expr {$series - 1}]:0\]" $device]
            dict set chains [string tolower $device] [list [expr {$top - 1}] [expr {$series - 2}]]
        }
        lappend filled [instance $symbol $x $y $rotation $flip $attributes]
    }
    dict for {device entry} $sizes {
        if {$device ni $seen} {
            refuse "the sizes have $device, which $what does not draw"
        }
    }

    # inner nets of the chains
    set result {}
    foreach record $filled {
        if {[lindex $record 0] eq "C" && [lindex $record 1] in {lab_pin.sym lab_wire.sym}} {
            set attributes [lindex $record 6]
            dict for {net span} $chains {
                lassign $span old new
                set attributes [string map [list "$net\[$old:0\]" "$net\[$new:0\]"] $attributes]
            }
            set record [instance {*}[lrange $record 1 5] $attributes]
        }
        lappend result $record
    }

    # the note goes into the version record, which xschem does not draw
    set version [lindex $result 0]
    regexp {^v \{([^\n\}]*)} $version -> header
    lset result 0 "v \{$header\n* $note\n\}"
    return "[join $result \n]\n"
}

# ------------------------------------------------------------------
# Symbol
# ------------------------------------------------------------------

# Side of a port on the symbol: inputs left, outputs right, supplies
# named vdd* on top and vss* or gnd* below, other inout ports left
proc golden::views::side {name direction} {
    if {$direction eq "out"} {return right}
    if {$direction eq "inout"} {
        if {[string match -nocase vdd* $name]} {return top}
        if {[string match -nocase vss* $name] || [string match -nocase gnd* $name]} {return bottom}
    }
    return left
}

# Positions spread about zero at the pin pitch
proc golden::views::spread {count} {
    variable pitch
    set positions {}
    for {set index 0} {$index < $count} {incr index} {
        lappend positions [expr {($index - ($count - 1) / 2.0) * $pitch}]
    }
    return $positions
}

proc golden::views::symbol {ports note} {
    variable box_half
    variable stub
    variable pitch
    set sides {left {} right {} top {} bottom {}}
    foreach {name direction} $ports {
        dict lappend sides [side $name $direction] $name
    }
    set rows [expr {max(1, [llength [dict get $sides left]], [llength [dict get $sides right]])}]
    set half_height [expr {$rows * $pitch / 2 + 20}]
    set columns [expr {max(1, [llength [dict get $sides top]], [llength [dict get $sides bottom]])}]
    set half_width [expr {max($box_half, $columns * $pitch / 2 + 20)}]

    # pin points
    set points {}
    foreach name [dict get $sides left] y [spread [llength [dict get $sides left]]] {
        dict set points $name [list [expr {-$half_width - $stub}] $y left]
    }
    foreach name [dict get $sides right] y [spread [llength [dict get $sides right]]] {
        dict set points $name [list [expr {$half_width + $stub}] $y right]
    }
    foreach name [dict get $sides top] x [spread [llength [dict get $sides top]]] {
        dict set points $name [list $x [expr {-$half_height - $stub}] top]
    }
    foreach name [dict get $sides bottom] x [spread [llength [dict get $sides bottom]]] {
        dict set points $name [list $x [expr {$half_height + $stub}] bottom]
    }

    set lines {}
    lappend lines "v \{xschem version=3.4.5 file_version=1.2\n* $note\n\}"
    lappend lines "G \{\}"
    lappend lines "K \{type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n\}"
    lappend lines "V \{\}" "S \{\}" "E \{\}"
    lappend lines [format "B 4 %g %g %g %g {fill=false}" [expr {-$half_width}] [expr {-$half_height}] \
        $half_width $half_height]
    # pins in the ports' order, which sets the subcircuit's pin order
    foreach {name direction} $ports {
        lassign [dict get $points $name] x y where
        lappend lines [format "B 5 %g %g %g %g {name=%s dir=%s}" \
            [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] $name $direction]
    }
    foreach {name direction} $ports {
        lassign [dict get $points $name] x y where
        switch $where {
            left {
                lappend lines [format "L 4 %g %g %g %g {}" $x $y [expr {$x + $stub}] $y]
                lappend lines [format "T {%s} %g %g 0 0 0.2 0.2 {}" $name [expr {$x + $stub + 5}] [expr {$y - 6}]]
            }
            right {
                lappend lines [format "L 4 %g %g %g %g {}" [expr {$x - $stub}] $y $x $y]
                lappend lines [format "T {%s} %g %g 0 1 0.2 0.2 {}" $name [expr {$x - $stub - 5}] [expr {$y - 6}]]
            }
            top {
                lappend lines [format "L 4 %g %g %g %g {}" $x $y $x [expr {$y + $stub}]]
                lappend lines [format "T {%s} %g %g 0 0 0.2 0.2 {}" $name [expr {$x - 10}] [expr {$y + $stub + 4}]]
            }
            bottom {
                lappend lines [format "L 4 %g %g %g %g {}" $x [expr {$y - $stub}] $x $y]
                lappend lines [format "T {%s} %g %g 0 0 0.2 0.2 {}" $name [expr {$x - 10}] [expr {$y - $stub - 16}]]
            }
        }
    }
    lappend lines [format "T {@symname} %g %g 0 0 0.3 0.3 {}" [expr {-$half_width + 10}] [expr {-$half_height - 30}]]
    lappend lines [format "T {@name} %g %g 0 0 0.2 0.2 {}" [expr {$half_width - 30}] [expr {-$half_height - 25}]]
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------
# Netlists through xschem
# ------------------------------------------------------------------

# Netlists FOLDER/NAME.sch into FOLDER/NAME.spice, with a HOME of its own
# (xschem wants a .xschem folder there) and its undo kept in memory, so
# that runs started together do not cut each other's netlists short.
proc golden::views::netlist {folder name args} {
    variable root
    variable rcfiles
    set top 0
    set settings kit
    foreach {option value} $args {
        switch -- $option {
            -subckt {set top $value}
            -rcfile {set settings $value}
            default {refuse "unknown option $option"}
        }
    }
    switch -- $settings {
        kit     {set rcfile [file join $::env(PDK_ROOT) [dict get $rcfiles kit]]}
        project {set rcfile [file join $root [dict get $rcfiles project]]}
        default {refuse "no xschem settings called $settings"}
    }
    set folder [file normalize $folder]
    set home [file join $folder xschem-home]
    file mkdir [file join $home .xschem]
    set netlist [file join $folder $name.spice]
    file delete $netlist
    set status [catch {exec env HOME=$home sh -c {cd "$1" && exec xschem -n -s -q -x --rcfile "$2" \
        --tcl "set undo_type memory; set top_is_subckt $4" -o . -N "$3.spice" "$1/$3.sch"} \
        sh $folder $rcfile $name $top </dev/null 2>@1} message]
    if {![file readable $netlist]} {
        refuse "xschem wrote no netlist of $name.sch in $folder: $message"
    }
    if {$status} {
        refuse "xschem failed on $name.sch in $folder: $message"
    }
    return $netlist
}

# Writes FOLDER/NAME.sch, NAME.sym and NAME.spice from the drawing and
# the sizes dict. Every file is made in a staging folder first, so that
# a failure leaves none of them behind.
proc golden::views::build {sizes folder name source {bounds {}}} {
    variable root
    variable drawing
    set drawing_path [file join $root $drawing]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        refuse "'$name' is not a cell name"
    }
    set shown [shown $drawing_path]
    set text [slurp $drawing_path]
    set schematic [fill $text $sizes \
        "Filled from $shown and $source by bin/golden size or views (make sizes). Do not edit." $shown]

    # The channel's own rules, where the caller gives the bounds
    if {[llength $bounds]} {
        golden::drawn::check $sizes $bounds $source
    }
    set symbol [symbol [ports [records $text $shown]] \
        "Generated from the ports of $shown by bin/golden size or views (make sizes). Do not edit."]

    set staging [file join $folder .views-$name]
    file delete -force $staging
    file mkdir $staging
    set status [catch {
        foreach {extension content} [list sch $schematic sym $symbol] {
            set channel [open [file join $staging $name.$extension] w]
            puts -nonewline $channel $content
            close $channel
        }
        set netlist [netlist $staging $name -subckt 1]
        set channel [open $netlist]
        set found [regexp -line "^\\.subckt $name " [read $channel]]
        close $channel
        if {!$found} {
            refuse "xschem wrote no subcircuit $name into $netlist"
        }
    } message options]
    if {$status} {
        file delete -force $staging
        return -options $options $message
    }
    foreach extension {sch sym spice} {
        file rename -force [file join $staging $name.$extension] [file join $folder $name.$extension]
    }
    file delete -force $staging
    return [file join $folder $name.spice]
}

# Path as written in generated files: from the project's root where the
# file lies inside it
proc golden::views::shown {path} {
    variable root
    set parts [file split [file normalize $path]]
    set top [file split $root]
    if {[lrange $parts 0 [llength $top]-1] eq $top} {
        return [file join {*}[lrange $parts [llength $top] end]]
    }
    return $path
}

# ------------------------------------------------------------------
# Testbench decks
# ------------------------------------------------------------------

# The sign-off deck of a testbench drawing: xschem's netlist with the
# drawing's first text as its title line, a line that says how it was
# made, and no subcircuit of the cells that the testbench places, which
# the sign-off supplies.
proc golden::views::bench {testbench out} {
    set shown [shown $testbench]
    set records [records [slurp $testbench] $shown]
    set title ""
    foreach record $records {
        if {[lindex $record 0] eq "T"} {
            set title [lindex $record 1]
            break
        }
    }
    if {$title eq "" || [string first \n $title] >= 0} {
        refuse "$shown has no one-line text to give the deck its title"
    }
    set name [file rootname [file tail $testbench]]
    set staging [file join [file dirname $out] .bench-$name]
    file delete -force $staging
    file mkdir $staging
    file copy $testbench [file join $staging $name.sch]
    set status [catch {
        set netlist [netlist $staging $name -subckt 0 -rcfile project]
        set lines [split [string trimright [slurp $netlist]] \n]
    } message options]
    file delete -force $staging
    if {$status} {
        return -options $options $message
    }
    set deck [tidy_bench $lines $title "Netlist of $shown, written by xschem through bin/golden bench (make benches). Do not edit." $shown]
    set channel [open $out.new w]
    puts -nonewline $channel $deck
    close $channel
    file rename -force $out.new $out
    return $out
}

# The netlist's lines with the title and note in place of xschem's path
# line, and each expanded subcircuit left out
proc golden::views::tidy_bench {lines title note what} {
    if {![string match {\*\* sch_path: *} [lindex $lines 0]]} {
        refuse "the netlist of $what does not start with xschem's path line"
    }
    if {![string equal -nocase [string trim [lindex $lines end]] .end]} {
        refuse "the netlist of $what does not end with .end"
    }
    set kept [list $title "* $note"]
    set dropped {}
    set inside ""
    foreach line [lrange $lines 1 end] {
        if {$inside ne ""} {
            if {[regexp -nocase {^\.ends\y} $line]} {
                set inside ""
            }
            continue
        }
        if {[regexp {^\* expanding\s+symbol:\s+(\S+)} $line -> symbol]} {
            set inside $symbol
            lappend dropped [file rootname $symbol]
            lappend kept "* The subcircuit [file rootname $symbol] is left out: the sign-off supplies the netlist under test."
            continue
        }
        lappend kept $line
    }
    if {$inside ne ""} {
        refuse "the netlist of $what does not close the subcircuit of $inside"
    }
    if {[llength $dropped] == 0} {
        refuse "$what places no cell of its own"
    }
    return "[join $kept \n]\n"
}
