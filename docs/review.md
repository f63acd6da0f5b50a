# Review table

## 1 Findings of the design review

Each finding of the plan's design review is listed below with the test or run of this project that covers it. A finding that nothing covers yet says so. Signed-off figures come from `signoff run signoff/spectroscopy.toml` in `make test`, schematic figures from `signoff sim ... --schematic` as given in the sizing note.

| Finding | Subject | Covered by |
|---|---|---|
| DR-1 | M1 as four minimum-length units | `bin/golden size` draws M1 as four 0.42/0.5 um units and solves Eq. 1 for their gate, with Eq. 2's least width reported beside it (`tests/size.test` compares both with a hand calculation). The pulse bench covers it through the peak_error row, and the m1_width_quartered fault, a patch of the sizing that draws one unit and leaves Mg as sized for four, must break peak_error |
| DR-2 | M1 and mirror at the worst binding point | `bin/golden constants` measures the gate voltage at which M1's four units carry Ch V'imax at tt and at ss, 3.0 V, -40 C and 85 C, and compares the current at that gate with Ch V'imax in a second run. `bin/golden size` sweeps `gate` at those two points with the input overdriven and fails when the full-slope gate is less than 0.3 V above the lowest output at which the OTA still sinks lambda Ch V'imax (margins 1.445 V and 1.512 V). It fails too when the least sink at the full-slope gate is under 1.3 lambda Ch V'imax (63.3 uA against 56.1 uA at lambda 5.75). The peak_error row runs at ss, 3.0 V, -40 C and 85 C in sign-off |
| DR-3 | input-pair area and the mismatch rows | `bin/golden size` takes the pair's area as the larger of the sigma floor (3.5 mV, 5.98 um2 with the measured Avt) and the trade of Eq. 10 against the refined coupling (23.24 um2 with the 70 uA tail, which binds). `tests/size.test` holds a case where each binds. The error_sigma rows (40 samples at tt in sign-off) read 2.1 mV to 2.4 mV. `bin/golden constants` measures Avt of the native pair device from 200-sample Monte Carlo runs at two areas and compares it with a third area |
| DR-4 | invariants that can pass on a clean design | `make invariants` (run by `make test` before the sign-off) benches the M1 terms on a triangular peak at V'imax with a 1 ps fall and compares Eqs. 3 and 5 as one turn-off charge, benches the Eq. 9 terms on slow peaks, and compares each with the budget's estimate for that bench's condition. On a clean copy it passes with two listed misses printed from `invariants/misses` (Vo,cm and the finite speed), each with both figures and the reason (sizing note, Section 9.1); the other eight terms take refined forms measured on the sized netlist and pass. A listed miss whose figures move fails the command. `tests/invariants.test` covers each end of the band, a sign flip, a zero budget, a missing or garbled figure, a missing budget or list, and a changed listed miss, and compares each kind of bench figure with a hand calculation on the built channel |
| DR-5 | electron mobility reaching a compared figure | Eq. 1 takes mu x Cox with the mobility of Eq. 2, at tt and, with VT and mu Cox fitted at each point, at ss, 3.0 V, -40 C and 85 C. The M1-drive invariant holds M1 at each of those gates and compares its current with Ch V'imax (ratios 1.11, 0.85 and 0.84 in `make invariants` of 2026-12-23), and `invariants/misses` may not list it. The electron_mobility fault of the specification, `tests/faults/electron_mobility.patch`, takes the mobility from the nfet constants; `make invariants` on the patched copy read 0.48, 0.33 and 0.33 of Ch V'imax in the fault run of the 2-core `.ci/run` of 2026-12-23 and prints `invariant failed`, and the fault runs in `signoff run` |
| DR-6 | sign-off run once in CI | `.ci/run` calls `make test` once, and `make test` calls `signoff run` once. The default `make` target builds only the process constants, sizes, schematic, netlist, layout and LEF |
| DR-7 | Rh beside the sensed node | the drawn schematic `xschem/channel.sch` (the OTA senses `sense`, the drain of M1, and Rh joins `sense` to `hold`), which LVS in sign-off compares with the layout generator's own device list in `layout/devices.tcl`. `bin/golden size` draws the longest strip that meets the Eq. 18 bound at every one of the nine corner points, where the resistor's high corner binds, and holds it inside the window that Eq. 17 in the form of the derivation notes leaves at each point (1 / (omega_a Ch) is 3.62 kOhm at ss, 85 C, the slowest pole; window 2.26 um to 2.94 um, and RH 2.94 um or 3.89 kOhm at tt in `bin/golden size` of 2026-12-23; the paper's 4 / (omega_a Ch) would leave it empty). The sizes file carries the window, and its readers refuse a length outside it. The budget gives the Rh term for the triangular limiting case (-29.2 mV) and for the profile's CR-RC2 peak (-0.13 mV) |
| DR-8 | lambda_halved may not break overshoot | the lambda_halved fault, a patch that halves lambda in `bin/golden size`, runs in sign-off and is not caught in three designs: the first cut (extracted overshoot 3.01 mV without the fault and 2.97 mV with it), the res_xhigh_po pull-up trial (1.62 mV with it) and the res_high_po pull-up, hand-sized (lambda 5.25 halved to 2.5) and sized (lambda 5.75 halved to 3.0), 0 V with and without it at all nine corner points in the fault runs of 2026-12-23. The held value sits 5 to 11 mV below the peak, so a less damped loop does not reach above it. The fault stays in the pending list as out of reach without weakening the design |
| DR-9 | overshoot shares the positive error | the overshoot row in sign-off at nine corner points, and the budget's allotment in `bin/golden size`, which fails when the magnitudes pass 33 mV or the positive terms at the peak pass 10 mV (11.20 mV and 6.49 mV on this design, `bin/golden size` of 2026-12-24). `tests/size.test` holds a case just past each |
| DR-10 | coupling of complementary pairs | the OTA has one native NMOS pair and no PMOS pair. The falling-order pulse train, 2.5 V first, shows any coupling of the falling input as an error of the held value before reset. The Cc invariant compares the hold node's step on a falling edge after a held peak with the budget, whose refined form takes the hold-side device's measured source and drain steps (43.4 mV and 87.4 mV) through its gate charge: -0.680 mV against the bench's -0.690 mV in `make invariants` of 2026-12-24 |
| DR-11 | the A0,max window and the sink rule | `bin/golden size` computes lambda from C.5 to C.7 at the nine corner points with A0,max and Cg measured on the draft netlist with Mg removed and Cgp taken as the larger of the profile's 50 fF and the measured figure, stops when A0,max reaches the C.9 bound, and fails when the measured sink current, which counts the pull-up's share, is under 1.3 lambda Ch V'imax. With the larger input pair the pull-up was shortened to 12 strips of 20 um, and with the 70 uA tail of the widened margins the rule holds with 13 % to spare at the worst point (sizing note, Section 4) |
| DR-12 | the pull-up's edge capacitance | `golden::netlist::edges` adds the edge term of every poly strip as explicit capacitors to the netlists of `bin/golden gain` and of the sizing (Cg 14.9 fF without it and 24.7 fF with it at ss, -40 C) and to the command bench `benches/edge.tcl`, which the sign-off runs on the extracted netlist at nine corner points for the rows peak_error_edge and overshoot_edge. The tests in `tests/netlist.test` and `tests/edge.test` compare the capacitance per strip end with the hand figure of 1.2204 fF |
| DR-13 | a survivor row that the lock refuses | `golden:mutants:mpb4_half` was copied from the locked pending list into `signoff/pending`, and `signoff lock` passes. The margin check of `bin/golden size` (README, Section 4.3) now refuses the mutant, as the loads ML1 and ML2 fall under 100 mV near the peak, and the row is dropped (Section 4 below) |
| DR-26 | terms under the benches' resolution | `bin/golden invariants -resolution` ran every bench at the default tolerances and at reltol 1e-4 with half the time step and wrote the difference of each figure, or its last printed digit, to `invariants/resolution.csv` (2026-12-24). The least ratio of figure to resolution is 24, for Ci (52 uV against 2.1 uV); the CMRR at input_max reads 8.3 uV against 0.01 uV, so no term needed a stand-in that enlarges it. `make invariants` fails a bench figure under five times its resolution, and `tests/invariants.test` holds a case just past that limit on each sign |

## 2 Departures from the plan

None stands open. The first cut's OTA gave A0,max of about 2.3e4 with the long bleed on `gate`, past the bound C.9 of about 1760. The res_high_po pull-up gives 120 to 199 over the nine corner points (sizing note, Section 4), inside both C.9 and the window that the sink rule sets.

## 3 Derivation notes

`notes/derivation.md` rederives the paper's Eq. 16 and Appendices A, B and C and the Section 2.2 equations that the sizing uses, and `notes/derivation.py` checks each of its 27 steps in sympy (`make notes`, run by `make test`). They bear on three findings. DR-5: A.3's gm,max is the derivative of Eq. 1, and the code's Eq. 1 gate takes mu x Cox with the mobility of Eq. 2. DR-7: the least damping with Rh gives Eq. 17 as Rh >= 1 / (omega_a Ch), a quarter of the printed bound, and the sizing reports that form. DR-11: C.5 to C.7 and the general form of C.9, which the sizing uses since M1 is not at Eq. 2's width. `tests/derivation.test` holds the tool's results of Eqs. 1, 2, 3, 10, 11, 13, 17, 18, C.7 and C.9 within 1e-9 of the notes' forms at the spectroscopy channel's inputs, and shows that four deliberate mutations of the notes' forms (a factor of 2, two signs and a dropped square root) fail the checks. The notes list fourteen places where the paper's printed text or references depart from the derivation (notes, Section 7), among them the sign of Eqs. 11 and 12 for a falling edge and the W L that the text before Eq. 5 leaves out. Their Section 5 derives the refined forms of the turn-off, drain, finite-gain, Vo,cm, CMRR, Cc and Ci terms that the budget takes (DR-4, DR-10).

## 4 Survivors of the random draws

Each survivor of the draws that the locked pending list names is given below with the check that now refuses it, and the test that shows it. The drawn-size survivors are run through the margin check on the sized netlist at the nine corner points, as `bin/golden size` runs it on its own netlists. The figures below come from those checks on the sized netlist of `make` on 2026-12-23, the same runs that `tests/drawn.test` makes. A row that no check refuses stays in `signoff/pending` with its reason.

| Row | Change | Refused by | Test | State |
|---|---|---|---|---|
| golden:mutants:mpb4_half | MPB4 at half width | margin check: ML1 and ML2 under 100 mV near the peak | `tests/drawn.test`, survivor-mpb4_half | dropped |
| golden:mutants:ch_units_3 | CH at 3 units, 1.5 pF | drawn rules: CH 24.6 % under the profile's hold capacitance against a 3 % band | survivor-ch_units_3 | dropped |
| golden:mutants:ml1_units_5 | ML1 at one unit more than ML2, in the sizes file | drawn rules: ML1 and ML2 are a matched pair | survivor-ml1_units_5 | dropped |
| golden:mutants:rh_l_half | RH at half length, in the sizes file | drawn rules: RH below the window of Eqs. 17 and 18 | survivor-rh_l_half | dropped |
| golden:mutants:mf_w_half | MF at half width | none: MFB keeps 100 mV or more near the peak and 68 mV at the full slope | survivor-mf_w_half-miss, a listed miss | open |
| golden:mutants:mpb3_w_half | MPB3 at half width | margin check: MI1 under 100 mV near the peak and while holding at 2.5 V | survivor-mpb3_w_half | dropped |
| golden:mutants:rp_m_plus | RP at two parallel strips | none yet: the kit's model ignores the count | none | open |
| golden:mutants:mfb_l_double | MFB at twice its length | none: every margin holds | none | open |
| golden:mutants:mf_m_plus | MF at two units | none: every margin holds | none | open |

