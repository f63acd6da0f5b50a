v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pulse bench for the spectroscopy channel} 0 -680 0 0 0.5 0.5 {}
T {Sources on the left, the channel and its load on the right; netlisted by bin/golden bench into the sign-off deck.} 0 -630 0 0 0.3 0.3 {}
C {vsource.sym} 100 -500 0 0 {name=Vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 100 -530 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -470 0 1 {name=l2 sig_type=std_logic lab=vss}
C {vsource.sym} 260 -500 0 0 {name=Vground value=0 savecurrent=false}
C {lab_pin.sym} 260 -530 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 -470 0 1 {name=l4 sig_type=std_logic lab=0}
C {isource.sym} 420 -500 0 0 {name=Ibias value=10u}
C {lab_pin.sym} 420 -530 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -470 0 1 {name=l6 sig_type=std_logic lab=ibias}
C {bsource.sym} 100 -350 0 0 {name=Bin VAR=V FUNC="\{base + (peak1-base)*shape(time-first)
+                           + (peak2-base)*shape(time-first-slot)
+                           + (peak3-base)*shape(time-first-2*slot)
+                           + (peak4-base)*shape(time-first-3*slot)
+                           + (peak5-base)*shape(time-first-4*slot)\}" m=1}
C {lab_pin.sym} 100 -380 0 1 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 100 -320 0 1 {name=l8 sig_type=std_logic lab=vss}
T {Reset is held from the start, so the operating point begins with an empty hold capacitor;} 160 -300 0 0 0.25 0.25 {}
T {with reset low, only pA leakage would define the hold node.} 160 -282 0 0 0.25 0.25 {}
C {vsource.sym} 100 -200 0 0 {name=Vrst value="pwl(0 \{vdd\}
+   \{start_reset+width\}    \{vdd\}  \{start_reset+width+edge\}    0
+   \{first+late\}           0  \{first+late+edge\}           \{vdd\}  \{first+late+width\}           \{vdd\}  \{first+late+width+edge\}           0
+   \{first+slot+late\}      0  \{first+slot+late+edge\}      \{vdd\}  \{first+slot+late+width\}      \{vdd\}  \{first+slot+late+width+edge\}      0
+   \{first+2*slot+late\}    0  \{first+2*slot+late+edge\}    \{vdd\}  \{first+2*slot+late+width\}    \{vdd\}  \{first+2*slot+late+width+edge\}    0
+   \{first+3*slot+late\}    0  \{first+3*slot+late+edge\}    \{vdd\}  \{first+3*slot+late+width\}    \{vdd\}  \{first+3*slot+late+width+edge\}    0
+   \{first+4*slot+late\}    0  \{first+4*slot+late+edge\}    \{vdd\}  \{first+4*slot+late+width\}    \{vdd\}  \{first+4*slot+late+width+edge\}    0)" savecurrent=false}
C {lab_pin.sym} 100 -230 0 1 {name=l9 sig_type=std_logic lab=rst}
C {lab_pin.sym} 100 -170 0 1 {name=l10 sig_type=std_logic lab=vss}
C {vsource.sym} 100 -10 0 0 {name=Vmark value="pwl(0 0  \{first+peaking\} 0  \{first+slot+peaking\} 0  \{first+2*slot+peaking\} 0
+                           \{first+3*slot+peaking\} 0  \{first+4*slot+peaking\} 0  \{first+5*slot\} 0)" savecurrent=false}
C {lab_pin.sym} 100 -40 0 1 {name=l11 sig_type=std_logic lab=mark}
C {lab_pin.sym} 100 20 0 1 {name=l12 sig_type=std_logic lab=vss}
T {The marker only adds breakpoints at the input peaks. Without them the 5 ns step can land} 160 -100 0 0 0.25 0.25 {}
T {either side of a peak and a fast detector overshoots by 10 uV.} 160 -82 0 0 0.25 0.25 {}
C {res.sym} 580 -500 0 0 {name=Rmark value=1k m=1}
C {lab_pin.sym} 580 -530 0 1 {name=l13 sig_type=std_logic lab=mark}
C {lab_pin.sym} 580 -470 0 1 {name=l14 sig_type=std_logic lab=vss}
C {spectroscopy.sym} 1500 -350 0 0 {name=xdut}
C {lab_pin.sym} 1500 -470 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 -230 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 -390 0 0 {name=l17 sig_type=std_logic lab=in}
C {lab_pin.sym} 1340 -350 0 0 {name=l18 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1340 -310 0 0 {name=l19 sig_type=std_logic lab=ibias}
N 1660 -350 1740 -350 {}
N 1740 -350 1800 -350 {}
C {lab_wire.sym} 1740 -350 0 0 {name=l20 sig_type=std_logic lab=out}
C {capa.sym} 1800 -320 0 0 {name=Cload value=1p m=1}
C {lab_pin.sym} 1800 -290 0 1 {name=l21 sig_type=std_logic lab=vss}
C {code_shown.sym} 0 100 0 0 {name=stimulus only_toplevel=false value=".param vdd=3.3

* ------------------------------------------------------------------
* Pulse train
* ------------------------------------------------------------------
.param base     = 0.3
.param peaking  = 1u
.param tau      = \{peaking/2\}
.param first    = 2u
.param slot     = 15u
.param late     = 7u
.param width    = 200n
.param edge     = 5n
.param start_reset = 0.1u

.param peak1    = 2.5
.param peak2    = 2.0
.param peak3    = 1.5
.param peak4    = 1.0
.param peak5    = 0.5

.csparam first=first slot=slot peaking=peaking
.csparam peak1=peak1 peak2=peak2 peak3=peak3 peak4=peak4 peak5=peak5

* unit-height CR-RC2 shape, peak at x = 2*tau
.func shape(x) \{(max(x,0)/tau)**2*exp(-max(x,0)/tau)/(4*exp(-2))\}"}
C {code_shown.sym} 900 100 0 0 {name=measurements only_toplevel=false value=".control
set num_threads=1
set numdgt=10
tran 1n 77u 0 5n

* read instants and hold windows
let pulse_start = first + slot*vector(5)
let read = pulse_start + 6*peaking
let start1 = pulse_start[0]
let start2 = pulse_start[1]
let start3 = pulse_start[2]
let start4 = pulse_start[3]
let start5 = pulse_start[4]
let read1 = read[0]
let read2 = read[1]
let read3 = read[2]
let read4 = read[3]
let read5 = read[4]
let quiet_from = first/2
let quiet_to = first - 0.1*peaking
let train_end = first + 5*slot

* held value, highest hold and out at each read instant
meas tran hold_2v5 find v(xdut.hold) at=$&read1
meas tran hold_2v0 find v(xdut.hold) at=$&read2
meas tran hold_1v5 find v(xdut.hold) at=$&read3
meas tran hold_1v0 find v(xdut.hold) at=$&read4
meas tran hold_0v5 find v(xdut.hold) at=$&read5

meas tran top_2v5 max v(xdut.hold) from=$&start1 to=$&read1
meas tran top_2v0 max v(xdut.hold) from=$&start2 to=$&read2
meas tran top_1v5 max v(xdut.hold) from=$&start3 to=$&read3
meas tran top_1v0 max v(xdut.hold) from=$&start4 to=$&read4
meas tran top_0v5 max v(xdut.hold) from=$&start5 to=$&read5

meas tran out_2v5 find v(out) at=$&read1
meas tran out_2v0 find v(out) at=$&read2
meas tran out_1v5 find v(out) at=$&read3
meas tran out_1v0 find v(out) at=$&read4
meas tran out_0v5 find v(out) at=$&read5

meas tran supply_quiet avg i(vsupply) from=$&quiet_from to=$&quiet_to
meas tran supply_train avg i(vsupply) from=$&first to=$&train_end

* Each vector is built in one expression, so a failed measure leaves it undefined
* and every figure that depends on it unprinted.
let index = vector(5)
let peak = peak1*(index eq 0) + peak2*(index eq 1) + peak3*(index eq 2) + peak4*(index eq 3) + peak5*(index eq 4)
let held = hold_2v5*(index eq 0) + hold_2v0*(index eq 1) + hold_1v5*(index eq 2) + hold_1v0*(index eq 3) + hold_0v5*(index eq 4)
let top = top_2v5*(index eq 0) + top_2v0*(index eq 1) + top_1v5*(index eq 2) + top_1v0*(index eq 3) + top_0v5*(index eq 4)
let follower = out_2v5*(index eq 0) + out_2v0*(index eq 1) + out_1v5*(index eq 2) + out_1v0*(index eq 3) + out_0v5*(index eq 4)

* held error
let error = held - peak
let error_max = vecmax(abs(error))
let error_0v5 = error[4]
let error_1v5 = error[2]
let error_2v5 = error[0]

* overshoot
let overshoot = vecmax(top - peak)
if overshoot lt 0
  let overshoot = 0
end

* linearity against the least-squares line
let peak_offset = peak - mean(peak)
let held_offset = held - mean(held)
let slope = mean(peak_offset*held_offset)/mean(peak_offset*peak_offset)
let inl = vecmax(abs(held_offset - slope*peak_offset))

* supply current
* Ibias is fed from vdd, so i(vsupply) already carries the 10 uA reference.
let window = vector(2)
let idd = vecmax(-supply_quiet*(window eq 0) - supply_train*(window eq 1))

* hold-to-out gain between neighbouring peaks
let pair = vector(4)
let hold_step = (held[0]-held[1])*(pair eq 0) + (held[1]-held[2])*(pair eq 1) + (held[2]-held[3])*(pair eq 2) + (held[3]-held[4])*(pair eq 3)
let out_step = (follower[0]-follower[1])*(pair eq 0) + (follower[1]-follower[2])*(pair eq 1) + (follower[2]-follower[3])*(pair eq 2) + (follower[3]-follower[4])*(pair eq 3)

* figures
print error_max
print error_0v5
print error_1v5
print error_2v5
print overshoot
print inl
print idd

* The gain is left unprinted when two held values lie within 1 mV, because the
* ratio then means nothing (a dead reset holds every pulse at the first peak).
if vecmin(abs(hold_step)) gt 1m
  let out_gain_min = vecmin(out_step/hold_step)
  print out_gain_min
else
  echo \\"out_gain_min undefined, held values within 1 mV of each other\\"
end"}
