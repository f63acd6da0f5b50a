# ------------------------------------------------------------------
# sigma.py -- spread of the peak error over mismatch samples
# ------------------------------------------------------------------

import statistics

PEAKS = {"sigma_0v5": 0.5, "sigma_1v5": 1.5, "sigma_2v5": 2.5}


def postprocess(results, conditions):
    peaks = results["peak"]
    errors = results["error"]
    if len(peaks) != len(errors) or not peaks:
        raise ValueError("peak and error columns differ in length or are empty")

    spread = {}
    for name, peak in PEAKS.items():
        chosen = [error for level, error in zip(peaks, errors) if abs(level - peak) < 1e-6]
        if len(chosen) < 2:
            raise ValueError(f"{len(chosen)} samples at the {peak} V peak")
        spread[name] = [statistics.stdev(chosen)]
    return spread
