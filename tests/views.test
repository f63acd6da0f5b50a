# ------------------------------------------------------------------
# views.test -- filled schematic, symbol and testbench decks
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root golden size.tcl]
source [file join $root golden views.tcl]

set cases [file join $root tests cases views]
set work [file join $root build viewstest]
file delete -force $work
file mkdir $work

set drawing [golden::views::slurp [file join $root xschem channel.sch]]
set sizes [golden::size::read_set [file join $cases sizes.tcl] sizes]

proc refusal {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [lrange [dict get $options -errorcode] 0 1]
    }
    return "no error"
}

# Runs bin/golden views on a sizes case into a new folder; gives the exit
# status, the files left in the folder and the last line of the output.
proc views_command {case} {
    global root cases work
    set folder [file join $work $case]
    file delete -force $folder
    file mkdir $folder
    set status [catch {exec tclsh [file join $root bin golden] views \
        [file join $cases $case.tcl] $folder cell 2>@1} output]
    set left [lsort [glob -nocomplain -tails -directory $folder *]]
    return [list $status $left $output]
}

# The sizes with one device's entry changed
proc changed {sizes device args} {
    return [dict replace $sizes $device [dict replace [dict get $sizes $device] {*}$args]]
}

# Device lines of a netlist: name -> list of its words, continuation
# lines joined
proc devices {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [golden::netlist::lines $text] {
        if {[string match -nocase x* $line]} {
            dict set found [lindex $line 0] $line
        }
    }
    return $found
}

proc word {line key} {
    foreach item $line {
        if {[regexp "^${key}=(.*)\$" $item -> value]} {
            return $value
        }
    }
    return ""
}

# ------------------------------------------------------------------
# Filling
# ------------------------------------------------------------------
test fill-missing {a device of the drawing with no size fails, nothing written} -body {
    lassign [views_command missing] status left message
    list $status $left [string match "*no size for MR*" $message]
} -result {1 {} 1}

test fill-unknown {a size with no device in the drawing fails, nothing written} -body {
    lassign [views_command unknown] status left message
    list $status $left [string match "*MX, which * does not draw*" $message]
} -result {1 {} 1}

test fill-garbled {a width that is not a number fails, nothing written} -body {
    lassign [views_command garbled] status left message
    list $status $left [string match "*w of MP1 '7.0.1' is not a positive number*" $message]
} -result {1 {} 1}

test fill-no-file {a sizes file that is not there fails, nothing written} -body {
    lassign [views_command none] status left message
    list $status $left
} -result {1 {}}

test fill-units-fraction {a unit count that is not whole fails} -body {
    refusal {golden::views::fill $drawing [changed $sizes MT m 6.5] note}
} -result {GOLDEN VIEWS}

test fill-zero-length {a length of zero fails} -body {
    refusal {golden::views::fill $drawing [changed $sizes ML1 l 0] note}
} -result {GOLDEN VIEWS}

test fill-no-width {a size without its width fails} -body {
    refusal {golden::views::fill $drawing [dict replace $sizes CH {l 12 m 2}] note}
} -result {GOLDEN VIEWS}

test fill-strip-width {a resistor size of another width than its model fails} -body {
    refusal {golden::views::fill $drawing [changed $sizes RH w 0.69] note}
} -result {GOLDEN VIEWS}

test fill-chain-one {the drawn chain RP with one strip fails} -body {
    refusal {golden::views::fill $drawing [changed $sizes RP series 1] note}
} -result {GOLDEN VIEWS}

test fill-series-single {strips in series on a device drawn as one fail} -body {
    refusal {golden::views::fill $drawing [changed $sizes RH series 3] note}
} -result {GOLDEN VIEWS}

test fill-not-xschem {a drawing that is not an xschem file fails} -body {
    refusal {golden::views::fill "C {x.sym} 0 0 0 0 {name=M1}\n" $sizes note}
} -result {GOLDEN VIEWS}

test fill-open-brace {a drawing cut inside a record fails} -body {
    refusal {golden::views::fill [string range $drawing 0 [expr {[string first "\{name=MNB " $drawing] + 8}]] $sizes note}
} -result {GOLDEN VIEWS}

test fill-note {the note stands in the version record, which xschem does not draw} -body {
    set lines [split [golden::views::fill $drawing $sizes "Filled for a test."] \n]
    lrange $lines 1 2
} -result {{* Filled for a test.} \}}

# ------------------------------------------------------------------
# Filled schematic against its sizes, device by device
# ------------------------------------------------------------------
# The case's sizes go through the drawing, the symbol and xschem, and
# every device line of the netlist must carry its size.
set built [file join $work filled]
file delete -force $built
file mkdir $built
set netlist_status [catch {golden::views::build $sizes $built cell "tests/cases/views/sizes.tcl"} netlist]

test filled-netlist {each device of the netlist carries the size of sizes.tcl} -body {
    if {$netlist_status} {error $netlist}
    set found [devices $netlist]
    set wrong {}
    dict for {device entry} $sizes {
        if {$device eq "RP"} continue
        if {![dict exists $found X$device]} {
            lappend wrong "$device missing"
            continue
        }
        set line [dict get $found X$device]
        set model [lindex $line [expr {$device eq "CH" ? 3 : ($device eq "RH" ? 4 : 5)}]]
        switch -glob -- $model {
            *fet* {
                set got [list [word $line W] [word $line L] [word $line m]]
            }
            *res* {
                set got [list 0.35 [word $line L] [word $line m]]
            }
            *cap* {
                set got [list [word $line W] [word $line L] [word $line m]]
            }
            default {
                lappend wrong "$device has model $model"
                continue
            }
        }
        set expected [list [dict get $entry w] [dict get $entry l] [dict get $entry m]]
        foreach a $got b $expected {
            if {$a eq "" || abs($a - $b) > 1e-12} {
                lappend wrong "$device: $got, not $expected"
                break
            }
        }
    }
    set wrong
} -result {}

