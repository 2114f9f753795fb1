"""Loop gain by Middlebrook's double injection, and its margins.

The deck breaks the loop between the driving side y and the driven side x with
a series source vinj (plus at x) and runs two AC analyses: one with 1 V in
vinj, writing v(x) and v(y), and one with 1 A pushed into y, writing i(vinj).
"""

import numpy as np

from .table import MeasureError, main, read


def loop_gain(vx, vy, ivinj):
    """T from the voltage run (vx, vy) and the current run (current through vinj from x to y, 1 A injected)."""
    voltage_ratio = -vy / vx
    into_driven = -ivinj
    into_driver = 1.0 - into_driven
    current_ratio = into_driver / into_driven
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margins(frequency, gain):
    """Phase margin, unity-gain frequency, gain margin and the peak of |T| above crossover."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if not below.size:
        raise MeasureError("the loop gain never falls below 1")
    # A loop that is positive at DC starts at -180 degrees, so its margin comes out at zero or below.
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if phase[0] > 90.0:
        phase -= 360.0
    k = below[0]
    fraction = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    crossover = np.exp(np.log(frequency[k - 1]) + fraction * (np.log(frequency[k]) - np.log(frequency[k - 1])))
    phase_at = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    margin = (180.0 + phase_at + 180.0) % 360.0 - 180.0
    result = {"pm_deg": margin, "ugf_hz": crossover, "dc_gain_db": 20 * np.log10(magnitude[0])}

    above = slice(k, None)
    result["peak_db"] = float(20 * np.log10(magnitude[above].max()))
    turned = np.nonzero(phase[k:] <= -180.0)[0]
    if turned.size:
        j = k + turned[0]
        result["gain_margin_db"] = float(-20 * np.log10(magnitude[j]))
    return result


def compute(folder):
    modes = sorted(path.name[len("loop_"):-len("_v.txt")] for path in folder.glob("loop_*_v.txt"))
    if not modes:
        raise MeasureError(f"{folder}: no loop_*_v.txt table")
    figures, worst = {}, None
    for mode in modes:
        voltage = read(folder / f"loop_{mode}_v.txt", ["frequency", "v(x)", "v(y)"])
        current = read(folder / f"loop_{mode}_i.txt", ["frequency", "i(vinj)"])
        if not np.allclose(voltage["frequency"].real, current["frequency"].real):
            raise MeasureError(f"mode {mode}: the two runs have different frequencies")
        gain = loop_gain(voltage["v(x)"], voltage["v(y)"], current["i(vinj)"])
        found = margins(voltage["frequency"].real, gain)
        for name, value in found.items():
            figures[f"{name.rsplit('_', 1)[0]}_{mode}_{name.rsplit('_', 1)[1]}"] = value
        if worst is None or found["pm_deg"] < worst:
            worst = found["pm_deg"]
    figures["pm_deg"] = worst
    return figures


if __name__ == "__main__":
    main(compute)
