import math

import numpy as np

from measure.table import MeasureError, read
from measure.wakeup import BAND, FINAL_WINDOW
from measure.waveform import crossing, settled_at, window_mean

TNOM = 27.0
VNOM = 1.2
DEAD_WIDTH = 5e-3       # softplus width of the enhancer's dead zone
STEP = 1e-9             # time step of the buffer fit's own integration
TAIL = (0.6, 0.1)       # share of the small step over which the buffer's time constant is read
LOAD = 100e3            # resistive load of the buffer bench

GATE_STEP = 0.02        # span of a gate's input over which it opens
GATE_WIDTH = 2e-3
RISE_POINTS = (0.1, 0.5, 0.9)
KNEE = RISE_POINTS[-1]  # core fraction at which the rise hands over to the settling stage
OVERDRIVE_MIN = 1.02
FIT_STEP = 5e-9         # time step of the core fit's own integration
FIT_TOLERANCE = 0.15    # largest relative miss of a fitted time
SIMPLEX_ROUNDS = 3
SIMPLEX_STEPS = 300
INPUT_WIDTH = 0.01      # of the buffer's input threshold
FOOT_GAP = 0.05         # input above the output's foot where the halfway search begins
THRESHOLD_STEP = 5e-9   # time step of the threshold fit's own integration

CORE_COLUMNS = ["time", "v(vbg)", "i(vdd)", "i(vibuf)"]
BUFFER_COLUMNS = ["time", "v(vref)", "v(inp)", "i(vdd)"]
REPLAY_COLUMNS = ["time", "v(vref)", "v(inp)"]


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


def start_times(table, release):
    """PD falling to vbg at 10, 50 and 90% of its final value and into the wake-up band."""
    time, vbg = table["time"], table["v(vbg)"]
    final = core_point(table, release)["vbg"]
    if final <= 0.1:
        raise MeasureError(f"the core did not start (vbg {final:.3f} V)")
    times = [crossing(time, vbg, level * final, rising=True, after=release) - release for level in RISE_POINTS]
    times.append(settled_at(time, vbg, final, BAND, after=release) - release)
    return np.array(times)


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


# CORE START

def softplus(x, width=DEAD_WIDTH):
    return width * np.logaddexp(0, x / width)


def gate(x):
    """Smooth step from 0 to 1 as x goes from -GATE_STEP to 0."""
    return (softplus(x + GATE_STEP, GATE_WIDTH) - softplus(x, GATE_WIDTH)) / GATE_STEP


def core_response(time, dead, tau, overdrive, settle):
    """The model's core fraction after PD falls at time zero, as the Verilog-A writes it.

    Each step is exact for the two lags with their drive held at its mean over the step.
    """
    time = np.asarray(time, dtype=float)
    waited = 1 - np.exp(-np.maximum(time, 0) * math.log(2) / dead)
    aim = overdrive * gate(waited - 0.5)
    aim = (aim[1:] + aim[:-1]) / 2
    rise_decay = np.exp(-np.diff(time) / tau)
    settle_decay = np.exp(-np.diff(time) / settle)
    rises = np.zeros_like(time)
    for index in range(len(rise_decay)):
        rises[index + 1] = aim[index] + (rises[index] - aim[index]) * rise_decay[index]
    handover = gate(rises - 1)
    handover = (handover[1:] + handover[:-1]) / 2
    settles = np.zeros_like(time)
    for index in range(len(settle_decay)):
        settles[index + 1] = handover[index] + (settles[index] - handover[index]) * settle_decay[index]
    clipped = 1 - softplus(1 - rises, GATE_WIDTH)
    return KNEE * clipped + (1 - KNEE) * settles


def response_times(parameters, stop):
    """10, 50 and 90% and band times of the model's core fraction, or None where it misses one."""
    time = np.arange(0, stop, FIT_STEP)
    fraction = core_response(time, *parameters)
    try:
        times = [crossing(time, fraction, level, rising=True) for level in RISE_POINTS]
        times.append(settled_at(time, fraction, 1.0, BAND, after=0.0))
    except MeasureError:
        return None
    return np.array(times)


