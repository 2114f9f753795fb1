import math

import numpy as np

from measure.table import MeasureError, read
from measure.wakeup import BAND, FINAL_WINDOW
from measure.waveform import settled_at, window_mean

STAGES = 4              # first-order lags in the model's core chain
TNOM = 27.0
VNOM = 1.2
DEAD_WIDTH = 5e-3       # softplus width of the enhancer's dead zone
STEP = 1e-9             # time step of the buffer fit's own integration
TAIL = (0.6, 0.1)       # share of the small step over which the buffer's time constant is read
LOAD = 100e3            # resistive load of the buffer bench

CORE_COLUMNS = ["time", "v(vbg)", "i(vdd)", "i(vibuf)"]
BUFFER_COLUMNS = ["time", "v(vref)", "v(inp)", "i(vdd)"]


# RECORDS

def read_record(path, names, stop):
    """A block bench's table, which must reach its run's stop time."""
    table = read(path, names)
    time = table["time"]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{path}: the run stops at {time[-1]:g} s, before {stop:g} s")
    return table


def core_point(table, release):
    """Settled vbg, supply currents and the buffer bias of one core run."""
    time, vbg = table["time"], table["v(vbg)"]
    end = time[-1]
    if end - release < 3 * FINAL_WINDOW:
        raise MeasureError("the core run ends too soon after PD falls")
    if release < 0.2e-6:
        raise MeasureError("the core run has no power-down phase")
    return {
        "vbg": window_mean(time, vbg, end - FINAL_WINDOW, end),
        "active": -window_mean(time, table["i(vdd)"], end - FINAL_WINDOW, end),
        "powerdown": -window_mean(time, table["i(vdd)"], release / 2, release * 0.95),
        "ibuf": window_mean(time, table["i(vibuf)"], end - FINAL_WINDOW, end),
    }


def start_time(table, release):
    """PD falling to vbg within the wake-up band of its final value."""
    time, vbg = table["time"], table["v(vbg)"]
    final = core_point(table, release)["vbg"]
    if final <= 0.1:
        raise MeasureError(f"the core did not start (vbg {final:.3f} V)")
    return settled_at(time, vbg, final, BAND, after=release) - release


# STATIC VREF

def fit_vref(temperatures, supply, corner_temp, corner_vdd):
    """Cubic in temperature at the corner's supply and a line in supply at its temperature.

    temperatures holds (temperature, VREF) at corner_vdd, supply one (VDD, VREF) at corner_temp.
    """
    temps = np.array([point[0] for point in temperatures], dtype=float)
    values = np.array([point[1] for point in temperatures], dtype=float)
    if len(np.unique(temps)) < 4:
        raise MeasureError("the cubic needs four distinct temperatures")
    if not np.any(np.isclose(temps, corner_temp)):
        raise MeasureError("no temperature point at the corner's own temperature")
    other_vdd, other_vref = supply
    if abs(other_vdd - corner_vdd) < 1e-3:
        raise MeasureError("the supply line needs a second supply")

    c3, c2, c1, c0 = np.polyfit(temps - TNOM, values, 3)
    at_corner = float(values[np.isclose(temps, corner_temp)][0])
    slope = (other_vref - at_corner) / (other_vdd - corner_vdd)
    return {
        "vref0": float(c0) - slope * (corner_vdd - VNOM),
        "tc1": float(c1),
        "tc2": float(c2),
        "tc3": float(c3),
        "supply_slope": float(slope),
    }


def vref_at(parameters, temperature, vdd):
    """The model's settled VREF, as the Verilog-A writes it."""
    delta = temperature - TNOM
    p = parameters
    return p["vref0"] + delta * (p["tc1"] + delta * (p["tc2"] + delta * p["tc3"])) + p["supply_slope"] * (vdd - VNOM)


# CORE CHAIN

def chain_response(time, tau, stages=STAGES):
    """Output of a chain of equal first-order lags, all at zero, after a unit step at time zero."""
    x = np.maximum(np.asarray(time, dtype=float), 0) / tau
    term = np.ones_like(x)
    total = np.ones_like(x)
    for k in range(1, stages):
        term = term * x / k
        total = total + term
    return 1 - np.exp(-x) * total


def chain_settle_factor(stages=STAGES, band=BAND):
    """Settling time of the chain into the band, in units of its time constant."""
    low, high = 0.0, 100.0
    for _ in range(100):
        middle = (low + high) / 2
        if 1 - chain_response(middle, 1.0, stages) > band:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def fit_chain(settle_time):
    """Time constant of the chain that settles into the band with the transistors."""
    if not settle_time > 0:
        raise MeasureError(f"no settling time to fit ({settle_time:g} s)")
    return settle_time / chain_settle_factor()


# OUTPUT BUFFER

def softplus(x, width=DEAD_WIDTH):
    return width * np.logaddexp(0, x / width)


def buffer_rate(error, tau, pull, dead, slew, boost):
    """dV/dt of the model's buffer output for an error vbg - VREF, as the Verilog-A writes it."""
    drive = pull * (softplus(error - dead) - softplus(-error - dead))
    return error / tau + boost * slew * np.tanh(drive / slew)


