# ============================================================================
# datasheet_plots.py  Datasheet plots from the curves of a run
# ============================================================================
import argparse
import hashlib
import io
import json
import os
import subprocess
import sys
import tomllib
from pathlib import Path

# The curves are small, and OpenBLAS would start a thread on every core.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D
from matplotlib.ticker import LogFormatter
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from orpin.measure import (FULL_SCALE, GRID_SLACK, MICRO, MeasureError,
                           read_lines, read_transfer, to_number)
from orpin.measure import read_table as measure_table

RUN      = ROOT / "build" / "signoff" / "orpin"
DOC      = ROOT / "doc"
LIMITS   = ROOT / "signoff" / "orpin.limits.toml"

# Y of each sweep, in the order of the decks' foreach loops
DC_Y     = (1.8, 2.1, 2.4, 2.5)
DC_SHOWN = 2.1
AC_Y     = (1.8, 2.4)
AC_STYLE = ("-", "--")

SIZE     = (8, 5)   # inches at DPI, so 800 x 500 px
DPI      = 100
NANO     = 1e9
PICO     = 1e12
HALFWAY  = 0.9    # V, where the decks time the 1.8 V logic

COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red",
           "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True)
    if result.returncode:
        raise PlotError(f"git {' '.join(arguments)} failed: "
                        f"{result.stderr.decode(errors='replace').strip()}")
    return result.stdout


class Run:
    def __init__(self, folder):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise PlotError(f"{shown(self.folder)}: no such run folder "
                            f"(signoff run signoff/orpin.toml leaves one)")
        self.report = None
        report = self.folder / "report.json"
        if report.is_file():
            try:
                self.report = json.loads(report.read_text())
            except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
                raise PlotError(f"{shown(report)}: cannot read ({error})")
        self._commit = None

    def bench(self, name):
        return self.folder / "spec" / name

    # report.json records the hash of every input but no commit, so HEAD is
    # named instead and the recorded hashes say whether the run was made on it.
    def commit(self):
        if self._commit is None:
            try:
                self._commit = self.find_commit()
            except (OSError, UnicodeDecodeError, PlotError) as error:
                self._commit = f"commit unknown ({error})"
        return self._commit

    def find_commit(self):
        head = git("rev-parse", "--short", "HEAD").decode().strip()

        if self.report is None or not isinstance(self.report.get("inputs"), dict):
            changes = git("status", "--porcelain", "--", ".", ":!doc/*.png").strip()
            return (f"the run records no commit; HEAD at plotting {head}"
                    + (" with uncommitted changes" if changes else ""))

        committed = set(git("ls-tree", "-r", "-z", "--name-only", "HEAD")
                        .decode().split("\0"))
        inputs = {path: digest for path, digest in self.report["inputs"].items()
                  if path in committed}
        differ = [path for path, digest in inputs.items()
                  if hashlib.sha256(git("show", f"HEAD:{path}")).hexdigest() != digest]
        label = f"report.json records no commit; HEAD at plotting {head}"
        if differ:
            return label + (f", which differs from the run in {len(differ)} of "
                            f"{len(inputs)} committed inputs")
        return label + f", which matches the run in all {len(inputs)} committed inputs"


class Runs:
    def __init__(self, folders, corners):
        self.runs = [Run(folder) for folder in folders]
        self.corners = corners

    def holding(self, bench, expected):
        for run in self.runs:
            if run.bench(bench).is_dir():
                return run
        folders = ", ".join(shown(run.folder) for run in self.runs)
        raise PlotError(f"{shown(self.runs[0].bench(bench) / expected)}: missing "
                        f"(no run of the {bench} bench in {folders})")

    # A sim folder holds the corners it was asked for. A full run must hold
    # every corner, so that a lost one is never left out of a plot unseen.
    def files(self, bench, name, corners=None):
        wanted = corners or self.corners
        run = self.holding(bench, Path(wanted[0]) / name)
        found = []
        for corner in wanted:
            folder = run.bench(bench) / corner
            if folder.is_dir():
                found.append((corner, Path(shown(folder / name))))
            elif run.report is not None or corners:
                raise PlotError(f"{shown(folder / name)}: missing (no run at {corner})")
        if not found:
            raise PlotError(f"{shown(run.bench(bench))}: no run at any of "
                            f"{', '.join(wanted)}")
        return run, found


