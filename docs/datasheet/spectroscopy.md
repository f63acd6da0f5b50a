# Spectroscopy channel datasheet

Made on 2026-12-23 by `make datasheet` (CACE 2.13.0, run RUN_2026-12-23_12-03-03), on the RC-extracted netlist of the channel's sign-off layout. Every figure below comes from that run.

Peak detect and hold channel with a 2 pF hold capacitor, for CR-RC2 pulses of 1 us peaking time and peaks from 0.5 V to 2.5 V, on the SKY130 5 V devices at 3.3 V. The channel tracks a shaped pulse on `in`, holds its peak on the hold capacitor until `rst` is asserted, and gives a source-follower copy of the held value on `out`.

## 1 Conditions

The figures are given at the three corner points of the sign-off, each at -40 C, 27 C and 85 C. A corner point sets the process, the supply and the corner of the resistors and capacitors.

| Corner | Process | vdd (V) | Resistors | Capacitors |
|---|---|---|---|---|
| tt | tt | 3.3 | nom | nom |
| ss | ss | 3.0 | high | high |
| ff | ff | 3.6 | low | low |

The benches are the sign-off's own, with 10 uA into `ibias` and 1 pF on `out`. The pulse train runs five CR-RC2 pulses, 2.5 V first and 0.5 V last, and reads each held value five peaking times after its peak. The droop bench holds 2.5 V and then 0.5 V for 100 us each. The mismatch run repeats the pulse train in 40 samples at tt, 27 C.

## 2 Summary

CACE's summary of the run gives each result's extreme over every corner point and sample against the specification's limit. The droop limit holds at 27 C only, so the cold and hot droop carries none. Linearity is a stretch row, shown but not binding.

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Peak error           | ngspice              | error                |          -33 mV |  -9.261 mV | | |        33 mV |  -3.176 mV |   Pass ✅    |
| Overshoot            | ngspice              | overshoot            | | | | |        10 mV |   0.000 mV |   Pass ✅    |
| Supply current       | ngspice              | idd                  | | | | |       300 uA | 222.636 uA |   Pass ✅    |
| Readout gain         | ngspice              | gain                 |        0.75 V/V |  0.837 V/V | | | | |   Pass ✅    |
| Linearity            | ngspice              | inl                  | | | | |         1 mV |   0.336 mV |   Pass ✅    |
| Error sigma at 0.5 V | ngspice              | sigma_0v5            | | | | |         5 mV |   2.770 mV |   Pass ✅    |
| Error sigma at 1.5 V | ngspice              | sigma_1v5            | | | | |         5 mV |   2.600 mV |   Pass ✅    |
| Error sigma at 2.5 V | ngspice              | sigma_2v5            | | | | |         5 mV |   2.596 mV |   Pass ✅    |
| Peak error, every sample | ngspice              | error                |          -33 mV | -12.733 mV | | |        33 mV |   1.812 mV |   Pass ✅    |
| Droop at 27 C        | ngspice              | droop                | | | | |        5 V/s |  0.179 V/s |   Pass ✅    |
| Droop, cold and hot  | ngspice              | droop                |             any |  0.008 V/s | | |          any |  4.948 V/s |   Pass ✅    |

## 3 Peak error

The following table gives the signed error Vhold - Vpeak (mV) at each peak, and the largest magnitude over the five peaks, against a limit of 33.00 mV.

| Corner | Temperature (C) | 0.5 V | 1.0 V | 1.5 V | 2.0 V | 2.5 V | Worst |
|---|---|---|---|---|---|---|---|
| tt | -40 | -4.01 | -4.33 | -4.73 | -5.26 | -6.01 | 6.01 |
| tt | 27 | -4.04 | -4.65 | -5.20 | -5.90 | -6.85 | 6.85 |
| tt | 85 | -3.63 | -4.54 | -5.24 | -6.10 | -7.25 | 7.25 |
| ss | -40 | -4.28 | -4.65 | -5.25 | -6.06 | -7.25 | 7.25 |
| ss | 27 | -4.43 | -5.12 | -5.92 | -6.96 | -8.48 | 8.48 |
| ss | 85 | -4.15 | -5.17 | -6.16 | -7.42 | -9.26 | 9.26 |
| ff | -40 | -3.85 | -4.15 | -4.42 | -4.77 | -5.25 | 5.25 |
| ff | 27 | -3.75 | -4.32 | -4.71 | -5.19 | -5.81 | 5.81 |
| ff | 85 | -3.18 | -4.03 | -4.54 | -5.14 | -5.90 | 5.90 |

![Held value against the input peak](plots/pulse_hold_against_peak.png)

![Peak error against the input peak](plots/pulse_error_against_peak.png)

## 4 Pulse train

The following table gives the other figures of the pulse train at each corner point.

| Corner | Temperature (C) | Overshoot (mV) | Supply current (uA) | Readout gain (V/V) | Linearity (mV) |
|---|---|---|---|---|---|
| tt | -40 | 0.00 | 215.4 | 0.840 | 0.15 |
| tt | 27 | 0.00 | 219.2 | 0.840 | 0.15 |
| tt | 85 | 0.00 | 221.3 | 0.840 | 0.14 |
| ss | -40 | 0.00 | 211.8 | 0.837 | 0.29 |
| ss | 27 | 0.00 | 216.3 | 0.837 | 0.31 |
| ss | 85 | 0.00 | 219.0 | 0.837 | 0.34 |
| ff | -40 | 0.00 | 217.5 | 0.843 | 0.08 |
| ff | 27 | 0.00 | 220.8 | 0.842 | 0.07 |
| ff | 85 | 0.00 | 222.6 | 0.842 | 0.13 |

## 5 Mismatch

The following table gives the sigma of the signed peak error over the 40 samples. The largest error magnitude in any sample is 12.73 mV.

| Peak (V) | Sigma (mV) | Limit (mV) |
|---|---|---|
| 0.5 | 2.77 | 5.00 |
| 1.0 | 2.64 |  |
| 1.5 | 2.60 | 5.00 |
| 2.0 | 2.58 |  |
| 2.5 | 2.60 | 5.00 |

![Peak error against the input peak in every sample](plots/mismatch_error_against_peak.png)

## 6 Droop

The following table gives the largest slope of the held value (V/s) while holding each level, and the larger of the two. The limit of 5 V/s applies at 27 C.

| Corner | Temperature (C) | 2.5 V hold | 0.5 V hold | Worst |
|---|---|---|---|---|
| tt | -40 | 0.0106 | 0.00727 | 0.0106 |
| tt | 27 | 0.087 | 0.088 | 0.088 |
| tt | 85 | 0.99 | 0.0877 | 0.99 |
| ss | -40 | 0.00591 | 0.00775 | 0.00775 |
| ss | 27 | 0.0418 | 0.0558 | 0.0558 |
| ss | 85 | 0.673 | 0.454 | 0.673 |
| ff | -40 | 0.0077 | 0.0166 | 0.0166 |
| ff | 27 | 0.179 | 0.114 | 0.179 |
| ff | 85 | 0.554 | 4.95 | 4.95 |

![Change of a held 2.5 V at 27 C](plots/droop_drift_2v5.png)

![Change of a held 0.5 V at 27 C](plots/droop_drift_0v5.png)

![Change of a held 2.5 V at -40 C and 85 C](plots/droop_range_drift_2v5.png)

![Change of a held 0.5 V at -40 C and 85 C](plots/droop_range_drift_0v5.png)
