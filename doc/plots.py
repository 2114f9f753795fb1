import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
from matplotlib import rcParams
from matplotlib.figure import Figure

from measure import loop_gain, supply, tempco, wakeup
from measure.table import MeasureError, read

LIMIT_ROW = "vref_corners"
SPREAD_ROW = "vref_spread"
LOOP_LOADS = {"10 pF": 1e-11, "100 pF": 1e-10}
LOOP_MODES = {"normal": "-", "boost": "--"}
PNG_LIMIT = 300_000
WIDTH = 7.0  # inches, a page's text width
DPI = 150


class PlotError(Exception):
    """A run folder from which a figure cannot be drawn."""


# CONFIGURATION

def read_config(path):
    """Corners and rows of a signoff configuration and its includes, whose paths are relative to the project's root."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such configuration")
    try:
        with path.open("rb") as handle:
            config = tomllib.load(handle)
        corners = [corner["name"] for corner in config.get("corner", [])]
        rows = {row["name"]: row for row in config.get("spec", [])}
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise PlotError(f"{path}: unreadable configuration ({error})") from None
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_rows = read_config(name)
        corners += more_corners
        rows.update(more_rows)
    return corners, rows


def vref_limits(rows):
    row = rows.get(LIMIT_ROW)
    if row is None or "min" not in row or "max" not in row:
        raise PlotError(f"no row {LIMIT_ROW} with a min and a max")
    return row["min"], row["max"]


# RUN FOLDER

class Run:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.name = str(folder)

    def runs(self, bench):
        folder = self.folder / "spec" / bench
        if not folder.is_dir():
            raise PlotError(f"{folder}: no runs of {bench}")
        runs = {path.name: path for path in folder.iterdir() if path.is_dir()}
        if not runs:
            raise PlotError(f"{folder}: no runs of {bench}")
        return runs

    def run(self, bench, where):
        runs = self.runs(bench)
        if where not in runs:
            raise PlotError(f"{self.folder}: no {bench} run {where} (there are {', '.join(sorted(runs)) or 'none'})")
        return runs[where]

    def values(self):
        path = self.folder / "spec" / "values.csv"
        if not path.is_file():
            raise PlotError(f"{path}: no such file")
        lines = []
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            missing = {"row", "where", "value"} - set(reader.fieldnames or [])
            if missing:
                raise PlotError(f"{path}: no column {', '.join(sorted(missing))}")
            for line in reader:
                if None in line.values() or None in line:
                    raise PlotError(f"{path}: line {reader.line_num} does not match the header")
                lines.append(line)
        return lines

    def extracted(self, bench):
        """The cells that every run of the bench took from an extraction, from the heading of its cells.spice."""
        found = set()
        for folder in self.runs(bench).values():
            path = folder / "cells.spice"
            if not path.is_file():
                raise PlotError(f"{path}: no such file")
            text = path.read_text()
            if not text.startswith(f"* The cells of bench {bench}\n"):
                raise PlotError(f"{path}: no heading of bench {bench}")
            found.add(tuple(sorted(re.findall(r"^\* (\S+), extracted\b", text, re.MULTILINE))))
        if len(found) != 1:
            raise PlotError(f"{self.folder}: the runs of {bench} differ in their extracted cells")
        return list(found.pop())

    def footer(self, bench):
        cells = self.extracted(bench)
        if not cells:
            return f"Run {self.name}, every block from its schematic."
        if len(cells) == 1:
            return f"Run {self.name}, {cells[0]} from its extracted layout, other blocks from their schematics."
        return f"Run {self.name}, {' and '.join(cells)} from their extracted layouts, other blocks from their schematics."


def table(path, names):
    try:
        return read(path, names)
    except MeasureError as error:
        raise PlotError(str(error)) from None


def measured(function, *arguments):
    try:
        return function(*arguments)
    except MeasureError as error:
        raise PlotError(str(error)) from None


# DATA

def sweeps(run, corners, bench, scale):
    """Each corner's VREF against the swept quantity."""
    curves = {}
    for corner in corners:
        found = table(run.run(bench, corner) / f"{bench}.txt", [scale, "vref"])
        curves[corner] = (found[scale], found["vref"])
    return curves


def wakeups(run, corners):
    """Each corner's plain wake-up (no at-values): time, VREF, PD, FASTCHG, READY and the figures."""
    names = ["time", "v(vref)", "v(pd)", "v(fastchg)", "v(ready)"]
    traces = {}
    for corner in corners:
        found = table(run.run("wakeup", corner) / "wakeup.txt", names)
        columns = [found[name] for name in names]
        traces[corner] = (*columns, measured(wakeup.figures, *columns))
    return traces


