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
RAMP_STOP = 5e-6
BUFFER = (0.3e-6, 5e8, 0.04, 0.7e6)  # time constant, pull, dead zone, slew


TYPICAL = (0.44e-6, 1.39e-6, 1.18, 0.29e-6)      # dead time, rise, overdrive, settling stage
SLOW = (0.61e-6, 1.83e-6, 1.06, 0.35e-6)


def core_record(path, parameters=TYPICAL, final=0.597, stop=CORE_STOP):
    time = np.linspace(0, stop, 4201)
    fraction = np.zeros_like(time)
    after = time >= RELEASE
    fraction[after] = fit.core_response(time[after] - RELEASE, *parameters)
    return write_table(path, {
        "time": time,
        "v(vbg)": final * fraction,
        "i(vdd)": -(0.1e-6 + 15e-6 * fraction),
        "i(vibuf)": 2.4e-6 * fraction,
    })


def read_core(path):
    return fit.read_record(path, fit.CORE_COLUMNS, CORE_STOP)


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


# CORE START

def test_core_response_has_its_dead_time_and_reaches_one():
    time = np.arange(0, 8e-6, 5e-9)
    fraction = fit.core_response(time, *TYPICAL)
    assert np.all(fraction[time < 0.9 * TYPICAL[0]] < 1e-6)
    assert fraction[time > 0.95 * TYPICAL[0]][:40].max() > 1e-4
    assert fraction[-1] == pytest.approx(1.0, abs=1e-5)
    assert np.all(np.diff(fraction) >= -1e-12)


def test_settling_stage_sets_the_time_from_the_knee_to_the_band():
    fast = fit.response_times(TYPICAL, 10e-6)
    slow = fit.response_times(TYPICAL[:3] + (2 * TYPICAL[3],), 10e-6)
    assert fast[:3] == pytest.approx(slow[:3], rel=0.02)
    assert (slow[3] - slow[2]) / (fast[3] - fast[2]) == pytest.approx(2.0, rel=0.05)
    assert fast[3] - fast[2] == pytest.approx(TYPICAL[3] * math.log(20), rel=0.05)


@pytest.mark.parametrize("known", [TYPICAL, SLOW])
def test_start_fit_recovers_dead_time_rise_and_settling(tmp_path, known):
    times = fit.start_times(read_core(core_record(tmp_path / "core.txt", known)), RELEASE)
    found = fit.fit_start(times)
    assert found["dead_time"] == pytest.approx(known[0], rel=0.03)
    assert found["tau_core"] == pytest.approx(known[1], rel=0.03)
    assert found["overdrive"] == pytest.approx(known[2], rel=0.01)
    assert found["tau_settle"] == pytest.approx(known[3], rel=0.03)
    assert found["start_miss"] < 0.005


def test_kick_fit_recovers_a_shorter_dead_time_and_rise(tmp_path):
    kicked = (0.2e-6, 0.7e-6) + TYPICAL[2:]
    times = fit.start_times(read_core(core_record(tmp_path / "kick.txt", kicked)), RELEASE)
    found = fit.fit_kick(times, *TYPICAL[2:])
    assert found["dead_kick"] == pytest.approx(0.2e-6, rel=0.03)
    assert found["tau_kick"] == pytest.approx(0.7e-6, rel=0.03)
    plain = fit.start_times(read_core(core_record(tmp_path / "core.txt")), RELEASE)
    assert fit.fit_kick(plain, *TYPICAL[2:])["tau_kick"] == pytest.approx(TYPICAL[1], rel=0.03)


def test_start_times_of_a_record(tmp_path):
    times = fit.start_times(read_core(core_record(tmp_path / "core.txt")), RELEASE)
    assert times == pytest.approx(fit.response_times(TYPICAL, 10e-6), rel=0.01)
    assert times[0] > TYPICAL[0]


def test_rise_that_speeds_up_cannot_be_fitted():
    with pytest.raises(MeasureError, match="cannot be fitted"):
        fit.fit_start(np.array([1.0, 1.9, 2.0, 2.3]) * 1e-6)


