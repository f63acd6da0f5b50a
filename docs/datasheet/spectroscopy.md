# Spectroscopy channel datasheet

Made on 2026-12-23 by `make datasheet` (CACE 2.13.0, run RUN_2026-12-23_19-27-02), on the RC-extracted netlist of the channel's sign-off layout. Every figure below comes from that run.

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
| Peak error           | ngspice              | error                |          -33 mV | -10.726 mV | | |        33 mV |  -4.746 mV |   Pass ✅    |
| Overshoot            | ngspice              | overshoot            | | | | |        10 mV |   0.000 mV |   Pass ✅    |
| Supply current       | ngspice              | idd                  | | | | |       300 uA | 222.988 uA |   Pass ✅    |
| Readout gain         | ngspice              | gain                 |        0.75 V/V |  0.837 V/V | | | | |   Pass ✅    |
| Linearity            | ngspice              | inl                  | | | | |         1 mV |   0.315 mV |   Pass ✅    |
| Error sigma at 0.5 V | ngspice              | sigma_0v5            | | | | |         5 mV |   2.822 mV |   Pass ✅    |
| Error sigma at 1.5 V | ngspice              | sigma_1v5            | | | | |         5 mV |   2.762 mV |   Pass ✅    |
| Error sigma at 2.5 V | ngspice              | sigma_2v5            | | | | |         5 mV |   2.878 mV |   Pass ✅    |
| Peak error, every sample | ngspice              | error                |          -33 mV | -14.097 mV | | |        33 mV |   1.963 mV |   Pass ✅    |
| Droop at 27 C        | ngspice              | droop                | | | | |        5 V/s |  0.183 V/s |   Pass ✅    |
| Droop, cold and hot  | ngspice              | droop                |             any |  0.010 V/s | | |          any |  5.377 V/s |   Pass ✅    |

## 3 Peak error

The following table gives the signed error Vhold - Vpeak (mV) at each peak, and the largest magnitude over the five peaks, against a limit of 33.00 mV.

| Corner | Temperature (C) | 0.5 V | 1.0 V | 1.5 V | 2.0 V | 2.5 V | Worst |
|---|---|---|---|---|---|---|---|
| tt | -40 | -5.75 | -6.10 | -6.53 | -7.08 | -7.83 | 7.83 |
| tt | 27 | -5.64 | -6.30 | -6.89 | -7.61 | -8.58 | 8.58 |
| tt | 85 | -5.11 | -6.08 | -6.83 | -7.71 | -8.87 | 8.87 |
| ss | -40 | -5.91 | -6.28 | -6.90 | -7.71 | -8.89 | 8.89 |
| ss | 27 | -5.94 | -6.65 | -7.47 | -8.52 | -10.03 | 10.03 |
| ss | 85 | -5.55 | -6.61 | -7.63 | -8.90 | -10.73 | 10.73 |
| ff | -40 | -5.73 | -6.09 | -6.40 | -6.78 | -7.29 | 7.29 |
| ff | 27 | -5.48 | -6.11 | -6.55 | -7.07 | -7.72 | 7.72 |
| ff | 85 | -4.75 | -5.68 | -6.25 | -6.90 | -7.70 | 7.70 |

![Held value against the input peak](plots/pulse_hold_against_peak.png)

![Peak error against the input peak](plots/pulse_error_against_peak.png)

## 4 Pulse train

The following table gives the other figures of the pulse train at each corner point.

| Corner | Temperature (C) | Overshoot (mV) | Supply current (uA) | Readout gain (V/V) | Linearity (mV) |
|---|---|---|---|---|---|
| tt | -40 | 0.00 | 215.8 | 0.840 | 0.14 |
| tt | 27 | 0.00 | 219.5 | 0.840 | 0.14 |
| tt | 85 | 0.00 | 221.6 | 0.840 | 0.13 |
| ss | -40 | 0.00 | 212.2 | 0.837 | 0.27 |
| ss | 27 | 0.00 | 216.7 | 0.837 | 0.29 |
| ss | 85 | 0.00 | 219.3 | 0.837 | 0.32 |
| ff | -40 | 0.00 | 218.0 | 0.843 | 0.07 |
| ff | 27 | 0.00 | 221.2 | 0.842 | 0.07 |
| ff | 85 | 0.00 | 223.0 | 0.842 | 0.14 |

## 5 Mismatch

The following table gives the sigma of the signed peak error over the 40 samples. The largest error magnitude in any sample is 14.10 mV.

| Peak (V) | Sigma (mV) | Limit (mV) |
|---|---|---|
| 0.5 | 2.82 | 5.00 |
| 1.0 | 2.75 |  |
| 1.5 | 2.76 | 5.00 |
| 2.0 | 2.80 |  |
| 2.5 | 2.88 | 5.00 |

![Peak error against the input peak in every sample](plots/mismatch_error_against_peak.png)

## 6 Droop

The following table gives the largest slope of the held value (V/s) while holding each level, and the larger of the two. The limit of 5 V/s applies at 27 C.

| Corner | Temperature (C) | 2.5 V hold | 0.5 V hold | Worst |
|---|---|---|---|---|
| tt | -40 | 0.00964 | 0.00535 | 0.00964 |
| tt | 27 | 0.0855 | 0.0815 | 0.0855 |
| tt | 85 | 0.949 | 0.165 | 0.949 |
| ss | -40 | 0.0109 | 0.00402 | 0.0109 |
| ss | 27 | 0.0391 | 0.046 | 0.046 |
| ss | 85 | 0.673 | 0.425 | 0.673 |
| ff | -40 | 0.012 | 0.00783 | 0.012 |
| ff | 27 | 0.183 | 0.106 | 0.183 |
| ff | 85 | 0.798 | 5.38 | 5.38 |

![Change of a held 2.5 V at 27 C](plots/droop_drift_2v5.png)

![Change of a held 0.5 V at 27 C](plots/droop_drift_0v5.png)

![Change of a held 2.5 V at -40 C and 85 C](plots/droop_range_drift_2v5.png)

![Change of a held 0.5 V at -40 C and 85 C](plots/droop_range_drift_0v5.png)
