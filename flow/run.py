#!/usr/bin/env python3
# ============================================================================
# run.py  Stock OpenROAD flow of orpin_sar and its figures
# ============================================================================
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
CONFIG    = ROOT / "flow" / "config.mk"
FLOW_HOME = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
MINUTES   = 20
CORNERS   = ("slow", "fast")
DERATES   = {"early": 0.95, "late": 1.05}
PLATFORM  = "sky130hd"
DESIGN    = "orpin_sar"
NUMBER    = re.compile(r"[0-9]+(\.[0-9]*)?")


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def run_flow(work: Path, log: Path) -> None:
    command = ["make", "-f", str(FLOW_HOME / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=2",
               "finish", "drc"]
    env = dict(os.environ, FLOW_HOME=str(FLOW_HOME), WORK_HOME=str(work),
               NUM_CORES="2", TMPDIR="/tmp")
    print(f"flow: {' '.join(command)}", file=sys.stderr)
    print(f"flow: log in {log}", file=sys.stderr)

    # The flow runs in its own process group, so that a time-out stops
    # every tool that make started.
    start = time.monotonic()
    with open(log, "w") as out:
        try:
            process = subprocess.Popen(command, cwd=work, env=env, stdout=out,
                                       stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL,
                                       start_new_session=True)
        except OSError as error:
            raise FlowError(f"make cannot start: {error}")
        try:
            status = process.wait(timeout=MINUTES * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"the flow did not finish in {MINUTES} minutes")
    print(f"flow: {time.monotonic() - start:.0f} s", file=sys.stderr)

    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"make exited with status {status}")


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def read_text(path: Path) -> str:
    if not path.is_file():
        raise FlowError(f"report missing: {path}")
    return path.read_text(errors="replace")


def read_metric(path: Path, key: str) -> float:
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}")
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path} has no number under {key} (found {value!r})")
    return finite(float(value), f"{path} {key}")


# OpenSTA gives 1e30 for a check with no path
def finite(value: float, where: str) -> float:
    if not math.isfinite(value) or abs(value) >= 1e20:
        raise FlowError(f"{where} is {value}, so nothing was timed")
    return value


def corner_slacks(path: Path) -> dict:
    slacks = {}
    for line in read_text(path).splitlines():
        fields = line.split()
        if len(fields) != 3:
            continue
        try:
            slack = float(fields[2])
        except ValueError:
            raise FlowError(f"{path}: cannot read '{line}'")
        slacks[(fields[0], fields[1])] = finite(slack, f"{path} {line}")
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in slacks:
                raise FlowError(f"{path} has no {check} slack at {corner}")
    return slacks


def check_derates(path: Path) -> None:
    found = {}
    for match in re.finditer(r"^set_timing_derate\s+(.*)$", read_text(path),
                             re.MULTILINE):
        words = match.group(1).split()
        factors = [float(word) for word in words if NUMBER.fullmatch(word)]
        for side in DERATES:
            if f"-{side}" in words and factors:
                found.setdefault(side, set()).add(factors[0])
    for side, factor in DERATES.items():
        if found.get(side) != {factor}:
            raise FlowError(f"{path}: {side} derate is {found.get(side)}, "
                            f"not {factor}")


def route_drc_count(path: Path) -> int:
    return sum(1 for line in read_text(path).splitlines()
               if line.startswith("violation type:"))


def klayout_drc_count(path: Path) -> int:
    try:
        tree = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise FlowError(f"{path} cannot be read: {error}")
    items = tree.find("items")
    if items is None:
        raise FlowError(f"{path} has no items list")
    return len(items.findall("item"))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(work: Path) -> list:
    logs    = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    final   = logs / "6_report.json"
    route   = logs / "5_2_route.json"

    # slack over both corners, and at each
    setup = read_metric(final, "finish__timing__setup__ws")
    hold  = read_metric(final, "finish__timing__hold__ws")
    slacks = corner_slacks(reports / "6_corner_slack.rpt")
    for check, worst in (("setup", setup), ("hold", hold)):
        least = min(slacks[(corner, check)] for corner in CORNERS)
        if abs(least - worst) > 1e-3:
            raise FlowError(f"worst {check} slack {worst} ns is not that of "
                            f"the corners ({least} ns)")

    # derates as the final report read them
    check_derates(results / "6_1_fill.sdc")

    # violations
    routing = route_drc_count(reports / "5_route_drc.rpt")
    routing_metric = read_metric(route, "detailedroute__route__drc_errors")
    if routing != routing_metric:
        raise FlowError(f"5_route_drc.rpt lists {routing} violations, "
                        f"the router counted {routing_metric:g}")
    read_text(reports / "drt_antennas.log")
    antenna = read_metric(route, "detailedroute__antenna__violating__nets")
    layout  = klayout_drc_count(reports / "6_drc.lyrdb")
    electrical = sum(read_metric(final, f"finish__timing__drv__{kind}")
                     for kind in ("max_slew", "max_cap", "max_fanout"))
    print(f"flow: violations of routing {routing}, antenna {antenna:g}, "
          f"KLayout DRC {layout}, slew, capacitance and fanout "
          f"{electrical:g}", file=sys.stderr)

    lines = [("setup_slack_ns", f"{setup:.4f}"),
             ("hold_slack_ns", f"{hold:.4f}"),
             ("violations", f"{int(routing + antenna + layout + electrical)}")]
    for corner in CORNERS:
        for check in ("setup", "hold"):
            lines.append((f"{check}_slack_{corner}_ns",
                          f"{slacks[(corner, check)]:.4f}"))
    return lines


def main() -> int:
    if not os.environ.get("PDK_ROOT"):
        print("error: PDK_ROOT is not set", file=sys.stderr)
        return 1
    run = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    work = run.resolve() / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    try:
        run_flow(work, run.resolve() / "flow.log")
        lines = figures(work)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