def simplex(cost, start, scale=0.3):
    """Nelder-Mead minimum of cost, restarted SIMPLEX_ROUNDS times for a fixed count of steps."""
    best = np.asarray(start, dtype=float)
    for _ in range(SIMPLEX_ROUNDS):
        points = [best] + [best + scale * unit for unit in np.eye(len(best))]
        values = [cost(point) for point in points]
        for _ in range(SIMPLEX_STEPS):
            order = np.argsort(values)
            points = [points[index] for index in order]
            values = [values[index] for index in order]
            if values[-1] - values[0] < 1e-12:
                break
            centre = np.mean(points[:-1], axis=0)
            reflected = 2 * centre - points[-1]
            reflected_value = cost(reflected)
            if reflected_value < values[0]:
                expanded = 3 * centre - 2 * points[-1]
                expanded_value = cost(expanded)
                points[-1], values[-1] = ((expanded, expanded_value) if expanded_value < reflected_value
                                          else (reflected, reflected_value))
            elif reflected_value < values[-2]:
                points[-1], values[-1] = reflected, reflected_value
            else:
                contracted = (centre + points[-1]) / 2
                contracted_value = cost(contracted)
                if contracted_value < values[-1]:
                    points[-1], values[-1] = contracted, contracted_value
                else:
                    points = [(point + points[0]) / 2 for point in points]
                    values = [cost(point) for point in points]
        best = points[int(np.argmin(values))]
        scale /= 3
    return best


def fit_times(times, unpack, start):
    """Parameters whose response meets the four times, and their largest relative miss."""
    times = np.asarray(times, dtype=float)
    if len(times) != 4 or not np.all(np.isfinite(times)) or times[0] <= 0 or np.any(np.diff(times) <= 0):
        raise MeasureError(f"start times not rising from zero: {times}")
    stop = 2 * times[-1]

    def cost(point):
        found = response_times(unpack(point), stop)
        if found is None:
            return 1e3
        return float(np.sum((found / times - 1) ** 2))

    parameters = unpack(simplex(cost, start))
    found = response_times(parameters, stop)
    if found is None:
        raise MeasureError("the fitted core start never settles")
    miss = float(np.max(np.abs(found / times - 1)))
    if miss > FIT_TOLERANCE:
        raise MeasureError(f"the core start cannot be fitted: times {np.round(times * 1e6, 3)} us, "
                           f"model {np.round(found * 1e6, 3)} us")
    return parameters, miss


def first_guess(times):
    """Overdrive, rise and dead time of a clipped lag that meets the three rise points, in closed form."""
    levels = np.array(RISE_POINTS) / KNEE

    def spans(overdrive):
        return np.log(overdrive / (overdrive - levels))

    ratio = (times[2] - times[1]) / (times[1] - times[0])
    low, high = OVERDRIVE_MIN, 100.0
    for _ in range(60):
        middle = math.sqrt(low * high)
        span = spans(middle)
        if (span[2] - span[1]) / (span[1] - span[0]) > ratio:
            low = middle
        else:
            high = middle
    span = spans(low)
    tau = (times[2] - times[0]) / (span[2] - span[0])
    return low, tau, max(times[0] - tau * span[0], 0.05 * times[0])


def fit_start(times):
    """Dead time, rise, overdrive and settling stage that meet the plain start's four times."""
    times = np.asarray(times, dtype=float)

    def unpack(point):
        return (math.exp(point[0]), math.exp(point[1]), OVERDRIVE_MIN + math.exp(point[2]), math.exp(point[3]))

    overdrive, tau, dead = first_guess(times)
    settle = (times[3] - times[2]) / math.log((1 - KNEE) / BAND)
    start = [math.log(dead), math.log(tau), math.log(overdrive - OVERDRIVE_MIN), math.log(settle)]
    (dead, tau, overdrive, settle), miss = fit_times(times, unpack, start)
    return {"dead_time": dead, "tau_core": tau, "overdrive": overdrive, "tau_settle": settle, "start_miss": miss}


def fit_kick(times, overdrive, settle):
    """Dead time and rise with KICK high, the overdrive and settling stage kept from the plain start."""
    times = np.asarray(times, dtype=float)

    def unpack(point):
        return (math.exp(point[0]), math.exp(point[1]), overdrive, settle)

    _, tau, dead = first_guess(times)
    start = [math.log(dead), math.log(tau)]
    (dead, tau, _, _), miss = fit_times(times, unpack, start)
    return {"dead_kick": dead, "tau_kick": tau, "kick_miss": miss}


# OUTPUT BUFFER

def buffer_rate(error, tau, pull, dead, slew, boost):
    """dV/dt of the model's buffer output for an error vbg - VREF, as the Verilog-A writes it."""
    drive = pull * (softplus(error - dead) - softplus(-error - dead))
    return error / tau + boost * slew * np.tanh(drive / slew)


