# Spectroscopy channel datasheet

Made on 2026-12-24 by `make datasheet` (CACE 2.13.0, run RUN_2026-12-24_00-26-37), on the RC-extracted netlist of the channel's sign-off layout. Every figure below comes from that run.

Peak detect and hold channel with a 2 pF hold capacitor, for CR-RC2 pulses of 1 us peaking time and peaks from 0.5 V to 2.5 V, on the SKY130 5 V devices at 3.3 V. The channel tracks a shaped pulse on `in`, holds its peak on the hold capacitor until `rst` is asserted, and gives a source-follower copy of the held value on `out`.

## 1 Conditions

The figures are given at the three corner points of the sign-off, each at -40 C, 27 C and 85 C. A corner point sets the process, the supply and the corner of the resistors and capacitors.

| Corner | Process | vdd (V) | Resistors | Capacitors |
|---|---|---|---|---|
| tt | tt | 3.3 | nom | nom |
| ss | ss | 3.0 | high | high |
| ff | ff | 3.6 | low | low |

The benches are the sign-off's own, with 10 uA into `ibias` and 1 pF on `out`. The pulse train runs five CR-RC2 pulses, 2.5 V first and 0.5 V last, and reads each held value five peaking times after its peak. The droop bench holds 2.5 V and then 0.5 V for 100 us each. The mismatch run repeats the pulse train in 40 samples at tt, 27 C. The reset input `rst` is active high, and a reset must be at least 200 ns wide at half of `vdd`, the width of the reset in every bench, whose edges take 5 ns. A shorter reset can leave part of the held value on the hold capacitor, and the next, smaller peak then reads high.

## 2 Summary

CACE's summary of the run gives each result's extreme over every corner point and sample against the specification's limit. The droop limit holds at 27 C only, so the cold and hot droop carries none. Linearity is a stretch row, shown but not binding.

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Peak error           | ngspice              | error                |          -33 mV |  -9.819 mV | | |        33 mV |  -4.280 mV |   Pass ✅    |
| Overshoot            | ngspice              | overshoot            | | | | |        10 mV |   0.000 mV |   Pass ✅    |
| Supply current       | ngspice              | idd                  | | | | |       300 uA | 222.631 uA |   Pass ✅    |
| Readout gain         | ngspice              | gain                 |        0.75 V/V |  0.844 V/V | | | | |   Pass ✅    |
| Linearity            | ngspice              | inl                  | | | | |         1 mV |   0.315 mV |   Pass ✅    |
| Error sigma at 0.5 V | ngspice              | sigma_0v5            | | | | |         5 mV |   2.128 mV |   Pass ✅    |
| Error sigma at 1.5 V | ngspice              | sigma_1v5            | | | | |         5 mV |   2.167 mV |   Pass ✅    |
| Error sigma at 2.5 V | ngspice              | sigma_2v5            | | | | |         5 mV |   2.373 mV |   Pass ✅    |
| Peak error, every sample | ngspice              | error                |          -33 mV | -13.015 mV | | |        33 mV |  -0.166 mV |   Pass ✅    |
| Droop at 27 C        | ngspice              | droop                | | | | |        5 V/s |  0.181 V/s |   Pass ✅    |
| Droop, cold and hot  | ngspice              | droop                |             any |  0.007 V/s | | |          any |  5.383 V/s |   Pass ✅    |

## 3 Peak error

The following table gives the signed error Vhold - Vpeak (mV) at each peak, and the largest magnitude over the five peaks, against a limit of 33.00 mV.

| Corner | Temperature (C) | 0.5 V | 1.0 V | 1.5 V | 2.0 V | 2.5 V | Worst |
|---|---|---|---|---|---|---|---|
| tt | -40 | -5.14 | -5.47 | -5.85 | -6.34 | -7.03 | 7.03 |
| tt | 27 | -5.08 | -5.64 | -6.18 | -6.85 | -7.75 | 7.75 |
| tt | 85 | -4.61 | -5.41 | -6.09 | -6.92 | -8.02 | 8.02 |
| ss | -40 | -5.23 | -5.66 | -6.22 | -6.96 | -8.05 | 8.05 |
| ss | 27 | -5.30 | -6.00 | -6.75 | -7.73 | -9.15 | 9.15 |
| ss | 85 | -4.97 | -5.93 | -6.88 | -8.08 | -9.82 | 9.82 |
| ff | -40 | -5.16 | -5.43 | -5.69 | -6.03 | -6.49 | 6.49 |
| ff | 27 | -4.95 | -5.43 | -5.83 | -6.30 | -6.90 | 6.90 |
| ff | 85 | -4.28 | -4.99 | -5.51 | -6.10 | -6.85 | 6.85 |

![Held value against the input peak](plots/pulse_hold_against_peak.png)

![Peak error against the input peak](plots/pulse_error_against_peak.png)

## 4 Pulse train

The following table gives the other figures of the pulse train at each corner point.

| Corner | Temperature (C) | Overshoot (mV) | Supply current (uA) | Readout gain (V/V) | Linearity (mV) |
|---|---|---|---|---|---|
| tt | -40 | 0.00 | 219.5 | 0.845 | 0.13 |
| tt | 27 | 0.00 | 221.1 | 0.846 | 0.14 |
| tt | 85 | 0.00 | 221.9 | 0.846 | 0.15 |
| ss | -40 | 0.00 | 216.4 | 0.844 | 0.24 |
| ss | 27 | 0.00 | 218.9 | 0.845 | 0.28 |
| ss | 85 | 0.00 | 220.3 | 0.845 | 0.32 |
| ff | -40 | 0.00 | 220.6 | 0.846 | 0.08 |
| ff | 27 | 0.00 | 221.9 | 0.847 | 0.07 |
| ff | 85 | 0.00 | 222.6 | 0.847 | 0.07 |

## 5 Mismatch

The following table gives the sigma of the signed peak error over the 40 samples. The largest error magnitude in any sample is 13.02 mV.

| Peak (V) | Sigma (mV) | Limit (mV) |
|---|---|---|
| 0.5 | 2.13 | 5.00 |
| 1.0 | 2.13 |  |
| 1.5 | 2.17 | 5.00 |
| 2.0 | 2.24 |  |
| 2.5 | 2.37 | 5.00 |

![Peak error against the input peak in every sample](plots/mismatch_error_against_peak.png)

## 6 Droop

The following table gives the largest slope of the held value (V/s) while holding each level, and the larger of the two. The limit of 5 V/s applies at 27 C.

| Corner | Temperature (C) | 2.5 V hold | 0.5 V hold | Worst |
|---|---|---|---|---|
| tt | -40 | 0.0162 | 0.00483 | 0.0162 |
| tt | 27 | 0.0921 | 0.0781 | 0.0921 |
| tt | 85 | 0.956 | 0.163 | 0.956 |
| ss | -40 | 0.00685 | 0.00596 | 0.00685 |
| ss | 27 | 0.0367 | 0.0474 | 0.0474 |
| ss | 85 | 0.67 | 0.425 | 0.67 |
| ff | -40 | 0.00475 | 0.00761 | 0.00761 |
| ff | 27 | 0.181 | 0.0954 | 0.181 |
| ff | 85 | 0.789 | 5.38 | 5.38 |

![Change of a held 2.5 V at 27 C](plots/droop_drift_2v5.png)

![Change of a held 0.5 V at 27 C](plots/droop_drift_0v5.png)

![Change of a held 2.5 V at -40 C and 85 C](plots/droop_range_drift_2v5.png)

![Change of a held 0.5 V at -40 C and 85 C](plots/droop_range_drift_0v5.png)
