import math
from pathlib import Path

import numpy as np
import pytest

from measure.table import MeasureError
from model import bench, fit
from tables import write_table

CASES = Path(__file__).parent / "cases" / "model"
RELEASE = 0.5e-6
CORE_STOP = 10.5e-6
BUFFER_STOP = 4.5e-6


def core_record(path, tau, final=0.597, stop=CORE_STOP):
    time = np.linspace(0, stop, 4201)
    fraction = fit.chain_response(time - RELEASE, tau)
    vbg = final * fraction
    return write_table(path, {
        "time": time,
        "v(vbg)": vbg,
        "i(vdd)": -(0.1e-6 + 15e-6 * fraction),
        "i(vibuf)": 2.4e-6 * fraction,
    })


def buffer_record(path, tau, pull, dead, slew, boost, start, level=0.6, offset=-1e-4):
    time = np.arange(0, BUFFER_STOP + 0.5e-9, 1e-9)
    vin = np.where(time < 0.5e-6, start, level)
    vout = fit.buffer_response(time, vin + offset, start + offset, tau, pull, dead, slew, boost)
    return write_table(path, {"time": time, "v(vref)": vout, "v(inp)": vin, "i(vdd)": np.full_like(time, -36e-6)})


# STATIC VREF

def test_vref_fit_returns_the_cubic_and_supply_line():
    known = {"vref0": 0.5968, "tc1": -2.0e-6, "tc2": -3.0e-7, "tc3": 1.5e-9, "supply_slope": 4e-3}
    temperatures = [(temp, fit.vref_at(known, temp, 1.08)) for temp in (-40, 27, 70, 125)]
    supply = (1.32, fit.vref_at(known, -40, 1.32))
    found = fit.fit_vref(temperatures, supply, -40, 1.08)
    for name, value in known.items():
        assert found[name] == pytest.approx(value, rel=1e-6, abs=1e-12)


def test_vref_fit_needs_four_temperatures_and_two_supplies():
    points = [(-40, 0.59), (27, 0.6), (125, 0.59)]
    with pytest.raises(MeasureError):
        fit.fit_vref(points, (1.32, 0.6), 27, 1.2)
    with pytest.raises(MeasureError):
        fit.fit_vref(points + [(70, 0.6)], (1.2, 0.6), 27, 1.2)


def test_core_points_cover_the_corner_and_the_far_supply():
    points = bench.core_points(-40, 1.08)
    assert [point[0] for point in points] == ["start", "kick", "temp0", "temp1", "temp2", "supply"]
    assert sorted(point[1] for point in points[2:5]) == [27, 70, 125]
    assert points[-1][1:3] == (-40, 1.32)
    assert bench.core_points(125, 1.32)[-1][1:3] == (125, 1.08)
    assert points[1][3] and not points[0][3]


# CORE CHAIN

def test_chain_settle_factor_of_one_lag_is_log_of_the_band():
    assert fit.chain_settle_factor(1, 0.005) == pytest.approx(math.log(200), rel=1e-6)


@pytest.mark.parametrize("tau", [0.3e-6, 0.6e-6])
def test_chain_fit_returns_the_time_constant(tmp_path, tau):
    table = fit.read_record(core_record(tmp_path / "core.txt", tau), fit.CORE_COLUMNS, CORE_STOP)
    assert fit.fit_chain(fit.start_time(table, RELEASE)) == pytest.approx(tau, rel=0.02)


def test_core_point_reads_final_values_and_currents(tmp_path):
    table = fit.read_record(core_record(tmp_path / "core.txt", 0.4e-6), fit.CORE_COLUMNS, CORE_STOP)
    point = fit.core_point(table, RELEASE)
    assert point["vbg"] == pytest.approx(0.597, rel=1e-4)
    assert point["active"] == pytest.approx(15.1e-6, rel=1e-3)
    assert point["powerdown"] == pytest.approx(0.1e-6, rel=1e-3)
    assert point["ibuf"] == pytest.approx(2.4e-6, rel=1e-3)


