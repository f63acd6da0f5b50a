# ------------------------------------------------------------------
# channel.tcl -- Magic layout generator of the PDH channel
# ------------------------------------------------------------------

set top          spectroscopy
set build        build/$top
set sizes_path   $build/sizes.tcl
set wiring_path  layout/devices.tcl

# ------------------------------------------------------------------
# Floorplan values (internal units, 5 nm)
# ------------------------------------------------------------------

# Capacitor plate to plate spacing inside the hold array, in um. The
# MiM rule (capm.2a) asks for 0.84 um at least.
set mim_spacing     1.6

set device_gap      160   ;# device to device in the rest of a row
set unit_gap        80    ;# unit to unit in a matched array
set ring_clearance  100   ;# device or wire to guard ring
set ring_width      58
set tap_run         200   ;# contact run along a ring
set tap_pitch       600   ;# contact runs along a ring, start to start
set block_gap       200   ;# guard ring to guard ring
set well_margin     100   ;# n-well beyond the n+ ring
set row_clearance   200   ;# guard ring edge to first track
set track_width     80
set track_space     80
set track_margin    60    ;# track end beyond its last via
set track_min       300
set column_width    60
set gate_offset     112   ;# gate column beyond the last diffusion strip
set jog_offset      140   ;# far resistor end, column beyond the device
set zone_margin     200
set cap_clearance   300
set hold_width      100
set bar_clearance   80
set bar_width       100

# Supply tracks and the connectors between their halves are wide, so
# that the IR drop of the supply wiring stays out of the held value.
set wide_tracks     {vdd 480 vss 480}
set wide_columns    6

# Matched groups, each drawn as one row of equal units at one pitch
# inside its own guard ring, in a common-centroid order with a dummy at
# each end. Every unit of a device is split in two where split is 2. A
# group whose devices share their gate net joins the gates in a metal1
# bar, on the channel side or on the far side (the mirror's, so that no
# gate line crosses the drain lines of M1). A drain on the bar's net is
# tied to the bar in place.
set groups {
    mirror     {row pmos devices {M1 MG}   split 1 gate bar contacts far}
    sources    {row pmos devices {MP1 MP2} split 1 gate bar}
    input_pair {row nmos devices {MI1 MI2} split 2 gate column}
    loads      {row nmos devices {ML1 ML2} split 1 gate bar}
}

# Order of the blocks in each row, left to right, and of the devices in
# the rest of each row. Devices not named here follow in list order.
set pmos_blocks {mirror sources rest}
set nmos_blocks {input_pair loads rest}
set pmos_order  {MPB3 MPB MPB4 MC1 MC2}
set nmos_order  {RH MR MF MFB MNB MNB2 MNB3 MNB4 MT MN3 MN4 MS RP}

# Tracks from the PMOS row down to the NMOS row. sense has one track in
# the middle for both rows; hold sits between bias lines, and the nets
# that swing at the peak or at reset (gate, x, rst, in) are kept apart
# from both.
set upper_tracks  {vdd gate x f1 d2 d1 pcas pb ncas}
set middle_tracks {sense}
set lower_tracks  {pb hold pcas ibias ncas out tail d1 d2 s1 s2 f1 x gate in rst vdd vss}

