* ------------------------------------------------------------------
* kit_parameters.spice -- global parameters of the small library
* ------------------------------------------------------------------

.param
+ sw_tox_nom = 10.0e-09
+ sw_tox_corner = {10.0e-09*corner_factor+2.0e-09} ; thicker than nominal
.param mc_switch=0
.param sw_cj = {0.001+corner_factor*0.0} + mc_switch*AGAUSS(0,0.025,1)
.param sw_ratio = {sw_tox_corner/sw_tox_nom}
