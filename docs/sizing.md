# Spectroscopy channel: sizing

## 1 Design

The channel is the classical PDH with the Kruiskamp-Leenaerts current-mirror compensation and a lead-lag resistor (Analog CMOS peak detect and hold circuits, Part 1, Sections 2.3.2 and 2.3.3). A folded-cascode OTA with a native NMOS input pair compares `in` with `sense`, the drain of M1. Its output current is passed by the common-gate device MS into the diode-connected Mg, which mirrors it into M1 at 1/lambda. M1 charges Ch through Rh. The OTA's own output node (`x`) stays in the middle of its range while `gate` swings close to vdd, so the OTA keeps its gain at the instant M1 turns off. A linear poly pull-up (RP, 12 res_high_po strips in series) joins `gate` to vdd. It sets the OTA's output resistance at `gate`, and with it the gain A0,max of Appendix C, and it returns `gate` to vdd after the peak so that M1 stops charging Ch. An NMOS switch resets `hold`, and a native source follower drives `out`.

The profile gives Ch = 2.0 pF, V'imax = 3.75e6 V/s, VDD = 3.3 V (3.0 V to 3.6 V), epsilon = 0.01 and an allowance of 50 fF for the OTA's output parasitic Cgp, so Ch V'imax = 7.5 uA. `bin/golden size` (run by `make`) sizes M1, Mg, the input pair and Rh from the paper's equations and writes `build/spectroscopy/sizes.tcl`, which the schematic filler and the layout generator read. The other devices are drawn in `profiles/spectroscopy.drawn.tcl`, and this note gives their reasons. Unless a run is named, the figures below come from `make` on 2026-12-23, whose sizing runs its ngspice decks on a draft netlist of the channel at the nine corner points of the sign-off (tt at 3.3 V, ss at 3.0 V with high resistance and capacitance, ff at 3.6 V with low, each at -40, 27 and 85 C).

## 2 Process figures used

The table below lists the device figures that the sizing uses. They come from `bin/golden constants` (tt, 27 C, 10 um wide devices) and from the sizing's own strip run (`golden/decks/resistor.spice`).

| Figure | Value | Source |
|---|---|---|
| Cox, pfet_g5v0d10v5 at L = 0.5 um | 2.837 fF/um2 | two-length gate capacitance in an AC run |
| eta, pfet_g5v0d10v5 at L = 0.5 um | 0.143 | Cgd in saturation over Cox L |
| mu, pfet_g5v0d10v5 at L = 0.5 um | 0.01470 m2/Vs | fitted mu Cox over Cox, so mu x Cox = 41.7 uA/V2 |
| VT, pfet_g5v0d10v5 at L = 0.5 um | 0.815 V | intercept of the square-law fit |
| xi, pfet_g5v0d10v5 at a 2.5 V drain | 0.266 | drain-bulk capacitance over Cox W L |
| M1 full-slope gate (7.5 uA) | 2.175 V, 1.681 V, 1.838 V | drive runs at tt 3.3 V 27 C, ss 3.0 V -40 C, ss 3.0 V 85 C |
| Avt, nfet_05v0_nvt | 8.56 mV um | 200-sample Monte Carlo at two areas |
| Cox, eta and mu Cox, nfet_05v0_nvt at L = 1 um | 2.889 fF/um2, 0.092, 106.4 uA/V2 | as for the pfet |
| res_high_po_0p35 strip | 994.9 Ohm/um and 963.3 Ohm of ends | strips of 2 um (2953.2 Ohm) and 20 um (20862.2 Ohm) |
| poly perimeter capacitance | 55.27 aF/um per edge | Magic's sky130A extraction rules (defaultperimeter of poly) |

## 3 M1

