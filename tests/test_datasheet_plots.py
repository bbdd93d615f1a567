# ============================================================================
# test_datasheet_plots.py  Datasheet plots from small curves
# ============================================================================

import importlib.util
import json
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "datasheet_plots.py"

# plot name: bench, corner, file written by the deck, good case, PNG
PLOTS = {
    "dc":          ("dc",    "tt", "transfer.txt",    "plots_transfer.txt",    "plot_dc_transfer.png"),
    "ac":          ("ac",    "tt", "ac.txt",          "plots_ac.txt",          "plot_ac.png"),
    "noise":       ("noise", "tt", "noise.txt",       "plots_noise.txt",       "plot_noise.png"),
    "calibration": ("top",   "tt", "calibration.txt", "plots_calibration.txt", "plot_calibration.png"),
    "residual":    ("model", "tt", "residuals.txt",   "plots_residuals.txt",   "plot_residual.png"),
}
MAX_BYTES = 100_000


@pytest.fixture(autouse=True)
def matplotlib_installed():
    if importlib.util.find_spec("matplotlib") is None:
        pytest.fail("matplotlib is not installed: python3 -m pip install matplotlib")


def place(run, plot, case=None, corner=None):
    bench, tt, name, good, _ = PLOTS[plot]
    folder = run / "spec" / bench / (corner or tt)
    folder.mkdir(parents=True, exist_ok=True)
    if case is not False:
        shutil.copy(CASES / (case or good), folder / name)
    return folder / name


def plots(run, out, *only):
    command = [sys.executable, str(SCRIPT), "--run", str(run), "--out", str(out)]
    for name in only:
        command += ["--only", name]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                            timeout=120)
    return result.returncode, result.stdout, result.stderr


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# ----------------------------------------------------------------------------
# Good inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("plot", list(PLOTS))
def test_good_input_makes_a_small_png(tmp_path, plot):
    run, out = tmp_path / "run", tmp_path / "doc"
    place(run, plot)
    code, stdout, stderr = plots(run, out, plot)
    assert code == 0, stderr
    png = out / PLOTS[plot][4]
    assert png.name in stdout
    assert png_size(png) == (800, 500)
    assert png.stat().st_size < MAX_BYTES


def test_every_corner_of_a_sim_folder_is_drawn(tmp_path):
    run, out = tmp_path / "run", tmp_path / "doc"
    for corner in ("tt", "ss_hot"):
        place(run, "ac", corner=corner)
    code, _, stderr = plots(run, out, "ac")
    assert code == 0, stderr


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_file_is_named(tmp_path):
    run, out = tmp_path / "run", tmp_path / "doc"
    path = place(run, "ac", case=False)
    code, _, stderr = plots(run, out, "ac")
    assert code == 1
    assert str(path) in stderr
    assert not (out / "plot_ac.png").exists()


def test_missing_bench_names_the_file_it_needs(tmp_path):
    run, out = tmp_path / "run", tmp_path / "doc"
    run.mkdir()
    code, _, stderr = plots(run, out, "noise")
    assert code == 1
    assert str(run / "spec" / "noise" / "tt" / "noise.txt") in stderr


@pytest.mark.parametrize("plot, case, words", [
    ("ac",       "plots_ac_garbled.txt",  "line 3: '1.0e0x' is not a number"),
    ("dc",       "transfer_ideal.txt",    "2 sweeps, the dc deck writes 4"),
    ("noise",    "plots_ac.txt",          "8 columns, expected 2"),
    ("residual", "plots_transfer.txt",    "line 1: 8 fields"),
])
def test_garbled_file_is_named(tmp_path, plot, case, words):
    run, out = tmp_path / "run", tmp_path / "doc"
    path = place(run, plot, case=case)
    code, _, stderr = plots(run, out, plot)
    assert code == 1
    assert f"{path}: " in stderr
    assert words in stderr
    assert not (out / PLOTS[plot][4]).exists()


def test_missing_residuals_fail_after_the_other_plots(tmp_path):
    run, out = tmp_path / "run", tmp_path / "doc"
    for plot in ("dc", "ac", "noise", "calibration"):
        place(run, plot)
    code, _, stderr = plots(run, out)
    assert code == 1
    assert "spec/model/tt/residuals.txt: missing" in stderr
    for plot in ("dc", "ac", "noise", "calibration"):
        assert (out / PLOTS[plot][4]).is_file()
    assert not (out / "plot_residual.png").exists()


def test_full_run_must_hold_every_corner(tmp_path):
    run, out = tmp_path / "run", tmp_path / "doc"
    place(run, "ac")
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN", "inputs": {}}))
    code, _, stderr = plots(run, out, "ac")
    assert code == 1
    assert str(run / "spec" / "ac" / "ss_cold" / "ac.txt") in stderr
