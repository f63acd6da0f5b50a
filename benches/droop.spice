Droop bench for the spectroscopy channel
* Netlist of xschem/tb_droop.sch, written by xschem through bin/golden bench (make benches). Do not edit.
**.subckt tb_droop
Vsupply vdd vss {vdd}
Vground vss 0 0
Ibias vdd ibias 10u
Bin in vss V = {base + (peak1-base)*shape(time-first) + (peak2-base)*shape(time-first-slot)} m=1
Vrst rst vss pwl(0 {vdd} {start_reset+width} {vdd} {start_reset+width+edge} 0 {first+late} 0 {first+late+edge} {vdd} {first+late+width}
+ {vdd} {first+late+width+edge} 0)
xdut vdd vss in out rst ibias spectroscopy
Cload out vss 1p m=1
**** begin user architecture code

.param vdd=3.3

* The default gmin of 1e-12 S across the hold node alone would droop 2.5 V by
* 1.25 V/s. The tighter reltol keeps Newton error below the 50 uV that 5 V/s
* gives in 10 us.
.option gmin=1e-15 reltol=1e-5

* ------------------------------------------------------------------
* Pulses and timing
* ------------------------------------------------------------------
.param base     = 0.3
.param peaking  = 1u
.param tau      = {peaking/2}
.param first    = 2u
.param window   = 100u
.param slot     = {6*peaking + window + 6u}
.param late     = {6*peaking + window + 1u}
.param width    = 200n
.param edge     = 5n
.param start_reset = 0.1u

.param peak1    = 2.5
.param peak2    = 0.5

.csparam first=first slot=slot peaking=peaking window=window

.func shape(x) {(max(x,0)/tau)**2*exp(-max(x,0)/tau)/(4*exp(-2))}


.control
set num_threads=1
set numdgt=10
let stop = first + 2*slot
tran 1u $&stop 0 10n

* held levels at the start of each window
let open1 = first + 6*peaking
let open2 = first + slot + 6*peaking
meas tran hold_2v5 find v(xdut.hold) at=$&open1
meas tran hold_0v5 find v(xdut.hold) at=$&open2

* window bounds as 1 us grid indices, 10 apart for each difference
let first1 = open1/1u
let first2 = open2/1u
let last1 = first1 + window/1u
let last2 = first2 + window/1u
let early1 = last1 - 10
let early2 = last2 - 10
let late1 = first1 + 10
let late2 = first2 + 10
set first1 = "$&first1"
set first2 = "$&first2"
set last1 = "$&last1"
set last2 = "$&last2"
set early1 = "$&early1"
set early2 = "$&early2"
set late1 = "$&late1"
set late2 = "$&late2"

* linearize makes a new plot resampled on the 1 us tran step, so the window
* bounds are carried over as shell variables.
let trace = v(xdut.hold)
linearize trace
let change_2v5 = trace[$late1,$last1] - trace[$first1,$early1]
let change_0v5 = trace[$late2,$last2] - trace[$first2,$early2]
let droop_2v5 = vecmax(abs(change_2v5))/10u
let droop_0v5 = vecmax(abs(change_0v5))/10u
let level = vector(2)
let droop = vecmax(droop_2v5*(level eq 0) + droop_0v5*(level eq 1))

* figures
print droop
print droop_0v5
print droop_2v5
.endc

**** end user architecture code
**.ends

* The subcircuit spectroscopy is left out: the sign-off supplies the netlist under test.

.end
