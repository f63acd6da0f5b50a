# Spectroscopy channel: sizing

## 1 Design

The channel is the classical PDH with the Kruiskamp-Leenaerts current-mirror compensation and a lead-lag resistor (Analog CMOS peak detect and hold circuits, Part 1, Sections 2.3.2 and 2.3.3). A folded-cascode OTA with a native NMOS input pair compares `in` with `sense`, the drain of M1. Its output current is passed by the common-gate device MS, a native device, into the diode-connected Mg, which mirrors it into M1 at 1/lambda. M1 charges Ch through Rh. The OTA's own output node (`x`) stays in the middle of its range while `gate` swings close to vdd, so the OTA keeps its gain at the instant M1 turns off. A linear poly pull-up (RP, 12 res_high_po strips in series) joins `gate` to vdd. It sets the OTA's output resistance at `gate`, and with it the gain A0,max of Appendix C, and it returns `gate` to vdd after the peak so that M1 stops charging Ch. An NMOS switch resets `hold`, and a native source follower drives `out`.

The profile gives Ch = 2.0 pF, V'imax = 3.75e6 V/s, VDD = 3.3 V (3.0 V to 3.6 V), epsilon = 0.01 and an allowance of 50 fF for the OTA's output parasitic Cgp, so Ch V'imax = 7.5 uA. `bin/golden size` (run by `make`) sizes M1, Mg, the input pair and Rh from the paper's equations and writes `build/spectroscopy/sizes.tcl`, which the schematic filler and the layout generator read. The other devices are drawn in `profiles/spectroscopy.drawn.tcl`, and this note gives their reasons. Unless a run is named, the figures below come from `make` on 2026-12-23 after the margins of Section 8 were widened, whose sizing runs its ngspice decks on a draft netlist of the channel at the nine corner points of the sign-off (tt at 3.3 V, ss at 3.0 V with high resistance and capacitance, ff at 3.6 V with low, each at -40, 27 and 85 C).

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
| res_high_po_0p35 strip | 994.9 Ohm/um and 963.3 Ohm of ends at tt, 27 C; 852.6 to 1132.5 Ohm/um over the nine corner points | strips of 2 um and 20 um at each point |
| poly perimeter capacitance | 55.27 aF/um per edge | Magic's sky130A extraction rules (defaultperimeter of poly) |

## 3 M1

M1 is four pfet_g5v0d10v5 units of 0.42 um by 0.5 um at the kit's minimum length (DR-1). Eq. 1, solved for the gate with mu Cox taken as mu x Cox (DR-5), gives VDD - VT - sqrt(2 Ch V'imax L / (mu Cox W)) = 3.3 - 0.815 - 0.327 = 2.158 V, against 2.175 V in the drive run. Eq. 2, the limiting case Vg,min = 0, asks for only 0.029 um of width at this length, so the four units (1.68 um) are far above the paper's smallest M1.

At the worst binding point (ss, 3.0 V) the full-slope gate must stay at least 0.3 V above the OTA's lowest output (DR-2). The sizing sweeps `gate` from 0 V up to the full-slope gate with Mg removed and the input 0.5 V above `sense`, and takes the lowest output as the lowest gate at which the OTA still sinks the mirror's full-slope current, lambda Ch V'imax = 43.1 uA. An operating point at that gate reads the same current within 0.1 %. The table below gives the result, the lowest output being the highest over inputs of 0.5 V, 1.5 V and 2.5 V.

| Point | Full-slope gate (V) | Lowest output (V) | Margin (V) |
|---|---|---|---|
| ss, 3.0 V, -40 C | 1.681 | 0.236 | 1.445 |
| ss, 3.0 V, 85 C | 1.838 | 0.326 | 1.512 |

## 4 Pull-up, A0,max and lambda

### 4.1 A0,max and Cg

A0,max is the gain from the OTA's input to `gate` with Mg removed, at the point of Appendix C where M1 carries almost nothing. The sizing takes the channel's draft netlist without XMG, holds `gate` 1 V below vdd with a DC servo on the input, and reads the AC gain at 10 Hz with `sense` at 0.5 V, 1.5 V and 2.5 V. A0,max at a corner point is the greatest of the three. The capacitance at `gate` is read from the admittance at 100 kHz at that point, with M1's gate load counted and with the edge capacitance of the poly strips added (Section 4.2). The table below gives the figures at the nine points, with the lambda of Section 4.3 and the resistance at `gate`.

| Point | A0,max | A0 at a 0.5 V input | Cg, model only (fF) | Cg with the edge term (fF) | lambda, Cgp = 50 fF | lambda, measured Cgp | Resistance at gate (kOhm) |
|---|---|---|---|---|---|---|---|
| tt, -40 C | 181.7 | 173.0 | 13.8 | 23.5 | 5.07 | 2.39 | 243.4 |
| tt, 27 C | 150.1 | 144.2 | 14.0 | 23.8 | 4.10 | 1.95 | 250.3 |
| tt, 85 C | 133.0 | 128.5 | 14.1 | 23.9 | 3.60 | 1.72 | 258.4 |
| ss, -40 C | 198.5 | 188.3 | 14.9 | 24.7 | 5.59 | 2.76 | 268.0 |
| ss, 27 C | 163.6 | 157.1 | 15.2 | 25.0 | 4.51 | 2.25 | 275.6 |
| ss, 85 C | 144.4 | 140.0 | 15.3 | 25.1 | 3.93 | 1.98 | 284.5 |
| ff, -40 C | 161.5 | 154.3 | 12.7 | 22.4 | 4.45 | 2.00 | 214.8 |
| ff, 27 C | 133.6 | 128.5 | 12.8 | 22.6 | 3.61 | 1.63 | 220.9 |
| ff, 85 C | 118.4 | 114.5 | 12.9 | 22.7 | 3.17 | 1.44 | 228.0 |

