import argparse
import csv
import math
import re
import sys
from pathlib import Path

from .table import MeasureError

SAMPLE_ROW = "vref_sample"
SPREAD_ROW = "vref_spread"

# DEVICES
# Kit models and the kind of mismatch that each carries. cparasitic has none.
KINDS = {
    "sg13_lv_nmos": "mos",
    "sg13_lv_pmos": "mos",
    "npn13G2": "npn",
    "rppd": "rppd",
    "cap_cmim": "cap",
    "cparasitic": None,
}

MOS_SOURCES = {
    "bandgap_core": "mirror",
    "error_amp": "error_amp",
    "output_buffer": "output_buffer",
    "startup": "startup_power_down",
    "power_down": "startup_power_down",
}

# SOURCES
# Name, description, and the budgeted sigma of VREF in percent (None where no budget is set).
SOURCES = [
    ("npn", "npn13G2 emitter area (Q1 against Q2)", 0.66),
    ("error_amp", "error amplifier MOS", 0.40),
    ("mirror", "core PMOS mirror", 0.30),
    ("output_buffer", "output buffer MOS", 0.13),
    ("rppd_core", "core rppd units (R1, R2a, R2b, R3)", 0.30),
    ("rppd_other", "rppd of the other blocks", None),
    ("startup_power_down", "start-up and power-down MOS", None),
]

# Parts of a source, each run alone as well: name, the source, the cell, its instances, description.
# They stay out of the root-sum-square.
DETAILS = [
    ("amp_pair", "error_amp", "error_amp", ("XMN1", "XMN2"), "of which input pair (MN1, MN2)"),
    ("amp_load", "error_amp", "error_amp", ("XMP3", "XMP4"), "of which load (MP3, MP4)"),
]
BUDGET_TOTAL = 0.90


def source_of(cell, kind):
    """The source that a device belongs to; None for a device that is never switched on alone."""
    if kind == "npn":
        return "npn"
    if kind == "rppd":
        return "rppd_core" if cell == "bandgap_core" else "rppd_other"
    if kind == "mos":
        if cell not in MOS_SOURCES:
            raise MeasureError(f"{cell}: MOS devices of this cell belong to no source")
        return MOS_SOURCES[cell]
    return None


def device_kind(line):
    """The mismatch kind of an instance line, or None for a line that is no kit device."""
    words = line.split()
    if not words or words[0][0] not in "Xx":
        return None
    model = next((word for word in reversed(words[1:]) if "=" not in word), None)
    if model not in KINDS:
        raise MeasureError(f"unknown device model {model} in: {line.strip()}")
    return KINDS[model]


def varies(cell, name, kind, source):
    if source == "all":
        return True
    for detail, _, detail_cell, names, _ in DETAILS:
        if source == detail:
            return cell == detail_cell and name in names
    return source_of(cell, kind) == source


def hold(netlist, cell, source):
    """The netlist with mm_ok=0 on every device outside source, and the count of devices left varying."""
    if f".subckt {cell} " not in netlist:
        raise MeasureError(f"{cell}: no .subckt line")
    lines, varying = [], 0
    for line in netlist.splitlines():
        kind = device_kind(line)
        if kind is not None:
            if re.search(r"\bmm_ok\s*=", line, re.IGNORECASE):
                raise MeasureError(f"{cell}: mm_ok already set in: {line.strip()}")
            if varies(cell, line.split()[0], kind, source):
                varying += 1
            else:
                line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n", varying


def source_names():
    return ["all"] + [name for name, _, _ in SOURCES] + [name for name, _, _, _, _ in DETAILS]


def write_netlists(build, out, cells):
    """One folder of leaf netlists for every source and one for all sources together."""
    if not cells:
        raise MeasureError("no cells given")
    counts = {}
    for source in source_names():
        folder = out / source
        folder.mkdir(parents=True, exist_ok=True)
        counts[source] = 0
        for cell in cells:
            path = build / f"{cell}.spice"
            if not path.is_file():
                raise MeasureError(f"{path}: no such netlist")
            text, varying = hold(path.read_text(), cell, source)
            (folder / f"{cell}.spice").write_text(text)
            counts[source] += varying
        if counts[source] == 0:
            raise MeasureError(f"source {source}: no device varies")
    return counts


def count_varying(folder):
    """Devices that carry mismatch in the netlists of one run."""
    paths = sorted(folder.glob("*.spice"))
    if not paths:
        raise MeasureError(f"{folder}: no netlists")
    count = 0
    for path in paths:
        for line in path.read_text().splitlines():
            if device_kind(line) is not None and not re.search(r"\bmm_ok=0\b", line):
                count += 1
    return count


