#!/usr/bin/env python3
# ============================================================================
# logic.py  Icarus runs of the orpin_sar testbenches
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
RTL      = ROOT / "rtl" / "orpin_sar.sv"
BENCHES  = ROOT / "benches" / "logic"

# Testbench and the figure that its summary line carries
RUNS = (
    ("orpin_sar_tb",       "failures"),
    ("orpin_sar_reset_tb", "unknown_outputs"),
)

COMPILE_SECONDS = 60
RUN_SECONDS     = 300
TAIL_LINES      = 20


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# One testbench
# ----------------------------------------------------------------------------

def run_tool(command, log, seconds, what):
    try:
        result = subprocess.run([str(word) for word in command], cwd=ROOT,
                                stdin=subprocess.DEVNULL, capture_output=True,
                                text=True, errors="replace", timeout=seconds)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} had not finished after {seconds} s")
    except OSError as error:
        raise BenchError(f"{what} did not start ({error.strerror})")
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        for line in output.splitlines()[-TAIL_LINES:]:
            print(f"[{log.stem}] {line}", file=sys.stderr)
        raise BenchError(f"{what} exited with {result.returncode}")
    return result.stdout


def run_bench(name, figure, folder, iverilog, vvp):
    source = BENCHES / f"{name}.sv"
    image  = folder / f"{name}.vvp"

    run_tool([iverilog, "-g2012", "-s", name, "-o", image, source, RTL],
             folder / f"{name}.compile.log", COMPILE_SECONDS,
             f"iverilog on {source.name}")
    output = run_tool([vvp, "-n", image], folder / f"{name}.log",
                      RUN_SECONDS, f"vvp on {name}")

    # Bench lines are echoed under a prefix, so that only the figure
    # printed below reads as 'name = number'.
    for line in output.splitlines():
        print(f"[{name}] {line}")

    summary = re.compile(rf"{figure} = (\d+)")
    values = [int(match[1]) for match in map(summary.fullmatch, output.splitlines()) if match]
    if len(values) != 1:
        raise BenchError(f"{name} printed {len(values)} lines '{figure} = N' "
                         f"instead of exactly one")
    return values[0]


# ----------------------------------------------------------------------------
# Both testbenches
# ----------------------------------------------------------------------------

def run_all(folder):
    folder.mkdir(parents=True, exist_ok=True)
    iverilog = shutil.which("iverilog")
    vvp      = shutil.which("vvp")

    if iverilog is not None:
        version = subprocess.run([iverilog, "-V"], capture_output=True, text=True,
                                 errors="replace", stdin=subprocess.DEVNULL)
        first = (version.stdout.splitlines() or ["no version printed"])[0]
        print(f"[logic] {iverilog}: {first}")

    figures, errors = [], []
    for name, figure in RUNS:
        try:
            if iverilog is None or vvp is None:
                raise BenchError("iverilog or vvp is not on PATH")
            figures.append((figure, run_bench(name, figure, folder, iverilog, vvp)))
        except BenchError as error:
            errors.append(f"{name}: {error}")

    for figure, value in figures:
        print(f"{figure} = {value}")
    sys.stdout.flush()
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    return 1 if errors else 0


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if run_dir:
        return run_all(Path(run_dir))
    with tempfile.TemporaryDirectory(prefix="orpin_logic_") as folder:
        return run_all(Path(folder))


if __name__ == "__main__":
    sys.exit(main())
