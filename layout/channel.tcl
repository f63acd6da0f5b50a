# ------------------------------------------------------------------
# channel.tcl -- Magic layout generator of the PDH channel
# ------------------------------------------------------------------

set top          spectroscopy
set build        build/$top
set sizes_path   $build/sizes.tcl
set wiring_path  golden/channel.tcl

# ------------------------------------------------------------------
# Floorplan values (internal units, 5 nm)
# ------------------------------------------------------------------

# Capacitor plate to plate spacing inside the hold array, in um. The
# MiM rule (capm.2a) asks for 0.84 um at least.
set mim_spacing     1.6

set device_gap      160   ;# guard ring to guard ring in a row
set row_clearance   200   ;# guard ring edge to first track
set track_width     80
set track_pitch     160
set track_margin    60    ;# track end beyond its last via
set track_min       300
set column_width    60
set gate_offset     112   ;# gate column beyond the last diffusion strip
set jog_offset      140   ;# far resistor end, column beyond the ring
set zone_margin     200
set cap_clearance   300
set hold_width      100
set bar_clearance   80
set bar_width       100

# Preferred order of the rows, matched pairs side by side. Devices not
# named here follow in the order of the device list.
set pmos_order {MPB3 MPB MPB4 MP1 MP2 MC1 MC2 MG M1}
set nmos_order {MNB MNB2 MNB3 MNB4 MFB MT MI1 MI2 ML1 ML2 MN3 MN4 MS RP MR RH MF}

# ------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

proc via1_at {x y} {
    square m1 $x $y 32
    square m2 $x $y 32
    square via1 $x $y 26
}

proc via2_at {x y} {
    square m2 $x $y 38
    square m3 $x $y 38
    square via2 $x $y 28
}

proc via3_at {x y} {
    square m3 $x $y 38
    square m4 $x $y 38
    square via3 $x $y 32
}