def model_wakeups(run, corners):
    """Each corner's model bench: the macro and the fitted model under one stimulus, with both sets of figures."""
    names = ["time", "v(vref)", "v(vref_model)", "v(pd)", "v(fastchg)", "v(ready)"]
    traces = {}
    for corner in corners:
        found = table(run.run("model", corner) / "wakeup.txt", names)
        time, vref, model, pd, fastchg, ready = (found[name] for name in names)
        found = []
        for trace in (vref, model):
            figures = measured(wakeup.figures, time, trace, pd, fastchg, ready)
            figures["half_us"] = measured(wakeup.half_rise_us, time, trace, pd)
            found.append(figures)
        traces[corner] = (time, vref, model, pd, *found)
    return traces


def loop_run(folder, mode):
    voltage = table(folder / f"loop_{mode}_v.txt", ["frequency", "v(x)", "v(y)"])
    current = table(folder / f"loop_{mode}_i.txt", ["frequency", "i(vinj)"])
    frequency = voltage["frequency"].real
    if len(frequency) != len(current["frequency"]) or not np.allclose(frequency, current["frequency"].real):
        raise PlotError(f"{folder}: the two runs of mode {mode} have different frequencies")
    gain = loop_gain.loop_gain(voltage["v(x)"], voltage["v(y)"], current["i(vinj)"])
    return frequency, gain, measured(loop_gain.margins, frequency, gain)


def core_loops(run, corners):
    return {corner: loop_run(run.run("ea_loop", corner), "core") for corner in corners}


def buffer_loops(run, corners):
    """Loop gain of the buffer for each load, corner and mode."""
    loops = {}
    for label, cload in LOOP_LOADS.items():
        for corner in corners:
            folder = buffer_folder(run, corner, cload)
            for mode in LOOP_MODES:
                loops[label, corner, mode] = loop_run(folder, mode)
    return loops


def buffer_folder(run, corner, cload):
    pattern = re.compile(rf"{re.escape(corner)}_cload_([-+0-9.eE]+)")
    matches = []
    for name, path in run.runs("buffer_loop").items():
        found = pattern.fullmatch(name)
        if found and math.isclose(float(found.group(1)), cload, rel_tol=1e-6):
            matches.append(path)
    if len(matches) != 1:
        raise PlotError(f"{run.folder}: {len(matches)} buffer_loop runs at {corner} with cload {cload:g}, not one")
    return matches[0]


def spread_statistic(run):
    """Corner, sample count and sigma over mean of the spread row, from values.csv."""
    found = [line for line in run.values() if line["row"] == SPREAD_ROW]
    if len(found) != 1:
        raise PlotError(f"{run.folder}: {len(found)} lines of {SPREAD_ROW} in values.csv, not one")
    where = re.fullmatch(r"(\S+), sigma/mean of (\d+) samples", found[0]["where"])
    if not where:
        raise PlotError(f"{run.folder}: {SPREAD_ROW} at '{found[0]['where']}' is no sigma/mean of samples")
    return where.group(1), int(where.group(2)), number(found[0]["value"], f"{run.folder}: {SPREAD_ROW}")


