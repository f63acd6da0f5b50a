Offset of the input pair, @SAMPLES@ mismatch samples
* ------------------------------------------------------------------
* offset.spice -- the pair's offset in @SAMPLES@ channels at once
* ------------------------------------------------------------------
* Stand-ins of this bench only: the folded cascode, its loads, the
* output device and the pull-up are taken out, the pair's drains sit on
* one ideal source through 0 V sources that read their currents, and an
* ideal servo moves the sense input until the two currents are equal.
* Every instance draws its own mismatch, so each channel below is one
* sample of the pair's offset; nothing else in the loop is left to
* mismatch that moves the sense input.

@HEADER@
.temp @TEMP@
@OPTIONS@
.include @NETLIST@

vsupply  vdd    0  @VDD@
vin      in     0  @LEVEL@
vdrain   drain  0  @DRAIN@

@COPIES@

.control
set numdgt=10
op
let offset = vector(@SAMPLES@)
@MEASURES@
echo golden offset = $&offset
quit
.endc
.end