proc column {x y1 y2} {
    global column_width
    set half [expr {$column_width / 2}]
    rect m2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# ------------------------------------------------------------------
# Device geometry
# ------------------------------------------------------------------

# The generated cell is written out and its rectangles read back, so
# terminals are found from the drawn contacts whatever the sizes are.
proc read_rects {path} {
    set layers [dict create]
    set layer ""
    set channel [open $path]
    while {[gets $channel line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[lindex $line 0] eq "rect" && $layer ne "checkpaint"} {
            dict lappend layers $layer [lrange $line 1 4]
        }
    }
    close $channel
    return $layers
}

proc rects_of {layers pattern} {
    set found {}
    dict for {layer list} $layers {
        if {[string match $pattern $layer]} {
            lappend found {*}$list
        }
    }
    return $found
}

proc bounds {rects} {
    set x1 Inf; set y1 Inf; set x2 -Inf; set y2 -Inf
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc centre {r} {
    lassign $r x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

proc overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}

# Place a generated device, write its cell and return its geometry in
# the cell's own coordinates together with the instance offset.
proc generate {name device parameters} {
    global build generated
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$parameters
    set cell [instance list celldef $name]
    if {![dict exists $generated $cell]} {
        cellname filepath $cell $build
        writeall force $cell
        dict set generated $cell [read_rects $build/$cell.mag]
    }
    set layers [dict get $generated $cell]
    select cell $name
    lassign [box values] ix iy
    lassign [bounds [rects_of $layers *]] cx cy
    return [list $layers [expr {$ix - $cx}] [expr {$iy - $cy}]]
}

proc move_instance {name dx dy} {
    select cell $name
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
    select clear
}

# Terminals of a MOS or resistor cell. Every pin is {net x y jog}, where
# a jog is the x of a first metal dog-leg that clears the device.
proc terminals {kind layers nets side} {
    global gate_offset jog_offset
    set ring [rects_of $layers *subdiffcont]
    set outer [bounds [rects_of $layers *subdiff*]]
    set ring_left [lindex [lsort -integer -index 0 $ring] 0]
    if {$side eq "up"} {
        set near [lindex [lsort -integer -index 3 $ring] end]
    } else {
        set near [lindex [lsort -integer -index 1 $ring] 0]
    }
    set body_x [lindex [centre $ring_left] 0]
    set body_y [lindex [centre $near] 1]
    set pins [list [list [lindex $nets end] $body_x $body_y {}]]
    set wires {}
    set right [lindex $outer 2]

    if {$kind eq "resistor"} {
        # Ends of each strip, near the tracks first
        set strips [dict create]
        foreach contact [rects_of $layers xpolycontact] {
            dict lappend strips [lindex [centre $contact] 0] [centre $contact]
        }
        set ends {}
        foreach x [lsort -integer [dict keys $strips]] {
            set pair [lsort -integer -index 1 [dict get $strips $x]]
            if {$side eq "up"} {set pair [lreverse $pair]}
            lappend ends $pair
        }

        # Strips in series, joined in first metal at alternate ends
        set count [llength $ends]
        for {set index 0} {$index < $count - 1} {incr index} {
            set end [expr {$index % 2 ? 0 : 1}]
            lassign [lindex $ends $index $end] x1 y
            lassign [lindex $ends [expr {$index + 1}] $end] x2
            lappend wires [list m1 [expr {$x1 - 25}] [expr {$y - 30}] \
                [expr {$x2 + 25}] [expr {$y + 30}]]
        }

        lassign [lindex $ends 0 0] x y
        lappend pins [list [lindex $nets 0] $x $y {}]
        if {$count % 2} {
            lassign [lindex $ends end 1] x y
            set jog [expr {$right + $jog_offset}]
            lappend pins [list [lindex $nets 1] $x $y $jog]
            set right [expr {$jog + 38}]
        } else {
            lassign [lindex $ends end 0] x y
            lappend pins [list [lindex $nets 1] $x $y {}]
        }
    } else {
        lassign $nets drain gate source
        set strips [lsort -integer -index 0 [rects_of $layers *diffc]]
        set index 0
        foreach strip $strips {
            lassign [centre $strip] x y
            lappend pins [list [expr {$index % 2 ? $source : $drain}] $x $y {}]
            incr index
        }
        set last [lindex [centre [lindex $strips end]] 0]
        set gate_x [expr {$last + $gate_offset}]
        set contacts {}
        foreach contact [rects_of $layers viali] {
            foreach poly [rects_of $layers polycont] {
                if {[overlaps $contact $poly]} {lappend contacts $contact}
            }
        }
        lassign [bounds $contacts] x1 y1 x2 y2
        set gate_y [expr {($y1 + $y2) / 2}]
        lappend wires [list m1 [expr {$x1 - 12}] [expr {$y1 - 6}] \
            [expr {$gate_x + 32}] [expr {$y2 + 6}]]
        lappend pins [list $gate $gate_x $gate_y {}]
        set right [expr {max($right, $gate_x + 38)}]
    }
    set left [expr {min([lindex $outer 0], $body_x - 38)}]
    return [list $pins $wires [list $left [lindex $outer 1] $right [lindex $outer 3]]]
}

# ------------------------------------------------------------------
# Netlist and sizes
# ------------------------------------------------------------------

proc load_design {} {
    global sizes_path wiring_path
    uplevel #0 [list source $sizes_path]
    uplevel #0 [list source $wiring_path]
}

proc ordered {preferred names} {
    set order {}
    foreach name $preferred {
        if {$name in $names} {lappend order $name}
    }
    foreach name $names {
        if {$name ni $order} {lappend order $name}
    }
    return $order
}

proc kind_of {model} {
    switch -glob $model {
        pfet_* {return pmos}
        nfet_* {return nmos}
        res_*  {return resistor}
        cap_*  {return capacitor}
    }
    error "no layout rule for model $model"
}

# ------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------

# Place one row of devices. The near guard ring edge of every device
# sits on edge_y; side tells whether the tracks lie above or below.
proc place_row {names side edge_y} {
    global models nets sizes device_gap pins wires nwells
    set cursor 0
    set extent {}
    foreach name $names {
        set model [dict get $models $name]
        set kind [kind_of $model]
        set size [dict get $sizes $name]
        set w [dict get $size w]
        set l [dict get $size l]
        set m [dict get $size m]
        set near_via [expr {$side eq "up" ? "viagt" : "viagb"}]
        if {$kind eq "resistor"} {
            if {$m != 1} {error "$name: only one resistor unit is drawn"}
            set series 1
            if {[dict exists $size series]} {set series [dict get $size series]}
            if {![string is integer -strict $series] || $series < 1} {
                error "$name: series count '$series' is not a whole number of strips"
            }
            set parameters [list w $w l $l nx $series guard 1 hv_guard 1 $near_via 100]
        } else {
            # Units are drawn as fingers of one device, which LVS merges.
            set parameters [list w $w l $l nf $m m 1 guard 1 $near_via 100 \
                topc [expr {$side eq "up"}] botc [expr {$side ne "up"}]]
        }
        lassign [generate $name $model $parameters] layers ox oy
        lassign [terminals $kind $layers [dict get $nets $name] $side] \
            device_pins device_wires box
        lassign $box left bottom right upper

        set dx [expr {$cursor - $left}]
        if {$side eq "up"} {
            set dy [expr {$edge_y - $upper}]
        } else {
            set dy [expr {$edge_y - $bottom}]
        }
        move_instance $name [expr {$dx - $ox}] [expr {$dy - $oy}]
        set cursor [expr {$right + $dx + $device_gap}]

        foreach pin $device_pins {
            lassign $pin net x y jog
            if {$jog ne ""} {set jog [expr {$jog + $dx}]}
            lappend pins [list $side $net [expr {$x + $dx}] [expr {$y + $dy}] $jog]
        }
        foreach wire $device_wires {
            lassign $wire layer x1 y1 x2 y2
            lappend wires [list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
                [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        }
        foreach well [rects_of $layers nwell] {
            lassign $well x1 y1 x2 y2
            lappend nwells [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
                [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        }
        lappend extent [list [expr {$left + $dx}] [expr {$bottom + $dy}] \
            [expr {$right + $dx}] [expr {$upper + $dy}]]
    }
    return [bounds $extent]
}

# ------------------------------------------------------------------
# Hold capacitor
# ------------------------------------------------------------------

proc place_capacitor {name x0 y_low y_track} {
    global sizes mim_spacing
    set size [dict get $sizes $name]
    set m [dict get $size m]
    set ny [expr {int(sqrt($m))}]
    while {$m % $ny} {incr ny -1}
    set nx [expr {$m / $ny}]
    # The kit spaces array rows by their bottom plates, which stand
    # 0.2 um proud of the MiM layer on every side.
    set plate_gap [expr {$mim_spacing - 0.4}]
    set parameters [list w [dict get $size w] l [dict get $size l] \
        nx $nx ny $ny cap_spacing $plate_gap]
    lassign [generate $name cap_mim_m3_1 $parameters] layers ox oy

    lassign [bounds [rects_of $layers metal3]] x1 y1 x2 y2
    set height [expr {$y2 - $y1}]
    set base [expr {max($y_low, $y_track + 200 - $height)}]
    set dx [expr {$x0 - $x1}]
    set dy [expr {$base - $y1}]
    move_instance $name [expr {$dx - $ox}] [expr {$dy - $oy}]

    # Bottom plates of the array, joined in one sheet
    rect m3 $x0 $base [expr {$x2 + $dx}] [expr {$y2 + $dy}]

    set plates {}
    foreach plate [rects_of $layers mimcapcontact] {
        lassign $plate a b c d
        lappend plates [list [expr {$a + $dx}] [expr {$b + $dy}] \
            [expr {$c + $dx}] [expr {$d + $dy}]]
    }
    set metal4 [bounds [rects_of $layers metal4]]
    return [list [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
        [expr {$x2 + $dx}] [expr {$y2 + $dy}]] $plates \
        [expr {[lindex $metal4 3] + $dy}]]
}

# ------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------

proc draw_channel {} {
    global top build channel_devices channel_ports models nets sizes pins wires nwells
    global pmos_order nmos_order row_clearance track_width track_pitch track_margin
    global track_min zone_margin cap_clearance hold_width bar_clearance bar_width

    set models [dict create]
    set nets [dict create]
    set pmos {}
    set nmos {}
    set capacitor ""
    foreach {name model terminals} $channel_devices {
        dict set models $name $model
        dict set nets $name $terminals
        switch [kind_of $model] {
            pmos      {lappend pmos $name}
            capacitor {set capacitor $name}
            default   {lappend nmos $name}
        }
    }
    set pmos [ordered $pmos_order $pmos]
    set nmos [ordered $nmos_order $nmos]

    # Tracks
    set upper_nets {}
    foreach name $pmos {
        foreach net [dict get $nets $name] {
            if {$net ni $upper_nets} {lappend upper_nets $net}
        }
    }
    set lower_nets {}
    foreach name [concat $nmos $capacitor] {
        foreach net [dict get $nets $name] {
            if {$net ni $lower_nets} {lappend lower_nets $net}
        }
    }
    # The bottom plate track runs lowest, so that the plate can reach it.
    set plate_net [lindex [dict get $nets $capacitor] 1]
    set lower_nets [concat [lsearch -all -inline -not $lower_nets $plate_net] $plate_net]

    set half [expr {$track_width / 2}]
    set y [expr {-$row_clearance - $half}]
    set track_y [dict create]
    foreach net $upper_nets {
        dict set track_y down,$net $y
        set y [expr {$y - $track_pitch}]
    }
    foreach net $lower_nets {
        dict set track_y up,$net $y
        set y [expr {$y - $track_pitch}]
    }
    set lower_edge [expr {$y + $track_pitch - $half - $row_clearance}]

    # Rows
    cellname create ${top}_placed
    load ${top}_placed
    units internal
    snap internal
    set pins {}
    set wires {}
    set nwells {}
    set upper_box [place_row $pmos down 0]
    set lower_box [place_row $nmos up $lower_edge]

    foreach wire $wires {
        rect {*}$wire
    }
    # One n-well spans the whole PMOS row, so that no gap between two
    # device wells falls under the well spacing rule.
    lassign [bounds $nwells] x1 y1 x2 y2
    rect nwell $x1 $y1 $x2 $y2

    # Columns
    set reach [dict create]
    foreach pin $pins {
        lassign $pin side net x y jog
        set ty [dict get $track_y $side,$net]
        if {$jog ne ""} {
            rect m1 $x [expr {$y - 32}] $jog [expr {$y + 32}]
            set x $jog
        }
        via1_at $x $y
        column $x $y $ty
        via2_at $x $ty
        dict lappend reach $side,$net $x
    }

    # Connectors
    set zone [expr {max([lindex $upper_box 2], [lindex $lower_box 2]) + $zone_margin}]
    set x $zone
    foreach net $upper_nets {
        if {$net ni $lower_nets} continue
        set y1 [dict get $track_y down,$net]
        set y2 [dict get $track_y up,$net]
        via2_at $x $y1
        column $x $y1 $y2
        via2_at $x $y2
        dict lappend reach down,$net $x
        dict lappend reach up,$net $x
        incr x $track_pitch
    }

    # Hold capacitor
    set hold_x [expr {$x + $zone_margin}]
    set cap_x [expr {$hold_x + $cap_clearance}]
    set hold_net [lindex [dict get $nets $capacitor] 0]
    lassign [place_capacitor $capacitor $cap_x [lindex $lower_box 1] \
        [dict get $track_y up,$plate_net]] plate plates metal4_top
    dict lappend reach up,$plate_net [expr {[lindex $plate 0] + 100}]
    dict lappend reach up,$hold_net $hold_x

    # The kit brings every bottom plate up to metal4 beside its unit, so
    # the top plates are joined by a bar above the array, clear of those.
    set bar_y [expr {$metal4_top + $bar_clearance}]
    set bar_top [expr {$bar_y + $bar_width}]
    set column_x {}
    foreach p $plates {
        set cx [lindex [centre $p] 0]
        if {$cx ni $column_x} {lappend column_x $cx}
    }
    set plate_top [lindex [bounds $plates] 3]
    foreach cx $column_x {
        rect m4 [expr {$cx - 52}] [expr {$plate_top - 52}] [expr {$cx + 52}] $bar_top
    }
    set hold_half [expr {$hold_width / 2}]
    rect m4 [expr {$hold_x - $hold_half}] $bar_y \
        [expr {[tcl::mathfunc::max {*}$column_x] + 52}] $bar_top
    set hold_y [dict get $track_y up,$hold_net]
    rect m4 [expr {$hold_x - $hold_half}] $hold_y [expr {$hold_x + $hold_half}] $bar_top
    via3_at $hold_x $hold_y

    # Track metal
    set spans [dict create]
    dict for {key list} $reach {
        set x1 [expr {[tcl::mathfunc::min {*}$list] - $track_margin}]
        set x2 [expr {[tcl::mathfunc::max {*}$list] + $track_margin}]
        if {$x2 - $x1 < $track_min} {set x2 [expr {$x1 + $track_min}]}
        set y [dict get $track_y $key]
        rect m3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        dict set spans [lindex [split $key ,] 1] [list $x1 [expr {$y - $half}] \
            [expr {$x1 + $track_margin * 2}] [expr {$y + $half}]]
    }
    return $spans
}

# ------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------

proc finish {spans} {
    global top build channel_ports
    flatten $top
    load $top
    units internal
    snap internal
    set index 1
    foreach port $channel_ports {
        box values {*}[dict get $spans $port]
        label $port c m3
        port make $index
        incr index
    }
    foreach probe {hold sense gate} {
        box values {*}[dict get $spans $probe]
        label $probe c m3
    }
    select clear
    cellname filepath $top $build
    writeall force $top
    gds write $build/$top.gds
    lef write $build/$top.lef
}

proc main {} {
    global build generated
    set generated [dict create]
    file mkdir $build
    load_design
    set spans [draw_channel]
    finish $spans
}

if {[catch {main} message]} {
    puts stderr "layout failed: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
