import math

import numpy as np
import pytest

from measure import current, loop_gain, supply, tempco, wakeup
from measure.table import MeasureError, read
from tables import write_table


# TABLES

def test_complex_columns_are_joined(tmp_path):
    values = np.array([1 + 2j, 3 - 4j])
    path = write_table(tmp_path / "t.txt", {"frequency": [1.0, 2.0], "v(x)": values})
    assert np.allclose(read(path, ["frequency", "v(x)"])["v(x)"], values)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read(tmp_path / "absent.txt", ["time"])


def test_missing_column_fails(tmp_path):
    path = write_table(tmp_path / "t.txt", {"time": [0.0, 1.0, 2.0], "v(a)": [0.0, 1.0, 2.0]})
    with pytest.raises(MeasureError):
        read(path, ["time", "v(b)"])


def test_garbled_number_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" time v(a)\n 0 1\n 1 x2\n 2 3\n")
    with pytest.raises(MeasureError):
        read(path, ["time", "v(a)"])


def test_short_row_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" time v(a)\n 0 1\n 1\n 2 3\n")
    with pytest.raises(MeasureError):
        read(path, ["time", "v(a)"])


# WAKE-UP

def wake_waveforms(glitch=False, step=0.0):
    time = np.linspace(0, 20e-6, 20001)
    released, tau = 2e-6, 0.5e-6
    vref = np.where(time > released, 0.6 * (1 - np.exp(-(time - released) / tau)), 0.0)
    if glitch:
        vref = vref + np.where((time > 7e-6) & (time < 7.1e-6), 0.01, 0.0)
    pd = np.where(time < released, 1.2, 0.0)
    fastchg = np.where((time > 2.3e-6) & (time < 9e-6), 1.2, 0.0)
    vref = vref + np.where(time >= 9e-6, step, 0.0)
    ready = np.where(time > 9.4e-6, 1.2, 0.0)
    return time, vref, pd, fastchg, ready


def test_wakeup_of_a_first_order_settling():
    found = wakeup.figures(*wake_waveforms())
    assert found["wakeup_us"] == pytest.approx(0.5 * math.log(200), rel=0.01)
    assert found["vref_v"] == pytest.approx(0.6, abs=1e-4)
    assert found["ready_margin_us"] == pytest.approx(9.4 - 2 - 0.5 * math.log(200), abs=0.02)
    assert found["fastchg_step_mv"] < 0.01


def test_wakeup_counts_the_last_exit_from_the_band():
    found = wakeup.figures(*wake_waveforms(glitch=True))
    assert found["wakeup_us"] == pytest.approx(5.1, abs=0.01)


def test_wakeup_sees_a_step_when_fastchg_falls():
    found = wakeup.figures(*wake_waveforms(step=0.002))
    assert found["fastchg_step_mv"] == pytest.approx(2.0, abs=0.05)


def test_wakeup_needs_a_falling_pd():
    time, vref, pd, fastchg, ready = wake_waveforms()
    with pytest.raises(MeasureError):
        wakeup.figures(time, vref, 1.2 - pd, fastchg, ready)


def overshooting_waveforms():
    time, _, pd, fastchg, ready = wake_waveforms()
    ramp = np.clip((time - 2e-6) / 1e-6, 0.0, 1.0) * 0.63
    decay = 0.6 + 0.03 * np.exp(-np.clip(time - 3e-6, 0.0, None) / 0.5e-6)
    return time, np.where(time < 3e-6, ramp, decay), pd, fastchg, ready


def test_wakeup_overshoot_is_the_peak_over_the_final_value():
    found = wakeup.figures(*overshooting_waveforms())
    assert found["overshoot_pct"] == pytest.approx(5.0, abs=0.05)
    assert wakeup.figures(*wake_waveforms())["overshoot_pct"] == pytest.approx(0.0, abs=0.01)


def test_wakeup_overshoot_ignores_an_undershoot_and_the_time_before_release():
    time, vref, pd, fastchg, ready = wake_waveforms()
    dip = vref - np.where((time > 5e-6) & (time < 6e-6), 0.03, 0.0)
    spike = dip + np.where(time < 1e-6, 0.2, 0.0)
    assert wakeup.figures(time, spike, pd, fastchg, ready)["overshoot_pct"] == pytest.approx(0.0, abs=0.01)


