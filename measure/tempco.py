"""Temperature coefficient of VREF by the box method."""

import numpy as np

from .table import MeasureError, main, read

T_LOW, T_HIGH = -40.0, 125.0


def box_ppm(temperature, vref):
    if temperature.min() > T_LOW or temperature.max() < T_HIGH:
        raise MeasureError(f"the sweep covers {temperature.min():g} to {temperature.max():g} C, not {T_LOW:g} to {T_HIGH:g} C")
    mean = vref.mean()
    if mean <= 0:
        raise MeasureError("VREF is not positive")
    return (vref.max() - vref.min()) / mean / (T_HIGH - T_LOW) * 1e6


def compute(folder):
    table = read(folder / "tempco.txt", ["temperature", "vref", "core"])
    temperature, vref, core = table["temperature"], table["vref"], table["core"]
    return {
        "tc_ppm": box_ppm(temperature, vref),
        "vref_min_v": float(vref.min()),
        "vref_max_v": float(vref.max()),
        "core_min_ua": float(np.min(core)) * 1e6,
        "core_max_ua": float(np.max(core)) * 1e6,
    }


if __name__ == "__main__":
    main(compute)
