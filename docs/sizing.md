# Spectroscopy channel: hand sizing

## 1 Design

The channel is the classical PDH with the Kruiskamp-Leenaerts current-mirror compensation and a lead-lag resistor (Analog CMOS peak detect and hold circuits, Part 1, Sections 2.3.2 and 2.3.3). A folded-cascode OTA with a native NMOS input pair compares `in` with `sense`, the drain of M1. Its output current is passed by the common-gate device MS into the diode-connected Mg, which mirrors it into M1 at 1/lambda. M1 charges Ch through Rh. The OTA's own output node (`x`) stays in the middle of its range while `gate` swings close to vdd, so the OTA keeps its gain at the instant M1 turns off. A linear poly pull-up (RP, 18 res_high_po strips in series) joins `gate` to vdd. It sets the OTA's output resistance at `gate`, and with it the gain A0,max of Appendix C, and it returns `gate` to vdd after the peak so that M1 stops charging Ch. An NMOS switch resets `hold`, and a native source follower drives `out`.

The profile gives Ch = 2.0 pF, V'imax = 3.75e6 V/s, VDD = 3.3 V (3.0 V to 3.6 V), epsilon = 0.01 and an allowance of 50 fF for the OTA's output parasitic Cgp, so Ch V'imax = 7.5 uA. The sizes live in `profiles/spectroscopy.sizes.tcl`, which the schematic generator and the layout generator both read. Unless a run is named, the figures below come from `bin/golden gain` (`make gain`) and the study scripts in `docs/sizing/`, run on 2026-12-23 on the schematic netlist at the nine corner points of the sign-off (tt at 3.3 V, ss at 3.0 V with high resistance and capacitance, ff at 3.6 V with low, each at -40, 27 and 85 C).

## 2 Process figures used

The table below lists the device figures used in the hand calculation. They come from `bin/golden constants` (tt, 27 C, 10 um wide devices), which `make` runs.

| Figure | Value | Source |
|---|---|---|
| Cox, pfet_g5v0d10v5 at L = 0.5 um | 2.837 fF/um2 | two-length gate capacitance in an AC run |
| eta, pfet_g5v0d10v5 at L = 0.5 um | 0.143 | Cgd in saturation over Cox L |
| mu Cox, pfet_g5v0d10v5 at L = 0.5 um | 41.7 uA/V2 | square-law fit between 1.2 V and 1.6 V of Vsg |
| M1 full-slope gate (7.5 uA) | 2.175 V, 1.681 V, 1.838 V | drive runs at tt 3.3 V 27 C, ss 3.0 V -40 C, ss 3.0 V 85 C |
| Avt, nfet_05v0_nvt | 8.56 mV um | 200-sample Monte Carlo at two areas |
| poly perimeter capacitance | 55.27 aF/um per edge | Magic's sky130A extraction rules (defaultperimeter of poly) |

## 3 M1 and Mg

M1 is four pfet_g5v0d10v5 units of 0.42 um by 0.5 um at the kit's minimum length (DR-1). Eq. 2, the limiting case with Vg,min = 0, asks only for W/L >= 2 Ch V'imax / (mu Cox (VDD - VT)^2) = 15e-6 / (41.7e-6 x 6.2) = 0.058, so the four units (W/L = 3.36) are far above the paper's smallest M1. Eq. 1 is solved in the drive runs instead, and M1 carries 7.5 uA at the gate voltages of Section 2.

Mg is 21 units of M1's size (Lg = L), so lambda = 21/4 = 5.25. Section 4 derives it.

## 4 Pull-up, A0,max and lambda

### 4.1 A0,max

A0,max is the gain from the OTA's input to `gate` with Mg removed, at the point of Appendix C where M1 carries almost nothing. `bin/golden gain` takes the channel netlist without XMG, holds `gate` 1 V below vdd with a DC servo on the input, and reads the AC gain at 10 Hz with `sense` at 0.5 V, 1.5 V and 2.5 V. A0,max at a corner point is the greatest of the three. At tt 27 C and 1.5 V the AC gain (144.7) agrees with the DC secant between gate voltages of 2.25 V and 2.35 V (144.9) within 0.2 %. The table below gives A0,max at the nine points, measured with the edge capacitance of Section 4.2 in the netlist.