def limits():
    try:
        with open(LIMITS, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{shown(LIMITS)}: cannot read ({error})")
    corners = [corner["name"] for corner in table.get("corner", [])]
    if not corners:
        raise PlotError(f"{shown(LIMITS)}: no [[corner]]")
    offset = next((row.get("max") for row in table.get("spec", [])
                   if row.get("name") == "offset"), None)
    return corners, offset


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def read_table(path):
    table = measure_table(path)
    if len(table) < 2:
        raise MeasureError(f"{path}: {len(table)} line, a curve needs 2 or more")
    return table


# wrdata writes a scale column before every vector; all of them must agree.
def read_curves(path, count):
    table = read_table(path)
    if table.shape[1] != 2 * count:
        raise MeasureError(f"{path}: {table.shape[1]} columns, expected "
                           f"{2 * count} ({count} pairs of scale and value)")
    scale = table[:, 0]
    for pair in range(1, count):
        if not np.allclose(table[:, 2 * pair], scale, rtol=1e-9, atol=0):
            raise MeasureError(f"{path}: column {2 * pair + 1} is not the "
                               f"scale of column 1")
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: column 1 does not increase strictly")
    return scale, [table[:, 2 * pair + 1] for pair in range(count)]


def positive(path, values, what):
    if np.any(values <= 0):
        raise MeasureError(f"{path}: {what} is not positive everywhere, so it "
                           f"cannot go on a log axis")
    return values


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figure(rows=1):
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    fig, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True,
                             squeeze=False)
    return fig, list(axes[:, 0])


def colour(corner):
    return COLOURS.get(corner)


def finish(fig, run, corners, out):
    note = (f"run {shown(run.folder)}, corners {', '.join(corners)}\n"
            f"{run.commit()}")
    fig.text(0.01, 0.01, note, fontsize=7, color="dimgray")
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    plt.close(fig)

    # A palette of 64 colours keeps a plot near a quarter of its RGBA size,
    # and the antialiased lines of a few colours look the same in it.
    out.parent.mkdir(parents=True, exist_ok=True)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(out, optimize=True)
    return out


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def plot_dc(runs, out):
    run, files = runs.files("dc", "transfer.txt")
    sweep = DC_Y.index(DC_SHOWN)
    curves = []
    for corner, path in files:
        ix, sweeps = read_transfer(path)
        if len(sweeps) != len(DC_Y):
            raise MeasureError(f"{path}: {len(sweeps)} sweeps, the dc deck writes "
                               f"{len(DC_Y)} (Y = {', '.join(map(str, DC_Y))} V)")
        curves.append((corner, ix, sweeps[sweep]))

    fig, (transfer, deviation) = figure(2)
    for corner, ix, iz in curves:
        transfer.plot(ix * MICRO, iz * MICRO, color=colour(corner), label=corner)

        # the fit of orpin.measure's nonlinearity, over +-100 uA
        inside = np.abs(ix) <= FULL_SCALE + GRID_SLACK
        slope, intercept = np.polyfit(ix[inside], iz[inside], 1)
        error = iz[inside] - (slope * ix[inside] + intercept)
        deviation.plot(ix[inside] * MICRO, error * NANO, color=colour(corner),
                       label=corner)

    transfer.set_title(f"DC transfer at Y = {DC_SHOWN} V, code 32")
    transfer.set_ylabel("Iz (uA)")
    transfer.legend(loc="upper left")
    deviation.set_ylabel("deviation from fit (nA)")
    deviation.set_xlabel("Ix (uA)")
    deviation.legend(loc="upper left", ncol=len(curves))
    return finish(fig, run, [corner for corner, *_ in curves], out)


def plot_ac(runs, out):
    run, files = runs.files("ac", "ac.txt")
    curves = []
    for corner, path in files:
        frequency, values = read_curves(path, 2 * len(AC_Y))
        positive(path, frequency, "the frequency")
        gains = [positive(path, values[2 * index], "|Iz/Ix|")
                 for index in range(len(AC_Y))]
        impedances = [positive(path, values[2 * index + 1], "|Zx|")
                      for index in range(len(AC_Y))]
        curves.append((corner, frequency, gains, impedances))

    fig, (gain, impedance) = figure(2)
    for corner, frequency, gains, impedances in curves:
        for style, value in zip(AC_STYLE, gains):
            gain.semilogx(frequency, 20 * np.log10(value), style, color=colour(corner))
        for style, value in zip(AC_STYLE, impedances):
            impedance.loglog(frequency, value, style, color=colour(corner))

    gain.axhline(-3, color="gray", linewidth=0.8, linestyle=":")
    gain.set_title("Current transfer and input impedance at Ix = 0, code 32")
    gain.set_ylabel("|Iz/Ix| (dB)")
    impedance.set_ylabel("|Zx| (ohm)")
    impedance.set_xlabel("frequency (Hz)")

    corners = [Line2D([], [], color=colour(corner), label=corner)
               for corner, *_ in curves]
    styles = [Line2D([], [], color="gray", linestyle=style, label=f"Y = {y} V")
              for style, y in zip(AC_STYLE, AC_Y)]
    gain.legend(handles=corners + styles, loc="lower left", ncol=2)
    return finish(fig, run, [corner for corner, *_ in curves], out)