def test_wakeup_reads_its_table(tmp_path):
    time, vref, pd, fastchg, ready = wake_waveforms()
    write_table(tmp_path / "wakeup.txt", {"time": time, "v(vref)": vref, "v(pd)": pd, "v(fastchg)": fastchg, "v(ready)": ready})
    assert wakeup.compute(tmp_path)["wakeup_us"] == pytest.approx(2.649, rel=0.01)
    (tmp_path / "wakeup.txt").write_text(" time v(vref)\n 0 0\n 1 1\n")
    with pytest.raises(MeasureError):
        wakeup.compute(tmp_path)


# HALF RISE

def test_half_rise_of_a_first_order_settling():
    time, vref, pd, _, _ = wake_waveforms()
    assert wakeup.half_rise_us(time, vref, pd) == pytest.approx(0.5 * math.log(2), rel=0.005)


def test_half_rise_follows_a_dead_time_and_the_last_release():
    time, vref, pd, _, _ = wake_waveforms()
    late = np.interp(time - 1e-6, time, vref, left=0.0)
    assert wakeup.half_rise_us(time, late, pd) == pytest.approx(1 + 0.5 * math.log(2), rel=0.005)
    pulsed = np.where((time > 0.5e-6) & (time < 0.7e-6), 0.0, pd)
    assert wakeup.half_rise_us(time, late, pulsed) == pytest.approx(1 + 0.5 * math.log(2), rel=0.005)


def test_half_rise_needs_a_rise_and_a_falling_pd():
    time, vref, pd, _, _ = wake_waveforms()
    falling = 1.2 - vref
    with pytest.raises(MeasureError):
        wakeup.half_rise_us(time, falling, pd)
    with pytest.raises(MeasureError):
        wakeup.half_rise_us(time, vref, 1.2 - pd)
    with pytest.raises(MeasureError):
        wakeup.half_rise_us(time, -vref, pd)


def test_half_rise_needs_a_settled_tail():
    time, vref, pd, _, _ = wake_waveforms()
    short = time < 4e-6
    with pytest.raises(MeasureError):
        wakeup.half_rise_us(time[short], vref[short], pd[short])
    with pytest.raises(MeasureError):
        wakeup.half_rise_us(time, vref, np.zeros_like(pd))


def test_half_rise_from_a_garbled_table(tmp_path):
    time, vref, pd, _, _ = wake_waveforms()
    path = write_table(tmp_path / "wakeup.txt", {"time": time, "v(vref)": vref, "v(pd)": pd})
    path.write_text(path.read_text().replace("e-01", "e-0l", 1))
    with pytest.raises(MeasureError):
        read(path, ["time", "v(vref)", "v(pd)"])


# TEMPERATURE COEFFICIENT

def test_box_method_of_a_line():
    temperature = np.linspace(-40, 125, 34)
    vref = 0.6 * (1 + 50e-6 * (temperature - 27))
    assert tempco.box_ppm(temperature, vref) == pytest.approx(50, rel=0.01)
    assert tempco.box_ppm(temperature[::-1], vref[::-1]) == pytest.approx(50, rel=0.01)


def test_box_method_of_a_bow():
    temperature = np.linspace(-40, 125, 34)
    vref = 0.6 - 1e-7 * (temperature - 42.5) ** 2
    expected = (1e-7 * 82.5 ** 2) / vref.mean() / 165 * 1e6
    assert tempco.box_ppm(temperature, vref) == pytest.approx(expected, rel=0.01)


def test_box_method_needs_the_whole_range():
    temperature = np.linspace(0, 125, 10)
    with pytest.raises(MeasureError):
        tempco.box_ppm(temperature, 0.6 + 0 * temperature)


# SUPPLY REJECTION

def test_supply_rejection_of_a_line():
    vdd = np.linspace(1.08, 1.32, 25)
    vref = 0.6 + 0.006 * (vdd - 1.2)
    assert supply.rejection_db(vdd, vref) == pytest.approx(20 * math.log10(1 / 0.006), abs=0.05)
    assert supply.rejection_db(vdd[::-1], vref[::-1]) == pytest.approx(44.44, abs=0.05)
    assert supply.rejection_db(vdd, 1.2 - vref) == pytest.approx(44.44, abs=0.05)


def test_supply_rejection_needs_the_whole_range():
    vdd = np.linspace(1.1, 1.32, 10)
    with pytest.raises(MeasureError):
        supply.rejection_db(vdd, 0.6 + 0.001 * vdd)


# SUPPLY CURRENT

def test_currents_in_each_window():
    time = np.linspace(0, 45e-6, 4501)
    pd = np.where(time < 12e-6, 1.2, 0.0)
    supply_current = np.where(time < 12e-6, 0.2e-6, 50e-6)
    found = current.currents(time, supply_current, pd)
    assert found["ipd_ua"] == pytest.approx(0.2, rel=1e-3)
    assert found["iactive_ua"] == pytest.approx(50, rel=1e-3)


