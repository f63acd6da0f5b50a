# Spectroscopy channel: hand sizing

## 1 Design

The channel is the classical PDH with the Kruiskamp-Leenaerts current-mirror compensation and a lead-lag resistor (Analog CMOS peak detect and hold circuits, Part 1, Sections 2.3.2 and 2.3.3). A folded-cascode OTA with a native NMOS input pair compares `in` with `sense`, the drain of M1. Its output current is passed by the common-gate device MS into the diode-connected Mg, which mirrors it into M1 at 1/lambda. M1 charges Ch through Rh. The OTA's own output node (`x`) therefore stays in the middle of its range while `gate` swings close to vdd, and the OTA keeps its gain at the instant M1 turns off. A long PMOS (MBL) bleeds about 0.1 uA into `gate`, so the mirror gate returns to vdd within a fraction of a microsecond after the peak and M1 stops charging Ch. An NMOS switch resets `hold`, and a native source follower drives `out`.

The profile gives Ch = 2.0 pF, V'imax = 3.75e6 V/s, VDD = 3.3 V (3.0 V to 3.6 V) and epsilon = 0.01, so Ch V'imax = 7.5 uA. The sizes below live in `profiles/spectroscopy.sizes.tcl`, which both the schematic generator and the layout generator read. The simulated figures come from the decks in `docs/sizing/`, run at tt and 27 C unless a corner is named.

## 2 Process figures used

The table below lists the device figures used in the hand calculation.

| Figure | Value | Source |
|---|---|---|
| Cox, g5v0d10v5 | 2.98 fF/um2 | model oxide thickness 11.6 nm |
| mu Cox, pfet_g5v0d10v5 at L = 0.5 um | 24 uA/V2 | square-law fit between 1.6 V and 2.0 V of Vsg, run `m1_drive.spice` with the fit of Section 3 |
| VT, pfet_g5v0d10v5 at L = 0.5 um | 0.54 V (fit), near 1.05 V at low current | same fit, and the plan's figure |
| Avt, nfet_05v0_nvt pair | 8.0 mV um | plan, Section 3.3 |
| eta, xi | 1/5, 1/3 | the paper's values after Eqs. 3 and 6 |

The sizing tool's `bin/golden constants`, run by `make` on 2026-12-22, measures the same figures on 10 um wide devices. It gives Cox = 2.84 fF/um2 for pfet_g5v0d10v5 from the difference of two lengths in an AC run, mu Cox = 41.7 uA/V2 and VT = 0.82 V at L = 0.5 um from a square-law fit between 1.2 V and 1.6 V of Vsg, eta = 0.14, and Avt = 8.56 mV um for the native pair from 200-sample Monte Carlo runs. The hand figure of mu Cox above is 0.58 of the tool's, because it was fitted on M1's own 0.42 um units at a higher Vsg. No size below rests on that fit alone, since the M1 gate voltages come from the drive run on M1's own units, which the tool repeats (2.18 V at tt, 1.68 V and 1.84 V at ss, 3.0 V, -40 C and 85 C).

## 3 M1 and Mg

M1 is four pfet_g5v0d10v5 units of 0.42 um by 0.5 um at the kit's minimum length (DR-1). Eq. 2, the limiting case with Vg,min = 0, asks only for W/L >= 2 Ch V'imax / (mu Cox (VDD - VT)^2) = 15e-6 / (24e-6 x 7.6) = 0.083, so four units (W/L = 3.36) are about 40 times the paper's smallest M1. Eq. 1 is then solved for the gate voltage at which M1 carries 7.5 uA. The run `m1_drive.spice` gives 2.20 V at tt, 3.3 V, 27 C, and the same deck at ss, 3.0 V gives 1.72 V at -40 C and 1.88 V at 85 C. The OTA's output stage pulls `gate` down to about 0.8 V, so the full-slope gate stays more than 0.3 V above the lowest output at the worst binding point (DR-2).

lambda = 4, so Mg is 16 equal units of M1's size (Lg = L). The OTA's largest sink current is the tail current, 5 x 10 uA = 50 uA, which is 1.67 lambda Ch V'imax against the 1.3 lambda Ch V'imax required, at every corner, because it is mirrored from `ibias`.

The stability bound C.9 reads A0,max < Ch / (Cox W L (1/3 + eta)) = 2 pF / (2.5 fF x 0.53) = 1500 for this M1. The OTA's gain to `gate` with Mg removed is 2.3e4 (run `a0max.spice`), so C.9 is not met and C.5 would ask for lambda of several hundred. The minimum damping of C.4 falls where r_g g_m = 1/lambda, that is where M1 carries well under a nanoampere, within a few nanoseconds of the peak of a 1 us CR-RC2 pulse. The overshoot bench over the nine corner points prints at most 0.13 mV on the schematic (Section 7), so lambda is set by the sink current and the mirror area, not by C.5. This departs from Section 3.2 of the plan, which keeps A0,max between 100 and 300, and it is recorded in the review table.