Every point lies between 118 and 199. The lower edge keeps the finite-gain error to a few millivolts, and the upper edge is the one that the sink rule allows (Section 4.4). The C.9 bound, Ch / (Cox W L (1/3 + eta)) = 2 pF / 1.136 fF = 1761, is far above. The spread of 1.7 comes mostly from the input pair's transconductance, which falls with temperature, and from the strip resistance. The 12 strips of 20 um built from the strip run of Section 2 come to 250.3 kOhm at tt, 27 C, the resistance read at `gate`. The native MS of Section 8 adds about 4 fF of its own to the model's Cg.

### 4.2 Pull-up and its capacitance

RP is 12 res_high_po_0p35 strips of 0.35 um by 20 um in series, drawn as one kit device of 12 strips in the lower row and joined by metal1 at alternate ends. res_high_po is used because its body is a plain linear resistor in the kit's continuous model. The res_xhigh_po body factor of that model reaches zero near 200 V across a strip, and the first pull-up trial settled on that false branch. The hand-sized channel had 18 strips. The larger input pair of Section 5 raised A0,max at ss, -40 C from 184 to 298 with 18 strips, past what the sink rule allows, so the pull-up was shortened to 12 strips (199).

The kit's res_high_po model carries only the area capacitance of a strip, split between its ends, and Magic extracts no resistor body, so neither the sign-off's schematic nor its extracted netlist holds the edge capacitance. At 55.27 aF/um on each edge over l + 2.08 um, each 20 um strip carries 1.22 fF at each end, 29 fF over the pull-up. Seen from `gate`, a distributed line shorted at vdd adds about a third of its capacitance, about 10 fF, as the table of Section 4.1 shows. The command bench `benches/edge.tcl` runs the pulse train with the edge term added, and the rows peak_error_edge and overshoot_edge hold it.

### 4.3 lambda from C.5 to C.7

C.7 reads Wg >= W A0,max (Cgp / Ch) / (1 - A0,max Cox W L (1/3 + eta) / Ch), so lambda = Wg / W >= A0,max Cgp / Ch / (1 - A0,max x 1.136 fF / 2 pF). It is the same condition as C.5, lambda >= A0,max Cg / Ch, with Cg = Cgp + lambda Cox W L (1/3 + eta). Cgp is the larger of the profile's 50 fF and the measured Cg with the edge term. The measured figure stays below 26 fF at every point, so the profile's allowance binds, and it stands for the routing of the layout until the extracted value replaces it. The worst point is ss at -40 C, which asks for lambda >= 5.59. Rounded up to whole units of M1's size, Mg is 23 units and lambda = 5.75.

### 4.4 Sink rule

