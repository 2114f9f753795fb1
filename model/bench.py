import os
import shutil
import subprocess
import sys
from pathlib import Path
from string import Template

import numpy as np

from measure import wakeup
from measure.table import MeasureError, report, run_folder

from . import fit

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent

TEMPERATURES = (-40, 27, 70, 125)
SUPPLIES = (1.08, 1.32)
RELEASE = 0.5e-6
CORE_RUN = 10e-6
CORE_STEP = 10e-9
STATIC_STEP = 25e-9     # the temperature and supply points, read only once settled

BUFFER_BIAS = 2.4e-6            # typical ibuf, for the buffer bench alone
BUFFER_LEVEL = 0.6
NORMAL_STEP = 0.02
BOOSTED_STEP = 0.2
BUFFER_STEP_AT = 0.5e-6
BUFFER_STOP = 4.5e-6
REPLAY_STEP = 25e-9     # resampling of the core start for the buffer's input and bias
REPLAY_TAIL = 1e-6      # after the core settles

WAKEUP_STEP = 10e-9
WAKEUP_STOP = 13e-6
MODEL_NAME = "safestartref_fit"


# CORNER AND DECKS

def corner():
    names = ["SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not set: {', '.join(missing)}")
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not Path(os.environ[name]).is_file():
            raise MeasureError(f"{name}: no such file {os.environ[name]}")
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
    }


def run_deck(folder, name, template, **values):
    """Write a deck from its template and run it in ngspice; a failed run raises."""
    text = Template((HERE / template).read_text()).substitute(values)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise MeasureError(f"{deck.name}: ngspice exited with {status}, see {log}")
    failures = [line for line in log.read_text(errors="replace").splitlines()
                if line.lower().startswith(("error", "doanalyses", "tran simulation(s) aborted"))]
    if failures:
        raise MeasureError(f"{deck.name}: {failures[0].strip()}")
    return deck


# CORE

def core_points(temp, vdd):
    """Named runs of the core deck: (name, temperature, supply, KICK high)."""
    others = sorted(TEMPERATURES, key=lambda value: abs(value - temp))[1:]
    other_vdd = max(SUPPLIES, key=lambda value: abs(value - vdd))
    points = [("start", temp, vdd, False), ("kick", temp, vdd, True)]
    points += [(f"temp{index}", value, vdd, False) for index, value in enumerate(others)]
    points.append(("supply", temp, other_vdd, False))
    return points


def core_runs(points):
    lines = []
    for name, temp, vdd, kick in points:
        step = CORE_STEP if name in ("start", "kick") else STATIC_STEP
        lines += [
            f"option temp={temp:g}",
            f"alter @vdd[dc] = {vdd:g}",
            f"alter @vpd[pwl] = [ 0 {vdd:g} {RELEASE:g} {vdd:g} {RELEASE + 2e-9:g} 0 ]",
            f"alter @vkick[dc] = {vdd if kick else 0:g}",
            f"tran {step:g} {RELEASE + CORE_RUN:g}",
            f"wrdata core_{name}.txt v(vbg) i(vdd) i(vibuf)",
        ]
    return "\n".join(lines)


def run_core(folder, where):
    points = core_points(where["temp"], where["vdd"])
    run_deck(folder, "core", "core.sp", header=where["header"], netlist=where["netlist"],
             vdd=f"{where['vdd']:g}", release=f"{RELEASE:g}", release_end=f"{RELEASE + 2e-9:g}",
             runs=core_runs(points))
    records = {}
    for name, temp, vdd, kick in points:
        records[name] = fit.read_record(folder / f"core_{name}.txt", fit.CORE_COLUMNS, RELEASE + CORE_RUN)
    return points, records


