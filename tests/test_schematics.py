import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["bandgap_core", "error_amp", "startup", "power_down", "output_buffer"]


@pytest.mark.parametrize("cell", CELLS)
def test_committed_schematic_is_what_its_script_types(tmp_path, cell):
    environment = dict(os.environ, SCHEMATIC_DIR=str(tmp_path))
    subprocess.run([sys.executable, str(ROOT / "xschem" / f"{cell}.py")], check=True, env=environment)
    for ending in ("sch", "sym"):
        typed = (tmp_path / f"{cell}.{ending}").read_text()
        committed = (ROOT / "xschem" / f"{cell}.{ending}").read_text()
        assert typed == committed, f"xschem/{cell}.{ending} differs from what xschem/{cell}.py types"
