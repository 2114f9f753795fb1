import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "selft.py"

NETLIST = """\
* bandgap_core, extracted by Magic
.subckt bandgap_core VDD VSS pgate a b vbg ibuf
X0 a a VSS VSS npn13g2 nx=1
X1 c2 c2 VSS VSS npn13G2 Nx=1 selft=1
X2 VSS VSS VSS VSS npn13g2
X3 c2 c2 VSS VSS npn13g2
+ nx=1 selft=1
X4 c2 c2 VSS VSS npn13g2
+ nx=1
X5 a b VSS rppd l=17u w=1u b=0
X6 VDD pgate a VDD sg13_lv_pmos w=4u l=4u
+ selft=1
Cw0 VDD VSS 4.1e-14
Rfloat0 n1 0 1e15
.ends bandgap_core
"""

EXPECTED = """\
* bandgap_core, extracted by Magic
.subckt bandgap_core VDD VSS pgate a b vbg ibuf
X0 a a VSS VSS npn13g2 nx=1 selft=0
X1 c2 c2 VSS VSS npn13G2 Nx=1 selft=0
X2 VSS VSS VSS VSS npn13g2 selft=0
X3 c2 c2 VSS VSS npn13g2
+ nx=1 selft=0
X4 c2 c2 VSS VSS npn13g2
+ nx=1 selft=0
X5 a b VSS rppd l=17u w=1u b=0
X6 VDD pgate a VDD sg13_lv_pmos w=4u l=4u
+ selft=1
Cw0 VDD VSS 4.1e-14
Rfloat0 n1 0 1e15
.ends bandgap_core
"""


def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True,
                          timeout=60)


def test_every_npn13g2_gets_selft_0(tmp_path):
    source = tmp_path / "extracted.spice"
    source.write_text(NETLIST)
    target = tmp_path / "pex" / "bandgap_core.spice"
    result = run(source, target)
    assert result.returncode == 0, result.stderr
    assert target.read_text() == EXPECTED
    assert "5 npn13g2" in result.stdout


def test_netlist_without_npn13g2_is_unchanged(tmp_path):
    text = "* error_amp\n.subckt error_amp VDD VSS\nX0 VDD g VSS VSS sg13_lv_nmos w=1u l=1u\n.ends error_amp\n"
    source = tmp_path / "error_amp.spice"
    source.write_text(text)
    target = tmp_path / "out.spice"
    assert run(source, target).returncode == 0
    assert target.read_text() == text


def test_missing_input_fails(tmp_path):
    target = tmp_path / "out.spice"
    result = run(tmp_path / "absent.spice", target)
    assert result.returncode != 0
    assert "no netlist" in result.stderr
    assert not target.exists()


def test_empty_input_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("\n  \n")
    target = tmp_path / "out.spice"
    result = run(source, target)
    assert result.returncode != 0
    assert "empty" in result.stderr
    assert not target.exists()
