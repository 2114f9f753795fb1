import shutil
from pathlib import Path

import numpy as np
import pytest

from doc import plots
from doc.plots import PlotError
from tables import write_table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "plots"
CONFIG = CASES / "config.toml"
CORNERS = ["typical", "slow_cold"]
RELEASE = 2e-6
TAU = 0.5e-6


def write_cells(folder, bench, extracted):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"* The cells of bench {bench}"]
    for cell in extracted:
        lines += [f"* {cell}, extracted by the project", f"* {cell}"]
    lines += ["* power_down", "* output_buffer"]
    (folder / "cells.spice").write_text("\n".join(lines) + "\n")


def write_wakeup(folder, final, model_tau=None):
    """A first-order wake-up of time constant TAU; with model_tau, a model's trace beside it, as the model bench writes."""
    time = np.arange(0, 14e-6 + 1e-12, 20e-9)
    after = np.clip(time - RELEASE, 0, None)
    columns = {"time": time, "v(vref)": np.where(time > RELEASE, final * (1 - np.exp(-after / TAU)), 0.0)}
    if model_tau is not None:
        columns["v(vref_model)"] = np.where(time > RELEASE, final * (1 - np.exp(-after / model_tau)), 0.0)
    columns["v(pd)"] = np.where(time <= RELEASE, 1.2, 0.0)
    columns["v(fastchg)"] = np.where((time > 2.3e-6) & (time < 6.3e-6), 1.2, 0.0)
    columns["v(ready)"] = np.where(time > 6.7e-6, 1.2, 0.0)
    write_table(folder / "wakeup.txt", columns)


FREQUENCY = np.logspace(1, 9, 161)


def two_poles(second_pole_hz):
    s = 2j * np.pi * FREQUENCY
    return 1000 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * second_pole_hz)))


def write_loop(folder, mode, gain):
    # Both injections give 2T+1, which the double-injection formula turns back into T.
    ratio = 2 * gain + 1
    write_table(folder / f"loop_{mode}_v.txt", {"frequency": FREQUENCY, "v(x)": np.ones_like(gain), "v(y)": -ratio})
    write_table(folder / f"loop_{mode}_i.txt", {"frequency": FREQUENCY, "i(vinj)": -1 / (1 + ratio)})


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    folder = tmp_path / "run"
    shutil.copytree(CASES / "run", folder)
    spec = folder / "spec"
    for corner in CORNERS:
        for where, final in ((corner, 0.600), (f"{corner}_temp_-40", 0.590), (f"{corner}_pd_pulse_1e-07", 0.610)):
            write_wakeup(spec / "wakeup" / where, final)
            write_cells(spec / "wakeup" / where, "wakeup", ["bandgap"])
        write_wakeup(spec / "model" / corner, 0.600, model_tau=0.8 * TAU)
        write_cells(spec / "model" / corner, "model", ["bandgap"])
        write_loop(spec / "ea_loop" / corner, "core", two_poles(3e6))
        write_cells(spec / "ea_loop" / corner, "ea_loop", ["bandgap_core", "error_amp"])
        for cload, pole in (("1e-11", 10e6), ("1e-10", 1e6)):
            write_loop(spec / "buffer_loop" / f"{corner}_cload_{cload}", "normal", two_poles(pole))
            write_loop(spec / "buffer_loop" / f"{corner}_cload_{cload}", "boost", two_poles(1.5 * pole))
            write_cells(spec / "buffer_loop" / f"{corner}_cload_{cload}", "buffer_loop", ["bandgap"])
    return folder


def load(folder):
    return plots.read_config(CONFIG)[0], plots.Run(folder)


def fails(run, tmp_path, capsys, message):
    out = tmp_path / "doc"
    with pytest.raises(SystemExit) as stop:
        plots.main([str(run), "--config", str(CONFIG), "--out", str(out)])
    assert stop.value.code == 1
    assert message in capsys.readouterr().err
    assert not list(out.glob("*.png"))


# CONFIGURATION