def printed_vref(path):
    """The VREF that a spread run printed, as signoff reads it."""
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    found = re.findall(r"^vref_v\s*=\s*(\S+)", path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise PlotError(f"{path}: vref_v printed {len(found)} times, not once")
    return number(found[0], f"{path}: vref_v")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{what} is not a number ({text})") from None
    if not math.isfinite(value):
        raise PlotError(f"{what} is not finite")
    return value


def spread_samples(run):
    """VREF of every mismatch sample of the spread row, checked against the sigma over mean in values.csv.

    values.csv holds only the statistic of this row, so each sample's VREF is read from its own run.log.
    """
    corner, count, printed = spread_statistic(run)
    runs = {name for name in run.runs("spread") if re.fullmatch(rf"{re.escape(corner)}_sample_\d+", name)}
    expected = {f"{corner}_sample_{index}" for index in range(1, count + 1)}
    if runs != expected:
        raise PlotError(f"{run.folder}: spread runs {', '.join(sorted(runs ^ expected))} missing or unexpected")
    if count < 2:
        raise PlotError(f"{run.folder}: {count} samples of {SPREAD_ROW}")
    vref = np.array([printed_vref(run.run("spread", f"{corner}_sample_{index}") / "run.log") for index in range(1, count + 1)])
    sigma = float(np.std(vref, ddof=1))
    if not math.isclose(sigma / vref.mean(), printed, rel_tol=1e-3):
        raise PlotError(f"{run.folder}: sigma/mean {sigma / vref.mean():.5f} of the runs against {printed:.5f} in values.csv")
    return corner, vref


# DRAWING

def colours(corners):
    cycle = rcParams["axes.prop_cycle"].by_key()["color"]
    return {corner: cycle[index % len(cycle)] for index, corner in enumerate(corners)}


def finish(figure, footer, path):
    figure.supxlabel(footer, x=0.01, ha="left", fontsize=7, color="0.3")
    figure.savefig(path, dpi=DPI, metadata={"Source": "doc/plots.py (make datasheet)", "Comment": footer})
    size = path.stat().st_size
    if size > PNG_LIMIT:
        raise PlotError(f"{path}: {size} bytes, more than {PNG_LIMIT}")
    return path


def merged(curves):
    """Corners grouped where their curves are the same, as the slow corners' are in a temperature sweep."""
    groups = []
    for corner, (scale, vref) in curves.items():
        for names, other_scale, other_vref in groups:
            if np.array_equal(scale, other_scale) and np.array_equal(vref, other_vref):
                names.append(corner)
                break
        else:
            groups.append(([corner], scale, vref))
    return [(" and ".join(names), names[0], scale, vref) for names, scale, vref in groups]


def draw_temperature(curves, limits, footer, path):
    colour = colours(curves)
    figure = Figure(figsize=(WIDTH, 3.4), layout="constrained")
    axes = figure.subplots(1, 2)
    for label, first, temperature, vref in merged(curves):
        tc = measured(tempco.box_ppm, temperature, vref)
        for side in axes:
            side.plot(temperature, vref, "o-", ms=3, color=colour[first], label=f"{label} ({tc:.1f} ppm/C)")
    for level in limits:
        axes[0].axhline(level, color="k", ls=":", lw=1)
        axes[0].annotate(f"{level} V", (0.02, level), xycoords=("axes fraction", "data"), xytext=(0, 3),
                         textcoords="offset points", fontsize=7)
    axes[0].set_ylim(limits[0] - 0.004, limits[1] + 0.004)
    axes[0].set_title("Against the limits", fontsize=9)
    axes[1].set_title("Enlarged", fontsize=9)
    for side in axes:
        side.set_xlabel("Temperature (C)")
        side.grid(alpha=0.3)
    axes[0].set_ylabel("VREF (V)")
    axes[1].legend(loc="upper left", bbox_to_anchor=(1.02, 1), fontsize=7)
    figure.suptitle("VREF against temperature at each corner's process and supply, box coefficient in brackets",
                    fontsize=10)
    return finish(figure, footer, path)


def draw_supply(curves, footer, path):
    colour = colours(curves)
    figure = Figure(figsize=(WIDTH, 3.4), layout="constrained")
    axes = figure.subplots()
    for label, first, vdd, vref in merged(curves):
        rejection = measured(supply.rejection_db, vdd, vref)
        axes.plot(vdd, vref * 1e3, "o-", ms=3, color=colour[first], label=f"{label} ({rejection:.1f} dB)")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("VREF (mV)")
    figure.suptitle("VREF against supply at each corner's process and temperature, DC rejection in brackets",
                    fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left", bbox_to_anchor=(1.02, 1), fontsize=7)
    return finish(figure, footer, path)


def draw_wakeup(traces, footer, path):
    rows = len(traces)
    figure = Figure(figsize=(WIDTH, 1.9 * rows + 0.6), layout="constrained")
    axes = figure.subplots(rows, 2, squeeze=False)
    for (corner, (time, vref, pd, fastchg, ready, found)), (whole, near) in zip(traces.items(), axes):
        released = measured(wakeup.last_fall, time, pd, max(pd.max(), fastchg.max(), ready.max()) / 2)
        microseconds = (time - released) * 1e6
        final = found["vref_v"]
        settled = found["wakeup_us"]

        whole.plot(microseconds, pd, color="0.6", lw=1, label="PD")
        whole.plot(microseconds, fastchg, color="tab:orange", lw=1, label="FASTCHG")
        whole.plot(microseconds, ready, color="tab:green", lw=1, label="READY")
        whole.plot(microseconds, vref, color="tab:blue", lw=1.5, label="VREF")
        whole.set_ylabel("V")
        whole.set_title(f"{corner}: run '{corner}', without at-values", fontsize=9)

        near.axhspan(final * (1 - wakeup.BAND) * 1e3, final * (1 + wakeup.BAND) * 1e3, color="tab:blue", alpha=0.12)
        near.plot(microseconds, vref * 1e3, color="tab:blue", lw=1.5)
        near.axvline(settled, color="k", ls=":", lw=1)
        near.set_ylim(final * (1 - 4 * wakeup.BAND) * 1e3, final * (1 + 4 * wakeup.BAND) * 1e3)
        near.set_ylabel("VREF (mV)")
        near.set_title(f"within {wakeup.BAND:.1%} of {final * 1e3:.1f} mV after {settled:.2f} us", fontsize=9)
        for side in (whole, near):
            side.set_xlim(microseconds[0], microseconds[-1])
            side.grid(alpha=0.3)
    axes[0][0].legend(fontsize=6, loc="center right")
    for side in axes[-1]:
        side.set_xlabel("Time after PD falls (us)")
    figure.suptitle("Wake-up from power-down, 10 pF in parallel with 100 kohm", fontsize=10)
    return finish(figure, footer, path)


def draw_model_wakeup(traces, footer, path):
    rows = len(traces)
    figure = Figure(figsize=(WIDTH, 1.7 * rows + 0.6), layout="constrained")
    axes = figure.subplots(rows, 1, squeeze=False)
    for (corner, (time, vref, model, pd, transistors, fitted)), (side,) in zip(traces.items(), axes):
        released = measured(wakeup.last_fall, time, pd, pd.max() / 2)
        microseconds = (time - released) * 1e6
        error = 100 * (fitted["wakeup_us"] - transistors["wakeup_us"]) / transistors["wakeup_us"]
        half_error = 100 * (fitted["half_us"] - transistors["half_us"]) / transistors["half_us"]
        final = transistors["vref_v"]
        side.axhspan(final * (1 - wakeup.BAND) * 1e3, final * (1 + wakeup.BAND) * 1e3, color="tab:blue", alpha=0.12)
        side.plot(microseconds, vref * 1e3, color="tab:blue", lw=1.5, label="transistors")
        side.plot(microseconds, model * 1e3, color="tab:red", lw=1.2, ls="--", label="Verilog-A model")
        side.axvline(transistors["wakeup_us"], color="tab:blue", ls=":", lw=1)
        side.axvline(fitted["wakeup_us"], color="tab:red", ls=":", lw=1)
        side.plot([transistors["half_us"], fitted["half_us"]], [final * 500] * 2, "o", ms=3, color="k")
        side.set_xlim(-0.5, min(microseconds[-1], 1.5 * max(transistors["wakeup_us"], fitted["wakeup_us"]) + 1))
        side.set_ylim(-20, final * 1.1e3)
        side.set_ylabel("VREF (mV)")
        side.set_title(f"{corner}: into the band {transistors['wakeup_us']:.2f} us (model {fitted['wakeup_us']:.2f}, "
                       f"{error:+.1f}%), to half {transistors['half_us']:.2f} us (model {fitted['half_us']:.2f}, "
                       f"{half_error:+.1f}%)", fontsize=8)
        side.grid(alpha=0.3)
    axes[0][0].legend(fontsize=7, loc="lower right")
    axes[-1][0].set_xlabel("Time after PD falls (us)")
    figure.suptitle("Wake-up of the model against the transistors, sequencer acting, 10 pF in parallel with 100 kohm",
                    fontsize=10)
    return finish(figure, footer, path)


def phase_degrees(gain):
    """Phase drawn with the unwrapping that measure.loop_gain.margins uses."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return phase - 360.0 if phase[0] > 90.0 else phase


def bode(magnitude_axes, phase_axes, frequency, gain, found, colour, style, label):
    magnitude_axes.semilogx(frequency, 20 * np.log10(np.abs(gain)), style, color=colour, lw=1.2, label=label)
    phase_axes.semilogx(frequency, phase_degrees(gain), style, color=colour, lw=1.2)
    phase_axes.plot(found["ugf_hz"], found["pm_deg"] - 180.0, "o", ms=4, color=colour)


def bode_labels(magnitude_axes, phase_axes):
    magnitude_axes.axhline(0, color="k", lw=0.8)
    phase_axes.axhline(-180, color="k", lw=0.8)
    magnitude_axes.set_ylabel("|T| (dB)")
    phase_axes.set_ylabel("Phase of T (deg)")
    phase_axes.set_xlabel("Frequency (Hz)")
    for side in (magnitude_axes, phase_axes):
        side.grid(alpha=0.3, which="both")


def draw_core_loop(loops, footer, path):
    colour = colours(loops)
    figure = Figure(figsize=(WIDTH, 4.8), layout="constrained")
    magnitude, phase = figure.subplots(2, 1, sharex=True)
    for corner, (frequency, gain, found) in loops.items():
        label = f"{corner} ({found['pm_deg']:.1f} deg at {found['ugf_hz'] / 1e3:.0f} kHz)"
        bode(magnitude, phase, frequency, gain, found, colour[corner], "-", label)
    bode_labels(magnitude, phase)
    magnitude.legend(fontsize=7, loc="lower left")
    magnitude.set_title("Core loop through the error amplifier, broken at pgate, phase margin in brackets", fontsize=10)
    return finish(figure, footer, path)


def draw_buffer_loop(loops, footer, path):
    corners = list(dict.fromkeys(corner for _, corner, _ in loops))
    colour = colours(corners)
    figure = Figure(figsize=(WIDTH, 5.8), layout="constrained")
    axes = figure.subplots(2, len(LOOP_LOADS), sharex=True, squeeze=False)
    for column, label in enumerate(LOOP_LOADS):
        magnitude, phase = axes[0][column], axes[1][column]
        for corner in corners:
            for mode, style in LOOP_MODES.items():
                frequency, gain, found = loops[label, corner, mode]
                bode(magnitude, phase, frequency, gain, found, colour[corner], style, f"{corner} {mode} ({found['pm_deg']:.0f} deg)")
        bode_labels(magnitude, phase)
        magnitude.set_title(f"{label} load", fontsize=9)
        magnitude.legend(fontsize=6, loc="lower left")
    figure.suptitle("Output buffer loop, normal (solid) and with FASTCHG (dashed), phase margin in brackets", fontsize=10)
    return finish(figure, footer, path)


def draw_spread(corner, vref, footer, path):
    mean = vref.mean()
    sigma = float(np.std(vref, ddof=1))
    figure = Figure(figsize=(WIDTH, 3.2), layout="constrained")
    axes = figure.subplots()
    axes.hist(vref * 1e3, bins=max(5, int(math.sqrt(len(vref))) + 2), color="tab:blue", alpha=0.7, edgecolor="white")
    axes.axvline(mean * 1e3, color="k", lw=1.2, label="mean")
    for side in (-1, 1):
        axes.axvline((mean + side * sigma) * 1e3, color="k", ls="--", lw=1, label="mean ± sigma" if side > 0 else None)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_xlabel("VREF (mV)")
    axes.set_ylabel("Samples")
    axes.set_title(f"VREF of {len(vref)} mismatch samples at {corner}: mean {mean * 1e3:.2f} mV, "
                   f"sigma {sigma * 1e3:.2f} mV ({100 * sigma / mean:.2f}%)", fontsize=9)
    axes.grid(alpha=0.3)
    return finish(figure, footer, path)


# MAIN

def datasheet(run_folder, spread_folder, config, out):
    corners, rows = read_config(config)
    if not corners:
        raise PlotError(f"{config}: no corners")
    limits = vref_limits(rows)
    run, spread_run = Run(run_folder), Run(spread_folder)

    # Every table is read before the first PNG is written.
    temperature = sweeps(run, corners, "tempco", "temperature")
    supplies = sweeps(run, corners, "supply", "supply")
    traces = wakeups(run, corners)
    models = model_wakeups(run, corners)
    core = core_loops(run, corners)
    buffer = buffer_loops(run, corners)
    spread_corner, vref = spread_samples(spread_run)
    footers = {bench: run.footer(bench) for bench in ("tempco", "supply", "wakeup", "ea_loop", "buffer_loop")}
    footers["spread"] = spread_run.footer("spread")
    footers["model"] = run.footer("model")

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    return [
        draw_temperature(temperature, limits, footers["tempco"], out / "vref_temperature.png"),
        draw_supply(supplies, footers["supply"], out / "vref_supply.png"),
        draw_wakeup(traces, footers["wakeup"], out / "wakeup.png"),
        draw_model_wakeup(models, footers["model"], out / "model_wakeup.png"),
        draw_core_loop(core, footers["ea_loop"], out / "loop_core.png"),
        draw_buffer_loop(buffer, footers["buffer_loop"], out / "loop_buffer.png"),
        draw_spread(spread_corner, vref, footers["spread"], out / "vref_spread.png"),
    ]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m doc.plots")
    parser.add_argument("run", type=Path, help="a run folder left by signoff")
    parser.add_argument("--spread", type=Path, help="the run folder of the spread row, if not the same")
    parser.add_argument("--config", type=Path, default=Path("signoff/safestartref.toml"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    options = parser.parse_args(arguments)
    try:
        paths = datasheet(options.run, options.spread or options.run, options.config, options.out)
    except (PlotError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for path in paths:
        print(f"{path}: {path.stat().st_size} bytes")


if __name__ == "__main__":
    main()