def test_start_times_out_of_order_fail():
    with pytest.raises(MeasureError):
        fit.fit_start(np.array([1.0, 0.9, 2.0, 2.3]) * 1e-6)
    with pytest.raises(MeasureError):
        fit.fit_kick(np.array([1.0, 2.0, 3.0, np.nan]) * 1e-6, *TYPICAL[2:])


def test_core_point_reads_final_values_and_currents(tmp_path):
    point = fit.core_point(read_core(core_record(tmp_path / "core.txt")), RELEASE)
    assert point["vbg"] == pytest.approx(0.597, rel=1e-4)
    assert point["active"] == pytest.approx(15.1e-6, rel=1e-3)
    assert point["powerdown"] == pytest.approx(0.1e-6, rel=1e-3)
    assert point["ibuf"] == pytest.approx(2.4e-6, rel=1e-3)


def test_core_that_never_starts_fails(tmp_path):
    table = read_core(core_record(tmp_path / "core.txt", final=0.0))
    with pytest.raises(MeasureError):
        fit.start_times(table, RELEASE)


def test_missing_core_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_core(tmp_path / "core_start.txt")


def test_garbled_core_record_fails():
    with pytest.raises(MeasureError):
        read_core(CASES / "garbled_core.txt")


def test_short_core_record_fails(tmp_path):
    path = core_record(tmp_path / "core.txt", stop=6e-6)
    with pytest.raises(MeasureError):
        read_core(path)


# OUTPUT BUFFER

@pytest.mark.parametrize("tau", [0.3e-6, 0.6e-6])
@pytest.mark.parametrize("start", [0.58, 0.62])
def test_buffer_tau_from_a_small_step_either_way(tmp_path, tau, start):
    path = buffer_record(tmp_path / "normal.txt", tau, 20e6, 0.03, 0.6e6, 0.0, start)
    table = fit.read_record(path, fit.BUFFER_COLUMNS, BUFFER_STOP)
    assert fit.buffer_tau(table) == pytest.approx(tau, rel=0.02)
    assert fit.buffer_offset(table) == pytest.approx(-1e-4, abs=5e-5)


def ramp_record(path, threshold, stop=RAMP_STOP, foot=0.0):
    """Output held at its foot until the input passes threshold, then following 35 mV below it."""
    time = np.arange(0, stop + 0.5e-9, 2e-9)
    vin = np.clip((time - 0.5e-6) / 4e-6, 0, 1) * 0.6
    following = np.clip((vin - threshold) / 0.02, 0, 1)
    vout = foot + following * (vin - 0.035 - foot)
    return write_table(path, {"time": time, "v(vref)": vout, "v(inp)": vin})


def replay_record(path, threshold, buffer=BUFFER):
    """The model's own buffer driven by a core start, as the replay run records it."""
    time = np.arange(0, RAMP_STOP, 5e-9)
    vin = 0.597 * fit.core_response(time, *TYPICAL)
    vout = fit.buffer_response(time, vin, 0.0, *buffer, 1.0, threshold=threshold)
    return write_table(path, {"time": time, "v(vref)": vout, "v(inp)": vin})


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


@pytest.mark.parametrize("threshold", [0.2, 0.45])
@pytest.mark.parametrize("foot", [0.0, 0.09])
def test_halfway_from_the_foot_to_the_input(tmp_path, threshold, foot):
    table = fit.read_record(ramp_record(tmp_path / "ramp.txt", threshold, foot=foot), fit.REPLAY_COLUMNS, RAMP_STOP)
    level = np.interp(fit.halfway(table["time"], table["v(vref)"], table["v(inp)"]), table["time"], table["v(inp)"])
    assert level == pytest.approx(threshold + 0.01, abs=0.004)


@pytest.mark.parametrize("threshold", [0.36, 0.48])
def test_threshold_fit_recovers_input_min(tmp_path, threshold):
    table = fit.read_record(replay_record(tmp_path / "replay.txt", threshold), fit.REPLAY_COLUMNS, RAMP_STOP)
    names = ["tau_buffer", "pull", "dead_zone", "slew"]
    assert fit.fit_threshold(table, dict(zip(names, BUFFER))) == pytest.approx(threshold, abs=0.003)


