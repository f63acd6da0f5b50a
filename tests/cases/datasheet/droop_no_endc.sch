v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Droop bench for the spectroscopy channel} 0 -680 0 0 0.5 0.5 {}
T {Sources on the left, the channel and its load on the right; netlisted by bin/golden bench into the sign-off deck.} 0 -630 0 0 0.3 0.3 {}
C {vsource.sym} 100 -500 0 0 {name=Vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 100 -530 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -470 0 1 {name=l23 sig_type=std_logic lab=vss}
C {vsource.sym} 260 -500 0 0 {name=Vground value=0 savecurrent=false}
C {lab_pin.sym} 260 -530 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 -470 0 1 {name=l25 sig_type=std_logic lab=0}
C {isource.sym} 420 -500 0 0 {name=Ibias value=10u}
C {lab_pin.sym} 420 -530 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -470 0 1 {name=l27 sig_type=std_logic lab=ibias}
C {bsource.sym} 100 -350 0 0 {name=Bin VAR=V FUNC="\{base + (peak1-base)*shape(time-first) + (peak2-base)*shape(time-first-slot)\}" m=1}
C {lab_pin.sym} 100 -380 0 1 {name=l28 sig_type=std_logic lab=in}
C {lab_pin.sym} 100 -320 0 1 {name=l29 sig_type=std_logic lab=vss}
T {Reset is held from the start, so the operating point begins with an empty hold capacitor;} 160 -300 0 0 0.25 0.25 {}
T {with reset low, only pA leakage would define the hold node.} 160 -282 0 0 0.25 0.25 {}
C {vsource.sym} 100 -200 0 0 {name=Vrst value="pwl(0 \{vdd\}
+   \{start_reset+width\}    \{vdd\}  \{start_reset+width+edge\}    0
+   \{first+late\}           0  \{first+late+edge\}           \{vdd\}  \{first+late+width\}           \{vdd\}  \{first+late+width+edge\}           0)" savecurrent=false}
C {lab_pin.sym} 100 -230 0 1 {name=l30 sig_type=std_logic lab=rst}
C {lab_pin.sym} 100 -170 0 1 {name=l31 sig_type=std_logic lab=vss}
C {spectroscopy.sym} 1500 -350 0 0 {name=xdut}
C {lab_pin.sym} 1500 -470 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 -230 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 -390 0 0 {name=l34 sig_type=std_logic lab=in}
C {lab_pin.sym} 1340 -350 0 0 {name=l35 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1340 -310 0 0 {name=l36 sig_type=std_logic lab=ibias}
N 1660 -350 1740 -350 {}
N 1740 -350 1800 -350 {}
C {lab_wire.sym} 1740 -350 0 0 {name=l37 sig_type=std_logic lab=out}
C {capa.sym} 1800 -320 0 0 {name=Cload value=1p m=1}
C {lab_pin.sym} 1800 -290 0 1 {name=l38 sig_type=std_logic lab=vss}
C {code_shown.sym} 0 100 0 0 {name=stimulus only_toplevel=false value=".param vdd=3.3

* The default gmin of 1e-12 S across the hold node alone would droop 2.5 V by
* 1.25 V/s. The tighter reltol keeps Newton error below the 50 uV that 5 V/s
* gives in 10 us.
.option gmin=1e-15 reltol=1e-5

* ------------------------------------------------------------------
* Pulses and timing
* ------------------------------------------------------------------
.param base     = 0.3
.param peaking  = 1u
.param tau      = \{peaking/2\}
.param first    = 2u
.param window   = 100u
.param slot     = \{6*peaking + window + 6u\}
.param late     = \{6*peaking + window + 1u\}
.param width    = 200n
.param edge     = 5n
.param start_reset = 0.1u

.param peak1    = 2.5
.param peak2    = 0.5

.csparam first=first slot=slot peaking=peaking window=window

.func shape(x) \{(max(x,0)/tau)**2*exp(-max(x,0)/tau)/(4*exp(-2))\}"}
C {code_shown.sym} 900 100 0 0 {name=measurements only_toplevel=false value=".control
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
set first1 = \\"$&first1\\"
set first2 = \\"$&first2\\"
set last1 = \\"$&last1\\"
set last2 = \\"$&last2\\"
set early1 = \\"$&early1\\"
set early2 = \\"$&early2\\"
set late1 = \\"$&late1\\"
set late2 = \\"$&late2\\"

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
print droop_2v5"}
