Resistance of res_high_po_0p35 strips at two lengths
* ------------------------------------------------------------------
* resistor.spice -- poly strip resistance per length and at the ends
* ------------------------------------------------------------------

@HEADER@
.temp @TEMP@

vshort   short    0          1
vlong    long     0          1
xshort   short    0  0  sky130_fd_pr__res_high_po_0p35 l=@SHORT@ mult=1
xlong    long     0  0  sky130_fd_pr__res_high_po_0p35 l=@LONG@ mult=1

.control
set numdgt=10
op
let short = -1/i(vshort)
let long = -1/i(vlong)
echo golden short = $&short
echo golden long = $&long
quit
.endc
.end
