Channel operating points for the margin check
* ------------------------------------------------------------------
* operating.spice -- tracking and holding channels, DC
* ------------------------------------------------------------------

@HEADER@
.temp @TEMP@
.include @NETLIST@

vsupply  vdd  0  @VDD@
vrst     rst  0  0

* A DC current out of the hold node stands for Ch charging at a given
* slope, so the loop tracks the input with M1 carrying that current.
* The holding channel has its hold node forced to the held value while
* its input sits at the baseline, as between a peak and its reset.
@CHANNELS@

.control
set numdgt=10
@STEPS@
quit
.endc
.end
