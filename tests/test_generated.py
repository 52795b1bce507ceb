"""Committed generated files match their generators."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_trim_dac_schematic_is_generated(tmp_path):
    out = tmp_path / "trim_dac.sch"
    subprocess.run([sys.executable, str(ROOT / "tools" / "trim_dac_sch.py"), str(out)], check=True)
    assert out.read_text() == (ROOT / "xschem" / "trim_dac.sch").read_text()