test filled-chain {the pull-up is a chain of five 10 um strips from vdd to gate} -body {
    if {$netlist_status} {error $netlist}
    set found [devices $netlist]
    set strips [lsort [lmap name [dict keys $found] {
        expr {[string match {XRP\[*\]} $name] ? $name : [continue]}}]]
    set ends {}
    set lengths {}
    foreach strip $strips {
        set line [dict get $found $strip]
        lappend ends {*}[lrange $line 1 2]
        lappend lengths [word $line L]
    }
    # every inner node is shared by two strips, and vdd and gate by one
    set count {}
    foreach node $ends {dict incr count $node}
    list [llength $strips] [lsort -unique $lengths] [dict get $count vdd] [dict get $count gate] \
        [lsort -unique [lmap {node n} $count {expr {$node in {vdd gate} ? [continue] : $n}}]]
} -result {5 10 1 1 2}

test filled-ports {the subcircuit's ports are in the order of the sign-off configuration} -body {
    if {$netlist_status} {error $netlist}
    set channel [open $netlist]
    regexp -line {^\.subckt cell (.*)$} [read $channel] -> ports
    close $channel
    set channel [open [file join $root signoff spectroscopy.toml]]
    regexp -line {^ports\s*=\s*"([^"]*)"} [read $channel] -> expected
    close $channel
    expr {[string trim $ports] eq $expected ? "same" : "$ports, not $expected"}
} -result same

test filled-views {the build leaves the schematic, the symbol and the netlist only} -body {
    lsort [glob -tails -directory $built *]
} -result {cell.sch cell.spice cell.sym}

# ------------------------------------------------------------------
# Symbol
# ------------------------------------------------------------------
test symbol-order {the symbol's pins follow the drawing's ports} -body {
    set ports [golden::views::ports [golden::views::records $drawing drawing]]
    set text [golden::views::symbol $ports note]
    lmap {all name direction} [regexp -all -inline {name=(\S+) dir=(\S+)\}} $text] {list $name $direction}
} -result {{vdd inout} {vss inout} {in in} {out out} {rst in} {ibias in}}

test symbol-sides {inputs left, the output right, vdd on top and vss below} -body {
    lmap {name direction} {vdd inout vss inout in in out out rst in ibias in gnd inout vref inout} {
        golden::views::side $name $direction
    }
} -result {top bottom left right left left bottom left}

test symbol-no-port {a drawing without ports fails} -body {
    refusal {golden::views::ports [golden::views::records "v {xschem version=3.4.5 file_version=1.2}\nG {}\n" drawing]}
} -result {GOLDEN VIEWS}

# ------------------------------------------------------------------
# Testbench decks
# ------------------------------------------------------------------
set netlisted {
    {** sch_path: /somewhere/tb.sch}
    {**.subckt tb}
    {xdut vdd vss in out rst ibias cell}
    {Vsupply vdd vss {vdd}}
    {**.ends}
    {}
    {* expanding   symbol:  cell.sym # of pins=6}
    {** sym_path: /somewhere/cell.sym}
    {.subckt cell vdd vss in out rst ibias}
    {XM1 a b c d sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1}
    {.ends}
    {}
    {.end}
}

test bench-tidy {the title replaces the path line and the cell's subcircuit is left out} -body {
    set deck [split [golden::views::tidy_bench $netlisted "Title" "Made here." tb] \n]
    list [lindex $deck 0] [lindex $deck 1] [llength [lsearch -all -regexp $deck {^\.subckt|^XM1|sym_path|/somewhere}]] \
        [lindex $deck end-1]
} -result {Title {* Made here.} 0 .end}

test bench-no-path {a netlist without xschem's path line fails} -body {
    refusal {golden::views::tidy_bench [lrange $netlisted 1 end] Title note tb}
} -result {GOLDEN VIEWS}

test bench-no-end {a netlist without .end fails} -body {
    refusal {golden::views::tidy_bench [lrange $netlisted 0 end-1] Title note tb}
} -result {GOLDEN VIEWS}

test bench-open-subckt {a subcircuit that is not closed fails} -body {
    refusal {golden::views::tidy_bench [lreplace $netlisted 10 10] Title note tb}
} -result {GOLDEN VIEWS}

test bench-no-cell {a testbench that places no cell of its own fails} -body {
    refusal {golden::views::tidy_bench [lreplace $netlisted 6 11] Title note tb}
} -result {GOLDEN VIEWS}

test bench-no-file {a testbench drawing that is not there fails} -body {
    refusal {golden::views::bench [file join $cases none.sch] [file join $work none.spice]}
} -result {GOLDEN VIEWS}

test bench-pulse {the pulse testbench gives a deck that places the channel as xdut} -body {
    set out [file join $work pulse.spice]
    golden::views::bench [file join $root xschem tb_pulse.sch] $out
    set channel [open $out]
    set lines [split [read $channel] \n]
    close $channel
    list [lindex $lines 0] [lsearch -inline $lines {xdut *}] [llength [lsearch -all -regexp $lines {^\.subckt}]]
} -result {{Pulse bench for the spectroscopy channel} {xdut vdd vss in out rst ibias spectroscopy} 0}

cleanupTests