def test_currents_need_pd_high_first():
    time = np.linspace(0, 40e-6, 401)
    with pytest.raises(MeasureError):
        current.currents(time, 1e-6 + 0 * time, np.where(time < 10e-6, 0.0, 1.2))


# LOOP GAIN

def two_pole_runs(frequency, dc_gain=1000.0, pole1=1e3, pole2=1e6, z_out=1e3, c_in=1e-12):
    """Voltage and current runs of a loop whose driver has gain A and output impedance z_out, into a capacitive input."""
    s = 2j * np.pi * frequency
    gain = dc_gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))
    z_in = 1 / (s * c_in)
    vx = np.ones_like(s)
    vy = -vx * (gain + z_out / z_in)
    node = 1 / (1 / z_in + (1 + gain) / z_out)
    into_driven = node / z_in
    true_gain = gain * z_in / (z_in + z_out)
    return vx, vy, -into_driven, true_gain


def test_double_injection_recovers_the_loaded_loop_gain():
    frequency = np.logspace(0, 9, 400)
    vx, vy, ivinj, true_gain = two_pole_runs(frequency)
    assert np.allclose(loop_gain.loop_gain(vx, vy, ivinj), true_gain, rtol=1e-9)


def test_phase_margin_of_two_poles():
    frequency = np.logspace(0, 9, 2000)
    vx, vy, ivinj, true_gain = two_pole_runs(frequency, z_out=1.0)
    found = loop_gain.margins(frequency, loop_gain.loop_gain(vx, vy, ivinj))
    crossover = found["ugf_hz"]
    expected = 180 - math.degrees(math.atan(crossover / 1e3) + math.atan(crossover / 1e6))
    assert found["pm_deg"] == pytest.approx(expected, abs=0.2)
    assert 40 < found["pm_deg"] < 60


def test_positive_feedback_has_no_margin():
    frequency = np.logspace(0, 9, 200)
    vx, vy, ivinj, _ = two_pole_runs(frequency, z_out=1.0)
    assert loop_gain.margins(frequency, -loop_gain.loop_gain(vx, vy, ivinj))["pm_deg"] < 0


@pytest.mark.parametrize("order", [(3e5, 3e6), (3e6, 3e5)])
def test_lower_margin_of_two_modes_in_both_orders(tmp_path, order):
    frequency = np.logspace(0, 9, 1000)
    margins = []
    for mode, pole2 in zip(("boost", "normal"), order):
        vx, vy, ivinj, _ = two_pole_runs(frequency, pole2=pole2, z_out=1.0)
        write_table(tmp_path / f"loop_{mode}_v.txt", {"frequency": frequency, "v(x)": vx, "v(y)": vy})
        write_table(tmp_path / f"loop_{mode}_i.txt", {"frequency": frequency, "i(vinj)": ivinj})
        margins.append(loop_gain.margins(frequency, loop_gain.loop_gain(vx, vy, ivinj))["pm_deg"])
    found = loop_gain.compute(tmp_path)
    assert found["pm_deg"] == pytest.approx(min(margins))
    assert margins[0] != pytest.approx(margins[1], abs=5)


def test_loop_without_tables_fails(tmp_path):
    with pytest.raises(MeasureError):
        loop_gain.compute(tmp_path)


def test_wakeup_follows_the_last_release():
    time = np.linspace(0, 32e-6, 32001)
    pd = np.where((time < 2e-6) | ((time > 12e-6) & (time < 12.1e-6)), 1.2, 0.0)
    since = np.where(time > 12.1e-6, time - 12.1e-6, 0.0)
    vref = np.where(time > 12.1e-6, 0.6 * (1 - 0.5 * np.exp(-since / 0.5e-6)), 0.6)
    fastchg = np.where((time > 12.4e-6) & (time < 18e-6), 1.2, 0.0)
    ready = np.where(time > 18.4e-6, 1.2, 0.0)
    found = wakeup.figures(time, vref, pd, fastchg, ready)
    assert found["wakeup_us"] == pytest.approx(0.5 * math.log(100), rel=0.01)


def test_phase_lead_at_crossover_is_no_margin():
    frequency = np.logspace(0, 9, 2000)
    magnitude = 10.0 / np.maximum(frequency / 1e3, 1.0)
    phase = np.radians(112.0) * np.minimum(frequency / 5e3, 1.0)
    found = loop_gain.margins(frequency, magnitude * np.exp(1j * phase))
    assert found["pm_deg"] == pytest.approx(-68.0, abs=0.5)
