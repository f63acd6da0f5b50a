# Review table

## 1 Findings of the design review

Each finding of the plan's design review is listed below with the test or run of this project that covers it. A finding that nothing covers yet says so. Signed-off figures come from `signoff run signoff/spectroscopy.toml` in `make test`, schematic figures from `signoff sim ... --schematic` as given in the sizing note.

| Finding | Subject | Covered by |
|---|---|---|
| DR-1 | M1 as four minimum-length units | sizes file (M1 four 0.42/0.5 um units), the pulse bench through the peak_error row, and the m1_width_quartered fault, which removes three units and must break peak_error |
| DR-2 | M1 and mirror at the worst binding point | `bin/golden constants` measures the gate voltage at which M1's four units carry Ch V'imax at tt and at ss, 3.0 V, -40 C and 85 C, and compares the current at that gate with Ch V'imax in a second run. The peak_error row runs at ss, 3.0 V, -40 C and 85 C in sign-off. The 0.3 V margin check against the OTA's lowest output comes with the sizing and is not built yet |
| DR-3 | input-pair area and the mismatch rows | the error_sigma rows (40 samples at tt in sign-off). `bin/golden constants` measures Avt of the native pair device from 200-sample Monte Carlo runs at two areas and compares it with a third area. The sizing tool's sigma floor is not built yet |
| DR-4 | invariants that can pass on a clean design | not covered yet: the invariants are not built (pending row golden:invariants) |
| DR-5 | electron mobility reaching a compared figure | not covered yet: the M1-drive invariant and its fault are not built (pending rows golden:invariants and the electron_mobility fault) |
| DR-6 | sign-off run once in CI | `.ci/run` calls `make test` once, and `make test` calls `signoff run` once. The default `make` target builds only the process constants, sizes, schematic, netlist, layout and LEF |
| DR-7 | Rh beside the sensed node | the schematic generator's device list (the OTA senses `sense`, the drain of M1, and Rh joins `sense` to `hold`), checked by LVS in sign-off. The two forms of the Rh term are given in the sizing note by hand |
| DR-8 | lambda_halved may not break overshoot | the lambda_halved fault runs in sign-off and is not caught. In the CI run of 2026-12-22 the extracted overshoot was 3.01 mV at worst (ff -40 C) without the fault and 2.97 mV at worst (ff 85 C) with it, against a 10 mV limit; on the schematic it moved by under 0.2 mV at tt 27 C, ss -40 C and ff 85 C. The fault stays in the pending list with these figures |
| DR-9 | overshoot shares the positive error | the overshoot row in sign-off at nine corner points. The budget's 10 mV allotment is not built yet (pending row golden:budget) |
| DR-10 | coupling of complementary pairs | the OTA has one native NMOS pair and no PMOS pair. The falling-order pulse train, 2.5 V first, shows any coupling of the falling input as an error of the held value before reset. The Cc invariant is not built yet |

## 2 Departures from the plan

The OTA's gain to the mirror gate with Mg removed is about 2.3e4, so the bound C.9 (about 1500 for this M1) is not met and Section 3.2 of the plan, which keeps A0,max between 100 and 300, is not followed. The reason and the overshoot figures are given in the sizing note. The sizing tool, which must check C.9, will stop on this OTA as drawn, so the OTA or the plan must change before that check is built.