def plot_noise(runs, out):
    run, files = runs.files("noise", "noise.txt")
    curves = []
    for corner, path in files:
        frequency, (density,) = read_curves(path, 1)
        positive(path, frequency, "the frequency")
        positive(path, density, "the noise density")
        rms = np.sqrt(np.trapezoid(density ** 2, frequency))
        curves.append((corner, frequency, density, rms))

    fig, (axes,) = figure(1)
    for corner, frequency, density, rms in curves:
        axes.loglog(frequency, density * PICO, color=colour(corner),
                    label=f"{corner}, {rms * NANO:.2f} nA rms")
    axes.set_title("Output current noise at Z in run mode, the noisier of "
                   "codes 32 and 63")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density (pA/sqrt(Hz))")
    axes.yaxis.set_major_formatter(LogFormatter(labelOnlyBase=False))
    axes.yaxis.set_minor_formatter(LogFormatter(labelOnlyBase=False))
    axes.legend(loc="upper right")
    return finish(fig, run, [corner for corner, *_ in curves], out)


def plot_calibration(runs, out):
    run, [(corner, path)] = runs.files("top", "calibration.txt", ["tt"])
    time, (cap, vref, code, done) = read_curves(path, 4)
    if np.any(code != np.round(code)) or np.any((code < 0) | (code > 63)):
        raise MeasureError(f"{path}: column 6 holds a code outside the whole "
                           f"numbers 0 to 63")
    if not np.any(done > HALFWAY):
        raise MeasureError(f"{path}: done (column 8) never rises")
    start = time[0]
    elapsed = (time - start) * MICRO
    finished = elapsed[np.argmax(done > HALFWAY)]

    fig, (voltage, trim) = figure(2)
    voltage.plot(elapsed, cap, color="tab:blue", label="V(CAP)")
    voltage.plot(elapsed, vref, color="tab:orange", label="V(VREF)")
    voltage.set_title("One calibration at tt, Y = 2.1 V, Ix = 0")
    voltage.set_ylabel("voltage (V)")
    trim.step(elapsed, code, where="post", color="black", label="code")
    trim.set_ylabel("code")
    trim.set_xlabel(f"time from cal rising at {start * MICRO:.2f} us (us)")
    for axes in (voltage, trim):
        axes.axvline(finished, color="gray", linestyle=":", label="done rises")
        axes.legend(loc="upper right")
    return finish(fig, run, [corner], out)


def read_residual_lines(path):
    lines = read_lines(path)
    for number, tokens in lines:
        if len(tokens) != 1:
            raise MeasureError(f"{path}: line {number}: {len(tokens)} fields, "
                               f"expected one residual in uA")
    if len(lines) < 2:
        raise MeasureError(f"{path}: {len(lines)} residual, a histogram needs more")
    return lines


def plot_residual(runs, out, offset_limit):
    run, [(corner, path)] = runs.files("model", "residuals.txt", ["tt"])
    residuals = np.array([to_number(path, number, tokens[0])
                          for number, tokens in read_residual_lines(path)])

    fig, (axes,) = figure(1)
    axes.hist(residuals, bins=40, color="tab:blue",
              label=f"{len(residuals)} samples, mean {residuals.mean():.3f} uA, "
                    f"sigma {residuals.std(ddof=1):.3f} uA")
    if offset_limit is not None:
        for side in (-1, 1):
            axes.axvline(side * offset_limit, color="tab:red", linestyle="--",
                         label=f"offset limit, {offset_limit:g} uA" if side > 0 else None)
    axes.set_title("Residual offset after calibration, model at tt")
    axes.set_xlabel("residual offset (uA)")
    axes.set_ylabel("samples")
    axes.legend(loc="upper right")
    return finish(fig, run, [corner], out)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

PLOTS = {
    "dc":          ("plot_dc_transfer.png", plot_dc),
    "ac":          ("plot_ac.png",          plot_ac),
    "noise":       ("plot_noise.png",       plot_noise),
    "calibration": ("plot_calibration.png", plot_calibration),
    "residual":    ("plot_residual.png",    plot_residual),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet_plots.py")
    parser.add_argument("--run", action="append", type=Path,
                        help=f"run folder, first match wins (default {shown(RUN)})")
    parser.add_argument("--out", type=Path, default=DOC,
                        help=f"folder of the PNGs (default {shown(DOC)})")
    parser.add_argument("--only", action="append", choices=list(PLOTS),
                        help="make only this plot (may be repeated)")
    arguments = parser.parse_args(argv)
    folders = [folder.resolve() for folder in arguments.run or [RUN]]
    out_folder = arguments.out.resolve()

    # Files inside the project are read from its root, so that every message
    # names them as the Makefile and the reports do.
    os.chdir(ROOT)
    try:
        corners, offset_limit = limits()
        runs = Runs(folders, corners)
    except PlotError as error:
        print(f"datasheet_plots.py: {error}", file=sys.stderr)
        return 1

    # A missing input stops its own plot only, and fails the script at the end.
    failures = 0
    for name in arguments.only or list(PLOTS):
        file_name, plot = PLOTS[name]
        out = out_folder / file_name
        extra = (offset_limit,) if name == "residual" else ()
        try:
            written = plot(runs, out, *extra)
        except (PlotError, MeasureError) as error:
            print(f"datasheet_plots.py: {error}; {shown(out)} was not made",
                  file=sys.stderr)
            failures += 1
            continue
        print(f"{shown(written)}  {written.stat().st_size / 1000:.0f} kB")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
