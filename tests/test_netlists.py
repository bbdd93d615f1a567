# ============================================================================
# test_netlists.py  Typed-out netlists match their scripts
# ============================================================================
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_dac_netlist_matches_its_script():
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "orpin_dac.py"), "--check"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