def buffer_response(time, vin, start, tau, pull, dead, slew, boost, target=None):
    """The model's buffer output on a uniform time grid by the midpoint rule, or with a target
    waveform its RMS distance from it."""
    shape = np.broadcast(np.asarray(pull), np.asarray(dead), np.asarray(slew)).shape
    out = np.full(shape, float(start))
    trace = None if target is not None else np.empty((len(time),) + shape)
    squares = np.zeros(shape)
    for index in range(1, len(time)):
        step = time[index] - time[index - 1]
        vmid = (vin[index] + vin[index - 1]) / 2
        half = out + step / 2 * buffer_rate(vin[index - 1] - out, tau, pull, dead, slew, boost)
        out = out + step * buffer_rate(vmid - half, tau, pull, dead, slew, boost)
        if target is None:
            trace[index] = out
        else:
            squares += (out - target[index]) ** 2
    if target is None:
        trace[0] = start
        return trace
    return np.sqrt(squares / (len(time) - 1))


def step_edge(time, vin):
    """Time and size of the one input step of a buffer record."""
    initial, final = vin[0], vin[-1]
    size = final - initial
    if abs(size) < 1e-3:
        raise MeasureError("the buffer input does not step")
    moved = np.nonzero(np.abs(vin - initial) > abs(size) / 2)[0]
    return float(time[moved[0]]), float(size)


def buffer_offset(table):
    time = table["time"]
    end = time[-1]
    return window_mean(time, table["v(vref)"] - table["v(inp)"], end - FINAL_WINDOW / 2, end)


def buffer_tau(table):
    """Normal-mode time constant, from the log-linear tail of a small step."""
    time, vout, vin = table["time"], table["v(vref)"], table["v(inp)"]
    edge, size = step_edge(time, vin)
    error = (vin + buffer_offset(table) - vout) / size
    after = time > edge
    upper, lower = TAIL
    below_upper = np.nonzero(after & (error < upper))[0]
    below_lower = np.nonzero(after & (error < lower))[0]
    if len(below_upper) == 0 or len(below_lower) == 0:
        raise MeasureError("the buffer output does not settle after the small step")
    first, last = below_upper[0], below_lower[0]
    if last - first < 5:
        raise MeasureError("too few samples in the tail of the small step")
    t, e = time[first:last], error[first:last]
    if np.any(e <= 0):
        raise MeasureError("the buffer overshoots inside the tail window")
    slope = np.polyfit(t, np.log(e), 1)[0]
    if not slope < 0:
        raise MeasureError("the error of the small step does not decay")
    return -1 / slope


def buffer_pull(table, tau):
    """Enhancer pull, dead zone and slew that best follow the boosted step, with the normal-mode tau."""
    time, vout, vin = table["time"], table["v(vref)"], table["v(inp)"]
    edge, size = step_edge(time, vin)
    offset = buffer_offset(table)
    grid = np.arange(max(edge - 0.1e-6, time[0]), time[-1], STEP)
    vin_grid = np.interp(grid, time, vin + offset)
    vout_grid = np.interp(grid, time, vout)

    def search(pulls, deads, slews):
        p, d, s = np.meshgrid(pulls, deads, slews, indexing="ij")
        cost = buffer_response(grid, vin_grid, vout_grid[0], tau, p, d, s, 1.0, target=vout_grid)
        best = np.unravel_index(np.argmin(cost), cost.shape)
        return best, float(p[best]), float(d[best]), float(s[best]), float(cost[best])

    pulls = np.geomspace(0.5e6, 500e6, 25)
    deads = np.linspace(0.0, 0.08, 17)
    slews = np.geomspace(0.05e6, 10e6, 12)
    best, pull, dead, slew, cost = search(pulls, deads, slews)
    if best[2] == len(slews) - 1:
        raise MeasureError("the enhancer's slew lies beyond the fit's range")

    # finer grid about the best point
    best, pull, dead, slew, cost = search(np.geomspace(pull / 1.35, pull * 1.35, 9),
                                          np.linspace(max(dead - 0.005, 0.0), dead + 0.005, 11),
                                          np.geomspace(slew / 1.3, slew * 1.3, 9))
    return pull, dead, slew, cost


def fit_buffer(normal, boosted):
    """The buffer's parameters from its two step records."""
    tau = buffer_tau(normal)
    pull, dead, slew, residual = buffer_pull(boosted, tau)
    end = normal["time"][-1]
    return {
        "tau_buffer": tau,
        "pull": pull,
        "dead_zone": dead,
        "slew": slew,
        "offset": buffer_offset(normal),
        "residual": residual,
        "quiescent": -window_mean(normal["time"], normal["i(vdd)"] + normal["v(vref)"] / LOAD,
                                  end - FINAL_WINDOW, end),
    }


# MODEL CARD

CARD_ORDER = ["vref0", "tc1", "tc2", "tc3", "supply_slope", "tnom", "vnom", "tau_core", "tau_kick",
              "tau_buffer", "pull", "dead_zone", "dead_width", "slew_limit", "iactive", "ipd"]


def model_card(name, parameters):
    """An ngspice .model line for the compiled Verilog-A."""
    values = dict(parameters, tnom=TNOM, vnom=VNOM, dead_width=DEAD_WIDTH)
    missing = [key for key in CARD_ORDER if key not in values]
    if missing:
        raise MeasureError(f"model parameters missing: {', '.join(missing)}")
    for key in CARD_ORDER:
        if not math.isfinite(values[key]):
            raise MeasureError(f"model parameter {key} is not finite")
    fields = "\n".join(f"+ {key}={values[key]:.8g}" for key in CARD_ORDER)
    return f".model {name} safestartref\n{fields}\n"