| Point | A0,max | A0 at a 0.5 V input |
|---|---|---|
| tt, -40 C | 168.8 | 160.2 |
| tt, 27 C | 144.7 | 137.2 |
| tt, 85 C | 131.3 | 124.6 |
| ss, -40 C | 184.0 | 170.8 |
| ss, 27 C | 157.3 | 146.1 |
| ss, 85 C | 142.5 | 132.7 |
| ff, -40 C | 150.8 | 145.4 |
| ff, 27 C | 129.5 | 124.6 |
| ff, 85 C | 117.6 | 113.2 |

Every point lies between 113 and 184. The lower edge keeps the finite-gain error to a few millivolts, and the upper edge is the one that the sink rule allows (Section 4.4). The C.9 bound, Ch / (Cox W L (1/3 + eta)) = 2 pF / 1.136 fF = 1761, is far above. The spread of 1.6 comes mostly from the input pair's transconductance, which falls with temperature, and from the strip resistance (400 kOhm at ss -40 C, 341 kOhm at ff 85 C).

### 4.2 Pull-up and its capacitance

RP is 18 res_high_po_0p35 strips of 0.35 um by 20 um in series, drawn as one kit device of 18 strips in the lower row and joined by metal1 at alternate ends. res_high_po is used because its body is a plain linear resistor in the kit's continuous model. The res_xhigh_po body factor of that model reaches zero near 200 V across a strip, and the first pull-up trial settled on that false branch. The study of the design review started from eight strips of 100 um. With the edge term counted and the sink rule of Section 4.4 applied, 360 um in all was kept.

The kit's res_high_po model carries only the area capacitance of a strip, split between its ends, and Magic extracts no resistor body, so neither the sign-off's schematic nor its extracted netlist holds the edge capacitance. At 55.27 aF/um on each edge over l + 2.08 um, each 20 um strip carries 1.22 fF at each end, 44 fF over the pull-up. Seen from `gate`, a distributed line shorted at vdd adds about a third of its capacitance. The table below gives the capacitance at `gate` with Mg removed, read from the admittance at 100 kHz at the A0,max point, without and with the edge term. The second reading, from the gain's pole and the resistance at `gate`, gives 28.2 fF at tt 27 C against 26.3 fF, 7 % above.

| Point | Cg, model only (fF) | Cg with the edge term (fF) |
|---|---|---|
| tt, -40 C | 11.3 | 26.0 |
| tt, 27 C | 11.7 | 26.3 |
| tt, 85 C | 11.9 | 26.5 |
| ss, -40 C | 12.7 | 27.4 |
| ss, 27 C | 13.1 | 27.7 |
| ss, 85 C | 13.3 | 28.0 |
| ff, -40 C | 10.1 | 24.8 |
| ff, 27 C | 10.3 | 25.0 |
| ff, 85 C | 10.5 | 25.2 |

The sign-off simulation therefore misses about 15 fF at `gate`, more than the whole capacitance it sees there. The command bench `benches/edge.tcl` runs the pulse train with the edge term added, and the rows peak_error_edge and overshoot_edge hold it. In the sign-off run of the 2-core `.ci/run` of 2026-12-23, on the extracted netlist, the edge term moved the worst peak error from 10.99 mV to 10.88 mV, and the overshoot stayed at 0 with and without it.

### 4.3 lambda from C.5 to C.7

C.7 reads Wg >= W A0,max (Cgp / Ch) / (1 - A0,max Cox W L (1/3 + eta) / Ch), so lambda = Wg / W >= A0,max Cgp / Ch / (1 - A0,max x 1.136 fF / 2 pF). It is the same condition as C.5, lambda >= A0,max Cg / Ch, with Cg = Cgp + lambda Cox W L (1/3 + eta). Cgp is the larger of the profile's 50 fF and the measured Cg with the edge term, which stays below 28 fF at every point, so the profile's allowance binds. The table below gives lambda at each point, and beside it the lambda that the measured Cgp alone would ask for.

| Point | A0,max | lambda, Cgp = 50 fF | lambda, measured Cgp |
|---|---|---|---|
| tt, -40 C | 168.8 | 4.67 | 2.43 |
| tt, 27 C | 144.7 | 3.94 | 2.08 |
| tt, 85 C | 131.3 | 3.55 | 1.88 |
| ss, -40 C | 184.0 | 5.14 | 2.81 |
| ss, 27 C | 157.3 | 4.32 | 2.40 |
| ss, 85 C | 142.5 | 3.87 | 2.17 |
| ff, -40 C | 150.8 | 4.12 | 2.04 |
| ff, 27 C | 129.5 | 3.49 | 1.75 |
| ff, 85 C | 117.6 | 3.15 | 1.59 |