def test_corners_and_limits_come_through_the_include(run):
    corners, rows = plots.read_config(CONFIG)
    assert corners == CORNERS
    assert plots.vref_limits(rows) == (0.582, 0.618)


def test_missing_limit_row_fails():
    with pytest.raises(PlotError, match="no row vref_corners"):
        plots.vref_limits({"vref_typical": {"min": 0.594, "max": 0.606}})


def test_garbled_config_fails(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text("[[corner]]\nprocess = 'tt'\n")
    with pytest.raises(PlotError, match="unreadable configuration"):
        plots.read_config(path)


# SWEEPS

def test_each_corner_reads_its_own_table(run):
    corners, found = load(run)
    curves = plots.sweeps(found, corners, "tempco", "temperature")
    assert list(curves) == CORNERS
    assert curves["typical"][1][2] == pytest.approx(0.5970)
    assert curves["slow_cold"][1][2] == pytest.approx(0.6000)
    assert curves["slow_cold"][0][-1] == pytest.approx(125)
    supplies = plots.sweeps(found, corners, "supply", "supply")
    assert supplies["typical"][1][-1] == pytest.approx(0.5971)
    assert supplies["slow_cold"][1][0] == pytest.approx(0.5995)


def test_equal_curves_share_one_label():
    line = (np.array([-40.0, 125.0]), np.array([0.598, 0.599]))
    other = (np.array([-40.0, 125.0]), np.array([0.599, 0.598]))
    groups = plots.merged({"typical": other, "slow_cold": line, "slow_hot": line})
    assert [(label, first) for label, first, _, _ in groups] == [("typical", "typical"), ("slow_cold and slow_hot", "slow_cold")]
    groups = plots.merged({"slow_cold": line, "typical": other})
    assert [label for label, _, _, _ in groups] == ["slow_cold", "typical"]


def test_missing_corner_fails(run):
    corners, found = load(run)
    shutil.rmtree(run / "spec" / "tempco" / "slow_cold")
    with pytest.raises(PlotError, match="no tempco run slow_cold"):
        plots.sweeps(found, corners, "tempco", "temperature")


def test_garbled_table_fails(run):
    corners, found = load(run)
    path = run / "spec" / "supply" / "typical" / "supply.txt"
    path.write_text(path.read_text().replace("5.97000000000000e-01", "5.97O00000000000e-01"))
    with pytest.raises(PlotError, match="unreadable number"):
        plots.sweeps(found, corners, "supply", "supply")


def test_missing_column_fails(run):
    corners, found = load(run)
    path = run / "spec" / "tempco" / "typical" / "tempco.txt"
    path.write_text(path.read_text().replace(" vref ", " vbg "))
    with pytest.raises(PlotError, match="no column vref"):
        plots.sweeps(found, corners, "tempco", "temperature")


# WAKE-UP

def test_plain_wakeup_is_picked_among_at_values(run):
    corners, found = load(run)
    traces = plots.wakeups(found, corners)
    for corner in CORNERS:
        figures = traces[corner][-1]
        assert figures["vref_v"] == pytest.approx(0.600, abs=1e-6)
        assert figures["wakeup_us"] == pytest.approx(TAU * np.log(200) * 1e6, abs=0.03)


def test_wakeup_with_only_at_values_fails(run):
    corners, found = load(run)
    shutil.rmtree(run / "spec" / "wakeup" / "slow_cold")
    with pytest.raises(PlotError, match="no wakeup run slow_cold"):
        plots.wakeups(found, corners)


# MODEL AGAINST TRANSISTORS

def test_model_and_transistor_wakeups_are_told_apart(run):
    corners, found = load(run)
    traces = plots.model_wakeups(found, corners)
    for corner in CORNERS:
        transistors, model = traces[corner][-2:]
        assert transistors["wakeup_us"] == pytest.approx(TAU * np.log(200) * 1e6, abs=0.03)
        assert model["wakeup_us"] == pytest.approx(0.8 * TAU * np.log(200) * 1e6, abs=0.03)
        assert transistors["half_us"] == pytest.approx(TAU * np.log(2) * 1e6, abs=0.01)
        assert model["half_us"] == pytest.approx(0.8 * TAU * np.log(2) * 1e6, abs=0.01)


def test_model_run_without_model_column_fails(run):
    corners, found = load(run)
    path = run / "spec" / "model" / "typical" / "wakeup.txt"
    path.write_text(path.read_text().replace("v(vref_model)", "v(vbg)"))
    with pytest.raises(PlotError, match="no column v\\(vref_model\\)"):
        plots.model_wakeups(found, corners)


# LOOPS

def test_core_loop_is_read_back(run):
    corners, found = load(run)
    loops = plots.core_loops(found, corners)
    frequency, gain, margins = loops["slow_cold"]
    assert np.allclose(gain, two_poles(3e6), rtol=1e-9)
    assert margins["dc_gain_db"] == pytest.approx(60, abs=0.01)
    assert frequency[0] == pytest.approx(10)


def test_buffer_loads_and_modes_are_told_apart(run):
    corners, found = load(run)
    loops = plots.buffer_loops(found, corners)
    assert len(loops) == 2 * len(CORNERS) * 2
    light = loops["10 pF", "typical", "normal"][2]["pm_deg"]
    heavy = loops["100 pF", "typical", "normal"][2]["pm_deg"]
    assert 82 < light < 86
    assert 49 < heavy < 55
    assert loops["100 pF", "typical", "boost"][2]["pm_deg"] > heavy + 5
    assert np.allclose(loops["100 pF", "slow_cold", "boost"][1], two_poles(1.5e6), rtol=1e-9)


def test_missing_load_fails(run):
    corners, found = load(run)
    shutil.rmtree(run / "spec" / "buffer_loop" / "slow_cold_cload_1e-10")
    with pytest.raises(PlotError, match="0 buffer_loop runs at slow_cold with cload 1e-10"):
        plots.buffer_loops(found, corners)


def test_missing_current_run_fails(run):
    corners, found = load(run)
    (run / "spec" / "ea_loop" / "typical" / "loop_core_i.txt").unlink()
    with pytest.raises(PlotError, match="no such table"):
        plots.core_loops(found, corners)


# SPREAD

def test_spread_samples_and_mean(run):
    _, found = load(run)
    corner, vref = plots.spread_samples(found)
    assert corner == "typical"
    assert len(vref) == 5
    assert vref[0] == pytest.approx(0.598)
    assert vref[1] == pytest.approx(0.604)
    assert vref.mean() == pytest.approx(0.600)
    assert np.std(vref, ddof=1) == pytest.approx(np.sqrt(1e-5))


def replace_line(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_spread_disagreeing_with_signoff_fails(run):
    replace_line(run / "spec" / "values.csv", "0.005270462766947", "0.01054092553389")
    _, found = load(run)
    with pytest.raises(PlotError, match="sigma/mean"):
        plots.spread_samples(found)


def test_spread_with_a_missing_sample_fails(run):
    shutil.rmtree(run / "spec" / "spread" / "typical_sample_3")
    _, found = load(run)
    with pytest.raises(PlotError, match="typical_sample_3 missing"):
        plots.spread_samples(found)


def test_spread_with_an_extra_sample_fails(run):
    shutil.copytree(run / "spec" / "spread" / "typical_sample_5", run / "spec" / "spread" / "typical_sample_6")
    _, found = load(run)
    with pytest.raises(PlotError, match="typical_sample_6"):
        plots.spread_samples(found)


def test_spread_garbled_sample_fails(run):
    replace_line(run / "spec" / "spread" / "typical_sample_4" / "run.log", "5.960000e-01", "5.96OOOOe-01")
    _, found = load(run)
    with pytest.raises(PlotError, match="vref_v is not a number"):
        plots.spread_samples(found)


def test_spread_sample_without_vref_fails(run):
    replace_line(run / "spec" / "spread" / "typical_sample_2" / "run.log", "vref_v ", "vbg_x ")
    _, found = load(run)
    with pytest.raises(PlotError, match="vref_v printed 0 times"):
        plots.spread_samples(found)


def test_spread_without_its_row_fails(run):
    replace_line(run / "spec" / "values.csv", 'vref_spread,"typical, sigma/mean of 5 samples",0.005270462766947,,schematic\n', "")
    _, found = load(run)
    with pytest.raises(PlotError, match="0 lines of vref_spread"):
        plots.spread_samples(found)


# FOOTERS

def test_footer_names_the_run_and_the_extracted_cells(run):
    _, found = load(run)
    footer = found.footer("tempco")
    assert str(run) in footer
    assert "bandgap from its extracted layout, other blocks from their schematics" in footer
    assert "bandgap_core and error_amp from their extracted layouts" in found.footer("ea_loop")


def test_footer_on_schematics(run):
    for corner in CORNERS:
        write_cells(run / "spec" / "supply" / corner, "supply", [])
    _, found = load(run)
    assert found.footer("supply") == f"Run {run}, every block from its schematic."


def test_runs_on_different_netlists_fail(run):
    write_cells(run / "spec" / "wakeup" / "typical_temp_-40", "wakeup", [])
    _, found = load(run)
    with pytest.raises(PlotError, match="differ in their extracted cells"):
        found.footer("wakeup")


def test_cells_of_another_bench_fail(run):
    write_cells(run / "spec" / "tempco" / "typical", "supply", ["bandgap"])
    _, found = load(run)
    with pytest.raises(PlotError, match="no heading of bench tempco"):
        found.footer("tempco")


def test_short_values_line_fails(run):
    replace_line(run / "spec" / "values.csv", "tempco,typical,12.2,ppm/C,schematic", "tempco,typical,12.2")
    _, found = load(run)
    with pytest.raises(PlotError, match="does not match the header"):
        found.values()


# WHOLE DATASHEET

def test_datasheet_writes_every_png(run, tmp_path):
    out = tmp_path / "doc"
    plots.main([str(run), "--config", str(CONFIG), "--out", str(out)])
    names = sorted(path.name for path in out.glob("*.png"))
    assert names == sorted(["vref_temperature.png", "vref_supply.png", "wakeup.png", "model_wakeup.png", "loop_core.png", "loop_buffer.png", "vref_spread.png"])
    for path in out.glob("*.png"):
        data = path.read_bytes()
        assert data.startswith(b"\x89PNG")
        assert 10_000 < len(data) < plots.PNG_LIMIT
        assert b"doc/plots.py" in data and str(run).encode() in data


def test_missing_values_file_writes_nothing(run, tmp_path, capsys):
    (run / "spec" / "values.csv").unlink()
    fails(run, tmp_path, capsys, "values.csv: no such file")


def test_missing_wakeup_table_writes_nothing(run, tmp_path, capsys):
    (run / "spec" / "wakeup" / "typical" / "wakeup.txt").unlink()
    fails(run, tmp_path, capsys, "wakeup.txt: no such table")


def test_missing_config_fails(run, tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        plots.main([str(run), "--config", str(tmp_path / "nothing.toml"), "--out", str(tmp_path / "doc")])
    assert stop.value.code == 1
    assert "no such configuration" in capsys.readouterr().err


def test_spread_from_its_own_folder(run, tmp_path):
    spread = tmp_path / "spread"
    (spread / "spec").mkdir(parents=True)
    shutil.move(run / "spec" / "spread", spread / "spec" / "spread")
    shutil.copy(run / "spec" / "values.csv", spread / "spec" / "values.csv")
    replace_line(run / "spec" / "values.csv", 'vref_spread,"typical, sigma/mean of 5 samples",0.005270462766947,,schematic\n', "")
    out = tmp_path / "doc"
    plots.main([str(run), "--spread", str(spread), "--config", str(CONFIG), "--out", str(out)])
    assert (out / "vref_spread.png").is_file()
    with pytest.raises(SystemExit):
        plots.main([str(run), "--config", str(CONFIG), "--out", str(tmp_path / "other")])