M1 is four pfet_g5v0d10v5 units of 0.42 um by 0.5 um at the kit's minimum length (DR-1). Eq. 1, solved for the gate with mu Cox taken as mu x Cox (DR-5), gives VDD - VT - sqrt(2 Ch V'imax L / (mu Cox W)) = 3.3 - 0.815 - 0.327 = 2.158 V, against 2.175 V in the drive run. Eq. 2, the limiting case Vg,min = 0, asks for only 0.029 um of width at this length, so the four units (1.68 um) are far above the paper's smallest M1.

At the worst binding point (ss, 3.0 V) the full-slope gate must stay at least 0.3 V above the OTA's lowest output (DR-2). The sizing sweeps `gate` from 0 V up to the full-slope gate with Mg removed and the input 0.5 V above `sense`, and takes the lowest output as the lowest gate at which the OTA still sinks the mirror's full-slope current, lambda Ch V'imax = 43.1 uA. An operating point at that gate reads the same current within 0.1 %. The table below gives the result, the lowest output being the highest over inputs of 0.5 V, 1.5 V and 2.5 V.

| Point | Full-slope gate (V) | Lowest output (V) | Margin (V) |
|---|---|---|---|
| ss, 3.0 V, -40 C | 1.681 | 0.275 | 1.406 |
| ss, 3.0 V, 85 C | 1.838 | 0.381 | 1.457 |

## 4 Pull-up, A0,max and lambda

### 4.1 A0,max and Cg

A0,max is the gain from the OTA's input to `gate` with Mg removed, at the point of Appendix C where M1 carries almost nothing. The sizing takes the channel's draft netlist without XMG, holds `gate` 1 V below vdd with a DC servo on the input, and reads the AC gain at 10 Hz with `sense` at 0.5 V, 1.5 V and 2.5 V. A0,max at a corner point is the greatest of the three. The capacitance at `gate` is read from the admittance at 100 kHz at that point, with M1's gate load counted and with the edge capacitance of the poly strips added (Section 4.2). The table below gives the figures at the nine points, with the lambda of Section 4.3 and the resistance at `gate`.

| Point | A0,max | A0 at a 0.5 V input | Cg, model only (fF) | Cg with the edge term (fF) | lambda, Cgp = 50 fF | lambda, measured Cgp | Resistance at gate (kOhm) |
|---|---|---|---|---|---|---|---|
| tt, -40 C | 181.8 | 165.4 | 9.9 | 19.7 | 5.07 | 1.99 | 242.8 |
| tt, 27 C | 151.4 | 139.1 | 10.2 | 20.0 | 4.14 | 1.65 | 249.6 |
| tt, 85 C | 134.8 | 124.8 | 10.4 | 20.2 | 3.65 | 1.47 | 257.7 |
| ss, -40 C | 199.0 | 177.3 | 10.8 | 20.7 | 5.61 | 2.32 | 267.1 |
| ss, 27 C | 165.2 | 149.2 | 11.2 | 21.0 | 4.56 | 1.92 | 274.6 |
| ss, 85 C | 146.5 | 134.0 | 11.5 | 21.3 | 3.99 | 1.70 | 283.5 |
| ff, -40 C | 161.4 | 149.3 | 8.9 | 18.7 | 4.44 | 1.67 | 214.4 |
| ff, 27 C | 134.7 | 125.4 | 9.2 | 19.0 | 3.65 | 1.38 | 220.5 |
| ff, 85 C | 120.1 | 112.4 | 9.3 | 19.2 | 3.22 | 1.23 | 227.6 |

Every point lies between 120 and 199. The lower edge keeps the finite-gain error to a few millivolts, and the upper edge is the one that the sink rule allows (Section 4.4). The C.9 bound, Ch / (Cox W L (1/3 + eta)) = 2 pF / 1.136 fF = 1761, is far above. The spread of 1.7 comes mostly from the input pair's transconductance, which falls with temperature, and from the strip resistance. The 12 strips of 20 um built from the strip run of Section 2 come to 250.3 kOhm at tt, 27 C, against 249.7 kOhm read at `gate`, which the OTA's own output resistance lowers a little.

