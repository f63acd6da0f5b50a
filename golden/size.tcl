# ------------------------------------------------------------------
# size.tcl -- M1, Mg, input pair and Rh sizes, error budget
# ------------------------------------------------------------------

package require Tcl 8.6

foreach source {runner checks netlist constants gain views margins drawn terms} {
    if {[info commands ::golden::${source}::*] eq ""} {
        source [file join [file dirname [file normalize [info script]]] $source.tcl]
    }
}

namespace eval golden::size {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Drive margin of the full-slope gate over the OTA's lowest output
    variable drive_margin  0.3
    variable drive_points  {ss_m40 ss_85}
    variable sink_factor   1.3

    # Offset sigma floor of the input pair
    variable pair_sigma    3.5e-3

    # Allotment of the error row
    variable allot_total    0.033
    variable allot_positive 0.010
    variable offset_spread  3

    # Drawn sizes are rounded to this step, in um
    variable grid 0.01

    # Strip lengths of the resistor run, in um
    variable strips {short 2 long 20}

    # Budget terms are estimated at this point
    variable budget_point tt_27

    # Gate sweep step of the lowest-output run, V
    variable sweep_step 0.005
}

proc golden::size::refuse {message} {
    return -code error -errorcode {GOLDEN SIZE} "size: $message"
}

# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------

# Value of one variable of a Tcl file of set commands, read in a safe
# interpreter so that the file can run nothing else.
proc golden::size::read_set {path name} {
    if {![file readable $path]} {
        refuse "cannot read $path"
    }
    set scope [interp create -safe]
    set status [catch {
        set channel [open $path]
        set text [read $channel]
        close $channel
        $scope eval $text
        $scope eval [list set $name]
    } value]
    interp delete $scope
    if {$status} {
        refuse "cannot read $name from $path: $value"
    }
    return $value
}

proc golden::size::number {value what} {
    if {![golden::checks::number $value parsed]} {
        refuse "$what '$value' is not a number"
    }
    return $parsed
}

# One constant of a device at a length, in SI units
proc golden::size::constant {constants device length key} {
    if {[catch {dict get $constants devices $device} lengths]} {
        refuse "the constants hold no $device"
    }
    set found ""
    dict for {measured entry} $lengths {
        if {[golden::checks::number $measured parsed] && abs($parsed - $length) < 1e-9} {
            set found $entry
        }
    }
    if {$found eq ""} {
        refuse "the constants hold no $device at L = $length um"
    }
    if {[catch {dict get $found $key value} value]} {
        refuse "the constants hold no $key of $device at L = $length um"
    }
    return [number $value "$key of $device at L = $length um"]
}

proc golden::size::avt {constants device} {
    if {[catch {dict get $constants devices $device avt value} value]} {
        refuse "the constants hold no Avt of $device"
    }
    return [number $value "Avt of $device"]
}

proc golden::size::drive_gate {constants point} {
    if {[catch {dict get $constants drive $point vgate} value]} {
        refuse "the constants hold no full-slope gate voltage at $point"
    }
    return [number $value "full-slope gate voltage at $point"]
}

proc golden::size::drawn {drawn name key} {
    if {[catch {dict get $drawn $name $key} value]} {
        refuse "the drawn sizes give no $key for $name"
    }
    return [number $value "drawn $key of $name"]
}

# The bias reference mirrored from MNB into the tail MT, in A
proc golden::size::tail_current {drawn} {
    foreach device {MNB MT} {
        set ratio($device) [expr {[drawn $drawn $device m] * [drawn $drawn $device w] / [drawn $drawn $device l]}]
        if {$ratio($device) <= 0} {
            refuse "$device has no positive width"
        }
    }
    return [expr {$golden::gain::ibias * $ratio(MT) / $ratio(MNB)}]
}

