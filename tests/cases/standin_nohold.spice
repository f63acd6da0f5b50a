* ------------------------------------------------------------------
* standin_nohold.spice -- stand-in channel whose hold net is not labelled
* ------------------------------------------------------------------

.subckt spectroscopy vdd vss in out rst ibias
Cpeak    peak   vss    1p
Rpeak    peak   vss    1e18
Bcharge  vss    peak   I = {v(rst) < 0.5*v(vdd) ? 1m*max(v(in) - v(peak), 0) : -10m*v(peak)}
Bout     out    vss    V = {0.05 + 0.9*v(peak)}
Rbias    ibias  vss    10k
.ends spectroscopy
