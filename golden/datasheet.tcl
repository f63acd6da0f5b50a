# ------------------------------------------------------------------
# datasheet.tcl -- CACE description, runs and datasheet of a channel
# ------------------------------------------------------------------

package require Tcl 8.6
package require yaml
package require csv

foreach source {checks profile spec runner gain views} {
    if {[info commands ::golden::${source}::*] eq ""} {
        source [file join [file dirname [file normalize [info script]]] $source.tcl]
    }
}

namespace eval golden::datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable limits_file signoff/%s.limits.toml
    variable config_file signoff/%s.toml

    variable temperatures {-40 27 85}
    variable samples      40

    # Units of the datasheet's results. CACE scales a limit by its unit and
    # shows the results in it, while the data stay in volts and amperes.
    variable scales {mV 1e-3 uA 1e-6 V/V 1 V/s 1}

    # Sign-off benches that the datasheet reruns. Each run writes one data
    # row per line of its figures (a pulse, or a microsecond of hold), and
    # a figure of the whole run is repeated on every row. A prelude builds
    # vectors that the bench itself does not, here the droop bench's hold
    # trace over each 100 us window on its own 1 us grid.
    variable benches {
        pulse {
            drawing  xschem/tb_pulse.sch
            columns  {peak hold error out overshoot inl idd gain}
            rows     5
            figures  {
                peak peak hold held error error out follower
                overshoot overshoot inl inl idd idd gain out_gain_min
            }
        }
        droop {
            drawing  xschem/tb_droop.sch
            columns  {time drift_2v5 drift_0v5 droop droop_2v5 droop_0v5}
            rows     101
            figures  {
                time window_time drift_2v5 window_drift_2v5 drift_0v5 window_drift_0v5
                droop droop droop_2v5 droop_2v5 droop_0v5 droop_0v5
            }
            prelude  {
                let window_trace_2v5 = trace[$first1,$last1]
                let window_trace_0v5 = trace[$first2,$last2]
                let window_drift_2v5 = window_trace_2v5 - window_trace_2v5[0]
                let window_drift_0v5 = window_trace_0v5 - window_trace_0v5[0]
                let window_time = vector(101)*1u
            }
        }
    }

    # Specification rows that the datasheet carries: row name, its figure,
    # and the parameter and result of the datasheet that take its limit.
    # A row with a lone max on a signed figure limits both signs.
    variable carried {
        peak_error          pulse.error_max     pulse     error      both
        overshoot           pulse.overshoot     pulse     overshoot  max
        supply_current      pulse.idd           pulse     idd        max
        linearity           pulse.inl           pulse     inl        max
        readout_gain        pulse.out_gain_min  pulse     gain       min
        error_sigma_0v5     pulse.error_0v5     mismatch  sigma_0v5  max
        error_sigma_1v5     pulse.error_1v5     mismatch  sigma_1v5  max
        error_sigma_2v5     pulse.error_2v5     mismatch  sigma_2v5  max
        peak_error_samples  pulse.error_max     mismatch  error      both
        droop               droop.droop         droop     droop      max
    }

    # Figures of the sign-off report that the datasheet must repeat: the
    # row and point of the report, the datasheet's figure and point, and
    # the relative band
    variable agreement {
        peak_error       "tt temp=27"               error_max  "tt temp=27"   0.02
        supply_current   "tt temp=27"               idd        "tt temp=27"   0.02
        readout_gain     "tt temp=27"               gain       "tt temp=27"   0.02
        linearity        "tt temp=27"               inl        "tt temp=27"   0.02
        droop            "tt temp=27"               droop      "tt temp=27"   0.02
        error_sigma_0v5  "tt, sigma of 40 samples"  sigma_0v5  "tt mismatch"  0.02
        error_sigma_1v5  "tt, sigma of 40 samples"  sigma_1v5  "tt mismatch"  0.02
        error_sigma_2v5  "tt, sigma of 40 samples"  sigma_2v5  "tt mismatch"  0.02
    }
}

proc golden::datasheet::refuse {message} {
    return -code error -errorcode {GOLDEN DATASHEET} "datasheet: $message"
}