def test_buffer_that_never_follows_fails(tmp_path):
    table = fit.read_record(ramp_record(tmp_path / "ramp.txt", 0.7), fit.REPLAY_COLUMNS, RAMP_STOP)
    with pytest.raises(MeasureError):
        fit.halfway(table["time"], table["v(vref)"], table["v(inp)"])


def test_input_that_falls_fails(tmp_path):
    table = fit.read_record(ramp_record(tmp_path / "ramp.txt", 0.3), fit.REPLAY_COLUMNS, RAMP_STOP)
    with pytest.raises(MeasureError):
        fit.halfway(table["time"], 0.6 - table["v(vref)"], 0.6 - table["v(inp)"])


def test_garbled_replay_record_fails(tmp_path):
    path = ramp_record(tmp_path / "ramp.txt", 0.3)
    path.write_text(path.read_text().replace("e-01", "e-0l", 3))
    with pytest.raises(MeasureError):
        fit.read_record(path, fit.REPLAY_COLUMNS, RAMP_STOP)


def test_buffer_input_that_does_not_step_fails(tmp_path):
    path = buffer_record(tmp_path / "normal.txt", 0.3e-6, 20e6, 0.03, 0.6e6, 0.0, 0.6)
    with pytest.raises(MeasureError):
        fit.buffer_tau(fit.read_record(path, fit.BUFFER_COLUMNS, BUFFER_STOP))


def test_buffer_record_without_supply_current_fails():
    with pytest.raises(MeasureError):
        fit.read_record(CASES / "buffer_without_supply.txt", fit.BUFFER_COLUMNS, BUFFER_STOP)


# MODEL CARD AND BENCH

def test_model_card_lists_every_parameter():
    parameters = {"vref0": 0.6, "tc1": 0.0, "tc2": 0.0, "tc3": 0.0, "supply_slope": 0.0, "dead_time": 0.4e-6,
                  "dead_kick": 0.3e-6, "tau_core": 1e-6, "tau_kick": 1e-6, "overdrive": 1.2, "tau_settle": 0.3e-6,
                  "tau_buffer": 3e-7, "pull": 2e7, "dead_zone": 0.03, "slew_limit": 6e5, "input_min": 0.4,
                  "iactive": 4e-5, "ipd": 1e-7}
    card = fit.model_card("safestartref_fit", parameters)
    assert card.startswith(".model safestartref_fit safestartref\n")
    assert "+ tau_buffer=3e-07" in card and "+ tnom=27" in card and "+ knee=0.9" in card
    assert "+ dead_kick=3e-07" in card
    del parameters["tau_kick"]
    with pytest.raises(MeasureError):
        fit.model_card("safestartref_fit", parameters)
    parameters["tau_kick"] = float("nan")
    with pytest.raises(MeasureError):
        fit.model_card("safestartref_fit", parameters)


def test_bench_without_a_corner_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name in ["SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["buffer_fit"]) == 1
    assert bench.main(["nothing"]) == 2


def test_replay_drives_the_buffer_with_the_core_start(tmp_path):
    record = read_core(core_record(tmp_path / "core.txt"))
    lines, stop = bench.replay_lines(record)
    vinp, ibias, tran, write = lines.splitlines()
    assert vinp.startswith("alter @vinp[pwl] = [ 0 0 ") and ibias.startswith("alter @ibias[pwl] = [ 0 0 ")
    pairs = np.array(vinp.split("= [")[1].split("]")[0].split(), dtype=float).reshape(-1, 2)
    assert np.all(np.diff(pairs[:, 0]) > 0)
    assert pairs[-1, 1] == pytest.approx(0.597, rel=1e-3)
    assert np.interp(bench.BUFFER_STEP_AT + 1.5e-6, *pairs.T) == pytest.approx(
        0.597 * fit.core_response(np.arange(0, 1.5e-6 + 1e-9, 1e-9), *TYPICAL)[-1], abs=2e-3)
    assert stop == pytest.approx(bench.BUFFER_STEP_AT + fit.start_times(record, RELEASE)[3] + bench.REPLAY_TAIL)
    assert write == "wrdata buffer_replay.txt v(vref) v(inp)"