The worst point is ss at -40 C, which asks for lambda >= 5.14. Rounded up to whole units of M1's size, Mg is 21 units and lambda = 5.25.

### 4.4 Sink rule

The OTA must sink 1.3 lambda Ch V'imax = 1.3 x 5.25 x 7.5 uA = 51.2 uA at the worst binding point, so that neither the mirror nor M1 slews on the largest pulse. By the hand rule of the design review the sink is the tail current less the pull-up's share, 80 uA - (3.0 V - 1.681 V) / 400 kOhm = 76.7 uA at ss, -40 C, and 80 uA - 1.162 V / 425 kOhm = 77.3 uA at ss, 85 C. `bin/golden gain` measures the sink itself, with `gate` held at the full-slope gate voltage and the input 0.5 V above `sense`. The least is 69.3 uA at ss, -40 C and a 0.5 V input, where the tail device leaves saturation, and 70.1 uA at ss, 85 C. The rule holds with 35 % to spare.

The first cut's tail of 50 uA could not meet the rule. In a study run of the first cut's OTA with a pull-up of 26 strips, the measured sink at ss, 3.0 V was only 37 uA, because MP1 and MP2 left saturation when the whole tail current ran through one cascode, while the lambda that C.7 asks for with the profile's Cgp is about 5. Shortening the pull-up alone would have pushed A0,max under 100 at ff, 85 C before C.7 fitted the sink. The tail therefore grew to 80 uA (MT, eight units), MP1 and MP2 grew to nine units of 8 um by 2 um (90 uA, with MPB and MPB4 widened to match), and MPB3 was lengthened to 1.5 um to lower `pcas`. The pull-up was then shortened until A0,max at ss, -40 C asked for no more lambda than the sink allows. The extra current raises the supply current to 222 uA at worst, inside the 300 uA row.

## 5 OTA input pair and bias

The pair is two nfet_05v0_nvt devices of W/L = 10/1. Avt / sqrt(Wi Li) = 8.56 / sqrt(10) = 2.7 mV, inside the 3.5 mV floor of the pair (DR-3). The folded-cascode loads add their own offset, and the 40-sample mismatch run on the schematic (Section 9) gives 3.3 mV to 3.4 mV of error sigma at the three peaks. Eq. 11 in the paper's form charges the whole input step to the hold node. In this OTA the hold-side device keeps the common source near `sense` once the input has fallen, so the step reaches the hold node only through that node's small swing (DR-10).

The tail (MT) carries 80 uA, and the two PMOS current sources MP1 and MP2 carry 90 uA each, so the cascode branches keep at least 10 uA at full imbalance. Every current is a mirror of the 10 uA `ibias` reference. The cascode gates come from two diode-connected devices (MPB3, 1 um by 1.5 um, and MNB4, 1 um by 4 um) biased at 10 uA.

## 6 Rh and Ch

