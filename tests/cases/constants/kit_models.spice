* ------------------------------------------------------------------
* kit_models.spice -- one binned device of the small library
* ------------------------------------------------------------------

.subckt sky130_fd_pr__nfet_case d g s b mult=1
.param l = 1 w = 1 nf = 1
+ swx_area = {l*w}
mcase d g s b case_model l = {l} w = {w}

.model case_model.1 nmos
+ level = 54 lmin = 1E-6 lmax = 2E-6 wmin = 1E-6
+ wmax = 2E-5 toxe = 1.2E-8 epsrox = 3.9
+ cgdo = {2E-10/sw_ratio} cjs = {sw_cj} tiny = 4.7n
+ area = {swx_area*1e-12}

.model case_model.2 nmos
+ level = 54 lmin = 5E-7 lmax = 1E-6 wmin = 1E-6
+ wmax = 2E-5 toxe = 1.1E-8 epsrox = 3.9
+ cgdo = {3E-10/sw_ratio} cjs = {sw_cj*2} tiny = 5.1n
+ broken = {sw_undefined*2} loop = {loop+1} bracket = {[exit]}
.ends sky130_fd_pr__nfet_case
