# ============================================================================
# drift_bench.py  Trim found at one temperature, held at the other
# ============================================================================

import math
import os
import sys
from pathlib import Path

from orpin import measure, model, model_bench
from orpin.model_bench import BenchError, Runner, printed, report

ROOT         = model_bench.ROOT
TOP          = ROOT / "benches" / "top.sp"
DRIFT        = ROOT / "benches" / "drift.sp"
TEMPERATURES = (-40.0, 125.0)   # C, the range that a power-up trim must hold over
LEVELS       = {1.8: "y18", 2.1: "y21", 2.4: "y24"}
SETTLED      = 2e-9             # A, largest move of Iz within one Y window
GOOD_HIGH    = 0.9              # of VDDL, lowest good over the windows
CURRENT_LINE = ".param ical = 0"


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def held_temperature(temperature):
    """The end of the range farther from the temperature that the search ran at."""
    return max(TEMPERATURES, key=lambda end: abs(end - temperature))


def only(log, name, path):
    values = printed(log, name, path)
    if len(values) != 1:
        raise BenchError(f"{path}: '{name}' printed {len(values)} times")
    if not math.isfinite(values[0]):
        raise BenchError(f"{path}: {name} = {values[0]} is not finite")
    return values[0]


def read_code(log, path):
    """The trim code that the top bench's search ended on."""
    code = only(log, "trim_code", path)
    if code != int(code) or not 0 <= code < 2 ** model.BITS:
        raise BenchError(f"{path}: trim_code = {code:g} is not a {model.BITS}-bit code")
    return int(code)


def code_lines(code):
    return [f".param bit{bit} = {code >> bit & 1}" for bit in range(model.BITS)]


def source_current():
    """The Norton current that the row sets through the search and after it."""
    text = os.environ.get("SIGNOFF_ICAL")
    if text is None:
        return 0.0
    try:
        current = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_ICAL = '{text}' is not a current")
    if not math.isfinite(current):
        raise BenchError(f"SIGNOFF_ICAL = '{text}' is not a current")
    return current


def with_current(deck, current, folder):
    """A copy of DECK in FOLDER with its one source-current line set."""
    text = Path(deck).read_text()
    found = [line for line in text.splitlines() if line.strip() == CURRENT_LINE]
    if len(found) != 1:
        raise BenchError(f"{deck}: expected one '{CURRENT_LINE}', found {len(found)}")
    target = Path(folder) / "decks" / Path(deck).name
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text.replace(CURRENT_LINE, f".param ical = {current:.6g}"))
    return target


def read_offsets(log, path, current=0.0):
    """Iz at each Y level of the drift deck against the source current
    beyond the one that the search saw, each one settled."""
    # good's rise kicks Z, so a window before it or across it reads wrong
    good = only(log, "good_ratio", path)
    if good < GOOD_HIGH:
        raise BenchError(f"{path}: good fell to {good:.3g} of VDDL during the windows")

    offsets = {}
    for level, label in LEVELS.items():
        iz = only(log, f"iz_{label}", path)
        ix = only(log, f"ix_{label}", path)
        early = only(log, f"iz_{label}_early", path)
        if abs(iz - early) > SETTLED:
            raise BenchError(f"{path}: Iz at Y = {level} V moved {(iz - early) * model.MICRO:.4g} uA "
                             f"within its window")
        offsets[level] = iz - (ix - current)
    return offsets


def worst(offsets):
    return max(abs(offset) for offset in offsets.values())


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def model_drift(found, held, current=0.0):
    """The model's search at one corner and its residual at each Y level at another."""
    code = model.calibrate(found, ix=current)
    left = model.residual(held, code, ix=current)
    missing = [level for level in LEVELS if level not in left]
    if missing:
        raise model.ModelError(f"no op-amp run at Y = {missing} V")
    return code, {level: left[level] for level in LEVELS}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def report_offsets(prefix, offsets):
    for level, label in LEVELS.items():
        report(f"{prefix}_{label}_ua", offsets[level] * model.MICRO)


def main():
    try:
        folder, header, netlist = model_bench.environment()
        current = source_current()
        found_at = model_bench.header_temperature(header)
        held_at = held_temperature(found_at)
        own = Runner(folder / "own", header, netlist)
        held = Runner(folder / "held",
                      model_bench.temperature_header(header, held_at, folder / "held"), netlist)

        # transistors
        top = with_current(TOP, current, own.folder)
        drift = with_current(DRIFT, current, folder)
        log = own.run("top", top, rooted=["benches/orpin_logic.spice"], outputs=["settled.txt"])
        code = read_code(log, "own/top.log")
        try:
            top_offset = measure.settled(own.folder / "settled.txt")["offset_ua"]
        except measure.MeasureError as error:
            raise BenchError(str(error))
        own_offsets = read_offsets(own.run("drift", drift, lines=code_lines(code)),
                                   "own/drift.log", current)
        held_offsets = read_offsets(held.run("drift", drift, lines=code_lines(code)),
                                    "held/drift.log", current)

        # model, from block runs at each temperature
        found_corner = model_bench.block_corner(own, noise=False)
        held_corner = model_bench.block_corner(held, noise=False)
        model_code, model_own = model_drift(found_corner, found_corner, current)
        _, model_held = model_drift(found_corner, held_corner, current)
    except (BenchError, model.ModelError) as error:
        print(f"drift bench: {error}", file=sys.stderr)
        return 1

    report("search_current_ua", current * model.MICRO)
    report("found_temp_c", found_at)
    report("held_temp_c", held_at)
    report("drift_code", code)
    report_offsets("own", own_offsets)
    report_offsets("held", held_offsets)
    report("top_offset_ua", top_offset)
    report("own_offset_ua", worst(own_offsets) * model.MICRO)
    report("drift_offset_ua", worst(held_offsets) * model.MICRO)

    report("drift_model_code", model_code)
    report_offsets("model_own", model_own)
    report_offsets("model_held", model_held)
    report("own_model_ua", worst(model_own) * model.MICRO)
    report("drift_model_ua", worst(model_held) * model.MICRO)
    return 0


if __name__ == "__main__":
    sys.exit(main())