# Internal nets labelled for probes and for the layout rule script
set probes {hold sense gate tail d1 d2 s1 s2 f1 pb x}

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
# A file without a magscale line is written in lambda, two internal
# units, which Magic does when every coordinate allows it.
proc read_rects {path} {
    set layers [dict create]
    set layer ""
    set scale 2
    set channel [open $path]
    while {[gets $channel line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {2 * $numerator / $denominator}]
            continue
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[lindex $line 0] eq "rect" && $layer ne "checkpaint"} {
            dict lappend layers $layer [lmap value [lrange $line 1 4] {expr {$value * $scale}}]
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

proc shifted {r dx dy} {
    lassign $r x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Place a generated device, write its cell and return its geometry in
# the cell's own coordinates together with the instance offset.
proc generate {name device parameters {x 0}} {
    global build generated
    box values $x 0 $x 0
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

# Terminals of a MOS or resistor cell drawn without a guard ring. Every
# pin is {net x y jog}, where a jog is the x of a first metal dog-leg
# that clears the device. The gate is a pin with its own column, a pad
# left for a bar that joins several devices, or a pad tied to the ring.
proc terminals {kind layers nets side gate_mode} {
    global gate_offset jog_offset
    set outer [bounds [concat [rects_of $layers *diff*] [rects_of $layers *poly*] \
        [rects_of $layers metal1] [rects_of $layers locali]]]
    set pins {}
    set wires {}
    set pad {}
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
        set contacts {}
        foreach contact [rects_of $layers viali] {
            foreach poly [rects_of $layers polycont] {
                if {[overlaps $contact $poly]} {lappend contacts $contact}
            }
        }
        set pad [bounds $contacts]
        if {$gate_mode eq "column"} {
            set last [lindex [centre [lindex $strips end]] 0]
            set gate_x [expr {$last + $gate_offset}]
            lassign $pad x1 y1 x2 y2
            set gate_y [expr {($y1 + $y2) / 2}]
            lappend wires [list m1 [expr {$x1 - 12}] [expr {$y1 - 6}] \
                [expr {$gate_x + 32}] [expr {$y2 + 6}]]
            lappend pins [list $gate $gate_x $gate_y {}]
            set right [expr {max($right, $gate_x + 38)}]
        }
    }
    set box [list [lindex $outer 0] [lindex $outer 1] $right [lindex $outer 3]]
    set diffusion [bounds [concat [rects_of $layers *mos] [rects_of $layers *polyres]]]
    return [dict create pins $pins wires $wires box $box pad $pad diffusion $diffusion]
}


# Generate a device and read its terminals, before it is put in place
proc draw_device {name model parameters nets side gate_mode} {
    global drawn_count
    # Aside, apart from the others, until it is put in place
    set aside [expr {400000 + [incr drawn_count] * 20000}]
    lassign [generate $name $model $parameters $aside] layers ox oy
    set geometry [terminals [kind_of $model] $layers $nets $side $gate_mode]
    dict set geometry name $name
    dict set geometry offset [list $ox $oy]
    dict set geometry side $side
    return $geometry
}

# Move a drawn device by dx, dy and record its pins and wires
proc put_device {geometry dx dy} {
    global pins wires
    lassign [dict get $geometry offset] ox oy
    set side [dict get $geometry side]
    move_instance [dict get $geometry name] [expr {$dx - $ox}] [expr {$dy - $oy}]
    foreach pin [dict get $geometry pins] {
        lassign $pin net px py jog
        if {$jog ne ""} {set jog [expr {$jog + $dx}]}
        lappend pins [list $side $net [expr {$px + $dx}] [expr {$py + $dy}] $jog]
    }
    foreach wire [dict get $geometry wires] {
        lappend wires [list [lindex $wire 0] {*}[shifted [lrange $wire 1 4] $dx $dy]]
    }
    foreach key {box pad diffusion} {
        if {[dict get $geometry $key] ne ""} {
            dict set geometry $key [shifted [dict get $geometry $key] $dx $dy]
        }
    }
    return $geometry
}

# ------------------------------------------------------------------
# Netlist and sizes
# ------------------------------------------------------------------

# The sizes file is checked against the channel's own rules here too,
# so that a file edited after the sizing is refused.
proc load_design {} {
    global sizes_path wiring_path sizes bounds
    uplevel #0 [list source $sizes_path]
    uplevel #0 [list source $wiring_path]
    uplevel #0 [list source golden/drawn.tcl]
    golden::drawn::check $sizes $bounds $sizes_path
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

# Gate contacts on the side of the tracks (near) or away from them (far)
proc contact_sides {side where} {
    set top [expr {($side eq "up") == ($where eq "near")}]
    return [list topc $top botc [expr {!$top}]]
}

proc device_parameters {name side} {
    global models sizes
    set model [dict get $models $name]
    set size [dict get $sizes $name]
    set w [dict get $size w]
    set l [dict get $size l]
    set m [dict get $size m]
    if {[kind_of $model] eq "resistor"} {
        if {$m != 1} {error "$name: only one resistor unit is drawn"}
        set series 1
        if {[dict exists $size series]} {set series [dict get $size series]}
        if {![string is integer -strict $series] || $series < 1} {
            error "$name: series count '$series' is not a whole number of strips"
        }
        return [list w $w l $l nx $series guard 0]
    }
    # Units are drawn as fingers of one device, which LVS merges.
    return [list w $w l $l nf $m m 1 guard 0 {*}[contact_sides $side near]]
}

# ------------------------------------------------------------------
# Guard rings
# ------------------------------------------------------------------

# One closed tap ring (p+ on the substrate for NMOS, n+ in the well for
# PMOS) around the inner box. Its contacts come in short runs, which tie
# the body as well as a full row and extract to far fewer nodes. The
# body pins stand on the two near corners, clear of the device columns.
proc ring {row inner side} {
    global ring_width tap_run tap_pitch pins
    lassign $inner x1 y1 x2 y2
    set w $ring_width
    set net  [expr {$row eq "pmos" ? "vdd" : "vss"}]
    set tap  [expr {$row eq "pmos" ? "mvnsubdiff" : "mvpsubdiff"}]
    set ox1 [expr {$x1 - $w}]
    set oy1 [expr {$y1 - $w}]
    set ox2 [expr {$x2 + $w}]
    set oy2 [expr {$y2 + $w}]
    rect $tap $ox1 $oy1 $ox2 $y1
    rect $tap $ox1 $y2 $ox2 $oy2
    rect $tap $ox1 $oy1 $x1 $oy2
    rect $tap $x2 $oy1 $ox2 $oy2

    set inset [expr {($w - 34) / 2}]
    set stop 40
    foreach {b d} [list [expr {$oy1 + $inset}] [expr {$y1 - $inset}] \
                        [expr {$y2 + $inset}] [expr {$oy2 - $inset}]] {
        for {set a [expr {$x1 + $stop}]} {$a < $x2 - $stop - 60} {incr a $tap_pitch} {
            tap_contact $row $a $b [expr {min($x2 - $stop, $a + $tap_run)}] $d
        }
    }
    foreach {a c} [list [expr {$ox1 + $inset}] [expr {$x1 - $inset}] \
                        [expr {$x2 + $inset}] [expr {$ox2 - $inset}]] {
        for {set b [expr {$y1 + $stop}]} {$b < $y2 - $stop - 60} {incr b $tap_pitch} {
            tap_contact $row $a $b $c [expr {min($y2 - $stop, $b + $tap_run)}]
        }
    }

    # Body pins, first metal over a run at each near corner. The tap
    # contacts of a run stop 0.12 um short of the ring's outer edge, as
    # the tap must enclose them by that much along the run where no other
    # ring abuts this one.
    set y [expr {$side eq "up" ? $y2 + $w / 2 : $y1 - $w / 2}]
    set edge 24
    foreach a [list [expr {$ox1 + $inset}] [expr {$ox2 - $inset - $tap_run}]] {
        set c [expr {$a + $tap_run}]
        tap_contact $row [expr {max($a, $ox1 + $edge)}] [expr {$y - 17}] \
            [expr {min($c, $ox2 - $edge)}] [expr {$y + 17}]
        rect locali [expr {$a - 16}] [expr {$y - 17}] [expr {$c + 16}] [expr {$y + 17}]
        rect viali $a [expr {$y - 17}] $c [expr {$y + 17}]
        rect metal1 [expr {$a - 12}] [expr {$y - 23}] [expr {$c + 12}] [expr {$y + 23}]
    }
    foreach x [list [expr {$ox1 + $inset + 32}] [expr {$ox2 - $inset - 32}]] {
        lappend pins [list $side $net $x $y {}]
    }
    return [list $ox1 $oy1 $ox2 $oy2]
}

# A run of tap contacts with its local interconnect, which must reach
# 0.08 um past the contacts along the run
proc tap_contact {row a b c d} {
    set cont [expr {$row eq "pmos" ? "mvnsubdiffcont" : "mvpsubdiffcont"}]
    rect $cont $a $b $c $d
    if {$c - $a > $d - $b} {
        rect locali [expr {$a - 16}] $b [expr {$c + 16}] $d
    } else {
        rect locali $a [expr {$b - 16}] $c [expr {$d + 16}]
    }
}

# ------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------

# The rest of a row: its devices side by side, near edges in line
proc place_rest {names side x near_y} {
    global models nets device_gap
    set extent {}
    foreach name $names {
        set geometry [draw_device $name [dict get $models $name] \
            [device_parameters $name $side] [dict get $nets $name] $side column]
        lassign [dict get $geometry box] left bottom right upper
        set dx [expr {$x - $left}]
        set dy [expr {$side eq "up" ? $near_y - $upper : $near_y - $bottom}]
        set geometry [put_device $geometry $dx $dy]
        set box [dict get $geometry box]
        lappend extent $box
        set x [expr {[lindex $box 2] + $device_gap}]
    }
    return [list [bounds $extent] {}]
}

# Common-centroid order of count_a units A and count_b units B, with
# dummies D where the counts ask for them, from left to right. Units
# stand in mirrored pairs about the middle, the pairs of the two devices
# interleaved. An odd count takes the middle slot. Where both counts are
# odd, three units of each take the offsets -3, +1, +2 and +3, -1, -2
# about a middle dummy, whose sums are zero, so that the centroids still
# coincide; a device of one unit takes the middle, and dummies fill the
# other three offsets.
proc centroid_pattern {count_a count_b} {
    set left  [dict create A $count_a B $count_b]
    set slots [dict create]
    set first 1
    if {$count_a % 2 && $count_b % 2} {
        if {$count_a == 1 || $count_b == 1} {
            set single [expr {$count_a == 1 ? "A" : "B"}]
            set other  [expr {$single eq "A" ? "B" : "A"}]
            dict set slots 0 $single
            dict incr left $single -1
            set partner D
        } else {
            set other A
            set partner B
            dict set slots 0 D
        }
        if {[dict get $left $other] >= 3} {
            foreach offset {-3 1 2} {dict set slots $offset $other}
            foreach offset {3 -1 -2} {dict set slots $offset $partner}
            dict incr left $other -3
            if {$partner ne "D"} {dict incr left $partner -3}
            set first 4
        } else {
            dict set slots 1 $other
            dict set slots -1 D
            dict incr left $other -1
            set first 2
        }
    } elseif {$count_a % 2} {
        dict set slots 0 A
        dict incr left A -1
    } elseif {$count_b % 2} {
        dict set slots 0 B
        dict incr left B -1
    } else {
        set first 0.5
    }

    # Mirrored pairs outward, each to the device that is furthest behind
    set pairs_a [expr {[dict get $left A] / 2}]
    set pairs_b [expr {[dict get $left B] / 2}]
    set used_a 0
    set used_b 0
    set offset $first
    while {$used_a < $pairs_a || $used_b < $pairs_b} {
        set share_a [expr {$pairs_a ? double($used_a) / $pairs_a : 1.0}]
        set share_b [expr {$pairs_b ? double($used_b) / $pairs_b : 1.0}]
        if {$used_a < $pairs_a && ($share_a < $share_b || $used_b == $pairs_b)} {
            set letter A
            incr used_a
        } else {
            set letter B
            incr used_b
        }
        dict set slots $offset $letter
        dict set slots [expr {-$offset}] $letter
        set offset [expr {$offset + 1}]
    }
    set pattern {}
    foreach offset [lsort -real [dict keys $slots]] {
        lappend pattern [dict get $slots $offset]
    }
    return [concat D $pattern D]
}

# Nets of a unit as left strip, gate, right strip: the source, shared
# by the pair or on the supply, goes left.
proc unit_nets {terminals supply} {
    lassign $terminals drain gate source
    if {$drain eq $supply || $drain eq "tail"} {
        return [list $drain $gate $source]
    }
    return [list $source $gate $drain]
}

# A matched group: every unit of both devices and the dummies at one
# pitch, their diffusions centred on one line
proc place_group {group side x near_y} {
    global groups models nets sizes unit_gap gate_offset wires pins
    set spec [dict get $groups $group]
    lassign [dict get $spec devices] first second
    set split [dict get $spec split]
    set pattern [centroid_pattern \
        [expr {[dict get $sizes $first m] * $split}] \
        [expr {[dict get $sizes $second m] * $split}]]
    set gate_mode [dict get $spec gate]
    set contacts near
    if {[dict exists $spec contacts]} {set contacts [dict get $spec contacts]}
    set opposite [expr {$contacts eq "near" ? "far" : "near"}]
    set supply [expr {[dict get $spec row] eq "pmos" ? "vdd" : "vss"}]

    set model [dict get $models $first]
    if {[dict get $models $second] ne $model} {
        error "$group: $first and $second are not of one model"
    }
    set counts [dict create A 0 B 0 D 0]
    foreach slot $pattern {dict incr counts $slot}
    set widths {}
    set lengths {}
    foreach name [list $first $second] letter {A B} {
        set size [dict get $sizes $name]
        set units [dict get $counts $letter]
        if {$units == 0} {error "$group: no unit of $name in the pattern"}
        set total [expr {[dict get $size w] * [dict get $size m]}]
        lappend widths [expr {round($total / $units / 0.005) * 0.005}]
        lappend lengths [dict get $size l]
    }
    if {[lindex $widths 0] != [lindex $widths 1] || [lindex $lengths 0] != [lindex $lengths 1]} {
        error "$group: the units of $first ($widths) and $second ($lengths) differ"
    }
    set w [lindex $widths 0]
    set l [lindex $lengths 0]
    set terminals [dict create \
        A [unit_nets [dict get $nets $first] $supply] \
        B [unit_nets [dict get $nets $second] $supply] \
        D [list $supply $supply $supply]]

    # Draw every unit, then find one pitch and one diffusion line
    set drawn {}
    set index 0
    set left 0
    set right 0
    set reach 0
    foreach slot $pattern {
        if {$slot eq "D"} {
            set where $opposite
            set mode tie
        } else {
            set where $contacts
            set mode $gate_mode
        }
        set parameters [list w $w l $l nf 1 m 1 guard 0 {*}[contact_sides $side $where]]
        set geometry [draw_device ${group}_$index $model $parameters \
            [dict get $terminals $slot] $side $mode]
        lassign [dict get $geometry box] bx1 by1 bx2 by2
        lassign [centre [dict get $geometry diffusion]] cx cy
        set left  [expr {max($left, $cx - $bx1)}]
        set right [expr {max($right, $bx2 - $cx)}]
        set reach [expr {max($reach, $side eq "up" ? $by2 - $cy : $cy - $by1)}]
        lappend drawn [list $slot $geometry]
        incr index
    }
    set pitch [expr {$left + $right + $unit_gap}]
    set line_y [expr {$side eq "up" ? $near_y - $reach : $near_y + $reach}]

    set extent {}
    set bar {}
    set ties {}
    set index 0
    set first_pin [llength $pins]
    foreach item $drawn {
        lassign $item slot geometry
        lassign [centre [dict get $geometry diffusion]] cx cy
        set target [expr {$x + $left + $index * $pitch}]
        set geometry [put_device $geometry [expr {$target - $cx}] [expr {$line_y - $cy}]]
        lappend extent [dict get $geometry box]
        if {$slot eq "D"} {
            lappend ties [dict get $geometry pad]
        } elseif {$gate_mode eq "bar"} {
            lappend bar [dict get $geometry pad]
        }
        incr index
    }

    # Shared gate: a first metal bar along every active unit, out past
    # the last dummy to its own column
    if {$gate_mode eq "bar"} {
        lassign [bounds $bar] x1 y1 x2 y2
        lassign [bounds $extent] ex1 ey1 ex2 ey2
        set gate_x [expr {$ex2 + $gate_offset - 38}]
        set gate_net [lindex [dict get $terminals A] 1]
        set bar_y [expr {($y1 + $y2) / 2}]
        # As tall as a via pad where drains come to it, so that the pads
        # along it leave no notch
        if {[lsearch -index 1 [lrange $pins $first_pin end] $gate_net] >= 0} {
            set y1 [expr {min($y1, $bar_y - 32)}]
            set y2 [expr {max($y2, $bar_y + 32)}]
        }
        lappend wires [list m1 $x1 $y1 [expr {$gate_x + 32}] $y2]
        lappend extent [list $x1 $y1 [expr {$gate_x + 38}] $y2]

        # Drains on the bar's net go up or down to it in second metal
        set kept [lrange $pins 0 [expr {$first_pin - 1}]]
        foreach pin [lrange $pins $first_pin end] {
            lassign $pin pin_side net px py
            if {$net eq $gate_net} {
                via1_at $px $py
                column $px $py $bar_y
                via1_at $px $bar_y
            } else {
                lappend kept $pin
            }
        }
        set pins $kept
        lappend pins [list $side $gate_net $gate_x $bar_y {}]
    }
    return [list [bounds $extent] $ties $opposite]
}

# A block in its ring, the ring's near edge on edge_y. Returns the
# ring's outer box.
proc place_block {block row side x edge_y names} {
    global ring_width ring_clearance wires
    set inset [expr {$ring_width + $ring_clearance}]
    set near_y [expr {$side eq "up" ? $edge_y - $inset : $edge_y + $inset}]
    if {$block eq "rest"} {
        lassign [place_rest $names $side [expr {$x + $inset}] $near_y] box ties
        set tie_side far
    } else {
        lassign [place_group $block $side [expr {$x + $inset}] $near_y] box ties tie_side
    }
    lassign $box x1 y1 x2 y2
    set inner [list [expr {$x1 - $ring_clearance}] [expr {$y1 - $ring_clearance}] \
        [expr {$x2 + $ring_clearance}] [expr {$y2 + $ring_clearance}]]
    set outer [ring $row $inner $side]

    # Dummy gates tied straight to the ring
    lassign $inner ix1 iy1 ix2 iy2
    set low [expr {($side eq "up") == ($tie_side eq "far")}]
    set half [expr {$ring_width / 2}]
    foreach pad $ties {
        lassign $pad a b c d
        set y [expr {$low ? $iy1 - $half : $iy2 + $half}]
        tap_contact $row $a [expr {$y - 17}] $c [expr {$y + 17}]
        rect viali $a [expr {$y - 17}] $c [expr {$y + 17}]
        rect m1 [expr {$a - 12}] [expr {$low ? $y - 23 : $y + 23}] [expr {$c + 12}] [expr {$low ? $d : $b}]
    }
    return $outer
}

proc place_row {row side edge_y blocks} {
    global block_gap
    set x 0
    set boxes {}
    foreach item $blocks {
        lassign $item block names
        set outer [place_block $block $row $side $x $edge_y $names]
        lappend boxes $outer
        set x [expr {[lindex $outer 2] + $block_gap}]
    }
    return $boxes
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
        lappend plates [shifted $plate $dx $dy]
    }
    set metal4 [bounds [rects_of $layers metal4]]
    return [list [shifted [list $x1 $y1 $x2 $y2] $dx $dy] $plates \
        [expr {[lindex $metal4 3] + $dy}]]
}

# ------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------

proc track_key {side net} {
    global middle_tracks
    if {$net in $middle_tracks} {return mid,$net}
    return $side,$net
}

proc draw_channel {} {
    global top channel_devices models nets sizes pins wires groups
    global pmos_blocks nmos_blocks pmos_order nmos_order
    global upper_tracks middle_tracks lower_tracks wide_tracks wide_columns
    global row_clearance track_width track_space track_margin track_min
    global zone_margin cap_clearance hold_width bar_clearance bar_width well_margin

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
    set grouped {}
    dict for {group spec} $groups {
        lappend grouped {*}[dict get $spec devices]
    }
    set pmos_rest {}
    foreach name $pmos {
        if {$name ni $grouped} {lappend pmos_rest $name}
    }
    set nmos_rest {}
    foreach name $nmos {
        if {$name ni $grouped} {lappend nmos_rest $name}
    }
    set pmos_rest [ordered $pmos_order $pmos_rest]
    set nmos_rest [ordered $nmos_order $nmos_rest]

    # Nets of each half
    set upper_nets {vdd}
    foreach name $pmos {
        foreach net [lrange [dict get $nets $name] 0 end-1] {
            if {$net ni $upper_nets} {lappend upper_nets $net}
        }
    }
    set lower_nets {vss}
    foreach name [concat $nmos $capacitor] {
        foreach net [dict get $nets $name] {
            if {$net ni $lower_nets} {lappend lower_nets $net}
        }
    }

    # Tracks, top to bottom
    set order {}
    foreach net [ordered $upper_tracks $upper_nets] {
        if {$net ni $middle_tracks} {lappend order down,$net}
    }
    foreach net $middle_tracks {
        if {$net in $upper_nets || $net in $lower_nets} {lappend order mid,$net}
    }
    set lower [ordered $lower_tracks $lower_nets]
    # The bottom plate track runs lowest, so that the plate can reach it.
    set plate_net [lindex [dict get $nets $capacitor] 1]
    set lower [concat [lsearch -all -inline -not $lower $plate_net] $plate_net]
    foreach net $lower {
        if {$net ni $middle_tracks} {lappend order up,$net}
    }

    set track_y [dict create]
    set track_half [dict create]
    set y [expr {-$row_clearance}]
    foreach key $order {
        set net [lindex [split $key ,] 1]
        set width $track_width
        if {[dict exists $wide_tracks $net]} {set width [dict get $wide_tracks $net]}
        set half [expr {$width / 2}]
        dict set track_y $key [expr {$y - $half}]
        dict set track_half $key $half
        set y [expr {$y - $width - $track_space}]
    }
    set lower_edge [expr {$y + $track_space - $row_clearance}]

    # Rows
    cellname create ${top}_placed
    load ${top}_placed
    units internal
    snap internal
    set pins {}
    set wires {}
    set blocks {}
    foreach block $pmos_blocks {lappend blocks [list $block $pmos_rest]}
    set upper_rings [place_row pmos down 0 $blocks]
    set blocks {}
    foreach block $nmos_blocks {lappend blocks [list $block $nmos_rest]}
    set lower_rings [place_row nmos up $lower_edge $blocks]

    foreach wire $wires {
        rect {*}$wire
    }
    # One n-well over the whole PMOS row and one p-well under the NMOS
    # row, so that no gap between two wells falls under a spacing rule.
    lassign [bounds $upper_rings] x1 y1 x2 y2
    rect nwell [expr {$x1 - $well_margin}] [expr {$y1 - $well_margin}] \
        [expr {$x2 + $well_margin}] [expr {$y2 + $well_margin}]
    set upper_box [bounds $upper_rings]
    set lower_box [bounds $lower_rings]

    # Columns
    set reach [dict create]
    foreach pin $pins {
        lassign $pin side net x y jog
        set key [track_key $side $net]
        set ty [dict get $track_y $key]
        if {$jog ne ""} {
            rect m1 $x [expr {$y - 32}] $jog [expr {$y + 32}]
            set x $jog
        }
        via1_at $x $y
        column $x $y $ty
        via2_at $x $ty
        dict lappend reach $key $x
    }

    # Columns from both rows that land close together on a middle track
    # are bridged in second metal.
    foreach key [dict keys $reach mid,*] {
        set ty [dict get $track_y $key]
        set list [lsort -integer [dict get $reach $key]]
        foreach a [lrange $list 0 end-1] b [lrange $list 1 end] {
            if {$b - $a < 140} {
                rect m2 [expr {$a - 38}] [expr {$ty - 38}] [expr {$b + 38}] [expr {$ty + 38}]
            }
        }
    }

    # Connectors between the two halves of a net
    set zone [expr {max([lindex $upper_box 2], [lindex $lower_box 2]) + $zone_margin}]
    set x $zone
    foreach key $order {
        lassign [split $key ,] side net
        if {$side ne "down" || ![dict exists $track_y up,$net]} continue
        set y1 [dict get $track_y down,$net]
        set y2 [dict get $track_y up,$net]
        set count [expr {[dict exists $wide_tracks $net] ? $wide_columns : 1}]
        for {set index 0} {$index < $count} {incr index} {
            via2_at $x $y1
            column $x $y1 $y2
            via2_at $x $y2
            dict lappend reach down,$net $x
            dict lappend reach up,$net $x
            incr x 160
        }
    }

    # Hold capacitor
    set hold_x [expr {$x + $zone_margin}]
    set cap_x [expr {$hold_x + $cap_clearance}]
    set hold_net [lindex [dict get $nets $capacitor] 0]
    set hold_key [track_key up $hold_net]
    lassign [place_capacitor $capacitor $cap_x [lindex $lower_box 1] \
        [dict get $track_y up,$plate_net]] plate plates metal4_top
    dict lappend reach up,$plate_net [expr {[lindex $plate 0] + 100}]
    dict lappend reach $hold_key $hold_x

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
    set hold_y [dict get $track_y $hold_key]
    rect m4 [expr {$hold_x - $hold_half}] $hold_y [expr {$hold_x + $hold_half}] $bar_top
    via3_at $hold_x $hold_y

    # Track metal
    set spans [dict create]
    foreach key $order {
        if {![dict exists $reach $key]} {
            error "track $key has no column"
        }
        set list [dict get $reach $key]
        set x1 [expr {[tcl::mathfunc::min {*}$list] - $track_margin}]
        set x2 [expr {[tcl::mathfunc::max {*}$list] + $track_margin}]
        if {$x2 - $x1 < $track_min} {set x2 [expr {$x1 + $track_min}]}
        set y [dict get $track_y $key]
        set half [dict get $track_half $key]
        rect m3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        set net [lindex [split $key ,] 1]
        if {![dict exists $spans $net]} {
            dict set spans $net [list $x1 [expr {$y - $half}] \
                [expr {$x1 + $track_margin * 2}] [expr {$y + $half}]]
        }
    }
    return $spans
}

# ------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------

proc finish {spans} {
    global top build channel_ports probes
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
    foreach probe $probes {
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
    global build generated drawn_count
    set generated [dict create]
    set drawn_count 0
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