# RESULTS

def read_samples(values, samples):
    """VREF of each sample and the spread that signoff printed, from a run's values.csv."""
    if not values.is_file():
        raise MeasureError(f"{values}: no such file")
    vref, spread = {}, None
    with values.open(newline="") as handle:
        for row in csv.DictReader(handle):
            try:
                value = float(row["value"])
            except (KeyError, TypeError, ValueError):
                raise MeasureError(f"{values}: unreadable row {row}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{values}: {row['row']} is not finite")
            if row["row"] == SAMPLE_ROW:
                found = re.fullmatch(r"typical sample (\d+)", row["where"])
                if not found:
                    raise MeasureError(f"{values}: sample row at {row['where']}")
                vref[int(found.group(1))] = value
            elif row["row"] == SPREAD_ROW:
                spread = value
    if sorted(vref) != list(range(1, samples + 1)):
        raise MeasureError(f"{values}: samples {sorted(vref)}, not 1 to {samples}")
    if spread is None:
        raise MeasureError(f"{values}: no {SPREAD_ROW} row")
    return [vref[number] for number in sorted(vref)], spread


def sigma_percent(vref):
    """Sample standard deviation of VREF over its mean, in percent."""
    if len(vref) < 2:
        raise MeasureError("fewer than two samples")
    mean = sum(vref) / len(vref)
    if mean <= 0:
        raise MeasureError("VREF is not positive")
    variance = sum((value - mean) ** 2 for value in vref) / (len(vref) - 1)
    return 100 * math.sqrt(variance) / mean


def spread_of(runs, source, samples):
    vref, printed = read_samples(runs / source / "spec" / "values.csv", samples)
    sigma = sigma_percent(vref)
    if not math.isclose(sigma, 100 * printed, rel_tol=1e-4):
        raise MeasureError(f"source {source}: sigma {sigma:.4f}% against {100 * printed:.4f}% printed by signoff")
    return sigma


def breakdown(sigmas):
    """Rows of (label, sigma, budget, share) and the root-sum-square of the sources."""
    total = sigmas["all"]
    rows = []
    for name, label, budget in SOURCES:
        rows.append((label, sigmas[name], budget, 100 * sigmas[name] ** 2 / total**2))
    rss = math.sqrt(sum(sigmas[name] ** 2 for name, _, _ in SOURCES))
    return rows, rss


def table(sigmas, counts):
    rows, rss = breakdown(sigmas)
    names = [name for name, _, _ in SOURCES]
    cells = [("Source", "Devices", "Sigma of VREF", "Budget", "Share of variance")]
    for name, (label, sigma, budget, share) in zip(names, rows):
        cells.append((label, str(counts[name]), f"{sigma:.3f}%", "" if budget is None else f"{budget:.2f}%", f"{share:.0f}%"))
        for detail, parent, _, _, detail_label in DETAILS:
            if parent == name:
                detail_share = 100 * sigmas[detail] ** 2 / sigmas["all"] ** 2
                cells.append((detail_label, str(counts[detail]), f"{sigmas[detail]:.3f}%", "", f"{detail_share:.0f}%"))
    cells.append(("Root-sum-square of the sources", "", f"{rss:.3f}%", "", f"{100 * rss**2 / sigmas['all'] ** 2:.0f}%"))
    cells.append(("All sources together", str(counts["all"]), f"{sigmas['all']:.3f}%", f"{BUDGET_TOTAL:.2f}%", "100%"))

    widths = [max(len(row[column]) for row in cells) for column in range(len(cells[0]))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(text.ljust(width) for text, width in zip(cells[0], widths)).rstrip(), rule]
    for row in cells[1:]:
        lines.append(" ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.mismatch")
    parser.add_argument("step", choices=["sources", "netlists", "table"])
    parser.add_argument("cells", nargs="*", help="leaf cells, for the netlists step")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--out", type=Path, default=Path("build/mismatch"))
    parser.add_argument("--samples", type=int, default=30)
    options = parser.parse_args(arguments)

    try:
        if options.step == "sources":
            print(" ".join(source_names()))
        elif options.step == "netlists":
            counts = write_netlists(options.build, options.out / "netlists", options.cells)
            for source, count in counts.items():
                print(f"{source}: {count} devices vary")
        else:
            counts = {source: count_varying(options.out / "netlists" / source) for source in source_names()}
            sigmas = {source: spread_of(options.out / "runs", source, options.samples) for source in counts}
            text = table(sigmas, counts)
            (options.out / "breakdown.rst").write_text(text)
            print(text, end="")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