### 4.2 Pull-up and its capacitance

RP is 12 res_high_po_0p35 strips of 0.35 um by 20 um in series, drawn as one kit device of 12 strips in the lower row and joined by metal1 at alternate ends. res_high_po is used because its body is a plain linear resistor in the kit's continuous model. The res_xhigh_po body factor of that model reaches zero near 200 V across a strip, and the first pull-up trial settled on that false branch. The hand-sized channel had 18 strips. The larger input pair of Section 5 raised A0,max at ss, -40 C from 184 to 298 with 18 strips, past what the sink rule allows, so the pull-up was shortened to 12 strips (199).

The kit's res_high_po model carries only the area capacitance of a strip, split between its ends, and Magic extracts no resistor body, so neither the sign-off's schematic nor its extracted netlist holds the edge capacitance. At 55.27 aF/um on each edge over l + 2.08 um, each 20 um strip carries 1.22 fF at each end, 29 fF over the pull-up. Seen from `gate`, a distributed line shorted at vdd adds about a third of its capacitance, about 10 fF, as the table of Section 4.1 shows. The command bench `benches/edge.tcl` runs the pulse train with the edge term added, and the rows peak_error_edge and overshoot_edge hold it.

### 4.3 lambda from C.5 to C.7

C.7 reads Wg >= W A0,max (Cgp / Ch) / (1 - A0,max Cox W L (1/3 + eta) / Ch), so lambda = Wg / W >= A0,max Cgp / Ch / (1 - A0,max x 1.136 fF / 2 pF). It is the same condition as C.5, lambda >= A0,max Cg / Ch, with Cg = Cgp + lambda Cox W L (1/3 + eta). Cgp is the larger of the profile's 50 fF and the measured Cg with the edge term. The measured figure stays below 22 fF at every point, so the profile's allowance binds, and it stands for the routing of the layout until the extracted value replaces it. The worst point is ss at -40 C, which asks for lambda >= 5.61. Rounded up to whole units of M1's size, Mg is 23 units and lambda = 5.75.

### 4.4 Sink rule

The OTA must sink 1.3 lambda Ch V'imax = 1.3 x 5.75 x 7.5 uA = 56.1 uA at the worst binding point, so that neither the mirror nor M1 slews on the largest pulse. The sizing measures the sink itself, with `gate` held at the full-slope gate voltage and the input 0.5 V above `sense`, and the pull-up's share is taken off by the measurement. The least is 68.0 uA at ss, -40 C and a 0.5 V input, where the tail device leaves saturation, and 69.4 uA at ss, 85 C. The rule holds with 21 % to spare. The tail carries 80 uA (MT, eight units), MP1 and MP2 nine units of 8 um by 2 um (90 uA, with MPB and MPB4 widened to match), and MPB3 is 1.5 um long to lower `pcas`. The first cut's 50 uA tail could not meet the rule.

## 5 OTA input pair and bias

The pair is two nfet_05v0_nvt devices at L = 1 um. The sigma floor of the pair, Avt / sqrt(Wi Li) <= 3.5 mV, asks for 5.98 um2 (DR-3). Above the floor the area trades the offset of Eq. 10 against the coupling of a falling input. Eq. 11 in the paper's form charges the whole input step to the hold node through Cgs / 2, 26 mV at 21.7 um2 and a 2.2 V edge. In this OTA the hold-side device keeps the common source near `sense` once the input has fallen (DR-10), so the hold node sees only the common source's own step, Vgs(I) - Vgs(I/2) = L sqrt(2 / (mu Cox Wi Li)) (sqrt(I) - sqrt(I/2)) with I the 80 uA tail, through the hold-side Cgs, Cox Wi Li (2/3 + eta). The offset falls as 1/sqrt(Wi Li) and this refined coupling grows as sqrt(Wi Li), so their sum is least where the two are equal, at 21.74 um2. The trade binds, and MI1 and MI2 are 21.74 um by 1 um, with an offset sigma of 1.84 mV and a coupling of -1.84 mV (a step of 77 mV). The same step is the whole change of the hold-side device's gate charge while it stays saturated, so the Ci term of Eq. 13 is carried by this term (Section 9).