# Linear interpolation in a table, held at its ends
proc golden::size::interpolate {xs ys x} {
    if {[llength $xs] != [llength $ys] || [llength $xs] == 0} {
        refuse "interpolation table of [llength $xs] and [llength $ys] values"
    }
    if {$x <= [lindex $xs 0]} {return [lindex $ys 0]}
    for {set index 1} {$index < [llength $xs]} {incr index} {
        set x1 [lindex $xs $index]
        if {$x <= $x1} {
            set x0 [lindex $xs $index-1]
            set y0 [lindex $ys $index-1]
            set y1 [lindex $ys $index]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    return [lindex $ys end]
}

# Key of the greatest or least value of a dict of records
proc golden::size::pick {records key way} {
    set best ""
    dict for {name record} $records {
        set value [dict get $record $key]
        if {$best eq "" || ($way eq "greatest" ? $value > $top : $value < $top)} {
            set best $name
            set top $value
        }
    }
    return $best
}

proc golden::size::up {value} {
    variable grid
    return [expr {$grid * ceil($value / $grid - 1e-9)}]
}

proc golden::size::down {value} {
    variable grid
    return [expr {$grid * floor($value / $grid + 1e-9)}]
}

proc golden::size::slope_current {profile} {
    return [expr {[golden::constants::profile_value $profile hold_cap] \
        * [golden::constants::profile_value $profile slope_max]}]
}

# ------------------------------------------------------------------
# M1
# ------------------------------------------------------------------

# Eq. 1 solved for the gate voltage that carries Ch V'imax, with
# mu Cox taken as the mobility of Eq. 2 times Cox, and Eq. 2's least
# width beside it.
proc golden::size::m1 {profile constants} {
    set unit $golden::constants::m1
    set device [dict get $unit device]
    set width  [dict get $unit width]
    set length [dict get $unit length]
    set units  [dict get $unit units]

    set mu  [constant $constants $device $length mu]
    set cox [constant $constants $device $length cox]
    set vt  [constant $constants $device $length vt]
    set eta [constant $constants $device $length eta]
    set vdd [golden::constants::profile_value $profile vdd]
    set slope [golden::constants::profile_value $profile slope_max]
    set ch [golden::constants::profile_value $profile hold_cap]
    set current [slope_current $profile]

    set mucox [expr {$mu * $cox}]
    set w [expr {$units * $width * 1e-6}]
    set l [expr {$length * 1e-6}]
    set vov [expr {sqrt(2 * $current * $l / ($mucox * $w))}]
    set vgate [expr {$vdd - $vt - $vov}]
    if {$vgate <= 0} {
        refuse [format "%d units of %g um by %g um need a gate %.3f V below vss for Ch V'imax" \
            $units $width $length [expr {-$vgate}]]
    }

    # Eq. 2, the limiting case Vg,min = 0
    set ratio [expr {2 * $slope * $l * $l / ($mu * ($vdd - $vt) ** 2)}]
    set least [expr {$ratio * $ch / ($cox * $l) * 1e6}]

    # Eq. 1 at each drive point that the constants fit: the mobility of
    # Eq. 2 moved to the point by the ratio of mu Cox fitted there to mu
    # Cox fitted at the constants' own point, and VT and the supply of
    # the point.
    set fitted [constant $constants $device $length mu_cox]
    set points {}
    if {[dict exists $constants drive]} {
        dict for {point entry} [dict get $constants drive] {
            if {![dict exists $entry fit]} continue
            set where "M1's fit at $point"
            if {[catch {
                set supply [dict get $entry vdd]
                set point_mucox [dict get $entry fit mu_cox]
                set point_vt [dict get $entry fit vt]
            }]} {
                refuse "the constants give no supply, mu Cox or VT for $where"
            }
            set supply [number $supply "supply of $where"]
            set point_mucox [number $point_mucox "mu Cox of $where"]
            set point_vt [number $point_vt "VT of $where"]
            if {$point_mucox <= 0 || $fitted <= 0} {
                refuse "mu Cox $point_mucox of $where and $fitted at the constants' point must be positive"
            }
            set moved [expr {$mu * $cox * $point_mucox / $fitted}]
            set point_vov [expr {sqrt(2 * $current * $l / ($moved * $w))}]
            dict set points $point [dict create vdd $supply \
                temp [dict get $entry temp] corner [dict get $entry corner] \
                mucox $moved vt $point_vt vov $point_vov \
                vgate [expr {$supply - $point_vt - $point_vov}]]
        }
    }

    return [dict create device $device width $width length $length units $units \
        mu $mu cox $cox mucox $mucox vt $vt eta $eta current $current vov $vov vgate $vgate \
        eq2_ratio $ratio eq2_width $least points $points \
        load [expr {$cox * $w * $l * (1.0 / 3 + $eta)}]]
}

# Margin of the full-slope gate over the OTA's lowest output at each
# drive point
proc golden::size::drive {constants lowest} {
    variable drive_margin
    set points {}
    dict for {point low} $lowest {
        set vgate [drive_gate $constants $point]
        set low [number $low "lowest output at $point"]
        dict set points $point [dict create vgate $vgate low $low margin [expr {$vgate - $low}]]
    }
    if {[dict size $points] == 0} {
        refuse "no lowest output is given"
    }
    set least [pick $points margin least]
    set margin [dict get $points $least margin]
    return [dict create points $points least $least margin $margin \
        status [expr {$margin >= $drive_margin ? "pass" : "fail"}]]
}

# ------------------------------------------------------------------
# lambda
# ------------------------------------------------------------------

# C.7 at each point, with Cgp the larger of the profile's allowance and
# the measured capacitance at gate. A0,max at or over the C.9 bound stops
# the tool.
proc golden::size::lambda {points m1 profile} {
    set ch [golden::constants::profile_value $profile hold_cap]
    set allowance [golden::constants::profile_value $profile cgp]
    set load [dict get $m1 load]
    # C.9 in the general form that C.7's denominator gives (derivation
    # notes, Section 3); the printed C.9 puts Eq. 2's limiting width for
    # W, which M1's four units are not
    set bound [expr {$ch / $load}]

    set table {}
    dict for {point figures} $points {
        set a0 [number [dict get $figures a0max] "A0,max at $point"]
        set cg [number [dict get $figures cg] "Cg at $point"]
        if {$a0 <= 0 || $cg <= 0} {
            refuse "A0,max $a0 and Cg $cg at $point must be positive"
        }
        if {$a0 >= $bound} {
            refuse [format "A0,max %.1f at %s is not below the C.9 bound %.1f" $a0 $point $bound]
        }
        set cgp [expr {max($allowance, $cg)}]
        set denominator [expr {1 - $a0 * $load / $ch}]
        dict set table $point [dict create a0max $a0 cg $cg cgp $cgp \
            lambda [expr {$a0 * $cgp / $ch / $denominator}] \
            measured [expr {$a0 * $cg / $ch / $denominator}]]
    }
    if {[dict size $table] == 0} {
        refuse "no gain point is given"
    }
    set worst [pick $table lambda greatest]
    set needed [dict get $table $worst lambda]
    set units [dict get $m1 units]
    set mirror [expr {int(ceil($needed * $units - 1e-9))}]
    return [dict create points $table worst $worst needed $needed bound $bound \
        units $mirror lambda [expr {double($mirror) / $units}]]
}

# Least sink at the full-slope gate against 1.3 lambda Ch V'imax
proc golden::size::sink {sinks lambda profile} {
    variable sink_factor
    set required [expr {$sink_factor * $lambda * [slope_current $profile]}]
    set points {}
    dict for {point value} $sinks {
        dict set points $point [dict create sink [number $value "sink at $point"]]
    }
    if {[dict size $points] == 0} {
        refuse "no sink current is given"
    }
    set weakest [pick $points sink least]
    set least [dict get $points $weakest sink]
    return [dict create points $points weakest $weakest sink $least required $required \
        status [expr {$least >= $required ? "pass" : "fail"}]]
}

# ------------------------------------------------------------------
# Input pair
# ------------------------------------------------------------------

# The offset of Eq. 10 falls as 1/sqrt(A), and the refined coupling
# grows as sqrt(A): the common source steps by Vgs(I) - Vgs(I/2) when
# the input side turns off, and reaches the hold node through the
# hold-side device's Cgs. Their sum is least at A = offset / coupling
# per unit, and the floor is the pair's own sigma.
proc golden::size::pair {profile constants drawn tail} {
    variable pair_sigma
    set device nfet_05v0_nvt
    set length [drawn $drawn MI1 l]
    set units  [drawn $drawn MI1 m]
    set avt   [avt $constants $device]
    set cox   [constant $constants $device $length cox]
    set eta   [constant $constants $device $length eta]
    set mucox [constant $constants $device $length mu_cox]
    set ch [golden::constants::profile_value $profile hold_cap]
    set l [expr {$length * 1e-6}]
    if {$tail <= 0} {
        refuse "tail current $tail is not positive"
    }

    set offset [expr {$avt}]
    set step [expr {$l * sqrt(2 / $mucox) * (sqrt($tail) - sqrt($tail / 2.0))}]
    set coupling [expr {$cox * (2.0 / 3 + $eta) * $step / $ch}]
    set floor [expr {($avt / $pair_sigma) ** 2}]
    set trade [expr {$offset / $coupling}]
    set binding [expr {$trade > $floor ? "trade" : "floor"}]
    set area [expr {max($floor, $trade)}]
    set width [up [expr {$area * 1e12 / ($length * $units)}]]
    set drawn_area [expr {$width * $length * $units * 1e-12}]

    return [dict create device $device length $length units $units width $width \
        floor $floor trade $trade area $area binding $binding drawn_area $drawn_area \
        avt $avt cox $cox eta $eta mucox $mucox tail $tail \
        sigma [expr {$avt / sqrt($drawn_area)}] \
        step [expr {$step / sqrt($drawn_area)}] \
        coupling [expr {-$coupling * sqrt($drawn_area)}]]
}

# ------------------------------------------------------------------
# Rh
# ------------------------------------------------------------------

# The longest Rh that meets Eq. 18 at every corner point, drawn from the
# strips measured there, and the window that the stability bound of the
# derivation notes leaves: Rh >= 1 / (omega_a Ch) at each point, with
# that point's strip and dominant pole at gate. strips holds per_um and
# ends at each point, and poles the pole in Hz at each point, or
# nothing before the gain is known.
proc golden::size::rh {profile strips poles} {
    variable budget_point
    set epsilon [golden::constants::profile_value $profile accuracy]
    set vdd [golden::constants::profile_value $profile vdd]
    set ch [golden::constants::profile_value $profile hold_cap]
    set slope [golden::constants::profile_value $profile slope_max]
    set accuracy [expr {$epsilon * $vdd / ($ch * $slope)}]
    if {![dict exists $strips $budget_point]} {
        refuse "no strip is measured at $budget_point"
    }

    # Eq. 18 at every point
    set most Inf
    dict for {point strip} $strips {
        set per [number [dict get $strip per_um] "strip resistance per um at $point"]
        set ends [number [dict get $strip ends] "strip end resistance at $point"]
        if {$per <= 0} {
            refuse "strip resistance per um $per at $point is not positive"
        }
        set most [expr {min($most, ($accuracy - $ends) / $per)}]
    }
    set length [down $most]
    if {$length <= 0} {
        refuse [format "the Eq. 18 bound %.0f Ohm is below the strip's ends" $accuracy]
    }

    # Eq. 17 as the derivation notes give it (Appendix B): the damping of
    # B.1, least at A0 gm Rh = 1, is sqrt(omega_a Ch Rh), so Rh >= 1 /
    # (omega_a Ch). The paper prints 4 / (omega_a Ch), from B.2 with
    # (1 + A0 gm Rh) under the root, which is not B.1's limit.
    set least -Inf
    set stability 0
    set pole ""
    set pole_point ""
    dict for {point entry} $poles {
        set hertz [number [dict get $entry pole] "dominant pole at $point"]
        if {$hertz <= 0} {
            refuse "dominant pole $hertz at $point is not positive"
        }
        if {![dict exists $strips $point]} {
            refuse "no strip is measured at $point"
        }
        set bound [expr {1 / (2 * acos(-1) * $hertz * $ch)}]
        set least [expr {max($least, ($bound - [dict get $strips $point ends]) / [dict get $strips $point per_um])}]
        if {$bound > $stability} {
            set stability $bound
            set pole $hertz
            set pole_point $point
        }
    }

    set values {}
    dict for {point strip} $strips {
        dict set values $point [expr {[dict get $strip ends] + [dict get $strip per_um] * $length}]
    }
    set value [dict get $values $budget_point]

    # Held error, triangular limiting case and CR-RC2 peak
    set amplitude [expr {[golden::constants::profile_value $profile input_max] \
        - [golden::constants::profile_value $profile baseline]}]
    set shaping [expr {[golden::constants::profile_value $profile peaking_time] / 2}]
    set tau [expr {$ch * $value}]

    return [dict create accuracy $accuracy stability $stability pole $pole pole_point $pole_point \
        length $length l_max $most l_min $least value $value values $values \
        window [expr {[dict size $poles] == 0 ? "unknown" : $least <= $length + 1e-9 ? "open" : "empty"}] \
        triangular [expr {-$slope * $tau}] \
        shaped [expr {-$amplitude * $tau * $tau / (4 * $shaping * $shaping)}]]
}

# Per-length and end resistance from two strip lengths
proc golden::size::strip {short long} {
    variable strips
    set short [number $short "short strip resistance"]
    set long [number $long "long strip resistance"]
    set span [expr {[dict get $strips long] - [dict get $strips short]}]
    set per [expr {($long - $short) / $span}]
    if {$per <= 0} {
        refuse "the long strip ($long Ohm) does not exceed the short one ($short Ohm)"
    }
    return [dict create per_um $per ends [expr {$short - $per * [dict get $strips short]}]]
}

# ------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------

# The ten terms of the paper's Section 2.2, each estimated for the
# condition of its isolating bench at the budget point, then the Rh
# term in both forms and the M1 drive. gain holds A0,max, Cg, the held
# gate and the servo's input offsets at input_min, the middle level and
# input_max. refined holds the forms of golden::terms, measured on the
# sized netlist; each term keeps the paper's form beside its own.
proc golden::size::budget {profile constants m1 pair lambda gain rh refined} {
    set vdd [golden::constants::profile_value $profile vdd]
    set ch  [golden::constants::profile_value $profile hold_cap]
    set slope [golden::constants::profile_value $profile slope_max]
    set peak [golden::constants::profile_value $profile input_max]
    set low  [golden::constants::profile_value $profile input_min]
    set base [golden::constants::profile_value $profile baseline]

    set device [dict get $m1 device]
    set length [dict get $m1 length]
    if {[catch {
        set xi_table [dict get $constants devices $device $length xi]
        set xi [interpolate [dict get $xi_table drain] [dict get $xi_table value] $peak]
    }]} {
        refuse "the constants hold no xi table of $device at L = $length um"
    }
    set xi [number $xi "xi of $device"]
    set oxide [expr {[dict get $m1 cox] * [dict get $m1 units] * [dict get $m1 width] \
        * [dict get $m1 length] * 1e-12}]
    set vgate [dict get $m1 vgate]
    set vov [dict get $m1 vov]
    set vt [dict get $m1 vt]

    set a0 [number [dict get $gain a0max] "A0,max at the budget point"]
    set cg [number [dict get $gain cg] "Cg at the budget point"]
    set held [number [dict get $gain gate] "held gate at the budget point"]
    lassign [dict get $gain offset] off_low off_mid off_high
    foreach value [list $off_low $off_mid $off_high] {
        number $value "servo input offset"
    }
    foreach key {overlap channel cd a0 vocm cmrr_low cmrr_high cc ci} {
        if {![dict exists $refined $key]} {
            refuse "the refined terms give no $key"
        }
        number [dict get $refined $key] "refined $key"
    }
    set inputs [dict get $refined inputs]
    set ratio [dict get $lambda lambda]
    set area [dict get $pair drawn_area]

    set terms {}
    set paper [expr {($vdd - $vgate) * [dict get $m1 load] / $ch}]
    dict set terms cgd [dict create equation 3 bench "triangular peak at V'imax" \
        value [dict get $refined overlap] paper $paper \
        note [format "refined: M1's drain overlap over the %.3f V gate step from the Eq. 1 gate to vdd, from the model at input_min and input_max" \
            [expr {$vdd - $vgate}]]]
    set paper [expr {$oxide * $vov / (3 * $ch)}]
    dict set terms qch [dict create equation 5 bench "triangular peak at V'imax" \
        value [dict get $refined channel] paper $paper \
        note [format "refined: the drain's share of the saturated channel charge, %.3g C at input_min, from the model's charge partition" \
            [dict get $inputs turnoff_channel_min]]]
    set paper [expr {-$peak * $oxide * (1.0 / 3 + $xi) / $ch}]
    dict set terms cd [dict create equation 6 bench "triangular peak at V'imax, Vhp at input_max" \
        value [dict get $refined cd] paper $paper \
        note [format "refined: M1's turn-off step rises from %.4f mV at input_min to %.4f mV at input_max, the drain junction's charge unchanged at fixed drain" \
            [expr {[dict get $inputs step_min] * 1e3}] [expr {[dict get $inputs step_max] * 1e3}]]]
    set paper [expr {-$vt / $a0}]
    dict set terms a0 [dict create equation 9 bench "slow peak" \
        value [dict get $refined a0] paper $paper \
        note [format "refined: gate %.3f V at a slow peak's %.3g A, from an operating point of the channel, over A0,max %.1f" \
            [dict get $inputs ideal_gate_mid] [dict get $inputs current_mid] $a0]]
    set paper [expr {($vdd - $held) / $a0 - $off_mid}]
    dict set terms vocm [dict create equation 9 bench "slow peak" \
        value [dict get $refined vocm] paper $paper \
        note [format "refined: the channel's error at the slow peak's own gate against the ideal-gain loop's, middle level; the servo's offset at gate %.3f V gives %.3g V" \
            $held $paper]]
    dict set terms offset [dict create equation 10 bench "Monte Carlo of the OTA, 40 samples" \
        value [dict get $pair sigma] paper [dict get $pair sigma] \
        note [format "sigma of either sign, Avt / sqrt(Wi Li) over %.2f um2" [expr {$area * 1e12}]]]
    set paper_low [expr {-($off_low - $off_mid)}]
    set paper_high [expr {-($off_high - $off_mid)}]
    set cmrr_low [dict get $refined cmrr_low]
    set cmrr_high [dict get $refined cmrr_high]
    dict set terms cmrr [dict create equation 9 bench "slow peaks at input_min and input_max" \
        value [expr {abs($cmrr_high) >= abs($cmrr_low) ? $cmrr_high : $cmrr_low}] \
        paper [expr {abs($paper_high) >= abs($paper_low) ? $paper_high : $paper_low}] \
        low $cmrr_low high $cmrr_high paper_low $paper_low paper_high $paper_high \
        note [format "refined: %.3g V at input_min, %.3g V at input_max, the offsets at each slow peak's own gate; at a fixed %.3f V gate %.3g V and %.3g V" \
            $cmrr_low $cmrr_high $held $paper_low $paper_high]]
    set eq11 [expr {($peak - $base) * [dict get $pair cox] * $area * (2.0 / 3 + [dict get $pair eta]) / 2 / $ch}]
    dict set terms cc [dict create equation 11 bench "falling input edge after a held peak" \
        value [dict get $refined cc] paper $eq11 \
        note [format "refined: source step %.1f mV and drain step %.1f mV of the hold-side device take %.3g C from the hold node, M1 turning off gives back %.3g C; the square law's step is %.1f mV" \
            [expr {[dict get $inputs vgs_step_max] * 1e3}] [expr {[dict get $inputs drain_step_max] * 1e3}] \
            [dict get $inputs gate_charge_max] [dict get $inputs switch_charge_max] [expr {[dict get $pair step] * 1e3}]]]
    set eq13 [expr {$peak * [dict get $pair cox] * $area / (3 * $ch)}]
    dict set terms ci [dict create equation 13 bench "slow peak at input_max" \
        value [dict get $refined ci] paper $eq13 \
        note [format "refined: the edge term's change from the middle level (%.4f mV) to input_max (%.4f mV), taken to input_max; the hold-side device stays saturated" \
            [expr {[dict get $inputs edge_mid] * 1e3}] [expr {[dict get $inputs edge_max] * 1e3}]]]
    set gate_load [expr {$cg + $ratio * [dict get $m1 load]}]
    set rate [expr {$ratio * [dict get $m1 current] / $gate_load}]
    set value [expr {$slope * $vov / $rate}]
    dict set terms speed [dict create equation 15 bench "triangular peak at V'imax" \
        value $value paper $value \
        note [format "gate rises %.3f V to turn M1 off at %.3g V/s, lambda Ch V'imax on %.1f fF" \
            $vov $rate [expr {$gate_load * 1e15}]]]

    # Allotment
    variable offset_spread
    variable allot_total
    variable allot_positive
    set total 0.0
    set positive 0.0
    set magnitudes {}
    dict for {name term} $terms {
        set value [dict get $term value]
        switch -- $name {
            offset {
                set magnitude [expr {$offset_spread * $value}]
                set rise $magnitude
            }
            cmrr {
                set magnitude [expr {abs($value)}]
                set rise [expr {max(0.0, [dict get $term low], [dict get $term high])}]
            }
            default {
                set magnitude [expr {abs($value)}]
                set rise [expr {max(0.0, $value)}]
            }
        }
        dict set magnitudes $name [dict create magnitude $magnitude]
        set total [expr {$total + $magnitude}]
        set positive [expr {$positive + $rise}]
    }
    set total [expr {$total + abs([dict get $rh shaped])}]
    set largest [pick $magnitudes magnitude greatest]

    return [dict create terms $terms \
        rh [dict create triangular [dict get $rh triangular] shaped [dict get $rh shaped] value [dict get $rh value]] \
        drive [dict create vgate $vgate current [dict get $m1 current] points [dict get $m1 points]] \
        a0max $a0 total $total positive $positive largest $largest \
        total_status [expr {$total <= $allot_total ? "pass" : "fail"}] \
        positive_status [expr {$positive <= $allot_positive ? "pass" : "fail"}]]
}

# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

proc golden::size::resistor_run {folder point_name} {
    variable strips
    set point [dict get $golden::gain::points $point_name]
    set tokens [dict create header [golden::gain::header [golden::runner::library] [dict get $point process]] \
        temp [dict get $point temp] short [dict get $strips short] long [dict get $strips long]]
    return [dict create name resistor_$point_name folder [file join $folder resistor $point_name] \
        deck [golden::constants::fill resistor.spice $tokens] expect {short long} point $point_name]
}

# Gate sweep with the input overdriven: the lowest gate at which the
# OTA still sinks the mirror's full-slope current. A sweep whose top
# already falls short gives the full-slope gate itself, no margin.
proc golden::size::lowest_steps {levels vgate target} {
    variable sweep_step
    set overdrive $golden::gain::overdrive
    set steps {}
    set index 0
    foreach level $levels {
        incr index
        lappend steps \
            "alter vsense dc = $level" \
            "alter vin dc = [expr {$level + $overdrive}]" \
            "dc vforce 0 $vgate $sweep_step" \
            "let sink = -i(vforce)" \
            "let top = sink\[length(sink) - 1\]" \
            "if top < $target" \
            "let low_$index = $vgate" \
            "else" \
            "meas dc low_$index when sink=$target cross=last" \
            "end" \
            "echo golden low_$index = \$&low_$index" \
            "set lowest = \"\$&low_$index\"" \
            "destroy all" \
            "alter vforce dc = \$lowest" \
            "op" \
            "let sink = -i(vforce)" \
            "echo golden held_$index = \$&sink" \
            "destroy all"
    }
    return [join $steps \n]
}

proc golden::size::lowest_runs {profile constants netlist folder target} {
    variable drive_points
    set input_min [golden::constants::profile_value $profile input_min]
    set input_max [golden::constants::profile_value $profile input_max]
    set levels [list $input_min [expr {($input_min + $input_max) / 2.0}] $input_max]
    set runs {}
    foreach name $drive_points {
        set point [dict get $golden::gain::points $name]
        set vgate [drive_gate $constants $name]
        set tokens [dict create header [golden::gain::header [golden::runner::library] [dict get $point process]] \
            temp [dict get $point temp] netlist $netlist vdd [golden::gain::supply $point $profile] \
            level [lindex $levels 0] gate $vgate steps [lowest_steps $levels $vgate $target]]
        lappend runs [dict create name lowest_$name folder [file join $folder lowest_$name] \
            deck [golden::constants::fill sink.spice $tokens] \
            expect [concat [lmap index {1 2 3} {string cat low_ $index}] \
                [lmap index {1 2 3} {string cat held_ $index}]] point $name]
    }
    return $runs
}

# Highest of the three lowest outputs of a run, the one that binds, and
# the sink that an operating point at that gate reads
proc golden::size::read_lowest {figures deck} {
    set values {}
    set sinks {}
    foreach index {1 2 3} {
        lappend values [golden::gain::single $figures low_$index $deck]
        lappend sinks [golden::gain::single $figures held_$index $deck]
    }
    set best [golden::gain::extreme $values greatest]
    return [list [lindex $values $best] [lindex $sinks $best]]
}

# Draft netlist of the channel from the sizes: the drawing filled with
# them and netlisted by xschem, in a folder of its own
proc golden::size::netlist {sizes lambda folder name} {
    file mkdir $folder
    set draft [file join $folder draft.tcl]
    write_sizes $sizes $lambda {} $draft "the draft sizes of bin/golden size"
    return [golden::views::build $sizes $folder $name "the draft sizes in draft.tcl"]
}

# ------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------

proc golden::size::size {profile constants drawn folder args} {
    set jobs [golden::runner::cores]
    set source "the sizes of bin/golden size"
    foreach {option value} $args {
        switch -- $option {
            -jobs   {set jobs $value}
            -source {set source $value}
            default {refuse "unknown option $option"}
        }
    }
    set name [dict get $profile name]
    dict for {device entry} $drawn {
        if {$device in {M1 MG}} {
            refuse "$device is sized by the equations and may not be drawn"
        }
    }
    file mkdir $folder

    # M1 and the input pair
    set m1 [m1 $profile $constants]
    set tail [tail_current $drawn]
    set pair [pair $profile $constants $drawn $tail]

    # Strip resistance at every corner point
    variable budget_point
    set runs [lmap point [dict keys $golden::gain::points] {resistor_run $folder $point}]
    set results [golden::runner::run_all [lmap run $runs {dict filter $run key name folder deck expect}] \
        -jobs $jobs -label "size resistor"]
    set strips {}
    foreach run $runs {
        set deck [file join [file normalize [dict get $run folder]] deck.spice]
        set figures [dict get $results [dict get $run name]]
        dict set strips [dict get $run point] [strip [golden::gain::single $figures short $deck] \
            [golden::gain::single $figures long $deck]]
    }
    set resistor [dict get $strips $budget_point]

    # The strip's length does not depend on the pole, which comes later
    set rh [rh $profile $strips {}]

    # Draft with Mg at one unit: its margins, then its gain without Mg
    set sizes [assemble $drawn $m1 $pair $rh [dict get $m1 units]]
    set netlist [netlist $sizes 1 [file join $folder draft] $name]
    set draft [golden::margins::check $profile $netlist [file join $folder margins draft] \
        -jobs $jobs -samples 0 -label "size draft margins"]
    refuse_misses $draft "the draft netlist"
    set measured [golden::gain::measure $profile $constants $netlist [file join $folder gain] \
        -jobs $jobs -tail $tail]

    # lambda, the sink rule and the drive margin
    set points {}
    set poles {}
    dict for {point figures} [dict get $measured points] {
        dict set points $point [dict create a0max [dict get $figures a0max] cg [dict get $figures cg_at]]
        set index [lsearch -exact [dict get $figures levels] [dict get $figures level]]
        dict set poles $point [dict create pole [lindex [dict get $figures pole] $index]]
    }
    set ratio [lambda $points $m1 $profile]
    set sinks {}
    dict for {point entry} [dict get $measured sink] {
        dict set sinks $point [dict get $entry least]
    }
    set sink [sink $sinks [dict get $ratio lambda] $profile]
    if {[dict get $sink status] ne "pass"} {
        refuse [format "sink rule: lambda %g asks for 1.3 lambda Ch V'imax = %.3g A of sink, while the OTA sinks %.3g A at %s" \
            [dict get $ratio lambda] [dict get $sink required] [dict get $sink sink] [dict get $sink weakest]]
    }

    set target [expr {[dict get $ratio lambda] * [dict get $m1 current]}]
    set bare [file normalize [file join $folder gain without_mg_model.spice]]
    set runs [lowest_runs $profile $constants $bare [file join $folder lowest] $target]
    set results [golden::runner::run_all [lmap run $runs {dict filter $run key name folder deck expect}] \
        -jobs $jobs -label "size lowest output"]
    set lowest {}
    set checks [dict get $measured checks]
    foreach run $runs {
        set deck [file join [file normalize [dict get $run folder]] deck.spice]
        set point [dict get $run point]
        lassign [read_lowest [dict get $results [dict get $run name]] $deck] low held
        dict set lowest $point $low
        dict set checks lowest_$point [golden::checks::compare lowest_$point $held $target \
            [format "sink of an operating point at the lowest output %.4f V against lambda Ch V'imax, %s" $low $point] \
            golden/decks/sink.spice -band {0.95 1.05}]
    }
    set drive [drive $constants $lowest]
    if {[dict get $drive status] ne "pass"} {
        refuse [format "drive margin: the full-slope gate stands %.3f V above the OTA's lowest output at %s, under %g V" \
            [dict get $drive margin] [dict get $drive least] $golden::size::drive_margin]
    }

    # The pull-up drawn from the measured strips against the resistance
    # at gate, which the OTA's output resistance lowers a little
    set figures [dict get $measured points $budget_point]
    set index [lsearch -exact [dict get $figures levels] [dict get $figures level]]
    set series [expr {[dict exists $drawn RP series] ? [drawn $drawn RP series] : 1}]
    dict set checks pull_up [golden::checks::compare pull_up \
        [expr {$series * ([dict get $resistor ends] + [dict get $resistor per_um] * [drawn $drawn RP l])}] \
        [lindex [dict get $figures rg] $index] \
        "pull-up of $series strips from the resistor run against the resistance at gate, $budget_point" \
        golden/decks/resistor.spice -band {0.95 1.05}]

    # Rh against its window at every point
    set rh [rh $profile $strips $poles]

    # Final sizes against the channel's rules, then their netlist and
    # margins, in a folder of their own
    set sizes [assemble $drawn $m1 $pair $rh [dict get $ratio units]]
    set bounds [bounds $profile $rh]
    set final [file join $folder final]
    file delete -force $final
    file mkdir $final
    set netlist [golden::views::build $sizes $final $name $source $bounds]
    set margins [golden::margins::check $profile $netlist [file join $folder margins final] \
        -jobs $jobs -label "size margins"]
    refuse_misses $margins "the sized netlist"

    # Budget at its point, its refined terms measured on the sized netlist
    set gain [dict create a0max [dict get $figures a0max] cg [dict get $figures cg_at] \
        gate [dict get $figures gate] offset [dict get $figures offset]]
    set run [golden::terms::run $profile $netlist [file join $folder terms] [dict get $figures a0max] \
        [dict get $m1 vgate] [dict get $golden::gain::points $budget_point]]
    set results [golden::runner::run_all [list [dict filter $run key name folder deck expect]] \
        -jobs $jobs -label "size budget terms"]
    set refined [golden::terms::forms $run [dict get $results [dict get $run name]]]
    set budget [budget $profile $constants $m1 $pair $ratio $gain $rh $refined]
    foreach {key limit what} [list total_status $golden::size::allot_total "magnitudes" \
            positive_status $golden::size::allot_positive "positive terms at the peak"] {
        if {[dict get $budget $key] ne "pass"} {
            set sum [dict get $budget [lindex [split $key _] 0]]
            refuse [format "budget: the %s come to %.2f mV, over the %.1f mV allotted" \
                $what [expr {$sum * 1e3}] [expr {$limit * 1e3}]]
        }
    }

    return [dict create sizes $sizes bounds $bounds lambda [dict get $ratio lambda] m1 $m1 pair $pair rh $rh \
        resistor $resistor strips $strips ratio $ratio sink $sink drive $drive budget $budget gain $measured \
        margins $margins views $final checks $checks origins [origins $drawn $m1 $pair $rh $ratio]]
}

# Every margin or branch current under its limit, one a line, or nothing
proc golden::size::refuse_misses {judged what} {
    set misses [dict get $judged misses]
    if {[llength $misses] == 0} return
    refuse "margins of $what: [llength $misses] under their limits\n[join [lmap miss $misses {dict get $miss text}] \n]"
}

# What the sizes file carries for the checks that read it: the profile's
# hold capacitance and Rh's window of lengths in um
proc golden::size::bounds {profile rh} {
    return [dict create hold_cap [golden::constants::profile_value $profile hold_cap] \
        RH [dict create l_min [format %.4f [dict get $rh l_min]] l_max [format %.4f [dict get $rh l_max]]]]
}

# Every size: the drawn ones and the five that the equations set
proc golden::size::assemble {drawn m1 pair rh mirror} {
    set sizes {}
    dict for {device entry} $drawn {
        dict set sizes $device $entry
    }
    set unit [list w [tidy [dict get $m1 width]] l [tidy [dict get $m1 length]]]
    dict set sizes M1 [concat $unit [list m [tidy [dict get $m1 units]]]]
    dict set sizes MG [concat $unit [list m [tidy $mirror]]]
    foreach device {MI1 MI2} {
        dict set sizes $device [list w [tidy [dict get $pair width]] l [tidy [dict get $pair length]] \
            m [tidy [dict get $pair units]]]
    }
    dict set sizes RH [list w [tidy [drawn $drawn RH w]] l [tidy [dict get $rh length]] \
        m [tidy [drawn $drawn RH m]]]
    return $sizes
}

# Shortest text of a drawn size
proc golden::size::tidy {value} {
    return [format %.6g $value]
}

proc golden::size::origins {drawn m1 pair rh ratio} {
    set origins {}
    dict for {device entry} $drawn {
        dict set origins $device "drawn"
    }
    dict set origins M1 [format "four units at the kit's least size; Eq. 1 with mu Cox = mu x Cox gives a %.3f V gate for Ch V'imax, Eq. 2 asks for %.3g um of width" \
        [dict get $m1 vgate] [dict get $m1 eq2_width]]
    dict set origins MG [format "C.7 asks for lambda >= %.3f at %s, rounded up to %d units of M1's size" \
        [dict get $ratio needed] [dict get $ratio worst] [dict get $ratio units]]
    foreach device {MI1 MI2} {
        dict set origins $device [format "%s binds: floor %.2f um2 from Eq. 10 at %.1f mV, trade %.2f um2 of Eq. 10 against the refined Eq. 11" \
            [dict get $pair binding] [expr {[dict get $pair floor] * 1e12}] \
            [expr {$golden::size::pair_sigma * 1e3}] [expr {[dict get $pair trade] * 1e12}]]
    }
    dict set origins RH [format "the longest strip under the Eq. 18 bound of %.0f Ohm at every corner point, %.0f Ohm drawn at %s; Eq. 17 asks for %.0f Ohm or more (%s), window %s" \
        [dict get $rh accuracy] [dict get $rh value] $golden::size::budget_point \
        [dict get $rh stability] [dict get $rh pole_point] [dict get $rh window]]
    return $origins
}

# ------------------------------------------------------------------
# Output
# ------------------------------------------------------------------

proc golden::size::write_sizes {sizes lambda origins path source {bounds {}}} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# Generated by bin/golden size from $source. Do not edit."
    puts $channel "# Widths and lengths in um, m is the number of equal parallel units"
    puts $channel "# and series the number of equal strips in series."
    puts $channel ""
    puts $channel "set lambda [format %.6g $lambda]"
    puts $channel ""
    puts $channel "set sizes \{"
    dict for {device entry} $sizes {
        set fields {}
        foreach {key value} $entry {
            lappend fields [format "%s %-5s" $key $value]
        }
        puts $channel [format "    %-5s \{%s\}" $device [string trimright [join $fields " "]]]
    }
    puts $channel "\}"
    if {[dict size $bounds]} {
        puts $channel ""
        puts $channel "# The profile's hold capacitance in F and the window of Rh's length in"
        puts $channel "# um that Eqs. 17 and 18 give, for the checks of every reader"
        puts $channel "set bounds \{"
        dict for {key value} $bounds {
            puts $channel [format "    %-8s %s" $key [list $value]]
        }
        puts $channel "\}"
    }
    if {[dict size $origins]} {
        puts $channel ""
        puts $channel "set origins \{"
        dict for {device text} $origins {
            puts $channel [format "    %-5s %s" $device [list $text]]
        }
        puts $channel "\}"
    }
    close $channel
}

# Inputs and results of the sized equations, for the derivation notes'
# sympy forms (notes/derivation.py --values), in SI units
proc golden::size::write_equations {profile sized path source} {
    set m1 [dict get $sized m1]
    set pair [dict get $sized pair]
    set rh [dict get $sized rh]
    set ratio [dict get $sized ratio]
    set worst [dict get $ratio points [dict get $ratio worst]]
    set budget [dict get $sized budget]
    set inputs [list \
        vdd [golden::constants::profile_value $profile vdd] \
        hold_cap [golden::constants::profile_value $profile hold_cap] \
        slope_max [golden::constants::profile_value $profile slope_max] \
        accuracy [golden::constants::profile_value $profile accuracy] \
        input_max [golden::constants::profile_value $profile input_max] \
        baseline [golden::constants::profile_value $profile baseline] \
        shaping [expr {[golden::constants::profile_value $profile peaking_time] / 2}] \
        m1_mu [dict get $m1 mu] m1_cox [dict get $m1 cox] m1_vt [dict get $m1 vt] m1_eta [dict get $m1 eta] \
        m1_width [expr {[dict get $m1 units] * [dict get $m1 width] * 1e-6}] \
        m1_length [expr {[dict get $m1 length] * 1e-6}] \
        pair_avt [dict get $pair avt] pair_cox [dict get $pair cox] pair_eta [dict get $pair eta] \
        pair_mucox [dict get $pair mucox] pair_length [expr {[dict get $pair length] * 1e-6}] \
        pair_area [dict get $pair drawn_area] tail [dict get $pair tail] \
        a0max [dict get $worst a0max] cgp [dict get $worst cgp] \
        omega [expr {2 * acos(-1) * [dict get $rh pole]}] rh [dict get $rh value]]
    set results [list \
        eq1_gate [dict get $m1 vgate] \
        eq2_width [expr {[dict get $m1 eq2_width] * 1e-6}] \
        eq3_cgd [dict get $budget terms cgd paper] \
        eq10_sigma [dict get $pair sigma] \
        eq11_paper [dict get $budget terms cc paper] \
        eq11_refined [dict get $pair coupling] \
        eq11_trade [dict get $pair trade] \
        eq13_paper [dict get $budget terms ci paper] \
        eq17_stability [dict get $rh stability] \
        eq18_accuracy [dict get $rh accuracy] \
        eq18_peak [dict get $rh shaped] \
        c7_lambda [dict get $ratio needed] \
        c9_bound [dict get $ratio bound]]
    set channel [open $path w]
    puts $channel "# Generated by bin/golden size from $source. Do not edit."
    puts $channel "# Inputs of the sized equations and the tool's results, SI units; the"
    puts $channel "# lambda and A0,max inputs are those of the point where C.7 binds."
    foreach {name value} $inputs {
        puts $channel [format "input %s %.17g" $name $value]
    }
    foreach {name value} $results {
        puts $channel [format "result %s %.17g" $name $value]
    }
    close $channel
}

# Names of the budget terms as the tables print them
namespace eval golden::size {
    variable titles {
        cgd     "Cgd coupling of M1"
        qch     "channel charge of M1"
        cd      "drain capacitance of M1"
        a0      "finite gain A0"
        vocm    "output reference Vo,cm"
        offset  "offset"
        cmrr    "CMRR"
        cc      "input coupling Cc"
        ci      "input capacitance Ci"
        speed   "finite OTA speed"
    }
}

proc golden::size::millivolts {value} {
    return [format %+.3f [expr {$value * 1e3}]]
}

proc golden::size::write_budget {budget markdown csv source} {
    variable titles
    variable allot_total
    variable allot_positive
    variable offset_spread
    variable budget_point

    # CSV
    set channel [open $csv w]
    puts $channel "# Generated by bin/golden size from $source. Do not edit."
    puts $channel "term,equation,bench,value_V,paper_V,note"
    dict for {name term} [dict get $budget terms] {
        puts $channel [join [list $name [dict get $term equation] \"[dict get $term bench]\" \
            [format %.6g [dict get $term value]] [format %.6g [dict get $term paper]] \
            \"[string map {\" '} [dict get $term note]]\"] ,]
    }
    set rh [dict get $budget rh]
    puts $channel "rh_triangular,18,\"triangular peak at V'imax\",[format %.6g [dict get $rh triangular]],[format %.6g [dict get $rh triangular]],\"Rh [format %.0f [dict get $rh value]] Ohm\""
    puts $channel "rh_shaped,18,\"CR-RC2 peak of the profile\",[format %.6g [dict get $rh shaped]],[format %.6g [dict get $rh shaped]],\"Rh [format %.0f [dict get $rh value]] Ohm\""
    set drive [dict get $budget drive]
    puts $channel "m1_drive,1,\"M1 held at the Eq. 1 gate\",[format %.6g [dict get $drive vgate]],[format %.6g [dict get $drive vgate]],\"gate voltage for [format %.3g [dict get $drive current]] A\""
    dict for {point entry} [dict get $drive points] {
        puts $channel "m1_drive_$point,1,\"M1 held at the Eq. 1 gate, [dict get $entry corner] [dict get $entry vdd] V [dict get $entry temp] C\",[format %.6g [dict get $entry vgate]],[format %.6g [dict get $entry vgate]],\"gate voltage for [format %.3g [dict get $drive current]] A, VT [format %.4f [dict get $entry vt]] V\""
    }
    puts $channel "a0max,9,\"slow peak\",[format %.6g [dict get $budget a0max]],[format %.6g [dict get $budget a0max]],\"A0,max at $budget_point, a gain without unit, which the finite-gain term divides by\""
    set cmrr [dict get $budget terms cmrr]
    puts $channel "cmrr_input_min,9,\"slow peak at input_min\",[format %.6g [dict get $cmrr low]],[format %.6g [dict get $cmrr paper_low]],\"the CMRR term at input_min\""
    puts $channel "cmrr_input_max,9,\"slow peak at input_max\",[format %.6g [dict get $cmrr high]],[format %.6g [dict get $cmrr paper_high]],\"the CMRR term at input_max\""
    close $channel

    # Markdown
    set channel [open $markdown w]
    puts $channel "<!-- Generated by bin/golden size from $source. Do not edit. -->"
    puts $channel "# Error budget"
    puts $channel ""
    puts $channel "Each term is estimated at $budget_point for the condition of its isolating bench, signed, in millivolts. The budget takes the refined form, and the paper's form stands beside it."
    puts $channel ""
    puts $channel "| Term | Equation | Isolating bench | Estimate (mV) | Paper's form (mV) | Basis |"
    puts $channel "|---|---|---|---|---|---|"
    dict for {name term} [dict get $budget terms] {
        set value [millivolts [dict get $term value]]
        set paper [millivolts [dict get $term paper]]
        if {$name eq "offset"} {
            set value "±[string range $value 1 end]"
            set paper "±[string range $paper 1 end]"
        }
        puts $channel "| [dict get $titles $name] | [dict get $term equation] | [dict get $term bench] | $value | $paper | [dict get $term note] |"
    }
    puts $channel ""
    puts $channel "The Rh term and the M1 drive are given beside the ten terms."
    puts $channel ""
    puts $channel "| Item | Equation | Condition | Value |"
    puts $channel "|---|---|---|---|"
    puts $channel "| Rh term, limiting case | 18 | triangular peak at V'imax | [millivolts [dict get $rh triangular]] mV |"
    puts $channel "| Rh term, profile's peak | 18 | CR-RC2 peak | [millivolts [dict get $rh shaped]] mV |"
    puts $channel "| M1 drive | 1 | M1 held at the predicted gate | [format %.4f [dict get $drive vgate]] V for [format %.3g [dict get $drive current]] A |"
    dict for {point entry} [dict get $drive points] {
        puts $channel "| M1 drive at $point | 1 | [dict get $entry corner], [dict get $entry vdd] V, [dict get $entry temp] C | [format %.4f [dict get $entry vgate]] V |"
    }
    puts $channel ""
    puts $channel "## Allotment"
    puts $channel ""
    puts $channel "The offset enters the allotment at $offset_spread sigma, the CMRR term at its larger end and the Rh term for the profile's peak."
    puts $channel ""
    puts $channel "| Sum | Value (mV) | Allotted (mV) | Status |"
    puts $channel "|---|---|---|---|"
    puts $channel "| magnitudes | [format %.3f [expr {[dict get $budget total] * 1e3}]] | [format %.1f [expr {$allot_total * 1e3}]] | [dict get $budget total_status] |"
    puts $channel "| positive terms at the peak | [format %.3f [expr {[dict get $budget positive] * 1e3}]] | [format %.1f [expr {$allot_positive * 1e3}]] | [dict get $budget positive_status] |"
    puts $channel ""
    puts $channel "The largest term is [dict get $titles [dict get $budget largest]]."
    close $channel
}
