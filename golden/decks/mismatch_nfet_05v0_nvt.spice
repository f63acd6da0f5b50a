Vgs mismatch of sky130_fd_pr__nfet_05v0_nvt diode pairs
* ------------------------------------------------------------------
* mismatch_nfet_05v0_nvt.spice -- Vgs spread of 200 diode pairs
* ------------------------------------------------------------------

.lib "@library@" tt_mm
.temp 27
.param width = @width@  length = @length@  current = @current@

* ------------------------------------------------------------------
* Pairs
* ------------------------------------------------------------------
* Every instance draws its own threshold offset, so each pair below is an
* independent sample of the difference.
.subckt pair
ia 0 a dc {current}
xa a a 0 0 sky130_fd_pr__nfet_05v0_nvt w={width} l={length}
ib 0 b dc {current}
xb b b 0 0 sky130_fd_pr__nfet_05v0_nvt w={width} l={length}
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
