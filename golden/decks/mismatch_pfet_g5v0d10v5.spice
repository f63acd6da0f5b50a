Vgs mismatch of sky130_fd_pr__pfet_g5v0d10v5 diode pairs
* ------------------------------------------------------------------
* mismatch_pfet_g5v0d10v5.spice -- Vgs spread of 200 diode pairs
* ------------------------------------------------------------------

.lib "@library@" tt_mm
.temp 27
.param width = @width@  length = @length@  current = @current@  vdd = @vdd@

* ------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------
.global vdd
vsupply vdd 0 {vdd}

* ------------------------------------------------------------------
* Pairs
* ------------------------------------------------------------------
* Every instance draws its own threshold offset, so each pair below is an
* independent sample of the difference. The difference v(a) - v(b) is the
* source-gate voltage of b less that of a.
.subckt pair
ia a 0 dc {current}
xa a a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={width} l={length}
ib b 0 dc {current}
xb b b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={width} l={length}
.ends

.subckt ten
x0 pair
x1 pair
x2 pair
x3 pair
x4 pair
x5 pair
x6 pair
x7 pair
x8 pair
x9 pair
.ends

.subckt hundred
x0 ten
x1 ten
x2 ten
x3 ten
x4 ten
x5 ten
x6 ten
x7 ten
x8 ten
x9 ten
.ends

x0 hundred
x1 hundred

* ------------------------------------------------------------------
* Differences
* ------------------------------------------------------------------
* The echo is left unquoted because ngspice keeps the quotes around a
* vector's values.
.control
op
let diff = vector(200)
let index = 0
foreach upper 0 1
  foreach middle 0 1 2 3 4 5 6 7 8 9
    foreach lower 0 1 2 3 4 5 6 7 8 9
      let diff[index] = v(x{$upper}.x{$middle}.x{$lower}.a) - v(x{$upper}.x{$middle}.x{$lower}.b)
      let index = index + 1
    end
  end
end
echo golden diff = $&diff
quit
.endc

.end