Eq. 18 bounds Rh below epsilon VDD / (Ch V'imax) = 0.033 / 7.5e-6 = 4.4 kOhm. Rh is one res_high_po_0p35 strip of L = 3.4 um, 4.35 kOhm at tt (run `rh.spice`). The Rh term is 33 mV for a triangular peak at V'imax (the Eq. 18 limiting case) and a fraction of a millivolt for the CR-RC2 peak. Ch is one cap_mim_m3_1 array of four units of 15.7 um by 15.7 um, 2.01 pF.

## 7 Reset and readout

The reset switch MR is an nfet_g5v0d10v5 of 0.42 um by 1 um, long enough that the droop row reads 0.189 V/s at ff, 27 C, about 0.4 pA on 2 pF, in the extracted run of Section 9. The follower MF is a native nfet_05v0_nvt of W/L = 10/1 biased at 10 uA by MFB, so `out` follows `hold` from 0.5 V to 2.5 V with a least gain of 0.837 into 1 pF (ss, 85 C, same run).

## 8 Operating points

### 8.1 Temperature scan

`docs/sizing/operating.tcl scan` solves the operating point of the channel with the deck `docs/sizing/operating.spice` from -40 C to 125 C in 1 C steps, at tt 3.3 V, ss 3.0 V and ff 3.6 V. At each temperature it takes six cases: the input at 0.3 V, 1.5 V and 2.5 V with nothing drawn from `hold`, and the input at 0.5 V, 1.5 V and 2.5 V with 7.5 uA drawn from `hold`, which stands for Ch charging at the full slope. A case counts as dead when a node lies more than 0.1 V outside the rails, or when an unloaded `sense` sits more than 10 mV below the input, which is the state of the first pull-up trial. The table below gives the result.

| Process | Operating points | Dead | Highest node above vdd (V) | Lowest node (V) | Least sense - in, unloaded (mV) | gate (V) |
|---|---|---|---|---|---|---|
| tt | 996 | 0 | 0.000 | 0.131 | -0.21 | 2.090 to 3.300 |
| ss | 996 | 0 | 0.000 | 0.098 | -2.99 | 1.688 to 3.000 |
| ff | 996 | 0 | 0.000 | 0.166 | 161.12 | 2.487 to 3.600 |

No dead point was found. An unloaded hold node may sit above the input, as a peak detector does (161 mV at ff, where M1's leakage charges it).

### 8.2 Saturation margins

`docs/sizing/operating.tcl margins` runs the same deck at the nine corner points and at ss 3.6 V and ff 3.0 V (27 C), with the input at 0.5 V, 1.5 V and 2.5 V and `hold` loaded with 75 nA (near the peak) and 7.5 uA (full slope). The table below gives each transistor's least Vds - Vdsat over those six cases, in volts.

| Device | tt_m40 | tt_27 | tt_85 | ss_m40 | ss_27 | ss_85 | ff_m40 | ff_27 | ff_85 | ss_3v6 | ff_3v0 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| MNB | 0.94 | 0.86 | 0.80 | 0.96 | 0.89 | 0.83 | 0.91 | 0.84 | 0.77 | 0.89 | 0.84 |
| MT | -0.05 | -0.07 | -0.09 | -0.08 | -0.10 | -0.12 | -0.03 | -0.05 | -0.06 | -0.09 | -0.05 |
| MNB2 | 1.66 | 1.68 | 1.71 | 1.31 | 1.34 | 1.36 | 2.00 | 2.03 | 2.06 | 1.94 | 1.43 |
| MPB | 1.19 | 1.06 | 0.96 | 1.23 | 1.11 | 1.00 | 1.14 | 1.02 | 0.92 | 1.11 | 1.02 |
| MNB3 | 1.24 | 1.18 | 1.14 | 0.86 | 0.80 | 0.75 | 1.61 | 1.55 | 1.52 | 1.39 | 0.96 |
| MPB3 | 1.29 | 1.18 | 1.09 | 1.38 | 1.27 | 1.18 | 1.22 | 1.11 | 1.01 | 1.27 | 1.10 |
| MPB4 | 1.32 | 1.18 | 1.07 | 0.98 | 0.83 | 0.71 | 1.67 | 1.53 | 1.42 | 1.41 | 0.95 |
| MNB4 | 1.14 | 1.09 | 1.05 | 1.17 | 1.13 | 1.09 | 1.10 | 1.06 | 1.01 | 1.13 | 1.05 |
| MI1 | 0.87 | 0.73 | 0.60 | 0.57 | 0.43 | 0.31 | 1.16 | 1.01 | 0.89 | 1.02 | 0.43 |
| MI2 | 0.77 | 0.62 | 0.49 | 0.46 | 0.31 | 0.18 | 1.07 | 0.92 | 0.79 | 0.91 | 0.31 |
| MP1 | 0.02 | 0.03 | 0.04 | 0.03 | 0.04 | 0.05 | 0.02 | 0.03 | 0.04 | 0.05 | 0.02 |
| MP2 | 0.08 | 0.10 | 0.11 | 0.09 | 0.11 | 0.12 | 0.07 | 0.09 | 0.10 | 0.12 | 0.08 |
| MC1 | 1.45 | 1.32 | 1.23 | 1.08 | 0.95 | 0.85 | 1.81 | 1.69 | 1.60 | 1.55 | 1.09 |
| MC2 | 1.95 | 1.66 | 1.42 | 1.64 | 1.35 | 1.11 | 2.25 | 1.96 | 1.72 | 1.92 | 1.39 |
| MN3 | 0.52 | 0.36 | 0.22 | 0.54 | 0.38 | 0.24 | 0.50 | 0.34 | 0.20 | 0.36 | 0.35 |
| MN4 | -0.02 | -0.04 | -0.06 | -0.05 | -0.08 | -0.10 | 0.01 | -0.01 | -0.02 | -0.06 | -0.03 |
| ML1 | 0.12 | 0.13 | 0.14 | 0.11 | 0.12 | 0.13 | 0.13 | 0.14 | 0.15 | 0.14 | 0.12 |
| ML2 | 0.10 | 0.11 | 0.11 | 0.08 | 0.09 | 0.09 | 0.11 | 0.12 | 0.13 | 0.11 | 0.10 |
| MS | 1.39 | 1.33 | 1.28 | 1.01 | 0.94 | 0.88 | 1.77 | 1.72 | 1.67 | 1.53 | 1.12 |
| MG | 0.83 | 0.67 | 0.53 | 0.91 | 0.75 | 0.62 | 0.75 | 0.59 | 0.45 | 0.75 | 0.60 |
| M1 | 0.65 | 0.61 | 0.59 | 0.33 | 0.29 | 0.26 | 0.97 | 0.93 | 0.91 | 0.89 | 0.34 |
| MR | 0.35 | 0.33 | 0.31 | 0.34 | 0.31 | 0.29 | 0.36 | 0.34 | 0.32 | 0.32 | 0.33 |
| MF | 1.24 | 1.17 | 1.11 | 0.97 | 0.90 | 0.83 | 1.52 | 1.44 | 1.38 | 1.49 | 0.85 |
| MFB | -0.06 | -0.08 | -0.09 | -0.10 | -0.11 | -0.13 | -0.03 | -0.04 | -0.05 | -0.10 | -0.05 |

Three devices leave saturation in some case. MT does at a 0.5 V input, where the native pair's source falls to about 0.2 V, and the measured sink then falls by about 3 % (Section 4.4). MN4 does at the full slope, where `x` is pulled low while `gate` sits at the full-slope voltage. MFB does at a 0.5 V input, where `out` sits between 0.2 V and 0.34 V, which the readout gain row covers. MP1 and MP2 keep 20 mV to 120 mV, against -0.19 V to -0.10 V in the first cut. MR is off in these cases, and its figure only shows the voltage across it.

## 9 Results

The table below gives the worst figures over the nine corner points and the 40-sample mismatch run at tt, for the first cut (extracted, 2-core CI run of 2026-12-22), for this design on the schematic (`signoff sim signoff/spectroscopy.toml pulse --schematic --samples 40`, 2026-12-23) and for this design after RC extraction (`signoff run signoff/spectroscopy.toml` in the 2-core `.ci/run` of 2026-12-23 on a clean clone).

| Row | First cut, extracted | Schematic | Extracted, RC |
|---|---|---|---|
| peak_error | 4.46 mV | 12.22 mV (ss, 85 C) | 10.99 mV (ss, 85 C) |
| error_sigma_0v5 | 2.94 mV | 3.41 mV | 3.43 mV |
| error_sigma_1v5 | 3.18 mV | 3.34 mV | 3.39 mV |
| error_sigma_2v5 | 3.89 mV | 3.44 mV | 3.60 mV |
| overshoot | 3.01 mV | 0 | 0 |
| droop | 0.175 V/s | | 0.189 V/s (ff, 27 C) |
| supply_current | 147.0 uA | 222.2 uA (ff, 85 C) | 221.8 uA (ff, 85 C) |
| area | 6619 um2 | | 10197 um2 |
| readout_gain | 0.838 V/V | 0.837 V/V | 0.837 V/V |
| peak_error_samples | | 16.41 mV (sample 15) | 16.11 mV (sample 27) |
| peak_error_edge | | | 10.88 mV (ss, 85 C) |
| overshoot_edge | | | 0 |
| linearity (stretch) | 0.775 mV | 0.53 mV | 0.60 mV |
| droop_hot (stretch) | 66.5 V/s, missed | | 62.2 V/s, missed |

The peak error grew from the first cut's, because the OTA's gain to `gate` fell from about 2.3e4 to 118 to 184. The held value now sits 4 mV to 11 mV below every peak, mostly from the dead zone before M1 conducts (about -Vsg / A0,max) and from the finite gain. The same offset keeps the hold node below the peak, so the overshoot is 0 at every corner point, and the lambda_halved fault leaves it at 0.

## 10 Earlier pull-up trials

The first cut loaded `gate` with a long PMOS bleed (MBL) and the cascode MS alone, which gave A0,max of about 2.3e4. A first pull-up of five res_xhigh_po_0p35 strips of 18 um (about 660 kOhm) gave A0,max of 129 to 242, but the schematic pulse bench at tt, 27 C settled in an operating point with `gate` at 4.6 V and held nothing. The res_xhigh_po body factor of the kit's continuous model, 1.1228 - 0.1228 sqrt(1 + (1.304 Efac V)^2), reaches zero near 200 V across a strip, so the operating-point search can land on a branch with a strip holding hundreds of volts. The res_high_po body in the same file is linear, and the temperature scan of Section 8.1 finds no such branch.