def fit_core(points, records, where, offset):
    settled = {name: fit.core_point(records[name], RELEASE) for name, *_ in points}
    temperatures = [(temp, settled[name]["vbg"] + offset) for name, temp, vdd, kick in points
                    if name != "kick" and vdd == where["vdd"]]
    supply = [(vdd, settled[name]["vbg"] + offset) for name, temp, vdd, kick in points if name == "supply"][0]
    parameters = fit.fit_vref(temperatures, supply, where["temp"], where["vdd"])
    start = fit.start_times(records["start"], RELEASE)
    kicked = fit.start_times(records["kick"], RELEASE)
    parameters.update(fit.fit_start(start))
    parameters.update(fit.fit_kick(kicked, parameters["overdrive"], parameters["tau_settle"]))
    return parameters, settled["start"], start


# BUFFER

def replay_lines(record):
    """Control lines that drive the buffer with the core start's vbg and bias it with its ibuf, FASTCHG high."""
    stop = fit.start_times(record, RELEASE)[3] + REPLAY_TAIL
    time = np.arange(0, stop, REPLAY_STEP)
    vbg = np.maximum(np.interp(RELEASE + time, record["time"], record["v(vbg)"]), 0)
    ibuf = np.maximum(np.interp(RELEASE + time, record["time"], record["i(vibuf)"]), 0)

    def pwl(values):
        return " ".join(["0 0"] + [f"{BUFFER_STEP_AT + t:.6g} {value:.6g}" for t, value in zip(time, values)])

    return "\n".join([
        f"alter @vinp[pwl] = [ {pwl(vbg)} ]",
        f"alter @ibias[pwl] = [ {pwl(ibuf)} ]",
        f"tran 2n {BUFFER_STEP_AT + stop:g}",
        "wrdata buffer_replay.txt v(vref) v(inp)",
    ]), BUFFER_STEP_AT + stop


def run_buffer(folder, where, bias, start=None):
    """The buffer's steps, and with a core start record the replay that sets its input threshold."""
    replay, replay_stop = replay_lines(start) if start is not None else ("", None)
    run_deck(folder, "buffer", "buffer.sp", header=where["header"], netlist=where["netlist"],
             vdd=f"{where['vdd']:g}", ibias=f"{bias:.6g}", level=f"{BUFFER_LEVEL:g}",
             normal_from=f"{BUFFER_LEVEL - NORMAL_STEP:g}", boosted_from=f"{BUFFER_LEVEL - BOOSTED_STEP:g}",
             step_at=f"{BUFFER_STEP_AT:g}", step_end=f"{BUFFER_STEP_AT + 10e-9:g}",
             tstep="2n", stop=f"{BUFFER_STOP:g}", replay=replay)
    normal = fit.read_record(folder / "buffer_normal.txt", fit.BUFFER_COLUMNS, BUFFER_STOP)
    boosted = fit.read_record(folder / "buffer_boosted.txt", fit.BUFFER_COLUMNS, BUFFER_STOP)
    buffer = fit.fit_buffer(normal, boosted)
    if start is not None:
        table = fit.read_record(folder / "buffer_replay.txt", fit.REPLAY_COLUMNS, replay_stop)
        buffer["input_min"] = fit.fit_threshold(table, buffer)
    return buffer


def buffer_figures(buffer):
    return {
        "buffer_tau_us": buffer["tau_buffer"] * 1e6,
        "buffer_pull_per_us": buffer["pull"] * 1e-6,
        "buffer_dead_zone_mv": buffer["dead_zone"] * 1e3,
        "buffer_slew_v_per_us": buffer["slew"] * 1e-6,
        "buffer_fit_rms_mv": buffer["residual"] * 1e3,
    }


# WAKE-UP

