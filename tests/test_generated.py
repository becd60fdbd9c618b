import os
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(__file__), "..")


def test_ratios_include_is_current(tmp_path):
    fresh = tmp_path / "ratios.inc"
    subprocess.run([sys.executable, os.path.join(ROOT, "design", "ratios.py"), "--spice", str(fresh)],
                   check=True, capture_output=True)
    committed = open(os.path.join(ROOT, "benches", "ratios.inc")).read()
    assert fresh.read_text() == committed
