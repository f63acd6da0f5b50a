# Spectroscopy channel benches

## 1. Overview

Two ngspice decks measure the `spectroscopy` peak-detect-and-hold channel. The pulse bench (`pulse.spice`) drives one train of five shaped pulses and reports the held error, overshoot, linearity, supply current and readout gain. The droop bench (`droop.spice`) holds two levels for 100 us each and reports the droop rate. A third bench (`edge.tcl`) runs the pulse bench again with the edge capacitance of the poly resistors added (Section 5). The two decks are netlists of the testbench drawings `xschem/tb_pulse.sch` and `xschem/tb_droop.sch`, written by `bin/golden bench` (`make benches`) and committed here, and the `[[rebuilt]]` entries of the sign-off configuration hold them equal to the ones that `make` builds; a change goes into the drawing, never into the deck. The drawings place the channel's symbol `xschem/spectroscopy.sym` with its load and sources, and carry the parameters and the measurements in two code blocks. Both decks instantiate the channel as `xdut vdd vss in out rst ibias spectroscopy`, take the supply from the parameter `vdd` (3.3 V by default, replaced by the sign-off corner) and print every figure as `name = number`. The hold node is probed as `v(xdut.hold)`.

## 2. Common conditions

The following conditions apply to both decks.

| Item | Value |
| --- | --- |
| Supply | `vdd` from `{vdd}`, `vss` at 0 V |
| Bias reference | 10 uA from `vdd` into `ibias` |
| Load on `out` | 1 pF to `vss` |
| Input baseline | 0.3 V |
| Pulse shape | CR-RC2, 1 us peaking time, tau = 0.5 us |
| Reset | active high at `vdd`, 200 ns wide, 5 ns edges, and held from the start to 0.3 us |
| Read instant | 5 peaking times (5 us) after each input peak, before reset |
| Simulator | one thread, no temperature in the deck |

An input pulse of peak `Vpeak` starting at `t0` is

    v(t) = 0.3 + (Vpeak - 0.3) * (t'/tau)^2 * exp(-t'/tau) / (4*exp(-2)),  t' = t - t0 >= 0

so it reaches `Vpeak` at `t' = 1 us` and has decayed to about 1e-3 of its height 12 tau later.

## 3. Pulse bench

### 3.1 Stimulus

Reset is asserted from the start to 0.3 us, so the operating point begins with an empty hold capacitor instead of a floating hold node that only leakage defines. The five pulses then follow in falling order, 15 us apart, so that an incomplete reset shows as an error on the next, smaller pulse. Every pulse is followed by a 200 ns reset 1 us after its read instant. The schedule is given in the table below.

| Pulse | Vpeak (V) | Start (us) | Peak (us) | Read (us) | Reset (us) |
| --- | --- | --- | --- | --- | --- |
| 1 | 2.5 | 2 | 3 | 8 | 9.0 to 9.2 |
| 2 | 2.0 | 17 | 18 | 23 | 24.0 to 24.2 |
| 3 | 1.5 | 32 | 33 | 38 | 39.0 to 39.2 |
| 4 | 1.0 | 47 | 48 | 53 | 54.0 to 54.2 |
| 5 | 0.5 | 62 | 63 | 68 | 69.0 to 69.2 |

The transient runs to 77 us with a 5 ns maximum step. A zero-volt marker source places breakpoints at the five input peaks, so each peak is sampled exactly and the held value resolves to a few microvolts.

### 3.2 Figures

The pulse bench prints the figures below. `Vhold` is the hold node at the read instant and `Vpeak` is the nominal input peak.

| Figure | Unit | Definition |
| --- | --- | --- |
| `error_max` | V | largest abs(Vhold - Vpeak) over the five pulses |
| `error_0v5`, `error_1v5`, `error_2v5` | V | signed Vhold - Vpeak at those peaks |
| `overshoot` | V | largest rise of the hold node above Vpeak between pulse start and read instant, 0 when it never exceeds the peak |
| `inl` | V | largest residual of the five held values from their least-squares line against Vpeak |
| `idd` | A | larger of the quiescent and the train-average current from `vdd` |
| `out_gain_min` | V/V | smallest of (Vout_i - Vout_j)/(Vhold_i - Vhold_j) over the four pairs of neighbouring peaks, with `out` read at the read instant |

The quiescent current is averaged from 1.0 us to 1.9 us, with the input at baseline and reset low. The train average runs from 2 us to 77 us. Because the 10 uA bias reference is drawn from the `vdd` source, the supply current already carries it once and nothing is added. `out_gain_min` is not printed when two held values lie within 1 mV of each other, as happens with a dead reset. A failed measurement leaves every figure that depends on it unprinted, and a missing figure must be treated as a failure.

## 4. Droop bench

### 4.1 Stimulus

A 2.5 V pulse starts at 2 us and a 0.5 V pulse at 114 us, with reset asserted from the start to 0.3 us and for 200 ns at 109 us. Each level is then held for a 100 us window that opens at the read instant, as listed below.

| Level (V) | Peak (us) | Window (us) |
| --- | --- | --- |
| 2.5 | 3 | 8 to 108 |
| 0.5 | 115 | 120 to 220 |

The transient runs to 226 us with a 10 ns maximum step. The deck sets `gmin` to 1e-15 S, because the default 1e-12 S across the hold node alone would droop 2.5 V by 1.25 V/s. It also sets `reltol` to 1e-5, to keep the solver error well below the 50 uV that 5 V/s gives in 10 us.

### 4.2 Figures

The hold node is resampled on a 1 us grid, and every difference across 10 us inside a window is divided by 10 us. The droop bench prints the figures below.

| Figure | Unit | Definition |
| --- | --- | --- |
| `droop_2v5` | V/s | largest abs(dVhold/dt) in the 2.5 V window |
| `droop_0v5` | V/s | largest abs(dVhold/dt) in the 0.5 V window |
| `droop` | V/s | larger of the two |

## 5. Edge capacitance bench

The kit's res_high_po model carries the area capacitance of a strip and not its edge, and Magic extracts no resistor body, so neither the schematic nor the extracted netlist sees the edge term. On the pull-up `RP` it loads the mirror gate. `edge.tcl` is a sign-off command bench. At each corner it copies the netlist under test, adds two capacitors from the ends of every res_high_po and res_xhigh_po strip to its body terminal, and runs `pulse.spice` on that copy with the sign-off's own model header. The capacitance per end is 55.27 aF/um times (l + 2.08 um), which is Magic's poly perimeter figure on both edges of the strip and its heads, halved. A strip of 20 um then carries 1.22 fF at each end. The bench prints the pulse figures `error_max`, `error_0v5`, `error_1v5`, `error_2v5`, `overshoot`, `inl` and `idd`, and the project rows `peak_error_edge` and `overshoot_edge` hold the first two to the limits of `peak_error` and `overshoot`. A failed simulation, an unprinted figure or a netlist without a poly strip makes it exit 1. The capacitors live only in the bench's copy, never in the block.

## 6. Tests

The bench tests run each deck against a behavioural stand-in channel built from B-sources and a 1 pF hold capacitor, with a known injected error, overshoot, droop, supply current and follower gain. Every printed figure must fall within 1 % of the value calculated by hand for that stand-in, or within a small absolute tolerance where the expected value is zero. The edge bench runs on the same stand-in with one 20 um strip added, where its figures must equal the stand-in's and the deck must hold the two hand-calculated 1.2204 fF capacitors. They are run with `tclsh tests/all.tcl` and work in `build/benchtest` and `build/edgetest`.
