"""Supply current in power-down and active, from one transient."""

from .table import MeasureError, main, read
from .waveform import crossing, window_mean

SETTLE = 20e-6   # after PD falls, before the active window
WINDOW = 5e-6


def currents(time, supply, pd):
    half = pd.max() / 2
    if pd[0] < half:
        raise MeasureError("PD is not high at the start")
    released = crossing(time, pd, half, rising=False)
    if released < 2 * WINDOW or time[-1] < released + SETTLE + WINDOW:
        raise MeasureError("the run is too short for both windows")
    idle = window_mean(time, supply, released - WINDOW, released - 0.1e-6)
    active = window_mean(time, supply, released + SETTLE, released + SETTLE + WINDOW)
    return {"ipd_ua": idle * 1e6, "iactive_ua": active * 1e6}


def compute(folder):
    table = read(folder / "current.txt", ["time", "supply", "v(pd)"])
    return currents(table["time"], table["supply"], table["v(pd)"])


if __name__ == "__main__":
    main(compute)