def run_wakeup(folder, where, card):
    (folder / "model.spice").write_text(card)
    sequencer = ROOT / "build" / "sequencer.vvp"
    if not sequencer.is_file():
        raise MeasureError(f"{sequencer}: no sequencer image (make rtl)")
    shutil.copy(sequencer, folder / "sequencer.vvp")
    run_deck(folder, "wakeup", "wakeup.sp", header=where["header"], netlist=where["netlist"],
             root=str(ROOT), card=str(folder / "model.spice"), sequencer=str(folder / "sequencer.vvp"),
             step=f"{WAKEUP_STEP:g}", stop=f"{WAKEUP_STOP:g}")
    names = ["time", "v(vref)", "v(vref_model)", "v(pd)", "v(fastchg)", "v(ready)"]
    table = fit.read_record(folder / "wakeup.txt", names, WAKEUP_STOP)
    signals = [table[name] for name in ["v(pd)", "v(fastchg)", "v(ready)"]]
    results = []
    for trace in ["v(vref)", "v(vref_model)"]:
        found = wakeup.figures(table["time"], table[trace], *signals)
        found["half_us"] = wakeup.half_rise_us(table["time"], table[trace], table["v(pd)"])
        results.append(found)
    return results


# BENCHES

def model_bench(folder):
    where = corner()
    points, records = run_core(folder, where)
    bias = fit.core_point(records["start"], RELEASE)["ibuf"]
    if not bias > 0.1e-6:
        raise MeasureError(f"the core gives the buffer no bias ({bias:g} A)")
    buffer = run_buffer(folder, where, bias, records["start"])
    parameters, settled, start = fit_core(points, records, where, buffer["offset"])
    parameters.update(tau_buffer=buffer["tau_buffer"], pull=buffer["pull"], dead_zone=buffer["dead_zone"],
                      slew_limit=buffer["slew"], input_min=buffer["input_min"],
                      iactive=settled["active"] + buffer["quiescent"], ipd=max(settled["powerdown"], 0.0))
    card = fit.model_card(MODEL_NAME, parameters)
    transistors, model = run_wakeup(folder, where, card)

    def error(name):
        return (model[name] - transistors[name]) / transistors[name] * 100

    figures = {
        "wakeup_error_pct": error("wakeup_us"),
        "wakeup_model_us": model["wakeup_us"],
        "wakeup_transistors_us": transistors["wakeup_us"],
        "half_error_pct": error("half_us"),
        "half_model_us": model["half_us"],
        "half_transistors_us": transistors["half_us"],
        "vref_model_v": model["vref_v"],
        "vref_transistors_v": transistors["vref_v"],
        "core_10_us": start[0] * 1e6,
        "core_50_us": start[1] * 1e6,
        "core_90_us": start[2] * 1e6,
        "core_start_us": start[3] * 1e6,
        "vref0_v": parameters["vref0"],
        "tc1_uv_per_c": parameters["tc1"] * 1e6,
        "tc2_nv_per_c2": parameters["tc2"] * 1e9,
        "tc3_pv_per_c3": parameters["tc3"] * 1e12,
        "supply_slope_mv_per_v": parameters["supply_slope"] * 1e3,
        "dead_time_us": parameters["dead_time"] * 1e6,
        "dead_kick_us": parameters["dead_kick"] * 1e6,
        "tau_core_us": parameters["tau_core"] * 1e6,
        "tau_kick_us": parameters["tau_kick"] * 1e6,
        "overdrive": parameters["overdrive"],
        "tau_settle_us": parameters["tau_settle"] * 1e6,
        "input_min_v": parameters["input_min"],
        "start_fit_miss_pct": parameters["start_miss"] * 100,
        "kick_fit_miss_pct": parameters["kick_miss"] * 100,
        "iactive_ua": parameters["iactive"] * 1e6,
        "ipd_ua": parameters["ipd"] * 1e6,
    }
    figures.update(buffer_figures(buffer))
    return figures


def buffer_bench(folder):
    return buffer_figures(run_buffer(folder, corner(), BUFFER_BIAS))


BENCHES = {"model": model_bench, "buffer_fit": buffer_bench}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m model.bench {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        report(BENCHES[arguments[0]](run_folder()))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
