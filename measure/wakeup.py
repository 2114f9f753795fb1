"""Wake-up figures: PD falling to VREF within 0.5% of its final value."""

from .table import MeasureError, main, read
from .waveform import crossing, settled_at, window_mean

BAND = 0.005         # of the final value
HALF = 0.5           # of the final value, for the rise time
FINAL_WINDOW = 1e-6  # averaged at the end of the run
STEP_WINDOW = 0.5e-6 # after FASTCHG falls


def last_fall(time, pd, level):
    """The last falling crossing of PD: the release that the figures follow."""
    above = pd > level
    falls = [index for index in range(1, len(time)) if above[index - 1] and not above[index]]
    if not falls:
        raise MeasureError(f"PD never falls through {level:g}")
    return crossing(time, pd, level, rising=False, after=time[falls[-1] - 1])


def rise_time(time, vref, released, final, fraction=HALF):
    """PD falling to VREF's first rise through a fraction of its final value."""
    if not final > 0:
        raise MeasureError(f"no positive final value to rise to ({final:g} V)")
    if vref[time >= released][0] >= fraction * final:
        raise MeasureError(f"VREF is above {fraction:.0%} of its final value when PD falls")
    return crossing(time, vref, fraction * final, rising=True, after=released) - released


def half_rise_us(time, vref, pd):
    """PD falling to VREF at half its final value, in microseconds."""
    high = pd.max()
    if not high > 0:
        raise MeasureError("PD never rises")
    released = last_fall(time, pd, high / 2)
    end = time[-1]
    if end - released < 3 * FINAL_WINDOW:
        raise MeasureError("the run ends too soon after PD falls")
    final = window_mean(time, vref, end - FINAL_WINDOW, end)
    return rise_time(time, vref, released, final) * 1e6


def figures(time, vref, pd, fastchg, ready):
    high = max(pd.max(), fastchg.max(), ready.max())
    if high <= 0:
        raise MeasureError("the logic levels never rise")
    half = high / 2
    released = last_fall(time, pd, half)

    end = time[-1]
    if end - released < 3 * FINAL_WINDOW:
        raise MeasureError("the run ends too soon after PD falls")
    final = window_mean(time, vref, end - FINAL_WINDOW, end)
    before = window_mean(time, vref, end - 2 * FINAL_WINDOW, end - FINAL_WINDOW)
    settled = settled_at(time, vref, final, BAND, after=released)

    boost_end = crossing(time, fastchg, half, rising=False, after=released)
    ready_rise = crossing(time, ready, half, rising=True, after=released)
    base = float(vref[time <= boost_end][-1])
    after_boost = (time >= boost_end) & (time <= boost_end + STEP_WINDOW)
    step = float(max(abs(vref[after_boost] - base).max(), 0.0))
    at_ready = float(vref[time <= ready_rise][-1])
    peak = float(vref[time >= released].max())

    return {
        "wakeup_us": (settled - released) * 1e6,
        "vref_v": final,
        "vref_drift_mv": (final - before) * 1e3,
        "fastchg_step_mv": step * 1e3,
        "vref_at_ready_v": at_ready,
        "ready_margin_us": (ready_rise - settled) * 1e6,
        "overshoot_pct": (peak - final) / final * 100,
    }


def compute(folder):
    names = ["time", "v(vref)", "v(pd)", "v(fastchg)", "v(ready)"]
    table = read(folder / "wakeup.txt", names)
    return figures(*(table[name] for name in names))


if __name__ == "__main__":
    main(compute)