def enabled(vin, threshold):
    """The input pair's share of the buffer's drive, as the Verilog-A writes it."""
    if threshold is None:
        return 1.0
    return 0.5 * (1 + np.tanh((vin - threshold) / INPUT_WIDTH))


def buffer_response(time, vin, start, tau, pull, dead, slew, boost, target=None, threshold=None):
    """The model's buffer output on a uniform time grid by the midpoint rule, or with a target
    waveform its RMS distance from it."""
    shape = np.broadcast(np.asarray(pull), np.asarray(dead), np.asarray(slew)).shape
    out = np.full(shape, float(start))
    trace = None if target is not None else np.empty((len(time),) + shape)
    squares = np.zeros(shape)
    for index in range(1, len(time)):
        step = time[index] - time[index - 1]
        vmid = (vin[index] + vin[index - 1]) / 2
        half = out + step / 2 * enabled(vin[index - 1], threshold) * buffer_rate(
            vin[index - 1] - out, tau, pull, dead, slew, boost)
        out = out + step * enabled(vmid, threshold) * buffer_rate(vmid - half, tau, pull, dead, slew, boost)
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


def halfway(time, vout, vin):
    """Time at which the boosted output, driven from 0 V up, is first halfway from its foot to the input.

    The foot is the output before the input moves, which sits some tens of millivolts above 0 V at 125 C.
    """
    top = vin.max()
    if top < 0.3 or vin[0] > 0.05 * top:
        raise MeasureError("the buffer input does not rise from 0 V")
    moving = np.nonzero(vin > 0.05 * top)[0][0]
    foot = window_mean(time, vout, time[0], time[moving])
    if foot > 0.5 * top:
        raise MeasureError(f"the buffer output sits at {foot:.3f} V before its input rises")
    begin = np.nonzero(vin > foot + FOOT_GAP)[0][0]
    midpoint = (vin + foot) / 2
    if vout[begin] > midpoint[begin]:
        raise MeasureError("the buffer output already follows at the foot of its input")
    taken = crossing(time, vout - midpoint, 0.0, rising=True, after=time[begin])
    if np.interp(taken, time, vin) > 0.95 * top:
        raise MeasureError("the buffer output follows only at the top of its input")
    return taken


def fit_threshold(table, buffer):
    """input_min with which the model's buffer is halfway to its input when the transistors' is.

    table holds the buffer driven by the core's own start, vbg on its input and the core's ibuf as its bias.
    """
    time, vout, vin = table["time"], table["v(vref)"], table["v(inp)"]
    target = halfway(time, vout, vin)
    grid = np.arange(time[0], time[-1], THRESHOLD_STEP)
    vin_grid = np.interp(grid, time, vin)
    parameters = (buffer["tau_buffer"], buffer["pull"], buffer["dead_zone"], buffer["slew"], 1.0)

    begin = np.nonzero(vin_grid > FOOT_GAP)[0][0]

    def model_halfway(threshold):
        out = buffer_response(grid, vin_grid, 0.0, *parameters, threshold=threshold)
        above = np.nonzero((out >= vin_grid / 2) & (grid >= grid[begin]))[0]
        return grid[above[0]] if len(above) else math.inf

    low, high = 0.0, float(np.interp(target, time, vin))
    if model_halfway(low) > target:
        raise MeasureError("the model's buffer is slower than the transistors' even with no input threshold")
    for _ in range(30):
        middle = (low + high) / 2
        if model_halfway(middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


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

CARD_ORDER = ["vref0", "tc1", "tc2", "tc3", "supply_slope", "tnom", "vnom", "dead_time", "dead_kick", "tau_core",
              "tau_kick", "overdrive", "tau_settle", "knee", "gate_step", "gate_width", "tau_buffer", "pull",
              "dead_zone", "dead_width", "slew_limit", "input_min", "input_width", "iactive", "ipd"]


def model_card(name, parameters):
    """An ngspice .model line for the compiled Verilog-A."""
    values = dict(parameters, tnom=TNOM, vnom=VNOM, dead_width=DEAD_WIDTH, knee=KNEE, gate_step=GATE_STEP,
                  gate_width=GATE_WIDTH, input_width=INPUT_WIDTH)
    missing = [key for key in CARD_ORDER if key not in values]
    if missing:
        raise MeasureError(f"model parameters missing: {', '.join(missing)}")
    for key in CARD_ORDER:
        if not math.isfinite(values[key]):
            raise MeasureError(f"model parameter {key} is not finite")
    fields = "\n".join(f"+ {key}={values[key]:.8g}" for key in CARD_ORDER)
    return f".model {name} safestartref\n{fields}\n"
