"""Settled VREF after a supply ramp."""

from .table import MeasureError, main, read
from .waveform import window_mean

WINDOW = 2e-6


def compute(folder):
    table = read(folder / "ramp.txt", ["time", "v(vref)", "v(vdd)", "core"])
    time = table["time"]
    if time[-1] < 4 * WINDOW:
        raise MeasureError("the run is too short")
    end = time[-1]
    return {
        "vref_v": window_mean(time, table["v(vref)"], end - WINDOW, end),
        "core_ua": window_mean(time, table["core"], end - WINDOW, end) * 1e6,
    }


if __name__ == "__main__":
    main(compute)