def test_core_that_never_starts_fails(tmp_path):
    table = fit.read_record(core_record(tmp_path / "core.txt", 0.4e-6, final=0.0), fit.CORE_COLUMNS, CORE_STOP)
    with pytest.raises(MeasureError):
        fit.start_time(table, RELEASE)


def test_missing_core_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        fit.read_record(tmp_path / "core_start.txt", fit.CORE_COLUMNS, CORE_STOP)


def test_garbled_core_record_fails():
    with pytest.raises(MeasureError):
        fit.read_record(CASES / "garbled_core.txt", fit.CORE_COLUMNS, CORE_STOP)


def test_short_core_record_fails(tmp_path):
    path = core_record(tmp_path / "core.txt", 0.4e-6, stop=6e-6)
    with pytest.raises(MeasureError):
        fit.read_record(path, fit.CORE_COLUMNS, CORE_STOP)


# OUTPUT BUFFER

@pytest.mark.parametrize("tau", [0.3e-6, 0.6e-6])
@pytest.mark.parametrize("start", [0.58, 0.62])
def test_buffer_tau_from_a_small_step_either_way(tmp_path, tau, start):
    path = buffer_record(tmp_path / "normal.txt", tau, 20e6, 0.03, 0.6e6, 0.0, start)
    table = fit.read_record(path, fit.BUFFER_COLUMNS, BUFFER_STOP)
    assert fit.buffer_tau(table) == pytest.approx(tau, rel=0.02)
    assert fit.buffer_offset(table) == pytest.approx(-1e-4, abs=5e-5)


def test_buffer_fit_returns_the_enhancer(tmp_path):
    tau, pull, dead, slew = 0.3e-6, 5e6, 0.03, 1.5e6
    normal = buffer_record(tmp_path / "normal.txt", tau, pull, dead, slew, 0.0, 0.58)
    boosted = buffer_record(tmp_path / "boosted.txt", tau, pull, dead, slew, 1.0, 0.4)
    found = fit.fit_buffer(fit.read_record(normal, fit.BUFFER_COLUMNS, BUFFER_STOP),
                           fit.read_record(boosted, fit.BUFFER_COLUMNS, BUFFER_STOP))
    assert found["tau_buffer"] == pytest.approx(tau, rel=0.02)
    assert found["pull"] == pytest.approx(pull, rel=0.3)
    assert found["dead_zone"] == pytest.approx(dead, abs=0.003)
    assert found["slew"] == pytest.approx(slew, rel=0.1)
    assert found["quiescent"] == pytest.approx(36e-6 - 0.6 / 100e3, rel=1e-4)
    assert found["residual"] < 0.5e-3


def test_buffer_input_that_does_not_step_fails(tmp_path):
    path = buffer_record(tmp_path / "normal.txt", 0.3e-6, 20e6, 0.03, 0.6e6, 0.0, 0.6)
    with pytest.raises(MeasureError):
        fit.buffer_tau(fit.read_record(path, fit.BUFFER_COLUMNS, BUFFER_STOP))


def test_buffer_record_without_supply_current_fails():
    with pytest.raises(MeasureError):
        fit.read_record(CASES / "buffer_without_supply.txt", fit.BUFFER_COLUMNS, BUFFER_STOP)


# MODEL CARD AND BENCH

def test_model_card_lists_every_parameter():
    parameters = {"vref0": 0.6, "tc1": 0.0, "tc2": 0.0, "tc3": 0.0, "supply_slope": 0.0, "tau_core": 1e-6,
                  "tau_kick": 1e-6, "tau_buffer": 3e-7, "pull": 2e7, "dead_zone": 0.03, "slew_limit": 6e5,
                  "iactive": 4e-5, "ipd": 1e-7}
    card = fit.model_card("safestartref_fit", parameters)
    assert card.startswith(".model safestartref_fit safestartref\n")
    assert "+ tau_buffer=3e-07" in card and "+ tnom=27" in card
    del parameters["tau_kick"]
    with pytest.raises(MeasureError):
        fit.model_card("safestartref_fit", parameters)


def test_bench_without_a_corner_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name in ["SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["buffer_fit"]) == 1
    assert bench.main(["nothing"]) == 2