The OTA must sink 1.3 lambda Ch V'imax = 1.3 x 5.75 x 7.5 uA = 56.1 uA at the worst binding point, so that neither the mirror nor M1 slews on the largest pulse. The sizing measures the sink itself, with `gate` held at the full-slope gate voltage and the input 0.5 V above `sense`, and the pull-up's share is taken off by the measurement. The least is 63.3 uA at ss, -40 C and a 0.5 V input, and 64.5 uA at ss, 85 C. The rule holds with 13 % to spare. The tail carries 70 uA (MT, fourteen units of 20 um by 2 um, mirrored from MNB's two), and MP1 and MP2 ten units of 8 um by 2 um each, 95 uA from MPB's 10 uA through a width ratio of 8 to 8.4. The first cut's 50 uA tail could not meet the rule, and the 80 uA tail before the margins were widened left the folded branches 10 uA while holding (Section 8).

## 5 OTA input pair and bias

The pair is two nfet_05v0_nvt devices at L = 1 um. The sigma floor of the pair, Avt / sqrt(Wi Li) <= 3.5 mV, asks for 5.98 um2 (DR-3). Above the floor the area trades the offset of Eq. 10 against the coupling of a falling input. Eq. 11 in the paper's form charges the whole input step to the hold node through Cgs / 2, 28 mV at 23.2 um2 and a 2.2 V edge. In this OTA the hold-side device keeps the common source near `sense` once the input has fallen (DR-10), so the hold node sees only the common source's own step, Vgs(I) - Vgs(I/2) = L sqrt(2 / (mu Cox Wi Li)) (sqrt(I) - sqrt(I/2)) with I the 70 uA tail, through the hold-side Cgs, Cox Wi Li (2/3 + eta). The offset falls as 1/sqrt(Wi Li) and this refined coupling grows as sqrt(Wi Li), so their sum is least where the two are equal, at 23.24 um2. The trade binds, and MI1 and MI2 are 23.24 um by 1 um, with an offset sigma of 1.77 mV and a coupling of -1.77 mV (a step of 70 mV). The same step is the whole change of the hold-side device's gate charge while it stays saturated, so the Ci term of Eq. 13 is carried by this term (Section 9).

Every current is a mirror of the 10 uA `ibias` reference, which MNB carries. The tail MT carries 70 uA and the two PMOS sources 95 uA each, so each folded branch carries about 58 uA at rest and 21 uA while the channel holds, when the hold-side device takes the whole tail (Section 8). The sources' reference branch (MNB2 and MPB) runs at 10 uA, and the two cascode bias branches at about 5 uA each: MNB3 into the diode MPB3 (1 um by 3 um) for `pcas`, and MPB4 (4 um by 2 um) into the diode MNB4 (1 um by 5 um) for `ncas`. The bias devices are wide at L = 2 um, so that their mismatch moves the branch currents little, and the tail's units are wide, so that the tail keeps its margin with the pair's common source near 0.25 V at a 0.5 V peak.

## 6 Rh and Ch

Eq. 18 bounds Rh below epsilon VDD / (Ch V'imax) = 0.033 / 7.5e-6 = 4.4 kOhm, and Eq. 17 as the derivation notes give it (Section 2 of the notes) bounds it below by 1 / (omega_a Ch), with omega_a the OTA's dominant pole at `gate`. The strip's resistance and the pole both move over the corner points, so the sizing measures the strip (2 um and 20 um) and takes the pole at each of the nine points, and draws the longest strip that meets Eq. 18 at every point. The table below gives the drawn strip, one res_high_po_0p35 strip of 2.94 um, at each point against the two bounds.

| Point | Rh (Ohm) | Eq. 17, 1 / (omega_a Ch) (Ohm) | Eq. 18 (Ohm) |
|---|---|---|---|
| tt, -40 C | 3798 | 2878 | 4400 |
| tt, 27 C | 3888 | 3019 | 4400 |
| tt, 85 C | 3995 | 3161 | 4400 |
| ss, -40 C | 4182 | 3317 | 4400 |
| ss, 27 C | 4281 | 3472 | 4400 |
| ss, 85 C | 4399 | 3625 | 4400 |
| ff, -40 C | 3360 | 2449 | 4400 |
| ff, 27 C | 3439 | 2575 | 4400 |
| ff, 85 C | 3533 | 2695 | 4400 |

The high resistance corner at 85 C binds Eq. 18, and the slowest pole, 22.0 MHz at the same point, binds Eq. 17. As lengths, the window runs from 2.26 um to 2.94 um, and the sizes file carries it, so that `bin/golden views` and the layout generator refuse a length outside it. The sizing before the margins were widened drew 3.45 um, 4396 Ohm at tt, which reaches about 4.97 kOhm at ss, 85 C, past Eq. 18. The paper's printed form, 4 / (omega_a Ch), would leave the window empty. The Rh term is -29.2 mV for a triangular peak at V'imax (the Eq. 18 limiting case) and -0.13 mV for the profile's CR-RC2 peak, -A tau^2 / (4 tau_s^2) with A = 2.2 V, tau = Ch Rh at tt and tau_s = 0.5 us.

Ch is one cap_mim_m3_1 array of four units of 15.7 um by 15.7 um, drawn and not sized from the profile. The kit's model gives each unit 2 fF/um2 over (15.7 + 0.15) um squared, 2.0098 pF for the array, 0.5 % over the profile's 2 pF, and every reader of the sizes file holds the drawn array within 3 % of the profile's hold capacitance. `tests/drawn.test` compares the model's figure with a transient of the kit's device in ngspice.

## 7 Reset and readout

The reset switch MR is an nfet_g5v0d10v5 of 0.42 um by 1 um, long enough to keep the droop row far from its limit (Section 10). The follower MF is a native nfet_05v0_nvt of W/L = 10/1 biased at 2.5 uA by MFB (10 um by 2 um, a quarter of MNB), so `out` follows `hold` from 0.5 V to 2.5 V. At 2.5 uA the follower's gate-source voltage is small enough that MFB keeps its margin at a 0.5 V hold, and `out` still slews at 2.5 V/us into the bench's 1 pF, far faster than the 5 us read.

## 8 Operating points

### 8.1 Temperature scan

`docs/sizing/operating.tcl scan` solves the operating point of the channel with the deck `docs/sizing/operating.spice` from -40 C to 125 C in 1 C steps, at tt 3.3 V, ss 3.0 V and ff 3.6 V. At each temperature it takes six cases: the input at 0.3 V, 1.5 V and 2.5 V with nothing drawn from `hold`, and the input at 0.5 V, 1.5 V and 2.5 V with 7.5 uA drawn from `hold`, which stands for Ch charging at the full slope. A case counts as dead when a node lies more than 0.1 V outside the rails, or when an unloaded `sense` sits more than 10 mV below the input, which is the state of the first pull-up trial. The table below gives the result.

| Process | Operating points | Dead | Highest node above vdd (V) | Lowest node (V) | Least sense - in, unloaded (mV) | gate (V) |
|---|---|---|---|---|---|---|
| tt | 996 | 0 | 0.000 | 0.187 | -0.11 | 2.090 to 3.300 |
| ss | 996 | 0 | 0.000 | 0.158 | -2.57 | 1.687 to 3.000 |
| ff | 996 | 0 | 0.000 | 0.214 | 161.12 | 2.486 to 3.600 |

No dead point was found (`docs/sizing/operating.tcl scan` on the sized netlist of this note, 2026-12-24, 24 s on eight cores). An unloaded hold node may sit above the input, as a peak detector does (161 mV at ff, where M1's leakage charges it).

### 8.2 Saturation margins

`bin/golden size` solves the operating point of its draft and of its sized netlist at the nine corner points in ten cases (README, Section 4.3): near the peak, with 1 % of Ch V'imax drawn from `hold` and the input at the baseline, 0.5 V, 1.5 V and 2.5 V; tracking the full slope, with Ch V'imax drawn from `hold` at 0.5 V, 1.5 V and 2.5 V; and holding, with `hold` held at 0.5 V, 1.5 V and 2.5 V and the input at the 0.3 V baseline. Near the peak and while holding, every transistor must keep 100 mV of Vds - Vdsat, and at the full slope every transistor must stay saturated, so that the OTA keeps its gain there. Each folded branch (MC1, MC2) must keep 20 % of its current near the peak at 1.5 V, at the nine points and in 40 mismatch samples at tt, 27 C. A miss stops the sizing and names the device, the case, the point and the figure.

The first cut of these checks, run on 2026-12-23 on the schematic netlist of commit 493c2cd, the design before this note, found 293 misses. The tail MT sat at -32 mV at a 0.5 V peak (ss, 85 C), the sources MP1 and MP2 kept 30 mV to 92 mV near the peak, MN3 fell to -78 mV while holding 2.5 V (ff, 85 C), MN4 left saturation at the full slope by up to 111 mV, and MFB had -2 mV near a 0.5 V peak. The folded branches fell to 3.5 % of their rest current while holding, in one mismatch sample, because the 80 uA tail took nearly all of the sources' 86 uA. The design was changed as follows.

| Change | Reason |
|---|---|
| MS, the cascode from `x` into `gate`, a native device of 16 um by 1 um | MS and MN4 share the gate `ncas`, so with a 5 V device MN4's Vds is Vgs(MN4) - Vgs(MS), which the body effect of MS keeps under MN4's Vdsat whenever MS carries the sink current; the native device's lower threshold gives MN4 about 0.5 V |
| tail MT at 70 uA in fourteen units of 20 um by 2 um, and MNB, MNB2 and the other NMOS bias devices 20 um wide | a Vdsat near 0.1 V, so that the tail keeps its margin with the common source near 0.25 V at a 0.5 V peak, and bias mirrors whose mismatch moves the branch currents little |
| sources MP1 and MP2 at ten units, 95 uA, MPB 8.4 um wide | about 21 uA (20 uA to 23 uA) left in each folded branch while holding, 35 % or more of its rest current at the nine points |
| loads ML1 and ML2 at four units of 8 um by 2 um, MN3 and MN4 at two units of 8 um by 1 um, MC1 and MC2 at four units of 8 um by 1 um | lower Vdsat in the loads and cascodes, so that `ncas` can serve both, and a smaller swing of the folding nodes between the full slope and holding |
| MPB3 1 um by 3 um at 5 uA, MNB4 1 um by 5 um at 5 uA | `pcas` low enough for 125 mV or more across MP1 and MP2, and `ncas` between the loads' and the cascodes' needs |
| MFB 10 um by 2 um at 2.5 uA, MNB3 at 5 uA, MPB4 4 um wide at about 5 uA | the follower's sink keeps 100 mV at a 0.5 V hold, and the bias and follower branches give back the 10 uA that the sources take |

The tables below give each transistor's least margin at each point on the sized netlist of this note, in mV, over the cases in which its limit holds. They are the report `build/spectroscopy/margins.md` of `make` on 2026-12-23.

Near the peak and while holding (limit 100 mV):

| Device | tt_m40 | tt_27 | tt_85 | ss_m40 | ss_27 | ss_85 | ff_m40 | ff_27 | ff_85 | Worst case |
|---|---|---|---|---|---|---|---|---|---|---|
| MNB | 864 | 774 | 695 | 890 | 799 | 721 | 839 | 749 | 670 | near the peak at 0.3 V, ff_85 |
| MNB2 | 1789 | 1846 | 1900 | 1446 | 1502 | 1554 | 2134 | 2192 | 2246 | near the peak at 0.3 V, ss_m40 |
| MPB | 1183 | 1062 | 957 | 1225 | 1104 | 1000 | 1141 | 1019 | 915 | near the peak at 0.3 V, ff_85 |
| MNB3 | 1326 | 1292 | 1275 | 964 | 927 | 907 | 1687 | 1657 | 1642 | near the peak at 0.3 V, ss_85 |
| MPB3 | 1201 | 1089 | 998 | 1241 | 1129 | 1039 | 1161 | 1049 | 957 | near the peak at 0.3 V, ff_85 |
| MPB4 | 1478 | 1379 | 1299 | 1138 | 1035 | 952 | 1819 | 1724 | 1647 | near the peak at 0.3 V, ss_85 |
| MNB4 | 1078 | 1023 | 976 | 1110 | 1056 | 1010 | 1046 | 990 | 942 | near the peak at 0.3 V, ff_85 |
| MP1 | 146 | 188 | 219 | 146 | 191 | 225 | 147 | 185 | 213 | near the peak at 0.3 V, ss_m40 |
| MC1 | 1548 | 1457 | 1389 | 1198 | 1106 | 1037 | 1896 | 1806 | 1739 | near the peak at 0.3 V, ss_85 |
| MN3 | 476 | 313 | 171 | 494 | 329 | 186 | 454 | 293 | 153 | holding 2.5 V, input at 0.3 V, ff_85 |
| ML1 | 154 | 187 | 213 | 145 | 183 | 212 | 163 | 191 | 214 | near the peak at 0.3 V, ss_m40 |
| MP2 | 152 | 192 | 221 | 152 | 196 | 227 | 152 | 189 | 216 | near the peak at 0.3 V, tt_m40 |
| MC2 | 1508 | 1268 | 1069 | 1186 | 942 | 740 | 1829 | 1593 | 1396 | near the peak at 0.3 V, ss_85 |
| MN4 | 643 | 641 | 642 | 646 | 643 | 643 | 640 | 639 | 641 | near the peak at 2.5 V, ff_27 |
| ML2 | 154 | 189 | 217 | 145 | 184 | 216 | 163 | 193 | 218 | near the peak at 0.3 V, ss_m40 |
| MI1 | 720 | 552 | 416 | 431 | 261 | 124 | 1005 | 840 | 706 | holding 2.5 V, input at 0.3 V, ss_85 |
| MI2 | 804 | 651 | 526 | 519 | 363 | 238 | 1087 | 936 | 813 | near the peak at 2.5 V, ss_85 |
| MT | 133 | 158 | 181 | 108 | 132 | 154 | 160 | 185 | 208 | near the peak at 0.5 V, ss_m40 |
| MS | 1170 | 1193 | 1214 | 778 | 796 | 812 | 1560 | 1589 | 1613 | near the peak at 2.5 V, ss_m40 |
| MG | 830 | 670 | 531 | 909 | 752 | 616 | 749 | 587 | 446 | near the peak at 0.3 V, ff_85 |
| M1 | 757 | 744 | 733 | 453 | 440 | 429 | 1059 | 1047 | 1036 | near the peak at 2.5 V, ss_85 |
| MR | 265 | 258 | 251 | 264 | 258 | 252 | 265 | 258 | 251 | near the peak at 0.3 V, ff_85 |
| MF | 1243 | 1170 | 1106 | 969 | 896 | 832 | 1517 | 1443 | 1379 | holding 2.5 V, input at 0.3 V, ss_85 |
| MFB | 188 | 227 | 263 | 162 | 201 | 236 | 214 | 254 | 290 | near the peak at 0.5 V, ss_m40 |

Tracking the full slope (limit 0 mV):

| Device | tt_m40 | tt_27 | tt_85 | ss_m40 | ss_27 | ss_85 | ff_m40 | ff_27 | ff_85 | Worst case |
|---|---|---|---|---|---|---|---|---|---|---|
| MNB | 864 | 774 | 695 | 890 | 799 | 721 | 839 | 749 | 670 | tracking the full slope at 0.5 V, ff_85 |
| MNB2 | 1789 | 1846 | 1900 | 1446 | 1502 | 1554 | 2134 | 2192 | 2246 | tracking the full slope at 0.5 V, ss_m40 |
| MPB | 1183 | 1062 | 957 | 1225 | 1104 | 1000 | 1141 | 1019 | 915 | tracking the full slope at 0.5 V, ff_85 |
| MNB3 | 1326 | 1292 | 1275 | 964 | 927 | 907 | 1687 | 1657 | 1642 | tracking the full slope at 0.5 V, ss_85 |
| MPB3 | 1201 | 1089 | 998 | 1241 | 1129 | 1039 | 1161 | 1049 | 957 | tracking the full slope at 0.5 V, ff_85 |
| MPB4 | 1478 | 1379 | 1299 | 1138 | 1035 | 952 | 1819 | 1724 | 1647 | tracking the full slope at 0.5 V, ss_85 |
| MNB4 | 1078 | 1023 | 976 | 1110 | 1056 | 1010 | 1046 | 990 | 942 | tracking the full slope at 0.5 V, ff_85 |
| MP1 | 128 | 158 | 182 | 133 | 163 | 187 | 125 | 155 | 178 | tracking the full slope at 2.5 V, ff_m40 |
| MC1 | 1527 | 1420 | 1339 | 1183 | 1072 | 988 | 1870 | 1767 | 1689 | tracking the full slope at 2.5 V, ss_85 |
| MN3 | 626 | 491 | 372 | 650 | 513 | 393 | 600 | 466 | 349 | tracking the full slope at 0.5 V, ff_85 |
| ML1 | 126 | 138 | 149 | 125 | 137 | 147 | 128 | 140 | 150 | tracking the full slope at 2.5 V, ss_m40 |
| MP2 | 203 | 242 | 272 | 214 | 255 | 286 | 194 | 232 | 260 | tracking the full slope at 0.5 V, ff_m40 |
| MC2 | 1589 | 1377 | 1204 | 1270 | 1054 | 877 | 1906 | 1698 | 1528 | tracking the full slope at 0.5 V, ss_85 |
| MN4 | 555 | 526 | 502 | 553 | 523 | 498 | 556 | 528 | 505 | tracking the full slope at 2.5 V, ss_85 |
| ML2 | 126 | 138 | 150 | 124 | 137 | 148 | 128 | 140 | 152 | tracking the full slope at 2.5 V, ss_m40 |
| MI1 | 930 | 795 | 683 | 660 | 525 | 414 | 1203 | 1068 | 956 | tracking the full slope at 2.5 V, ss_85 |
| MI2 | 747 | 586 | 456 | 453 | 290 | 158 | 1036 | 877 | 749 | tracking the full slope at 2.5 V, ss_85 |
| MT | 115 | 136 | 155 | 89 | 109 | 127 | 143 | 163 | 183 | tracking the full slope at 0.5 V, ss_m40 |
| MS | 839 | 808 | 784 | 426 | 388 | 358 | 1245 | 1220 | 1201 | tracking the full slope at 2.5 V, ss_85 |
| MG | 950 | 811 | 694 | 1020 | 881 | 763 | 879 | 741 | 624 | tracking the full slope at 0.5 V, ff_85 |
| M1 | 625 | 588 | 559 | 305 | 265 | 234 | 943 | 909 | 882 | tracking the full slope at 2.5 V, ss_85 |
| MR | 382 | 360 | 343 | 375 | 353 | 335 | 389 | 368 | 352 | tracking the full slope at 0.5 V, ss_85 |
| MF | 1337 | 1278 | 1225 | 1075 | 1018 | 967 | 1601 | 1541 | 1487 | tracking the full slope at 2.5 V, ss_85 |
| MFB | 117 | 146 | 172 | 86 | 113 | 139 | 150 | 179 | 206 | tracking the full slope at 0.5 V, ss_m40 |

The least folded-branch current is 27.1 % of its rest current (MC1, holding 2.5 V, mismatch sample 12), and 34.8 % at the nine points without mismatch (ss, -40 C). Some devices sit in another region in some cases, which their role asks for. These cases are exempt from the limit, with the reasons below.

| Device | Cases | Reason |
|---|---|---|
| MG | holding | the mirror's diode carries nothing while the pull-up holds `gate` at vdd |
| MS | holding | the OTA's output sits at its rail while the input is below the held value, and the cascode into `gate` passes no current |
| MC2, MP2 | holding | `x` sits at its upper rail, so the output side's cascode and source leave saturation, and their branch carries what MN4 sinks, which the branch floor holds |
| MT | near the peak at the baseline | the pair's common source sits within about 0.1 V of vss; the channel reads no peak there, and the OTA keeps the sign of its output on a starved tail |
| MT | holding 0.5 V | the hold-side device carries the whole tail and its source sits about 0.15 V above vss; the tail keeps 79 mV of margin and its current within 7 % (ss, -40 C), and 96 mV or more at every other point, and the OTA's output stays at its rail |
| MFB | near the peak at the baseline | `out` sits within about 0.1 V of vss, where nothing is read |

M1 carries nanoamperes near the peak, and it is saturated at the full slope with 234 mV or more. MR is off in every case; its figure is the voltage across it. Before these changes the supply current was 223.1 uA at its worst point on the schematic (ff, 85 C), and after them it is 220.9 uA. At -40 C it rises by up to 2.0 uA (ss, -40 C, 214.3 uA against 212.4 uA).

### 8.3 Crossing run

The sign-off holds the channel at tt 3.3 V, at ss 3.0 V with high resistance and capacitance and at ff 3.6 V with low, each at -40, 27 and 85 C. `docs/sizing/crossings.tcl` runs the sign-off's pulse bench, the same bench with the poly resistors' edge capacitance, and the droop bench at 27 C on the sign-off command's RC extraction (`build/extracted/spectroscopy.spice`) at sixteen points between those corners that the specification's ranges allow: the slow corner at the high supply and cold, the fast corner at the low supply and hot, sf and fs at 3.0 V and 3.6 V at -40 C and 85 C, the passives against the transistors (ss with low and ff with high resistance and capacitance, at -40 C and 85 C), and tt with high and with low passives. The points are listed in the script, which is the run's configuration. It ran once on 2026-12-23 on the layout of this note, on six cores in 22 min. The table below gives each point.

| Point | Process | vdd (V) | Temp (C) | R and C | error_max (mV) | overshoot (mV) | idd (uA) | readout gain | linearity (mV) | edge error_max (mV) | droop at 27 C (V/s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | ss | 3.6 | -40 | high | 7.50 | 0.00 | 217.9 | 0.845 | 0.146 | 7.46 | 0.043 |
| 2 | ff | 3.0 | 85 | low | 7.79 | 0.00 | 221.6 | 0.846 | 0.169 | 7.73 | 0.204 |
| 3 | sf | 3.0 | -40 | typical | 8.41 | 0.00 | 219.1 | 0.847 | 0.199 | 8.37 | 0.652 |
| 4 | sf | 3.0 | 85 | typical | 10.04 | 0.00 | 221.5 | 0.847 | 0.258 | 9.98 | 0.652 |
| 5 | sf | 3.6 | -40 | typical | 7.73 | 0.00 | 220.5 | 0.847 | 0.112 | 7.70 | 0.650 |
| 6 | sf | 3.6 | 85 | typical | 9.04 | 0.00 | 222.6 | 0.847 | 0.113 | 8.98 | 0.650 |
| 7 | fs | 3.0 | -40 | typical | 6.69 | 0.00 | 218.2 | 0.843 | 0.182 | 6.66 | 0.304 |
| 8 | fs | 3.0 | 85 | typical | 7.48 | 0.00 | 221.2 | 0.844 | 0.218 | 7.42 | 0.304 |
| 9 | fs | 3.6 | -40 | typical | 6.07 | 0.00 | 219.6 | 0.844 | 0.101 | 6.03 | 0.349 |
| 10 | fs | 3.6 | 85 | typical | 6.58 | 0.00 | 222.3 | 0.844 | 0.097 | 6.52 | 0.349 |
| 11 | ss | 3.0 | -40 | low | 8.74 | 0.00 | 217.3 | 0.844 | 0.160 | 8.70 | 0.059 |
| 12 | ss | 3.0 | 85 | low | 9.97 | 0.00 | 220.8 | 0.845 | 0.176 | 9.91 | 0.059 |
| 13 | ff | 3.6 | -40 | high | 6.29 | 0.00 | 220.0 | 0.846 | 0.141 | 6.26 | 0.147 |
| 14 | ff | 3.6 | 85 | high | 7.29 | 0.00 | 222.4 | 0.847 | 0.162 | 7.23 | 0.147 |
| 15 | tt | 3.3 | 27 | high | 8.09 | 0.00 | 220.9 | 0.846 | 0.197 | 8.05 | 0.082 |
| 16 | tt | 3.3 | 27 | low | 8.23 | 0.00 | 221.4 | 0.846 | 0.103 | 8.18 | 0.094 |

No point misses a binding row, none reaches the linearity stretch row, and at none does the channel stop working (no held value more than 0.1 V off its peak, and no node more than 0.1 V past a rail; the highest node reached 56 mV above vdd at fs, 3.6 V, -40 C). The worst error, 10.04 mV at sf, 3.0 V, 85 C, lies 0.2 mV above the worst signed-off corner point. The script then ran 40 mismatch samples (seeds 1 to 40) at the two points with the largest error: at sf, 3.0 V, 85 C the error sigmas were 2.08, 2.06 and 2.27 mV at 0.5, 1.5 and 2.5 V and the worst sample's error 15.43 mV, and at ss, 3.0 V, 85 C with low passives 2.09, 2.06 and 2.18 mV and 15.54 mV. Every figure lies inside the specification's limits, so no point is added to `signoff/spectroscopy.toml`.

## 9 Error budget

The sizing writes the ten error terms of the paper's Section 2.2 to `build/spectroscopy/budget.md` and `budget.csv`, each signed and estimated at tt, 27 C for the condition of its isolating bench. Eight of them, all but the offset and the finite speed, take the refined forms of the derivation notes (Section 5), measured by one ngspice deck on the sized netlist (`golden/decks/budget.spice`, about 15 s on one core), and each keeps the paper's form beside it. The table below is that of the `make` run of 2026-12-24.

| Term | Equation | Isolating bench | Estimate (mV) | Paper's form (mV) |
|---|---|---|---|---|
| Cgd coupling of M1 | 3 | triangular peak at V'imax | +0.202 | +0.649 |
| channel charge of M1 | 5 | triangular peak at V'imax | +0.082 | +0.130 |
| drain capacitance of M1 | 6 | triangular peak at V'imax, Vhp at input_max | +0.005 | -1.785 |
| finite gain A0 | 9 | slow peak | -3.774 | -5.429 |
| output reference Vo,cm | 9 | slow peak | +0.001 | +0.009 |
| offset | 10 | Monte Carlo of the OTA, 40 samples | ±1.775 | ±1.775 |
| CMRR | 9 | slow peaks at input_min and input_max | -0.093 | -0.216 |
| input coupling Cc | 11 | falling input edge after a held peak | -0.680 | +28.016 |
| input capacitance Ci | 13 | slow peak at input_max | -0.044 | +27.973 |
| finite OTA speed | 15 | triangular peak at V'imax | +0.862 | +0.862 |

The deck measures these inputs.

- **Turn-off charge.** M1 alone, its drain held at input_min and then at input_max, has its gate stepped in 0.1 ps from the Eq. 1 gate (2.158 V) to vdd while the charge into its drain is integrated. Two operating points give the drain's terminal charge in both states, which is the channel's share under the model's charge partition (1.65e-16 C), and the rest is the overlap's (4.06e-16 C at input_min). Over Ch the steps are 0.2853 mV at input_min and 0.2895 mV at input_max. The Cgd and channel terms are the two parts' values at 0 V of the line through the levels, and the drain term is the line's rise to input_max. The drain junction's charge does not change at a fixed drain, so it is not part of the step.
- **Slow peak.** At a slow CR-RC2 peak the loop holds M1 at the current Ch sqrt(kappa / (A gm/Id)), 2.98 nA at the middle level for the channel's own gain of 140.5. An operating point of the channel with that current drawn from the hold node sets the gate and the channel's held error, and one at the current for A0,max gives the ideal-gain loop's gate (2.733 V). The finite-gain term is -(vdd - 2.733 V) / 150.1. The Vo,cm and CMRR terms are the channel's error less the ideal loop's at each level, the middle level's difference being Vo,cm.
- **Falling edge.** A second copy of the channel holds its sense node at the first's with its input at the baseline, so that the hold-side input device carries the whole tail. That device alone is moved from the first state to the second, its source falling 43.4 mV and its drain 87.4 mV at input_max, and its gate takes 1.60e-15 C from the hold node. M1, whose gate rises from the slow peak's gate to vdd, gives back 0.24e-15 C. The Cc term is the sum over Ch at input_max, and the Ci term is its change from the middle level to input_max, taken to input_max as Eq. 13 scales.

The speed term is V'imax times the time that the mirror's full-slope current, lambda Ch V'imax on Cg + lambda Cox W L (1/3 + eta), takes to raise `gate` by M1's overdrive, and it is taken as positive because M1 keeps charging Ch until it is off. The paper prints Eq. 15 with a minus sign. The derivation notes (Section 7) leave the sign open, because the speed invariant's -85.2 mV on a triangular peak has the size of neither form (Section 9.1).

The Rh term is -29.16 mV in the triangular limiting case and -0.13 mV for the profile's peak, and the M1 drive holds M1 at the Eq. 1 gate of 2.1576 V for 7.5 uA at tt, 27 C. At the two ss drive points the Eq. 1 gate takes VT and the change of mu Cox from M1's device fitted there: 1.7072 V at 3.0 V, -40 C (VT 0.986 V) and 1.8725 V at 3.0 V, 85 C (VT 0.748 V), against the 1.6814 V and 1.8381 V that the drive sweep finds for 7.5 uA. The allotment counts the offset at 3 sigma, the CMRR term at its larger end and the Rh term for the profile's peak. The magnitudes come to 11.20 mV of the 33 mV allotted, and the positive terms at the peak to 6.49 mV of the 10 mV allotted (DR-9), against 16.31 mV and 7.03 mV with the paper's forms. The largest term is the offset at 3 sigma (5.3 mV), ahead of the finite gain (3.8 mV).

### 9.1 Invariants

`make invariants` ran on this design on 2026-12-24 (`bin/golden invariants -resolution profiles/spectroscopy.profile`, eight benches at tt, 27 C and the same eight at the tight setting, 6.5 s on eight cores). The table gives each term, the budget's estimate, the isolating bench's figure, their ratio and the bench figure's resolution. Every term but two passes the band of 0.7 to 1.4; Vo,cm and the finite speed stand as listed misses in `invariants/misses`.

| Term | Budget (mV) | Bench (mV) | Ratio | Resolution (mV) | State |
|---|---|---|---|---|---|
| Cgd and channel charge, one turn-off charge | +0.2843 | +0.2844 | 1.00 | 0.0002 | pass |
| drain capacitance | +0.0052 | +0.0038 | 0.73 | 0.0001 | pass |
| finite gain A0 | -3.774 | -3.704 | 0.98 | 0.00002 | pass |
| output reference Vo,cm | +0.0010 | -0.0018 | -1.74 | 0.00001 | listed miss |
| offset (sigma of 40 samples) | 1.775 | 1.551 | 0.87 | 0.00001 | pass |
| CMRR at input_min | -0.0927 | -0.0911 | 0.98 | 0.00001 | pass |
| CMRR at input_max | +0.0084 | +0.0083 | 0.98 | 0.00001 | pass |
| input coupling Cc | -0.680 | -0.690 | 1.01 | 0.0017 | pass |
| input capacitance Ci | -0.044 | -0.052 | 1.19 | 0.0021 | pass |
| finite OTA speed | +0.862 | -85.20 | -99 | 0.0034 | listed miss |
| M1 drive, tt, 27 C | 7.5 uA | 8.32 uA | 1.11 | 0.00001 uA | pass |
| M1 drive, ss, 3.0 V, -40 C | 7.5 uA | 6.37 uA | 0.85 | 0.00001 uA | pass |
| M1 drive, ss, 3.0 V, 85 C | 7.5 uA | 6.28 uA | 0.84 | 0.00001 uA | pass |

The resolution is the difference between a bench's figure at the default tolerances and at reltol 1e-4 with half the time step, or the last printed digit where that is larger (`invariants/resolution.csv`). Every bench figure stands at least 24 times above its resolution (Ci, 52 uV against 2.1 uV), so no term needs a stand-in that enlarges it, and `make invariants` fails a figure that falls under five times its resolution.

Two benches were changed so that each isolates its term. The figures below come from study runs of 2026-12-24 of the two bench decks, filled as `make invariants` fills them, with the read time, the stand-in, the gate step or the input shape changed one at a time; the decks of those runs are not committed.

- The turn-off bench takes out the hold-side input device. Its source lags the ramp and relaxes after M1 turns off, reaching the hold node through its Cgs within the 1 ns read. With the device in place the step read 10 ns after the edge was 0.076 mV larger at input_min than at 1 ns, and the level dependence of that relaxation turned the drain-capacitance figure from +0.003 mV to -0.014 mV. Without it the step moves by 0.3 uV from 1 ns to 10 ns. The gate now steps in 0.1 ps, because a 1 ps step adds the charge that M1 conducts while it turns off (0.7 uV at input_min).
- The slow and ideal-gain benches hold the input at its peak until the falling edge. An input left to decay for the 2 us before the edge fell 17 mV below the held value at input_max and turned part of the tail to the hold side before the edge, so the edge term shrank with the level and the Ci figure (+0.078 mV) measured that decay.

The Vo,cm term is the difference of two held errors of about -3.70 mV at the middle level, the channel's and the ideal-gain loop's, each at its own slow-peak current. The slow-peak form leaves the loop's second-order terms out and puts both errors about 80 uV beyond the benches', and the 2.8 uV that the two estimates do not share is larger than the term. The finite-speed term is the loop's lag on a ramp, which the next part of the budget derives.

## 10 Results

The table below gives the worst figures over the nine corner points and the 40-sample mismatch run at tt, for the first cut (extracted, 2-core CI run of 2026-12-22), for the hand-sized channel of commit 952fb36 (RC extraction, 2-core `.ci/run` of 2026-12-23), for the sized channel with one ring per device (RC extraction, `signoff run signoff/spectroscopy.toml --only spec` on 2026-12-23), for the common-centroid layout of commit 493c2cd (2-core `.ci/run` of 2026-12-23) and for the channel of this note, whose margins were widened (RC extraction, a whole `signoff run signoff/spectroscopy.toml` on eight cores on 2026-12-23 on the layout that `make` built from these sizes).

| Row | First cut | Hand-sized, 952fb36 | Sized | Common centroid, 493c2cd | Margins widened |
|---|---|---|---|---|---|
| peak_error | 4.46 mV | 10.99 mV (ss, 85 C) | 9.26 mV (ss, 85 C) | 10.73 mV (ss, 85 C) | 9.82 mV (ss, 85 C) |
| error_sigma_0v5 | 2.94 mV | 3.43 mV | 2.77 mV | 2.82 mV | 2.13 mV |
| error_sigma_1v5 | 3.18 mV | 3.39 mV | 2.60 mV | 2.76 mV | 2.17 mV |
| error_sigma_2v5 | 3.89 mV | 3.60 mV | 2.60 mV | 2.88 mV | 2.37 mV |
| overshoot | 3.01 mV | 0 | 0 | 0 | 0 |
| droop | 0.175 V/s | 0.189 V/s (ff, 27 C) | 0.179 V/s (ff, 27 C) | 0.183 V/s (ff, 27 C) | 0.181 V/s (ff, 27 C) |
| supply_current | 147.0 uA | 221.8 uA (ff, 85 C) | 222.6 uA (ff, 85 C) | 223.0 uA (ff, 85 C) | 222.6 uA (ff, 85 C) |
| area | 6619 um2 | 10197 um2 | 9891 um2 | 12699 um2 | 13016 um2 |
| readout_gain | 0.838 V/V | 0.837 V/V | 0.837 V/V (ss, 85 C) | 0.837 V/V (ss, 85 C) | 0.844 V/V (ss, -40 C) |
| peak_error_samples | | 16.11 mV (sample 27) | 12.73 mV (sample 21) | 14.10 mV | 13.02 mV (sample 40) |
| peak_error_edge | | 10.88 mV (ss, 85 C) | 9.20 mV (ss, 85 C) | 10.67 mV (ss, 85 C) | 9.76 mV (ss, 85 C) |
| overshoot_edge | | 0 | 0 | 0 | 0 |
| linearity (stretch) | 0.775 mV | 0.60 mV | 0.34 mV | 0.315 mV | 0.315 mV (ss, 85 C) |
| droop_hot (stretch) | 66.5 V/s, missed | 62.2 V/s, missed | 62.4 V/s, missed | 66.1 V/s, missed | 66.2 V/s (ff, 125 C), missed |

The held value sits 4 mV to 10 mV below every peak, mostly from the finite-gain term of Section 9 (the dead zone before M1 conducts) and from the M1 and coupling terms, which are negative too. The same negative offset keeps the hold node below the peak, so the overshoot is 0 at every corner point. Against the common-centroid layout before it, the channel of this note lowers the worst peak error by 0.9 mV and the error sigmas by 0.5 mV to 0.7 mV. The larger pair lowers its own offset from 1.84 mV to 1.77 mV; how the rest divides among the sources, loads and bias mirrors that changed has not been taken apart. The readout gain rises by 0.007 with the follower at 2.5 uA. The supply current falls by 0.4 uA at its worst point, and the block grows by 317 um2, most of it in the tail's fourteen units. The droop at 125 C, a stretch row, still misses. M1 and MR, whose leakage sets it, are unchanged.

## 11 Earlier pull-up trials

The first cut loaded `gate` with a long PMOS bleed (MBL) and the cascode MS alone, which gave A0,max of about 2.3e4. A first pull-up of five res_xhigh_po_0p35 strips of 18 um (about 660 kOhm) gave A0,max of 129 to 242, but the schematic pulse bench at tt, 27 C settled in an operating point with `gate` at 4.6 V and held nothing. The res_xhigh_po body factor of the kit's continuous model, 1.1228 - 0.1228 sqrt(1 + (1.304 Efac V)^2), reaches zero near 200 V across a strip, so the operating-point search can land on a branch with a strip holding hundreds of volts. The res_high_po body in the same file is linear, and the temperature scan of Section 8.1 finds no such branch.