A resistive pull-up on `gate` in place of MBL was tried on 2026-12-22 to bring A0,max inside C.9. Five res_xhigh_po_0p35 strips of 0.35 um by 18 um in series (about 660 kOhm at tt) gave A0,max = 173 at tt, 3.3 V, 27 C (run `a0max.spice` on that netlist) and 129 to 242 at the ss and ff points in a study run that is not committed. The extracted channel met every row in `make test` (overshoot 1.01 mV, peak error 7.7 mV), and C.7 asked for lambda of about 1.1 with the schematic's 8 fF on `gate`. The schematic pulse bench at tt, 27 C, however, settled in an operating point with `gate` at 4.6 V, above vdd, and held nothing for the whole train, and some of the 40 mismatch samples did the same. With the five strips replaced by an ideal 660 kOhm resistor in the same deck, `gate` sat at 2.44 V at the first peak and the channel worked, so the dead state comes with the kit's model of the strip, whose body resistance is an expression of the voltages across it and to the substrate. A node above vdd is not a physical state, but the sign-off simulates with that model. The pull-up was not adopted, because a channel that can settle dead in its sign-off simulation must not ship. A form of the pull-up that simulates without this state must be found before the OTA is changed.

## 4 OTA input pair and bias

The pair is two nfet_05v0_nvt devices of W/L = 10/1. Eq. 10 gives Avt / sqrt(Wi Li) = 8.0 / sqrt(10) = 2.5 mV, inside the 3.5 mV floor of the pair (DR-3). The folded-cascode loads add their own offset, and the 40-sample mismatch run on the schematic gives 3.5 mV to 3.8 mV of error sigma at the three peaks. Eq. 11 in the paper's form, 2.2 V x Cox Wi Li (2/3 + eta) / (2 Ch) = 14 mV, charges the whole input step to the hold node. In this OTA the hold-side device keeps the common source near `sense` once the input has fallen, so the step reaches the hold node only through that node's small swing (DR-10). Eq. 13, Vhp Cox Wi Li / (3 Ch) = 12 mV, is an upper bound in the same way. Neither coupling shows as a step in the held value on the pulse bench.

The tail (MT) carries 50 uA, the two PMOS current sources MP1 and MP2 carry 60 uA each, so the cascode branches carry at least 10 uA at full imbalance. Every current is a mirror of the 10 uA `ibias` reference through 4/2 um unit devices. The cascode gates come from two diode-connected devices (MPB3, 1/1 um, and MNB4, 1/4 um) biased at 10 uA. At a 0.5 V input and ss, -40 C the native pair needs about 0.28 V of gate-source voltage, which leaves the tail device about 0.2 V of drain voltage.

## 5 Rh and Ch

Eq. 18 bounds Rh below epsilon VDD / (Ch V'imax) = 0.033 / 7.5e-6 = 4.4 kOhm. Rh is one res_high_po_0p35 strip of L = 3.4 um, 4.35 kOhm at tt (run `rh.spice`). Eq. 17 asks for Rh > 4 / (omega_a Ch). With the mirror pole omega_a = gm,g / Cg at full current (about 2.5e9 rad/s for 30 uA in Mg and 60 fF) this is 0.8 kOhm, so the window is open at full slope and closes near the peak, where the current-mirror compensation carries the stability. The Rh term is 33 mV for a triangular peak at V'imax (the Eq. 18 limiting case) and a fraction of a millivolt for the CR-RC2 peak.

Ch is one cap_mim_m3_1 array of four units of 15.7 um by 15.7 um, 2.01 pF.

## 6 Reset and readout

The reset switch MR is an nfet_g5v0d10v5 of 0.42 um by 1 um, long enough to keep its leakage near 0.4 pA at ff with 0.5 V held. The follower MF is a native nfet_05v0_nvt of W/L = 10/1 biased at 10 uA by MFB, so `out` follows `hold` from 0.5 V to 2.5 V at ss with a gain of 0.84 into 1 pF.

## 7 Schematic results

The table below gives the worst figures of `signoff sim signoff/spectroscopy.toml BENCH --schematic` over the nine corner points (tt at 3.3 V, ss at 3.0 V, ff at 3.6 V, each at -40, 27 and 85 C) and the 40-sample mismatch run at tt. These are schematic figures. The signed-off figures come from the extracted layout in the sign-off report.

| Row | Worst | Where |
|---|---|---|
| peak_error | 7.4 mV | ss, 85 C |
| error_sigma_2v5 | 3.8 mV | tt, 40 samples |
| overshoot | 0.13 mV | ff, 85 C |
| droop | 0.19 V/s | ff, 27 C |
| supply_current | 148 uA | ff, 85 C |
| linearity (stretch) | 0.65 mV | ss, 85 C |
| droop_hot (stretch) | 72 V/s, missed | ff, 125 C |