The 40-sample mismatch run gives 2.6 mV to 2.8 mV of error sigma at the three peaks (Section 10), with the folded-cascode loads adding their own offset to the pair's 1.84 mV. The tail (MT) carries 80 uA, and the two PMOS current sources MP1 and MP2 carry 90 uA each, so the cascode branches keep at least 10 uA at full imbalance. Every current is a mirror of the 10 uA `ibias` reference. The cascode gates come from two diode-connected devices (MPB3, 1 um by 1.5 um, and MNB4, 1 um by 4 um) biased at 10 uA.

## 6 Rh and Ch

Eq. 18 bounds Rh below epsilon VDD / (Ch V'imax) = 0.033 / 7.5e-6 = 4.4 kOhm, and the sizing takes the longest strip under it, one res_high_po_0p35 strip of 3.45 um (4396 Ohm at tt). Eq. 17 as the derivation notes give it (Section 2 of the notes) asks for Rh >= 1 / (omega_a Ch), with omega_a the OTA's dominant pole at `gate`: 2 pi x 25.1 MHz at ss, 85 C, the least of the nine points, so 3.16 kOhm. The window from 3.16 to 4.40 kOhm is open, and the strip lies in it. The paper's printed form, 4 / (omega_a Ch) = 12.7 kOhm, would leave the window empty. That case is reported, not refused, because the current-mirror compensation carries the stability. The Rh term is -33.0 mV for a triangular peak at V'imax (the Eq. 18 limiting case) and -0.17 mV for the profile's CR-RC2 peak, -A tau^2 / (4 tau_s^2) with A = 2.2 V, tau = Ch Rh and tau_s = 0.5 us. Ch is one cap_mim_m3_1 array of four units of 15.7 um by 15.7 um, 2.01 pF, drawn and not sized from the profile.

## 7 Reset and readout

The reset switch MR is an nfet_g5v0d10v5 of 0.42 um by 1 um, long enough that the droop row reads 0.179 V/s at ff, 27 C, about 0.36 pA on 2 pF, in the extracted run of Section 10. The follower MF is a native nfet_05v0_nvt of W/L = 10/1 biased at 10 uA by MFB, so `out` follows `hold` from 0.5 V to 2.5 V with a least gain of 0.837 into 1 pF (ss, 85 C, same run).

## 8 Operating points

### 8.1 Temperature scan

`docs/sizing/operating.tcl scan` solves the operating point of the channel with the deck `docs/sizing/operating.spice` from -40 C to 125 C in 1 C steps, at tt 3.3 V, ss 3.0 V and ff 3.6 V. At each temperature it takes six cases: the input at 0.3 V, 1.5 V and 2.5 V with nothing drawn from `hold`, and the input at 0.5 V, 1.5 V and 2.5 V with 7.5 uA drawn from `hold`, which stands for Ch charging at the full slope. A case counts as dead when a node lies more than 0.1 V outside the rails, or when an unloaded `sense` sits more than 10 mV below the input, which is the state of the first pull-up trial. The table below gives the result.

| Process | Operating points | Dead | Highest node above vdd (V) | Lowest node (V) | Least sense - in, unloaded (mV) | gate (V) |
|---|---|---|---|---|---|---|
| tt | 996 | 0 | 0.000 | 0.148 | -0.21 | 2.089 to 3.300 |
| ss | 996 | 0 | 0.000 | 0.117 | -2.71 | 1.686 to 3.000 |
| ff | 996 | 0 | 0.000 | 0.181 | 161.12 | 2.486 to 3.600 |

No dead point was found. An unloaded hold node may sit above the input, as a peak detector does (161 mV at ff, where M1's leakage charges it).

### 8.2 Saturation margins

`docs/sizing/operating.tcl margins` runs the same deck at the nine corner points and at ss 3.6 V and ff 3.0 V (27 C), with the input at 0.5 V, 1.5 V and 2.5 V and `hold` loaded with 75 nA (near the peak) and 7.5 uA (full slope). The table below gives each transistor's least Vds - Vdsat over those six cases, in volts.

| Device | tt_m40 | tt_27 | tt_85 | ss_m40 | ss_27 | ss_85 | ff_m40 | ff_27 | ff_85 | ss_3v6 | ff_3v0 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| MNB | 0.94 | 0.86 | 0.80 | 0.96 | 0.89 | 0.83 | 0.91 | 0.84 | 0.77 | 0.89 | 0.84 |
| MT | -0.01 | -0.02 | -0.03 | -0.04 | -0.05 | -0.06 | 0.02 | 0.01 | -0.00 | -0.05 | -0.00 |
| MNB2 | 1.66 | 1.68 | 1.71 | 1.31 | 1.34 | 1.36 | 2.00 | 2.03 | 2.06 | 1.94 | 1.43 |
| MPB | 1.19 | 1.06 | 0.96 | 1.23 | 1.11 | 1.00 | 1.14 | 1.02 | 0.92 | 1.11 | 1.02 |
| MNB3 | 1.24 | 1.18 | 1.14 | 0.86 | 0.80 | 0.75 | 1.61 | 1.55 | 1.52 | 1.39 | 0.96 |
| MPB3 | 1.29 | 1.18 | 1.09 | 1.38 | 1.27 | 1.18 | 1.22 | 1.11 | 1.01 | 1.27 | 1.10 |
| MPB4 | 1.32 | 1.18 | 1.07 | 0.98 | 0.83 | 0.71 | 1.67 | 1.53 | 1.42 | 1.41 | 0.95 |
| MNB4 | 1.14 | 1.09 | 1.05 | 1.17 | 1.13 | 1.09 | 1.10 | 1.06 | 1.01 | 1.13 | 1.05 |
| MI1 | 0.89 | 0.75 | 0.63 | 0.59 | 0.45 | 0.33 | 1.17 | 1.03 | 0.92 | 1.04 | 0.45 |
| MI2 | 0.77 | 0.62 | 0.50 | 0.46 | 0.31 | 0.18 | 1.07 | 0.92 | 0.80 | 0.92 | 0.31 |
| MP1 | 0.03 | 0.04 | 0.05 | 0.04 | 0.04 | 0.05 | 0.02 | 0.03 | 0.04 | 0.06 | 0.02 |
| MP2 | 0.09 | 0.10 | 0.12 | 0.10 | 0.12 | 0.14 | 0.08 | 0.09 | 0.11 | 0.13 | 0.09 |
| MC1 | 1.45 | 1.33 | 1.23 | 1.09 | 0.96 | 0.86 | 1.81 | 1.69 | 1.60 | 1.56 | 1.09 |
| MC2 | 1.96 | 1.68 | 1.43 | 1.66 | 1.37 | 1.13 | 2.26 | 1.98 | 1.74 | 1.93 | 1.41 |
| MN3 | 0.52 | 0.36 | 0.22 | 0.54 | 0.38 | 0.24 | 0.50 | 0.34 | 0.20 | 0.37 | 0.35 |
| MN4 | -0.03 | -0.05 | -0.07 | -0.06 | -0.09 | -0.11 | 0.01 | -0.01 | -0.03 | -0.06 | -0.04 |
| ML1 | 0.12 | 0.13 | 0.15 | 0.11 | 0.13 | 0.14 | 0.13 | 0.14 | 0.15 | 0.15 | 0.12 |
| ML2 | 0.10 | 0.11 | 0.12 | 0.08 | 0.09 | 0.10 | 0.11 | 0.12 | 0.13 | 0.12 | 0.09 |
| MS | 1.39 | 1.33 | 1.28 | 1.01 | 0.94 | 0.88 | 1.78 | 1.72 | 1.67 | 1.54 | 1.12 |
| MG | 0.83 | 0.67 | 0.53 | 0.91 | 0.75 | 0.62 | 0.75 | 0.59 | 0.45 | 0.75 | 0.60 |
| M1 | 0.62 | 0.58 | 0.55 | 0.30 | 0.26 | 0.23 | 0.94 | 0.91 | 0.88 | 0.86 | 0.31 |
| MR | 0.37 | 0.35 | 0.33 | 0.36 | 0.34 | 0.32 | 0.38 | 0.36 | 0.35 | 0.35 | 0.36 |
| MF | 1.24 | 1.17 | 1.11 | 0.97 | 0.90 | 0.83 | 1.52 | 1.44 | 1.38 | 1.49 | 0.85 |
| MFB | -0.05 | -0.06 | -0.07 | -0.08 | -0.09 | -0.10 | -0.01 | -0.02 | -0.03 | -0.08 | -0.03 |

Three devices leave saturation in some case. MT does at a 0.5 V input, where the native pair's source falls to about 0.2 V, and the measured sink then falls by about 3 % (Section 4.4). MN4 does at the full slope, where `x` is pulled low while `gate` sits at the full-slope voltage. MFB does at a 0.5 V input, where `out` sits between 0.2 V and 0.34 V, which the readout gain row covers. MP1 and MP2 keep 20 mV to 140 mV, against -0.19 V to -0.10 V in the first cut. MR is off in these cases, and its figure only shows the voltage across it. Both tables come from runs on this design's schematic netlist on 2026-12-23.

## 9 Error budget

The sizing writes the ten error terms of the paper's Section 2.2 to `build/spectroscopy/budget.md` and `budget.csv`, each signed and estimated at tt, 27 C for the condition of its isolating bench. The table below is that of the `make` run of this note.

| Term | Equation | Isolating bench | Estimate (mV) |
|---|---|---|---|
| Cgd coupling of M1 | 3 | triangular peak at V'imax | +0.649 |
| channel charge of M1 | 5 | triangular peak at V'imax | +0.130 |
| drain capacitance of M1 | 6 | triangular peak at V'imax, Vhp at input_max | -1.785 |
| finite gain A0 | 9 | slow peak | -5.384 |
| output reference Vo,cm | 9 | slow peak | -0.123 |
| offset | 10 | Monte Carlo of the OTA, 40 samples | ±1.835 |
| CMRR | 9 | slow peaks at input_min and input_max | -0.564 |
| input coupling Cc | 11 | falling input edge after a held peak | -1.835 |
| input capacitance Ci | 13 | slow peak at input_max | 0 |
| finite OTA speed | 15 | triangular peak at V'imax | +0.754 |

The M1 terms take the gate step from the Eq. 1 gate (2.158 V) to vdd, Vhp = 2.5 V and xi at that drain. The first term of Eq. 9, (Vgp - Vo,cm) / A0, is split at vdd, where the pull-up leaves `gate` when the OTA's output current is zero. The finite-gain part is -VT / A0,max (the gate must fall from vdd by about M1's threshold before M1 conducts), and the output-reference part is (vdd - Vo,cm) / A0,max, with Vo,cm = 3.319 V taken from the input offset that the servo of Section 4.1 needs to hold `gate` 1 V below vdd. The CMRR term is the change of that offset from the 1.5 V input to input_min (-0.56 mV) and to input_max (+0.06 mV). The Cc term is the refined coupling of Section 5, and the Ci term is zero because the hold-side device stays saturated at input_max (Section 8.2), so its gate charge moves only with the common-source step that the Cc term counts. The paper's forms of Eqs. 11 and 13 give 26 mV each. The speed term is V'imax times the time that the mirror's full-slope current, lambda Ch V'imax on Cg + lambda Cox W L (1/3 + eta), takes to raise `gate` by M1's overdrive, and it is taken as positive because M1 keeps charging Ch until it is off. The paper prints Eq. 15 with a minus sign. The derivation notes (Section 6) leave the sign open, because the speed invariant's -84.8 mV on a triangular peak has the size of neither form (Section 9.1).

The Rh term is -32.97 mV in the triangular limiting case and -0.17 mV for the profile's peak, and the M1 drive holds M1 at the Eq. 1 gate of 2.1576 V for 7.5 uA at tt, 27 C. At the two ss drive points the Eq. 1 gate takes VT and the change of mu Cox from M1's device fitted there: 1.7072 V at 3.0 V, -40 C (VT 0.986 V) and 1.8725 V at 3.0 V, 85 C (VT 0.748 V), against the 1.6814 V and 1.8381 V that the drive sweep finds for 7.5 uA. The allotment counts the offset at 3 sigma, the CMRR term at its larger end and the Rh term for the profile's peak. The magnitudes come to 16.90 mV of the 33 mV allotted, and the positive terms at the peak to 7.10 mV of the 10 mV allotted (DR-9). The largest term is the offset at 3 sigma (5.5 mV), ahead of the finite gain (5.4 mV).

### 9.1 Invariants

`make invariants` ran on this design on 2026-12-23 (`bin/golden invariants profiles/spectroscopy.profile`, eight benches at tt, 27 C, under five seconds on eight cores). The table gives each term, the budget's estimate, the isolating bench's figure and their ratio. Three terms and the three M1-drive points pass the band of 0.7 to 1.4; the other eight stand as listed misses in `invariants/misses`, with the reasons in short below.

| Term | Budget (mV) | Bench (mV) | Ratio | State |
|---|---|---|---|---|
| Cgd and channel charge, one turn-off charge | +0.779 | +0.400 | 0.51 | listed miss |
| drain capacitance | -1.785 | -0.100 | 0.06 | listed miss |
| finite gain A0 | -5.384 | -3.673 | 0.68 | listed miss |
| output reference Vo,cm | -0.123 | -0.135 | 1.09 | pass |
| offset (sigma of 40 samples) | 1.835 | 1.604 | 0.87 | pass |
| CMRR at input_min | -0.564 | -0.299 | 0.53 | listed miss |
| CMRR at input_max | +0.061 | +0.010 | 0.17 | listed miss |
| input coupling Cc | -1.835 | -0.973 | 0.53 | listed miss |
| input capacitance Ci | 0 | +0.032 | none | listed miss |
| finite OTA speed | +0.754 | -84.81 | -112 | listed miss |
| M1 drive, tt, 27 C | 7.5 uA | 8.32 uA | 1.11 | pass |
| M1 drive, ss, 3.0 V, -40 C | 7.5 uA | 6.37 uA | 0.85 | pass |
| M1 drive, ss, 3.0 V, 85 C | 7.5 uA | 6.28 uA | 0.84 | pass |

- The turn-off charge is the paper's Cox W L (1/3 + eta) on the gate step and a third of the channel charge. M1 turns off from saturation, where the model gives the drain the overlap and 40 % of the channel charge (xpart 0). That hand figure, 0.30 mV, is the bench's step at input_max.
- Eq. 6 is the paper's upper limit. The drain junction of the model does not follow the channel, and the turn-off step moves by -0.040 mV per volt of held level.
- At the slow peak the gate sits at 2.744 V, 0.556 V below vdd, not VT below it, because M1 still carries the current that the peak's curvature asks for.
- The CMRR terms come from the servo's offsets at a 2.300 V gate. The slow peaks hold the gate between 2.71 V and 2.80 V. The offset's change with level at those gates has not yet been measured on its own.
- The falling edge steps the pair's common source by 41.9 mV, not the 77 mV of the square-law Vgs(I) - Vgs(I/2). That step through the hold-side Cgs gives 1.0 mV, the bench's figure.
- The refined Ci term is zero, which no ratio reaches. The paper's Eq. 13 gives 26.2 mV.
- The current-mirror compensation makes the loop follow a ramp at V'imax 90 mV behind the input, a velocity error of about lambda Ch V'imax / gm of the pair (the hand figure in `tests/invariants.test` is within 25 %). Neither the budget's +0.754 mV nor the paper's Eq. 15 (-5.7 mV at the budget's gate slew) has that size or sign. This error falls at the limiting triangular peak. On the profile's CR-RC2 peak the slope is zero at the peak, and the extracted peak error at tt, 27 C is 6.85 mV in the sign-off runs of Section 10.

The derivation notes are to give the refined forms, and the budget's allotment will follow them.

## 10 Results

The table below gives the worst figures over the nine corner points and the 40-sample mismatch run at tt, for the first cut (extracted, 2-core CI run of 2026-12-22), for the hand-sized channel of commit 952fb36 (RC extraction, 2-core `.ci/run` of 2026-12-23) and for the sized channel of this note (RC extraction, `signoff run signoff/spectroscopy.toml --only spec` on 2026-12-23 on the layout that `make` built from these sizes). The 8-core `.ci/run` of commit a10e4b1 on a clean clone read the same figures to the last digit.

| Row | First cut | Hand-sized, 952fb36 | Sized |
|---|---|---|---|
| peak_error | 4.46 mV | 10.99 mV (ss, 85 C) | 9.26 mV (ss, 85 C) |
| error_sigma_0v5 | 2.94 mV | 3.43 mV | 2.77 mV |
| error_sigma_1v5 | 3.18 mV | 3.39 mV | 2.60 mV |
| error_sigma_2v5 | 3.89 mV | 3.60 mV | 2.60 mV |
| overshoot | 3.01 mV | 0 | 0 |
| droop | 0.175 V/s | 0.189 V/s (ff, 27 C) | 0.179 V/s (ff, 27 C) |
| supply_current | 147.0 uA | 221.8 uA (ff, 85 C) | 222.6 uA (ff, 85 C) |
| area | 6619 um2 | 10197 um2 | 9891 um2 |
| readout_gain | 0.838 V/V | 0.837 V/V | 0.837 V/V (ss, 85 C) |
| peak_error_samples | | 16.11 mV (sample 27) | 12.73 mV (sample 21) |
| peak_error_edge | | 10.88 mV (ss, 85 C) | 9.20 mV (ss, 85 C) |
| overshoot_edge | | 0 | 0 |
| linearity (stretch) | 0.775 mV | 0.60 mV | 0.34 mV |
| droop_hot (stretch) | 66.5 V/s, missed | 62.2 V/s, missed | 62.4 V/s, missed |

The held value sits 5 mV to 9 mV below every peak, mostly from the finite-gain term of Section 9 (the dead zone before M1 conducts) and from the M1 and coupling terms, which are negative too. The larger input pair lowered the error sigma by about a quarter and the worst sample's peak error by 3.4 mV. The same negative offset keeps the hold node below the peak, so the overshoot is 0 at every corner point.

## 11 Earlier pull-up trials

The first cut loaded `gate` with a long PMOS bleed (MBL) and the cascode MS alone, which gave A0,max of about 2.3e4. A first pull-up of five res_xhigh_po_0p35 strips of 18 um (about 660 kOhm) gave A0,max of 129 to 242, but the schematic pulse bench at tt, 27 C settled in an operating point with `gate` at 4.6 V and held nothing. The res_xhigh_po body factor of the kit's continuous model, 1.1228 - 0.1228 sqrt(1 + (1.304 Efac V)^2), reaches zero near 200 V across a strip, so the operating-point search can land on a branch with a strip holding hundreds of volts. The res_high_po body in the same file is linear, and the temperature scan of Section 8.1 finds no such branch.
