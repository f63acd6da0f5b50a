* ------------------------------------------------------------------
* standin.spice -- behavioural spectroscopy channel for bench tests
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Case parameters
* ------------------------------------------------------------------
* held error e(v) = error0 + error1*v + error2*v^2 in V, v the input
.param standin_error0    = 0
.param standin_error1    = 0
.param standin_error2    = 0
* bump above the held value at the peak, decaying with 0.5 us
.param standin_overshoot = 0
* droop rate droop0 + droop1*v in V/s, v the hold node
.param standin_droop0    = 0
.param standin_droop1    = 0
* supply current, constant and per volt of input
.param standin_idd       = 0
.param standin_idd_input = 0
* out = offset + gain*hold + gain2*hold^2
.param standin_offset    = 0.05
.param standin_gain      = 0.9
.param standin_gain2     = 0
* a reset of 0 leaves the hold untouched, alive of 0 keeps it at vss
.param standin_reset     = 1
.param standin_alive     = 1

.subckt spectroscopy vdd vss in out rst ibias

* detector
* Charging stops while rst is high, so reset and detector never fight.
Cpeak    peak   vss    1p
Rpeak    peak   vss    1e18
Bcharge  vss    peak   I = {v(rst) < 0.5*v(vdd)
+                           ? standin_alive*1m*max(v(in) + standin_error0 + standin_error1*v(in)
+                                                  + standin_error2*v(in)*v(in) - v(peak), 0)
+                           : -standin_reset*10m*v(peak)}
Bleak    peak   vss    I = {1p*(standin_droop0 + standin_droop1*v(peak))}

* overshoot flag, high while charging
Cflag    flag   vss    1p
Bflag    vss    flag   I = {v(in) + standin_error0 + standin_error1*v(in) + standin_error2*v(in)*v(in)
+                           > v(peak) - 0.1m ? 1m*(1 - v(flag)) : -2u*v(flag)}

* hold node and follower
Bhold    hold   vss    V = {v(peak) + standin_overshoot*v(flag)}
Bout     out    vss    V = {standin_offset + standin_gain*v(hold) + standin_gain2*v(hold)*v(hold)}

* supply and bias
Rbias    ibias  vss    10k
Iquiet   vdd    vss    {standin_idd}
Binput   vdd    vss    I = {standin_idd_input*v(in)}

.ends spectroscopy
