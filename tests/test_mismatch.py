import math

import pytest

from measure import mismatch
from measure.mismatch import MeasureError

CORE = """** sch_path: core.sch
.subckt bandgap_core VDD VSS pgate a b vbg ibuf
XMA a pgate VDD VDD sg13_lv_pmos w=20u l=10u ng=4 m=1
XQ1_0 a a VSS VSS npn13G2 Nx=1 selft=0
XR1_0 b r1_1 VSS rppd w=1u l=17u m=1 b=0
XCW0 a VSS cparasitic C=10f
.ends
"""

AMP = """.subckt error_amp VDD VSS inp inn out pd pdb core_ok
XMN1 x1 inn s1 VSS sg13_lv_nmos w=20u l=20u ng=2 m=1
XMN2 o1 inp s2 VSS sg13_lv_nmos w=20u l=20u ng=2 m=1
XMP3 z1 x1 VDD VDD sg13_lv_pmos w=7u l=14u ng=2 m=1
XMP4 y x1 VDD VDD sg13_lv_pmos w=7u l=14u ng=2 m=1
XRD1 s1 VSS VSS rppd w=1u l=17u m=1 b=0
XCC out y cap_cmim w=32u l=32u m=1
.ends
"""


OTHERS = {
    "output_buffer": "XM1 out inp tail VSS sg13_lv_nmos w=10u l=10u ng=2 m=1\n",
    "startup": "XM1 pgate a VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1\n",
    "power_down": "XM1 pd PDIN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n",
}


def held(text):
    return [line.split()[0] for line in text.splitlines() if line.endswith(" mm_ok=0")]


# NETLISTS

def test_only_the_source_varies():
    text, varying = mismatch.hold(CORE, "bandgap_core", "npn")
    assert held(text) == ["XMA", "XR1_0"]
    assert varying == 1
    assert "cparasitic C=10f\n" in text


def test_all_sources_leave_the_netlist_alone():
    text, varying = mismatch.hold(CORE, "bandgap_core", "all")
    assert text == CORE
    assert varying == 3


def test_resistors_split_by_block_and_capacitors_held():
    text, _ = mismatch.hold(AMP, "error_amp", "rppd_other")
    assert held(text) == ["XMN1", "XMN2", "XMP3", "XMP4", "XCC"]
    text, _ = mismatch.hold(CORE, "bandgap_core", "rppd_other")
    assert held(text) == ["XMA", "XQ1_0", "XR1_0"]


def test_unknown_device_fails():
    with pytest.raises(MeasureError):
        mismatch.hold(CORE.replace("sg13_lv_pmos", "sg13_hv_pmos"), "bandgap_core", "npn")


def test_mos_of_an_unknown_cell_fails():
    with pytest.raises(MeasureError):
        mismatch.hold(AMP.replace("error_amp", "comparator"), "comparator", "npn")



def test_switch_already_set_fails():
    with pytest.raises(MeasureError):
        mismatch.hold(CORE.replace("selft=0", "selft=0 mm_ok=1"), "bandgap_core", "npn")


def test_every_device_belongs_to_one_source(tmp_path):
    (tmp_path / "bandgap_core.spice").write_text(CORE)
    (tmp_path / "error_amp.spice").write_text(AMP)
    for cell, line in OTHERS.items():
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell} VDD VSS\n{line}.ends\n")
    counts = mismatch.write_netlists(tmp_path, tmp_path / "out", ["bandgap_core", "error_amp", *OTHERS])
    capacitors = 1
    assert counts["all"] == 12
    assert counts["all"] == sum(counts[name] for name, _, _ in mismatch.SOURCES) + capacitors
    assert counts["startup_power_down"] == 2
    assert mismatch.count_varying(tmp_path / "out" / "npn") == 1


def test_source_with_no_device_fails(tmp_path):
    (tmp_path / "bandgap_core.spice").write_text(CORE)
    with pytest.raises(MeasureError):
        mismatch.write_netlists(tmp_path, tmp_path / "out", ["bandgap_core"])


def test_missing_netlist_fails(tmp_path):
    (tmp_path / "bandgap_core.spice").write_text(CORE)
    with pytest.raises(MeasureError):
        mismatch.write_netlists(tmp_path, tmp_path / "out", ["bandgap_core", "error_amp"])


# RESULTS

def write_values(path, vref, spread):
    lines = ["row,where,value,unit,netlist", f'vref_spread,"typical, sigma/mean of {len(vref)} samples",{spread},,schematic']
    lines += [f"vref_sample,typical sample {number},{value},V,schematic" for number, value in enumerate(vref, 1)]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_sigma_of_three_samples():
    assert mismatch.sigma_percent([0.594, 0.600, 0.606]) == pytest.approx(1.0, rel=1e-9)


def test_run_read_and_checked_against_signoff(tmp_path):
    write_values(tmp_path / "npn" / "spec" / "values.csv", [0.594, 0.600, 0.606], 0.01)
    assert mismatch.spread_of(tmp_path, "npn", 3) == pytest.approx(1.0)


def test_disagreement_with_signoff_fails(tmp_path):
    write_values(tmp_path / "npn" / "spec" / "values.csv", [0.594, 0.600, 0.606], 0.02)
    with pytest.raises(MeasureError):
        mismatch.spread_of(tmp_path, "npn", 3)


def test_missing_sample_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", [0.594, 0.600, 0.606], 0.01)
    with pytest.raises(MeasureError):
        mismatch.read_samples(path, 4)


def test_garbled_value_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", [0.594, 0.600, 0.606], 0.01)
    path.write_text(path.read_text().replace("0.6,V", "O.6,V"))
    with pytest.raises(MeasureError):
        mismatch.read_samples(path, 3)


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        mismatch.spread_of(tmp_path, "npn", 30)


def test_root_sum_square_and_shares():
    sigmas = {name: 0.0 for name, _, _ in mismatch.SOURCES}
    sigmas.update(npn=0.3, mirror=0.4, all=0.5)
    rows, rss = mismatch.breakdown(sigmas)
    assert rss == pytest.approx(0.5)
    shares = {label: share for label, _, _, share in rows}
    assert shares["npn13G2 emitter area (Q1 against Q2)"] == pytest.approx(36)
    assert shares["core PMOS mirror"] == pytest.approx(64)
    assert math.fsum(shares.values()) == pytest.approx(100)


def test_detail_varies_only_its_instances():
    text, varying = mismatch.hold(AMP, "error_amp", "amp_pair")
    assert held(text) == ["XMP3", "XMP4", "XRD1", "XCC"]
    assert varying == 2
    text, varying = mismatch.hold(CORE, "bandgap_core", "amp_pair")
    assert varying == 0


def test_table_rows():
    sigmas = {name: 0.1 for name in mismatch.source_names()}
    sigmas.update(npn=0.6, error_amp=0.5, amp_load=0.45, all=1.0)
    counts = {name: 2 for name in mismatch.source_names()}
    lines = mismatch.table(sigmas, counts).splitlines()
    row = {line[:36].strip(): line[36:].split() for line in lines if line[0] != "="}
    assert row["npn13G2 emitter area (Q1 against Q2)"] == ["2", "0.600%", "0.66%", "36%"]
    assert row["of which load (MP3, MP4)"] == ["2", "0.450%", "20%"]
    assert row["Root-sum-square of the sources"] == ["0.812%", "66%"]
    assert row["All sources together"] == ["2", "1.000%", "0.90%", "100%"]