proc golden::datasheet::slurp {path} {
    if {![file isfile $path] || ![file readable $path]} {
        refuse "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Writes through a temporary file, so that a failed write leaves nothing
proc golden::datasheet::spill {path text} {
    set channel [open $path.new w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.new $path
}

# ------------------------------------------------------------------
# Specification
# ------------------------------------------------------------------

# The specification of a channel: its corners, its rows and the spice
# options of its sign-off configuration
proc golden::datasheet::specification {name} {
    variable root
    variable limits_file
    variable config_file
    set limits [file join $root [format $limits_file $name]]
    set config [file join $root [format $config_file $name]]
    set spec [golden::spec::read $limits]
    set setup [golden::spec::read $config]
    if {![dict exists $spec corner] || [llength [dict get $spec corner]] == 0} {
        refuse "[golden::views::shown $limits] has no corner"
    }
    set options ""
    if {[dict exists $setup spice options]} {
        set options [dict get $setup spice options]
    }
    return [dict create \
        corners [dict get $spec corner] \
        rows    [golden::spec::rows $limits $config] \
        options $options \
        sources [list [golden::views::shown $limits] [golden::views::shown $config]]]
}

# Limits that the datasheet takes from the rows: parameter -> result ->
# {minimum V maximum V row NAME stretch 0|1}
proc golden::datasheet::limits {rows} {
    variable carried
    set found {}
    foreach row $rows {
        dict set found [dict get $row name] $row
    }
    set taken {}
    foreach {name figure parameter result form} $carried {
        if {![dict exists $found $name]} {
            refuse "the specification has no row $name"
        }
        set row [dict get $found $name]
        if {[dict get $row figure] ne $figure} {
            refuse "row $name reads [dict get $row figure], not $figure"
        }
        set stretch [expr {[dict exists $row stretch] && [dict get $row stretch] eq "true"}]
        set entry [dict create row $name stretch $stretch]
        switch -- $form {
            both {
                set bound [bound $row max]
                dict set entry minimum [expr {-$bound}]
                dict set entry maximum $bound
            }
            max { dict set entry maximum [bound $row max] }
            min { dict set entry minimum [bound $row min] }
        }
        dict set taken $parameter $result $entry
    }
    return $taken
}

proc golden::datasheet::bound {row key} {
    set name [dict get $row name]
    if {![dict exists $row $key]} {
        refuse "row $name has no $key"
    }
    set text [dict get $row $key]
    if {![golden::checks::number $text value]} {
        refuse "$key of row $name '$text' is not a number"
    }
    return $value
}

# Corner points of the datasheet, as the specification names them:
# list of name {process P vdd V}
proc golden::datasheet::corners {corners} {
    set points {}
    foreach corner $corners {
        foreach key {name process vdd} {
            if {![dict exists $corner $key]} {
                refuse "a corner of the specification has no $key"
            }
        }
        set process [dict get $corner process]
        if {![dict exists $golden::gain::rescap $process]} {
            refuse "no models for process $process of corner [dict get $corner name]"
        }

        # The header follows the gain decks' resistor and capacitor corner
        # of each process, so the specification must agree with it.
        dict with golden::gain::rescap $process {}
        foreach key {res cap} kit [list $res $cap] {
            set wanted [expr {[dict exists $corner $key] ? [dict get $corner $key] : "nom"}]
            if {$wanted ne $kit} {
                refuse "corner [dict get $corner name] asks for $key $wanted, and process $process has $kit"
            }
        }
        if {![golden::checks::number [dict get $corner vdd] vdd]} {
            refuse "vdd of corner [dict get $corner name] is not a number"
        }
        lappend points [dict get $corner name] [dict create process $process vdd $vdd]
    }
    return $points
}

# ------------------------------------------------------------------
# CACE description
# ------------------------------------------------------------------

# YAML scalar: numbers as they are, text double-quoted
proc golden::datasheet::scalar {value} {
    if {[golden::checks::number $value parsed] || $value in {null true false}} {
        return $value
    }
    return "\"[string map {\\ \\\\ \" \\\"} $value]\""
}

proc golden::datasheet::sequence {values} {
    set items {}
    foreach value $values {
        lappend items [scalar $value]
    }
    return "\[[join $items {, }]\]"
}

# A result of a parameter, with the limits that the specification gives it
proc golden::datasheet::result {name display description unit taken} {
    variable scales
    if {![dict exists $scales $unit]} {
        refuse "no scale for unit $unit of result $name"
    }
    set lines [list "      $name:" \
        "        display: [scalar $display]" \
        "        description: [scalar $description]" \
        "        unit: [scalar $unit]"]
    set stretch [expr {[dict exists $taken stretch] && [dict get $taken stretch]}]
    set any 1
    foreach key {minimum maximum} {
        if {[dict exists $taken $key]} {
            set value [format %.10g [expr {[dict get $taken $key] / [dict get $scales $unit]}]]
            lappend lines "        $key:" "          value: $value"
            if {$stretch} {
                lappend lines "          fail: false"
            }
            set any 0
        }
    }
    if {$any} {
        lappend lines "        minimum:" "          value: any" \
            "        maximum:" "          value: any"
    }
    return [join $lines \n]
}

# ngspice tool entry of a parameter that runs a bench's template
proc golden::datasheet::tool {bench extra} {
    variable benches
    set lines [list "    tool:" "      ngspice:" \
        "        template: $bench.sch" \
        "        format: ascii" \
        "        suffix: .data" \
        "        spiceinit_path: datasheet/templates/spiceinit" \
        "        variables: [sequence [concat null [dict get $benches $bench columns]]]"]
    foreach line $extra {
        lappend lines "        $line"
    }
    return [join $lines \n]
}

proc golden::datasheet::conditions {pairs} {
    set lines [list "    conditions:"]
    foreach {name values} $pairs {
        lappend lines "      $name:" "        enumerate: [sequence $values]"
    }
    return [join $lines \n]
}

proc golden::datasheet::plots {plots} {
    set lines [list "    plot:"]
    foreach {name xaxis yaxis title} $plots {
        lappend lines "      $name:" "        type: xyplot" "        title: [scalar $title]" \
            "        grid: true" "        limits: false" "        xaxis: $xaxis" "        yaxis: $yaxis"
    }
    return [join $lines \n]
}

# Display names and units of the columns that no limit describes
proc golden::datasheet::variables {columns} {
    set lines [list "    variables:"]
    foreach {name display unit} $columns {
        lappend lines "      $name:" "        display: [scalar $display]" "        unit: [scalar $unit]"
    }
    return [join $lines \n]
}

proc golden::datasheet::taken {limits parameter result} {
    if {[dict exists $limits $parameter $result]} {
        return [dict get $limits $parameter $result]
    }
    return {}
}

# The CACE description of a channel, from its profile and specification
proc golden::datasheet::description {profile spec note} {
    variable temperatures
    variable samples

    set name [dict get $profile name]
    set limits [limits [dict get $spec rows]]
    set points [corners [dict get $spec corners]]
    set corner_names [dict keys $points]
    set supplies {}
    set told {}
    dict for {corner point} $points {
        lappend supplies [dict get $point vdd]
        lappend told "$corner at [format %g [dict get $point vdd]] V"
    }
    set vdd_low  [tcl::mathfunc::min {*}$supplies]
    set vdd_high [tcl::mathfunc::max {*}$supplies]
    set input_min    [format %g [dict get $profile input_min]]
    set input_max    [format %g [dict get $profile input_max]]
    set baseline     [format %g [dict get $profile baseline]]
    set peaking      [format %g [expr {[dict get $profile peaking_time]*1e6}]]
    set hold_cap     [format %g [expr {[dict get $profile hold_cap]*1e12}]]
    set nominal      [format %g [dict get $profile vdd]]

    set drift {
        time      "Time in the hold"         s
        drift_2v5 "Change of the held value" V
        drift_0v5 "Change of the held value" V
    }

    set text "# $note\n"
    append text [join [list \
        "name: $name" \
        "description: [scalar "Peak detect and hold channel with a $hold_cap pF hold capacitor, for CR-RC2 pulses of $peaking us peaking time and peaks from $input_min V to $input_max V, on the SKY130 5 V devices at $nominal V"]" \
        "PDK: sky130A" \
        "cace_format: 5.2" \
        "" \
        "paths:" \
        "  root: ." \
        "  schematic: ." \
        "  layout: ." \
        "  netlist: datasheet/netlist" \
        "  templates: datasheet/templates" \
        "  scripts: datasheet/scripts" \
        "  runs: datasheet/runs" \
        "  documentation: datasheet/docs" \
        "" \
        "pins:" \
        "  vdd:" \
        "    description: [scalar "supply, $nominal V nominal, [format %g $vdd_low] V to [format %g $vdd_high] V"]" \
        "    type: power" \
        "    direction: inout" \
        "    Vmin: [format %g $vdd_low]" \
        "    Vmax: [format %g $vdd_high]" \
        "  vss:" \
        "    description: [scalar "substrate and ground"]" \
        "    type: ground" \
        "    direction: inout" \
        "  in:" \
        "    description: [scalar "shaped pulse, peaks from $input_min V to $input_max V on a $baseline V baseline"]" \
        "    type: signal" \
        "    direction: input" \
        "    Vmin: $baseline" \
        "    Vmax: $input_max" \
        "  out:" \
        "    description: [scalar "source-follower copy of the hold node"]" \
        "    type: signal" \
        "    direction: output" \
        "  rst:" \
        "    description: [scalar "reset, active high at vdd level, pulls the hold node to vss"]" \
        "    type: digital" \
        "    direction: input" \
        "  ibias:" \
        "    description: [scalar "bias reference current, 10 uA sunk by the channel"]" \
        "    type: signal" \
        "    direction: input" \
        "" \
        "default_conditions:" \
        "  corner:" \
        "    display: Corner" \
        "    description: [scalar "process corner with its supply: [join $told {, }]"]" \
        "    typical: [lindex $corner_names 0]" \
        "  temperature:" \
        "    display: Temperature" \
        "    unit: \"°C\"" \
        "    typical: 27" \
        "  mismatch:" \
        "    display: Mismatch" \
        "    description: [scalar "1 switches on the devices' mismatch models"]" \
        "    typical: 0" \
        "  sample:" \
        "    display: Sample" \
        "    description: [scalar "mismatch sample, also the simulator's seed"]" \
        "    typical: 1" \
        "" \
        "parameters:" \
        "  pulse:" \
        "    display: [scalar "Pulse train"]" \
        "    description: [scalar "Five CR-RC2 pulses of $peaking us peaking time, peaks from $input_max V down to $input_min V, each held value read five peaking times after its peak, then reset, with 1 pF on out"]" \
        "    spec:" \
        [result error "Peak error" "Vhold - Vpeak at each peak" mV [taken $limits pulse error]] \
        [result overshoot "Overshoot" "largest rise of the hold node above the input peak" mV [taken $limits pulse overshoot]] \
        [result idd "Supply current" "larger of the quiescent and the train's average current, bias included" uA [taken $limits pulse idd]] \
        [result gain "Readout gain" "smallest hold-to-out gain between neighbouring held peaks" V/V [taken $limits pulse gain]] \
        [result inl "Linearity" "largest deviation of the held peaks from their least-squares line" mV [taken $limits pulse inl]] \
        [tool pulse {}] \
        [conditions [list corner $corner_names temperature $temperatures]] \
        [variables {peak "Input peak" V hold "Held value" V error "Peak error" V}] \
        [plots {
            hold_against_peak  peak hold  "Held value against the input peak"
            error_against_peak peak error "Peak error against the input peak"
        }] \
        "" \
        "  mismatch:" \
        "    display: [scalar "Mismatch"]" \
        "    description: [scalar "The pulse train in $samples mismatch samples at [lindex $corner_names 0], 27 C"]" \
        "    spec:" \
        [result sigma_0v5 "Error sigma at $input_min V" "sigma of the signed peak error over the samples" mV [taken $limits mismatch sigma_0v5]] \
        [result sigma_1v5 "Error sigma at 1.5 V" "sigma of the signed peak error over the samples" mV [taken $limits mismatch sigma_1v5]] \
        [result sigma_2v5 "Error sigma at $input_max V" "sigma of the signed peak error over the samples" mV [taken $limits mismatch sigma_2v5]] \
        [result error "Peak error, every sample" "Vhold - Vpeak at each peak in each sample" mV [taken $limits mismatch error]] \
        [tool pulse {"collate: sample" "script: sigma.py" "script_variables: \[sigma_0v5, sigma_1v5, sigma_2v5\]"}] \
        [conditions [list corner [lindex $corner_names 0] temperature 27 mismatch 1 sample [range 1 $samples]]] \
        [variables {peak "Input peak" V error "Peak error" V}] \
        [plots {error_against_peak peak error "Peak error against the input peak, each sample"}] \
        "" \
        "  droop:" \
        "    display: [scalar "Droop at 27 C"]" \
        "    description: [scalar "Hold node slope over 100 us while holding $input_max V and $input_min V, at 27 C"]" \
        "    spec:" \
        [result droop "Droop at 27 C" "largest |dVhold/dt| over both holds" V/s [taken $limits droop droop]] \
        [tool droop {}] \
        [conditions [list corner $corner_names temperature 27]] \
        [variables $drift] \
        [plots {
            drift_2v5 time drift_2v5 "Change of a held 2.5 V"
            drift_0v5 time drift_0v5 "Change of a held 0.5 V"
        }] \
        "" \
        "  droop_range:" \
        "    display: [scalar "Droop, cold and hot"]" \
        "    description: [scalar "The droop bench at [join [lsearch -all -inline -not $temperatures 27] { and }] C, where the specification sets no limit"]" \
        "    spec:" \
        [result droop "Droop, cold and hot" "largest |dVhold/dt| over both holds" V/s {}] \
        [tool droop {}] \
        [conditions [list corner $corner_names temperature [lsearch -all -inline -not $temperatures 27]]] \
        [variables $drift] \
        [plots {
            drift_2v5 time drift_2v5 "Change of a held 2.5 V"
            drift_0v5 time drift_0v5 "Change of a held 0.5 V"
        }] \
        ] \n]
    append text \n
    return $text
}

proc golden::datasheet::range {first last} {
    set values {}
    for {set value $first} {$value <= $last} {incr value} {
        lappend values $value
    }
    return $values
}

# Reads a written description back as YAML and holds each limit of the
# datasheet to its specification row
proc golden::datasheet::check_description {path profile spec} {
    variable carried
    variable scales
    # tcllib's yaml reader hangs on a tab after a colon, so a tab is refused
    # before it reads.
    if {[string first \t [slurp $path]] >= 0} {
        refuse "[golden::views::shown $path] holds a tab"
    }
    if {[catch {::yaml::yaml2dict -file $path} read]} {
        refuse "[golden::views::shown $path] does not read as YAML: [string range $read 0 120]"
    }
    if {![dict exists $read name] || [dict get $read name] ne [dict get $profile name]} {
        refuse "[golden::views::shown $path] does not name the channel [dict get $profile name]"
    }
    set limits [limits [dict get $spec rows]]
    foreach {row figure parameter result form} $carried {
        if {![dict exists $read parameters $parameter spec $result]} {
            refuse "[golden::views::shown $path] has no result $result in $parameter for row $row"
        }
        set entry [dict get $read parameters $parameter spec $result]
        if {![dict exists $entry unit] || ![dict exists $scales [dict get $entry unit]]} {
            refuse "$parameter $result in [golden::views::shown $path] has no unit that the datasheet scales"
        }
        set scale [dict get $scales [dict get $entry unit]]
        foreach key {minimum maximum} {
            set wanted [dict exists $limits $parameter $result $key]
            set given [dict exists $entry $key value]
            if {$wanted != $given || ($given && ![golden::checks::number [dict get $entry $key value] value])} {
                refuse "$parameter $result in [golden::views::shown $path]: $key does not follow row $row"
            }
            if {!$wanted} continue
            set limit [dict get $limits $parameter $result $key]
            if {abs($value*$scale - $limit) > 1e-9*abs($limit)} {
                refuse "$parameter $result in [golden::views::shown $path]: $key [dict get $entry $key value] [dict get $entry unit] against $limit of row $row"
            }
            set marked [expr {[dict exists $entry $key fail] && [string is false -strict [dict get $entry $key fail]]}]
            if {$marked != [dict get $limits $parameter $result stretch]} {
                refuse "$parameter $result in [golden::views::shown $path]: $key of row $row is marked [expr {$marked ? {not failing} : {failing}}]"
            }
        }
    }
    dict for {parameter body} [dict get $read parameters] {
        if {![dict exists $body tool ngspice variables]} {
            refuse "[golden::views::shown $path]: $parameter has no ngspice variables"
        }
        set given [dict get $body tool ngspice variables]
        if {[dict exists $body tool ngspice script_variables]} {
            lappend given {*}[dict get $body tool ngspice script_variables]
        }
        foreach result [dict keys [dict get $body spec]] {
            if {$result ni $given} {
                refuse "[golden::views::shown $path]: $parameter limits $result, which its bench does not write"
            }
        }
    }
    return $read
}

# Writes BUILD/NAME/NAME.yaml from a profile and its specification, and
# checks it before it takes the file's name
proc golden::datasheet::write_description {profile_path build} {
    set profile [golden::profile::read $profile_path]
    set name [dict get $profile name]
    set spec [specification $name]
    set note "Generated by bin/golden yaml (make yaml) from [golden::views::shown $profile_path], [join [dict get $spec sources] { and }]. Do not edit."
    set text [description $profile $spec $note]

    set folder [file join $build $name]
    file mkdir $folder
    set target [file join $folder $name.yaml]
    set staged $target.new
    set channel [open $staged w]
    puts -nonewline $channel $text
    close $channel
    if {[catch {check_description $staged $profile $spec} message options]} {
        file delete $staged
        return -options $options $message
    }
    file rename -force $staged $target
    return $target
}

# ------------------------------------------------------------------
# Templates
# ------------------------------------------------------------------

# Escapes text for an attribute value of an xschem record
proc golden::datasheet::escaped {text} {
    return [string map {\\ \\\\ \{ \\\{ \} \\\} \" \\\\\"} $text]
}

# Control lines that write a run's data rows where CACE reads them
proc golden::datasheet::data_lines {bench} {
    variable benches
    set entry [dict get $benches $bench]
    set lines {}
    if {[dict exists $entry prelude]} {
        foreach line [split [string trim [dict get $entry prelude]] \n] {
            lappend lines [string trim $line]
        }
    }
    lappend lines "" "* data rows for the datasheet" "set figures = \$curplot" "setplot new" \
        "let row = vector([dict get $entry rows])" "setscale row"
    set written {}
    foreach column [dict get $entry columns] {
        set vector [dict get $entry figures $column]
        lappend lines "let $column = {\$figures}.$vector + 0*row"
        lappend written $column
    }
    lappend lines "set wr_singlescale" \
        "wrdata CACE{simpath}/CACE{filename}_CACE{N}.data $written"
    return $lines
}

# The CACE template of a sign-off testbench drawing. Its supply comes from
# the corner file, and a code block gives the temperature, the mismatch
# switch, the seed and the netlist under test.
proc golden::datasheet::template {bench options} {
    variable root
    variable benches
    set drawing [file join $root [dict get $benches $bench drawing]]
    set shown [golden::views::shown $drawing]
    set records [golden::views::records [slurp $drawing] $shown]

    set found 0
    set closed 0
    set kept {}
    foreach record $records {
        set count [regsub -all -line -nocase {^(\S+ \{code[^\}]*\}.*value=")?\.param[ \t]+vdd[ \t]*=[ \t]*\S+$} $record \
            {\1.include CACE\{templates\}/corner_CACE\{corner\}.spice} record]
        incr found $count
        if {[regexp {\n\.endc"\}$} $record]} {
            set data [escaped [join [data_lines $bench] \n]]
            regsub {\n\.endc"\}$} $record "\n[string map {\\ \\\\ & \\&} $data]\n.endc\"\}" record
            incr closed
        }
        lappend kept $record
    }
    if {$found != 1} {
        refuse "$shown sets vdd in $found places, not exactly one"
    }
    if {$closed != 1} {
        refuse "$shown has $closed control blocks, not exactly one"
    }

    set header [list \
        ".param MC_MM_SWITCH=CACE{mismatch}" \
        ".temp CACE{temperature}" \
        ".option seed=CACE{sample} $options" \
        ".include CACE{DUT_path}"]
    # The block goes ahead of every element, so that xschem netlists it
    # first and the drawing's own options still override its own.
    set first [lsearch -glob $kept {C *}]
    if {$first < 0} {
        refuse "$shown places no element"
    }
    set kept [linsert $kept $first \
        "C {code.sym} 0 -900 0 0 {name=cace only_toplevel=false value=\"[escaped [join $header \n]]\"}"]
    return "[join $kept \n]\n"
}

# Model files and supply of one corner point, without the mismatch switch,
# which the template sets
proc golden::datasheet::corner_file {process vdd library} {
    set lines {}
    foreach line [split [golden::gain::header $library $process] \n] {
        if {![string match {.param MC_MM_SWITCH=*} $line]} {
            lappend lines $line
        }
    }
    lappend lines ".param vdd=$vdd"
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------
# CACE run
# ------------------------------------------------------------------

# Lays out the CACE project of a channel under BUILD/NAME/datasheet: its
# templates, corner files, scripts, and the extracted netlist of the
# sign-off run
proc golden::datasheet::stage {profile_path build extracted} {
    variable root
    variable benches
    set description [write_description $profile_path $build]
    set profile [golden::profile::read $profile_path]
    set name [dict get $profile name]
    set spec [specification $name]
    set folder [file join $build $name]

    foreach view [list $name.sch $name.sym $name.gds] {
        if {![file isfile [file join $folder $view]]} {
            refuse "no [golden::views::shown [file join $folder $view]]; run make first"
        }
    }
    if {![file isfile $extracted]} {
        refuse "no extracted netlist [golden::views::shown $extracted]; run the sign-off's extraction first"
    }
    if {[file mtime $extracted] < [file mtime [file join $folder $name.gds]]} {
        refuse "[golden::views::shown $extracted] is older than the layout; run the sign-off's extraction again"
    }

    set work [file join $folder datasheet]
    file delete -force $work
    foreach part {templates scripts netlist/rcx} {
        file mkdir [file join $work $part]
    }

    set library [golden::runner::library]
    foreach {corner point} [corners [dict get $spec corners]] {
        spill [file join $work templates corner_$corner.spice] \
            [corner_file [dict get $point process] [dict get $point vdd] $library]
    }
    foreach bench [dict keys $benches] {
        spill [file join $work templates $bench.sch] [template $bench [dict get $spec options]]
    }
    spill [file join $work templates spiceinit] \
        [join {"set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa" ""} \n]
    file copy [file join $root golden cace sigma.py] [file join $work scripts sigma.py]
    file copy $extracted [file join $work netlist rcx $name.spice]
    return $description
}

# Runs CACE on the staged project and returns the folder of its run
proc golden::datasheet::run {description cace jobs home} {
    set work [file join [file dirname $description] datasheet]
    file mkdir [file join $home .xschem]
    set log [file join $work cace.log]
    set status [catch {exec env HOME=$home $cace $description -s rcx -j $jobs \
        --no-progress-bar --nofail >$log 2>@1} message]
    set runs [lsort [glob -nocomplain -type d [file join $work runs RUN_*]]]
    if {$status || [llength $runs] == 0} {
        refuse "CACE failed on [golden::views::shown $description], see [golden::views::shown $log]: $message"
    }
    return [lindex $runs end]
}

# ------------------------------------------------------------------
# Results
# ------------------------------------------------------------------

# Data rows of one run: a list of dicts column -> value. Every row must
# carry the run's index and one number for each column.
proc golden::datasheet::data_rows {path columns count} {
    set rows {}
    foreach line [split [string trim [slurp $path]] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $columns] + 1} {
            refuse "[golden::views::shown $path]: a row holds [llength $words] numbers, not [expr {[llength $columns] + 1}]: $line"
        }
        set row {}
        foreach column $columns word [lrange $words 1 end] {
            if {![golden::checks::number $word value]} {
                refuse "[golden::views::shown $path]: $column '$word' is not a number"
            }
            dict set row $column $value
        }
        lappend rows $row
    }
    if {[llength $rows] != $count} {
        refuse "[golden::views::shown $path] holds [llength $rows] rows, not $count"
    }
    return $rows
}

# Every run of a CACE run folder: list of dicts with the parameter, the
# run's conditions and its data rows
proc golden::datasheet::collect {run description} {
    variable benches
    set read [::yaml::yaml2dict -file $description]
    set found {}
    dict for {parameter body} [dict get $read parameters] {
        set template [dict get $body tool ngspice template]
        set bench [file rootname $template]
        if {![dict exists $benches $bench]} {
            refuse "parameter $parameter runs $template, which is no bench of the datasheet"
        }
        set columns [dict get $benches $bench columns]
        set count [dict get $benches $bench rows]
        set folder [file join $run parameters $parameter]
        set settings [lsort [glob -nocomplain [file join $folder run_* conditions.yaml] \
            [file join $folder run_* run_* conditions.yaml]]]
        if {[llength $settings] == 0} {
            refuse "CACE ran nothing for $parameter in [golden::views::shown $run]"
        }
        foreach setting $settings {
            set conditions [::yaml::yaml2dict -file $setting]
            foreach key {N corner temperature sample} {
                if {![dict exists $conditions $key]} {
                    refuse "[golden::views::shown $setting] has no $key"
                }
            }
            set data [file join [file dirname $setting] $bench\_[dict get $conditions N].data]
            if {![file exists $data]} {
                refuse "no data from $parameter at [dict get $conditions corner], [dict get $conditions temperature] C, sample [dict get $conditions sample]: [golden::views::shown $data]"
            }
            lappend found [dict create parameter $parameter \
                corner [dict get $conditions corner] \
                temperature [dict get $conditions temperature] \
                sample [dict get $conditions sample] \
                rows [data_rows $data $columns $count]]
        }
    }
    return $found
}

proc golden::datasheet::column {rows key} {
    set values {}
    foreach row $rows {
        lappend values [dict get $row $key]
    }
    return $values
}

# Name of a pulse's peak as the figures spell it, 1.5 V as 1v5
proc golden::datasheet::level {peak} {
    return [string map {. v} [format %.1f $peak]]
}

# Sample standard deviation, as the sign-off's sigma rows give it
proc golden::datasheet::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        refuse "a sigma needs two samples or more, not $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean)**2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Figures at each corner point and over the mismatch samples: a list of
# {where figure value unit}, where is spelled as the sign-off spells it
proc golden::datasheet::figures {runs} {
    set figures {}
    set spread {}
    foreach run $runs {
        set rows [dict get $run rows]
        set where "[dict get $run corner] temp=[dict get $run temperature]"
        switch -- [dict get $run parameter] {
            pulse {
                set worst 0.0
                foreach row $rows {
                    lappend figures [list $where error_[level [dict get $row peak]] [dict get $row error] V]
                    set worst [expr {max($worst, abs([dict get $row error]))}]
                }
                lappend figures [list $where error_max $worst V]
                foreach {figure unit} {overshoot V idd A inl V gain V/V} {
                    lappend figures [list $where $figure [dict get [lindex $rows 0] $figure] $unit]
                }
            }
            mismatch {
                set spread_where "[dict get $run corner] mismatch"
                foreach row $rows {
                    dict lappend spread [level [dict get $row peak]] [dict get $row error]
                }
            }
            droop - droop_range {
                foreach figure {droop droop_2v5 droop_0v5} {
                    lappend figures [list $where $figure [dict get [lindex $rows 0] $figure] V/s]
                }
            }
        }
    }
    if {[dict size $spread]} {
        set worst 0.0
        dict for {peak errors} $spread {
            lappend figures [list $spread_where sigma_$peak [sigma $errors] V]
            foreach error $errors {
                set worst [expr {max($worst, abs($error))}]
            }
        }
        lappend figures [list $spread_where error_max $worst V]
    }
    return $figures
}

# ------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------

proc golden::datasheet::lookup {figures where figure} {
    foreach entry $figures {
        if {[lindex $entry 0] eq $where && [lindex $entry 1] eq $figure} {
            return [lindex $entry 2]
        }
    }
    refuse "no figure $figure at $where"
}

# A value in the unit that a table shows
proc golden::datasheet::shown_in {value unit} {
    switch -- $unit {
        mV  { return [format %.2f [expr {$value*1e3}]] }
        uA  { return [format %.1f [expr {$value*1e6}]] }
        V/s { return [format %.3g $value] }
        V/V { return [format %.3f $value] }
        V   { return [format %.4f $value] }
    }
    refuse "no format for unit $unit"
}

proc golden::datasheet::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

# Writes the datasheet, its figure table and its plots into a folder
proc golden::datasheet::publish {run description figures folder stamp} {
    variable temperatures
    set read [::yaml::yaml2dict -file $description]
    set name [dict get $read name]
    set spec [specification $name]
    set points [corners [dict get $spec corners]]
    set limits [limits [dict get $spec rows]]
    set run_name [file tail $run]

    set staging $folder.new
    file delete -force $staging
    file mkdir [file join $staging plots]

    # figure table
    set lines [list "# Generated by bin/golden datasheet (make datasheet) on [dict get $stamp date] from CACE run $run_name. Do not edit." \
        "where,figure,value,unit"]
    foreach entry $figures {
        lassign $entry where figure value unit
        lappend lines [::csv::join [list $where $figure [format %.10g $value] $unit]]
    }
    spill [file join $staging figures.csv] "[join $lines \n]\n"

    # plots
    set plots {}
    dict for {parameter body} [dict get $read parameters] {
        if {![dict exists $body plot]} continue
        foreach plot [dict keys [dict get $body plot]] {
            set source [file join $run parameters $parameter $plot.png]
            if {![file isfile $source]} {
                refuse "CACE drew no $plot for $parameter in [golden::views::shown $run]"
            }
            file copy $source [file join $staging plots ${parameter}_$plot.png]
            dict set plots $parameter $plot plots/${parameter}_$plot.png
        }
    }

    # summary of CACE
    set summary {}
    foreach line [split [slurp [file join $run summary.md]] \n] {
        if {[string index $line 0] eq "|"} {
            lappend summary [regsub -all {\s*\u200b\s*} $line " "]
        }
    }
    if {[llength $summary] < 3} {
        refuse "CACE wrote no summary table in [golden::views::shown [file join $run summary.md]]"
    }

    # peak error at each point
    set peaks {}
    foreach entry $figures {
        if {[regexp {^error_(\dv\d)$} [lindex $entry 1] -> peak] && ![string match *mismatch [lindex $entry 0]]} {
            if {$peak ni $peaks} {lappend peaks $peak}
        }
    }
    set peaks [lsort -dictionary $peaks]
    set error_rows {}
    set pulse_rows {}
    set droop_rows {}
    foreach corner [dict keys $points] {
        foreach temperature $temperatures {
            set where "$corner temp=$temperature"
            set row [list $corner $temperature]
            foreach peak $peaks {
                lappend row [shown_in [lookup $figures $where error_$peak] mV]
            }
            lappend row [shown_in [lookup $figures $where error_max] mV]
            lappend error_rows $row
            lappend pulse_rows [list $corner $temperature \
                [shown_in [lookup $figures $where overshoot] mV] \
                [shown_in [lookup $figures $where idd] uA] \
                [shown_in [lookup $figures $where gain] V/V] \
                [shown_in [lookup $figures $where inl] mV]]
            lappend droop_rows [list $corner $temperature \
                [shown_in [lookup $figures $where droop_2v5] V/s] \
                [shown_in [lookup $figures $where droop_0v5] V/s] \
                [shown_in [lookup $figures $where droop] V/s]]
        }
    }
    set spread_where "[lindex [dict keys $points] 0] mismatch"
    set sigma_rows {}
    foreach peak $peaks {
        if {![catch {lookup $figures $spread_where sigma_$peak} value]} {
            set limit ""
            if {[dict exists $limits mismatch sigma_$peak maximum]} {
                set limit [shown_in [dict get $limits mismatch sigma_$peak maximum] mV]
            }
            lappend sigma_rows [list [string map {v .} $peak] [shown_in $value mV] $limit]
        }
    }

    set corner_rows {}
    foreach {corner point} $points {
        dict with golden::gain::rescap [dict get $point process] {}
        lappend corner_rows [list $corner [dict get $point process] [format %.1f [dict get $point vdd]] $res $cap]
    }

    set limit_error [shown_in [dict get $limits pulse error maximum] mV]
    set limit_droop [shown_in [dict get $limits droop droop maximum] V/s]
    set text [join [list \
        "# [string totitle $name] channel datasheet" \
        "" \
        "Made on [dict get $stamp date] by `[dict get $stamp command]` (CACE [dict get $stamp cace], run $run_name), on the RC-extracted netlist of the channel's sign-off layout. Every figure below comes from that run." \
        "" \
        "[dict get $read description]. The channel tracks a shaped pulse on `in`, holds its peak on the hold capacitor until `rst` is asserted, and gives a source-follower copy of the held value on `out`." \
        "" \
        "## 1 Conditions" \
        "" \
        "The figures are given at the three corner points of the sign-off, each at -40 C, 27 C and 85 C. A corner point sets the process, the supply and the corner of the resistors and capacitors." \
        "" \
        [table {Corner Process "vdd (V)" Resistors Capacitors} $corner_rows] \
        "" \
        "The benches are the sign-off's own, with 10 uA into `ibias` and 1 pF on `out`. The pulse train runs five CR-RC2 pulses, 2.5 V first and 0.5 V last, and reads each held value five peaking times after its peak. The droop bench holds 2.5 V and then 0.5 V for 100 us each. The mismatch run repeats the pulse train in 40 samples at tt, 27 C. The reset input `rst` is active high, and a reset must be at least 200 ns wide at half of `vdd`, the width of the reset in every bench, whose edges take 5 ns. A shorter reset can leave part of the held value on the hold capacitor, and the next, smaller peak then reads high." \
        "" \
        "## 2 Summary" \
        "" \
        "CACE's summary of the run gives each result's extreme over every corner point and sample against the specification's limit. The droop limit holds at 27 C only, so the cold and hot droop carries none. Linearity is a stretch row, shown but not binding." \
        "" \
        {*}$summary \
        "" \
        "## 3 Peak error" \
        "" \
        "The following table gives the signed error Vhold - Vpeak (mV) at each peak, and the largest magnitude over the five peaks, against a limit of $limit_error mV." \
        "" \
        [table [list Corner "Temperature (C)" {*}[lmap peak $peaks {string cat [string map {v .} $peak] " V"}] Worst] $error_rows] \
        "" \
        "!\[Held value against the input peak\]([dict get $plots pulse hold_against_peak])" \
        "" \
        "!\[Peak error against the input peak\]([dict get $plots pulse error_against_peak])" \
        "" \
        "## 4 Pulse train" \
        "" \
        "The following table gives the other figures of the pulse train at each corner point." \
        "" \
        [table {Corner "Temperature (C)" "Overshoot (mV)" "Supply current (uA)" "Readout gain (V/V)" "Linearity (mV)"} $pulse_rows] \
        "" \
        "## 5 Mismatch" \
        "" \
        "The following table gives the sigma of the signed peak error over the 40 samples. The largest error magnitude in any sample is [shown_in [lookup $figures $spread_where error_max] mV] mV." \
        "" \
        [table {"Peak (V)" "Sigma (mV)" "Limit (mV)"} $sigma_rows] \
        "" \
        "!\[Peak error against the input peak in every sample\]([dict get $plots mismatch error_against_peak])" \
        "" \
        "## 6 Droop" \
        "" \
        "The following table gives the largest slope of the held value (V/s) while holding each level, and the larger of the two. The limit of $limit_droop V/s applies at 27 C." \
        "" \
        [table {Corner "Temperature (C)" "2.5 V hold" "0.5 V hold" Worst} $droop_rows] \
        "" \
        "!\[Change of a held 2.5 V at 27 C\]([dict get $plots droop drift_2v5])" \
        "" \
        "!\[Change of a held 0.5 V at 27 C\]([dict get $plots droop drift_0v5])" \
        "" \
        "!\[Change of a held 2.5 V at -40 C and 85 C\]([dict get $plots droop_range drift_2v5])" \
        "" \
        "!\[Change of a held 0.5 V at -40 C and 85 C\]([dict get $plots droop_range drift_0v5])" \
        ] \n]
    spill [file join $staging $name.md] "$text\n"

    file delete -force $folder
    file rename $staging $folder
    return [file join $folder $name.md]
}

# ------------------------------------------------------------------
# Agreement with the sign-off
# ------------------------------------------------------------------

# Rows of a CSV file with a header line, each a dict by the header's
# names. Lines that start with # are notes.
proc golden::datasheet::csv_rows {path wanted} {
    set lines {}
    set number 0
    foreach line [split [string trim [slurp $path]] \n] {
        incr number
        if {[string index $line 0] ne "#"} {
            lappend lines $number $line
        }
    }
    set header [::csv::split [lindex $lines 1]]
    foreach name $wanted {
        if {$name ni $header} {
            refuse "[golden::views::shown $path] has no column $name"
        }
    }
    set rows {}
    foreach {number line} [lrange $lines 2 end] {
        set fields [::csv::split $line]
        if {[llength $fields] != [llength $header]} {
            refuse "[golden::views::shown $path]: line $number holds [llength $fields] fields, not [llength $header]"
        }
        set row {}
        foreach name $header field $fields {
            dict set row $name $field
        }
        lappend rows $row
    }
    return $rows
}

# The one value of a CSV file's rows that matches every key given
proc golden::datasheet::single {rows path matches column} {
    set found {}
    foreach row $rows {
        set hit 1
        dict for {key value} $matches {
            if {[dict get $row $key] ne $value} {
                set hit 0
                break
            }
        }
        if {$hit} {
            lappend found [dict get $row $column]
        }
    }
    set told [join [lmap {key value} $matches {string cat $key " " $value}] {, }]
    if {[llength $found] != 1} {
        refuse "[golden::views::shown $path] has [llength $found] values for $told, not one"
    }
    set text [lindex $found 0]
    if {![golden::checks::number $text value]} {
        refuse "[golden::views::shown $path]: the value for $told '$text' is not a number"
    }
    return $value
}

# Compares the datasheet's figures with the sign-off report's. Returns a
# list of {row point datasheet signoff ratio state}, with the state pass
# or failed.
proc golden::datasheet::agree {figures_path values_path} {
    variable agreement
    set figures [csv_rows $figures_path {where figure value}]
    set values [csv_rows $values_path {row where value}]
    set report {}
    foreach {row point figure where band} $agreement {
        set ours [single $figures $figures_path [list where $where figure $figure] value]
        set theirs [single $values $values_path [list row $row where $point] value]
        if {$theirs == 0} {
            refuse "the sign-off gives $row at $point as 0, so no ratio can be taken"
        }
        set ratio [expr {double($ours) / $theirs}]
        set state [expr {abs($ratio - 1.0) <= $band ? "pass" : "failed"}]
        lappend report [list $row $point $ours $theirs $ratio $state]
    }
    return $report
}
