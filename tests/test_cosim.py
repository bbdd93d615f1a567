# ============================================================================
# test_cosim.py  orpin_sar search through ngspice d_cosim
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from orpin import model

ROOT    = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "cosim" / "orpin_sar_cosim.so"
DECK    = ROOT / "tests" / "cases" / "cosim_search.sp"

# Clock edges at 0.5 us plus whole microseconds, rst_n up at 2.2 us and good
# before it, so cycle 0 starts at 4.5 us.
RESET_RELEASE_US = 2.2
CYCLE_0_US       = 4.5
DONE_US          = CYCLE_0_US + 25
EDGE_DELAY_US    = 0.01


def run_deck(**defines):
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY} is missing; run `make cosim` first")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")

    command = [ngspice, "-b", "-D", "num_threads=1"]
    for name, value in defines.items():
        command += ["-D", f"{name}={value}"]
    command.append(str(DECK.relative_to(ROOT)))
    result = subprocess.run(command, cwd=ROOT, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL, timeout=120)
    output = result.stdout + result.stderr

    assert result.returncode == 0, f"ngspice exited {result.returncode}:\n{output}"
    for marker in ("error", "cannot open", "failed to load"):
        assert marker not in output.lower(), f"ngspice reported {marker!r}:\n{output}"

    figures = {}
    for match in re.finditer(r"^(\w+) = (\S+)\s*$", result.stdout, re.MULTILINE):
        figures[match.group(1)] = float(match.group(2))
    return figures, output


def figure(figures, output, name):
    assert name in figures, f"no line '{name} = ...' in the ngspice output:\n{output}"
    return figures[name]


# ----------------------------------------------------------------------------
# Search from power-up
# ----------------------------------------------------------------------------

# The deck's comparator reads high while the trial code is at or below the
# target, so each target gives one of the 64 patterns of six decisions. The
# model's replay of the search must end where the RTL does.
@pytest.mark.parametrize("target", range(64))
def test_search_ends_at_target(target):
    figures, output = run_deck(target=target)

    assert figure(figures, output, "code") == target
    assert model.search(lambda code: code < target + 0.5) == figure(figures, output, "code")
    done = figure(figures, output, "done_first_us")
    assert done == pytest.approx(DONE_US, abs=EDGE_DELAY_US)
    assert done - RESET_RELEASE_US < 40
    assert figure(figures, output, "done_last_us") == done


@pytest.mark.parametrize("name, cycle", [
    ("cal_rise_us",       0),
    ("rst_cap_fall_us",   2),
    ("cmp_clk_rise_us",   4),
    ("cmp_clk_fall6_us", 25),
    ("cal_fall_us",      25),
])
def test_sequence(name, cycle):
    figures, output = run_deck(target=42)
    assert figure(figures, output, name) == pytest.approx(CYCLE_0_US + cycle, abs=EDGE_DELAY_US)


# ----------------------------------------------------------------------------
# Restarts
# ----------------------------------------------------------------------------

def test_good_fall_restarts_search():
    # good low from 10 us to 12.2 us, in the middle of the search
    figures, output = run_deck(target=37, tdrop="10u")

    assert figure(figures, output, "code") == 37
    assert figure(figures, output, "done_first_us") == pytest.approx(39.5, abs=EDGE_DELAY_US)


def test_good_fall_after_done_recalibrates():
    # good low from 35 us, after done, to 37.2 us
    figures, output = run_deck(target=17, tdrop="35u")

    assert figure(figures, output, "code") == 17
    assert figure(figures, output, "done_first_us") == pytest.approx(DONE_US, abs=EDGE_DELAY_US)
    assert figure(figures, output, "done_last_us") == pytest.approx(64.5, abs=EDGE_DELAY_US)


def test_reset_pulse_recalibrates():
    # rst_n low from 31 us to 32 us
    figures, output = run_deck(target=5, trecal="31u")

    assert figure(figures, output, "code") == 5
    assert figure(figures, output, "done_first_us") == pytest.approx(DONE_US, abs=EDGE_DELAY_US)
    assert figure(figures, output, "done_fall_us") == pytest.approx(31.0, abs=EDGE_DELAY_US)
    assert figure(figures, output, "done_last_us") == pytest.approx(59.5, abs=EDGE_DELAY_US)
