# ============================================================================
# model_bench.py  Block runs that feed the model, and its figures
# ============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from orpin import measure, model

ROOT        = Path(__file__).resolve().parent.parent
DECKS       = ROOT / "benches" / "model"
RUN_MINUTES = 20

SPICE_INIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

ERROR_MARKERS = ("error", "fatal", "cannot open", "aborted", "failed to converge",
                 "timestep too small", "singular matrix", "no such vector")


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# ngspice reads $ROOT literally, so a project file that names it is written
# into the run folder with the root filled in, where .include finds it ahead
# of the source path.
def write_rooted(folder, relative):
    try:
        text = (ROOT / relative).read_text()
    except OSError as error:
        raise BenchError(f"{relative}: unreadable ({error.strerror})")
    target = Path(folder) / relative
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), text))
    return target


class Runner:
    def __init__(self, folder, header, netlist):
        self.folder  = Path(folder)
        self.header  = Path(header)
        self.netlist = Path(netlist)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path}: missing")
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICE_INIT.format(root=ROOT))

    def run(self, name, deck, header=None, lines=(), outputs=(), rooted=()):
        """Run DECK (a file under benches/) as NAME in the run folder."""
        for relative in rooted:
            write_rooted(self.folder, relative)
        text = Path(deck).read_text().splitlines()
        title, body = text[0], text[1:]
        source = [title,
                  f".include {header or self.header}",
                  f".include {self.netlist}",
                  *lines,
                  *body]
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(source) + "\n")
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)

        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder))
        try:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                    env=environment, capture_output=True, text=True,
                                    stdin=subprocess.DEVNULL, timeout=RUN_MINUTES * 60)
        except FileNotFoundError:
            raise BenchError("ngspice is not on PATH")
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice ran past {RUN_MINUTES} minutes")
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)

        if result.returncode != 0:
            raise BenchError(f"{name}: ngspice exited {result.returncode}, see {name}.log")
        for line in log.lower().splitlines():
            if any(marker in line for marker in ERROR_MARKERS) and "gmin stepping" not in line:
                raise BenchError(f"{name}: ngspice reported '{line.strip()}', see {name}.log")
        for output in outputs:
            if not (self.folder / output).is_file():
                raise BenchError(f"{name}: {output} was not written, see {name}.log")
        return log



# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

HOLD = 5e-6      # s, each step of a staircase
EDGE = 0.1e-6    # s, rise between steps


def staircase(levels):
    """PWL points of a staircase, the time at the end of each step, and its length."""
    points = [(0.0, levels[0])]
    for step, level in enumerate(levels[1:], start=1):
        points += [(step * HOLD - EDGE, levels[step - 1]), (step * HOLD, level)]
    points.append((len(levels) * HOLD, levels[-1]))
    pwl = " ".join(f"{time:.4g} {value:.6g}" for time, value in points)
    samples = np.array([(step + 1) * HOLD - 2 * EDGE for step in range(len(levels))])
    return f"pwl({pwl})", samples, len(levels) * HOLD


# The on-side mirror carries 110 uA of input, the off-side follower's current
# and the keep-alive, up to about 140 uA at ff_hot, so its run goes to 170 uA.
MIRROR_LEVELS = [0.1e-6, 0.2e-6, 0.5e-6, 1e-6, 2e-6] + [step * 5e-6 for step in range(1, 35)]
INPUT_LEVELS  = [step * 5e-6 for step in range(-22, 23)]
Y_LEVELS      = (1.8, 2.1, 2.4, 2.5)   # as the dc bench steps Y
SEEDS         = tuple(range(1, 17))


def write_stimulus(folder, lines, stop_time):
    text = "\n".join(lines + [f".csparam stop_time = {stop_time:.6g}"]) + "\n"
    (folder / "stimulus.spice").write_text(text)


def write_input_staircase(folder):
    """Ix as a staircase through an ammeter, and the times to read each step."""
    pwl, times, stop = staircase(INPUT_LEVELS)
    write_stimulus(folder, ["visense x isense_in 0", f"isense isense_in yhold {pwl}"], stop)
    return times


# ----------------------------------------------------------------------------
# Output files
# ----------------------------------------------------------------------------

def read_columns(path, count):
    """Columns of a wrdata file: the time, then count vectors."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: unreadable ({error})")
    if data.shape[1] != 2 * count or data.shape[0] < 2:
        raise BenchError(f"{path}: expected {2 * count} columns, found {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: holds a value that is not finite")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def sampled(path, count, times):
    time, columns = read_columns(path, count)
    if time[-1] < times[-1]:
        raise BenchError(f"{path}: ends at {time[-1]:.3g} s, before {times[-1]:.3g} s")
    return [np.interp(times, time, column) for column in columns]


def printed(log, name, path):
    """The value ngspice printed as 'name = value'; the last one if several."""
    values = []
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == name:
            try:
                values.append(float(parts[1].split()[0]))
            except (ValueError, IndexError):
                raise BenchError(f"{path}: '{line.strip()}' is not a number")
    if not values:
        raise BenchError(f"{path}: no line '{name} = ...'")
    return values


def read_dac(path):
    currents = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: unreadable ({error.strerror})")
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("*"):
            continue
        fields = line.split()
        try:
            code, mode, current = int(fields[0]), fields[1], float(fields[2])
        except (ValueError, IndexError):
            raise BenchError(f"{path}: line {number}: '{line}' is not 'code mode current'")
        currents[(code, mode)] = current
    needed = [(code, "run") for code in (0, 1, 2, 4, 8, 16, 32, 31, 63)] + [(32, "cal"), (32, "half")]
    missing = [key for key in needed if key not in currents]
    if missing:
        raise BenchError(f"{path}: no current for {missing}")
    return currents


def read_comparator(path):
    try:
        fields = Path(path).read_text().split()
        offset_mv, width_mv = float(fields[1]), float(fields[2])
    except (OSError, ValueError, IndexError):
        raise BenchError(f"{path}: not 'comparator_offset_mv offset width'")
    if width_mv > 0.2:
        raise BenchError(f"{path}: bisection ended {width_mv} mV wide")
    return offset_mv * 1e-3


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def run_mirrors(runner):
    pwl, times, stop = staircase(MIRROR_LEVELS)
    write_stimulus(runner.folder, [f"itop top_sink 0 {pwl}", f"ibot vdd bot_feed {pwl}"], stop)
    runner.run("mirror", DECKS / "mirror.sp", outputs=["mirror_p.txt", "mirror_n.txt"])
    mirrors = {}
    for name in ("mirror_p", "mirror_n"):
        iin, iout, vin = sampled(runner.folder / f"{name}.txt", 3, times)
        # a mirror with no input current has none at its output either
        mirror = model.Mirror(iin=np.insert(iin, 0, 0.0), iout=np.insert(iout, 0, 0.0))
        mirrors[name] = (mirror, vin)
    return mirrors


def write_mirror_inputs(folder, mirrors):
    """Each mirror's input drop against its current, as a B source for the op-amp run."""
    lines = []
    for name, element, ammeter, nodes in (("mirror_p", "btop", "vtop", "top_in sup_hi"),
                                          ("mirror_n", "bbot", "vbot", "sup_lo bot_in")):
        mirror, drop = mirrors[name]
        points = ", ".join(f"{current:.6g}, {volts:.6g}"
                           for current, volts in zip(mirror.iin[1:], drop))
        lines.append(f"{element} {nodes} v = pwl(i({ammeter}), 0, 0, {points})")
    (folder / "mirror_inputs.spice").write_text("\n".join(lines) + "\n")


def run_opamp(runner, mirrors):
    write_mirror_inputs(runner.folder, mirrors)
    times = write_input_staircase(runner.folder)
    outputs = [f"opamp_{level}.txt" for level in Y_LEVELS]
    runner.run("opamp", DECKS / "opamp.sp", outputs=outputs)
    laws = {}
    for level, output in zip(Y_LEVELS, outputs):
        ix, itop, ibot, vos = sampled(runner.folder / output, 4, times)
        order = np.argsort(itop - ibot)
        zero = int(np.argmin(np.abs(ix)))
        laws[level] = model.FollowerLaw(difference=(itop - ibot)[order], itop=itop[order],
                                        vos=float(vos[zero]))
    return laws


def run_dac(runner):
    runner.run("dac", DECKS / "dac.sp", outputs=["dac.txt"])
    currents = read_dac(runner.folder / "dac.txt")
    source = currents[(0, "run")]
    weights = tuple(source - currents[(1 << bit, "run")] for bit in range(model.BITS))
    half = currents[(32, "half")] - currents[(32, "cal")]
    return model.Dac(source=source, weights=weights, half=half), currents


def run_comparator(runner):
    runner.run("comparator", DECKS / "comparator.sp", outputs=["comparator.txt"])
    return read_comparator(runner.folder / "comparator.txt")


# The rz deck's Iz is -i(vzforce), the current into Z, so its z_shift_ua is
# the current out of Z at 2.5 V less that at 1.0 V. The model needs the
# extra current out of ZI at 1.0 V, so the sign is turned.
def run_rz(runner):
    log = runner.run("rz", ROOT / "benches" / "rz.sp")
    return -printed(log, "z_shift_ua", "rz.log")[-1] * 1e-6


def run_noise(runner):
    """Output noise of the noisier code, integrated by the model from its density."""
    log = runner.run("noise", ROOT / "benches" / "noise.sp", outputs=["noise.txt"])
    frequency, (density,) = read_columns(runner.folder / "noise.txt", 1)
    rms = model.output_noise_rms(frequency, density)
    deck_rms = max(printed(log, "out_rms_na", "noise.log")) * 1e-9
    if abs(rms - deck_rms) > 0.02 * deck_rms:
        raise BenchError(f"noise.txt integrates to {rms * 1e9:.4g} nA, the deck printed "
                         f"{deck_rms * 1e9:.4g} nA")
    return rms


def run_transfer(runner):
    """The dc bench's own transfer of the whole circuit, one sweep for each Y level."""
    runner.run("dc", ROOT / "benches" / "dc.sp", outputs=["transfer.txt"])
    path = runner.folder / "transfer.txt"
    try:
        ix, sweeps = measure.read_transfer(path)
    except measure.MeasureError as error:
        raise BenchError(str(error))
    if len(sweeps) != len(Y_LEVELS):
        raise BenchError(f"{path}: {len(sweeps)} sweeps, the dc bench steps Y over "
                         f"{len(Y_LEVELS)} levels")
    keep = np.abs(ix) <= model.FULL_SCALE * (1 + 1e-6)
    return {level: (ix[keep], iz[keep]) for level, iz in zip(Y_LEVELS, sweeps)}


# ----------------------------------------------------------------------------
# Mismatch spreads
# ----------------------------------------------------------------------------

def mismatch_header(header, seed, folder):
    """The corner's header with the kit's mismatch switch on and a seed of its own."""
    text = Path(header).read_text()
    for old, new in ((".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1"),
                     (".option seed=1 ", f".option seed={seed} ")):
        if text.count(old) != 1:
            raise BenchError(f"{header}: expected one '{old.strip()}'")
        text = text.replace(old, new)
    path = Path(folder) / "header.spice"
    path.write_text(text)
    return path


def header_temperature(header):
    """The temperature that a corner's header sets with its one .temp line."""
    text = Path(header).read_text()
    found = re.findall(r"(?im)^\.temp\s+(\S+)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"{header}: expected one '.temp' line, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"{header}: '.temp {found[0]}' is not a temperature")


def temperature_header(header, temperature, folder):
    """The corner's header at another temperature, all else kept."""
    header_temperature(header)
    text = re.sub(r"(?im)^\.temp\s+\S+\s*$", f".temp {temperature:g}", Path(header).read_text())
    Path(folder).mkdir(parents=True, exist_ok=True)
    path = Path(folder) / "header.spice"
    path.write_text(text)
    return path


def sample_blocks(runner):
    """Per-sample figures of every block that the calibration depends on."""
    mirrors = run_mirrors(runner)
    laws = run_opamp(runner, mirrors)
    dac, currents = run_dac(runner)
    law = laws[model.Y_CALIBRATION]
    itop, ibot = model.follower_split(0.0, law)
    figures = {"mirror_p": float(model.mirror_error(itop, mirrors["mirror_p"][0])),
               "mirror_n": float(model.mirror_error(ibot, mirrors["mirror_n"][0])),
               "vos":      law.vos}
    figures["lsb"] = dac.lsb
    figures["weights"] = tuple(weight / (dac.lsb * 2 ** bit)
                               for bit, weight in enumerate(dac.weights))
    figures["source"] = dac.source / (dac.lsb * model.CODE_MID)
    figures["half"] = dac.half / dac.lsb
    figures["carry"] = currents[(31, "run")] - currents[(32, "run")] - dac.lsb
    figures["cmp_offset"] = run_comparator(runner)
    return figures


def spreads(folder, header, netlist):
    samples = []
    for seed in SEEDS:
        seed_folder = Path(folder) / f"seed_{seed}"
        seed_folder.mkdir(parents=True, exist_ok=True)
        runner = Runner(seed_folder, mismatch_header(header, seed, seed_folder), netlist)
        samples.append(sample_blocks(runner))

    def sigma(values):
        return float(np.std(values, ddof=1))

    flat = [tuple(np.hstack([np.atleast_1d(sample[key]) for key in sorted(sample)]))
            for sample in samples]
    if len(set(flat)) != len(flat):
        raise BenchError("two mismatch samples are identical, so the kit's mismatch is off")

    result = model.Spreads(
        mirror_p=sigma([sample["mirror_p"] for sample in samples]),
        mirror_n=sigma([sample["mirror_n"] for sample in samples]),
        vos=sigma([sample["vos"] for sample in samples]),
        lsb=sigma([sample["lsb"] for sample in samples]) / np.mean([s["lsb"] for s in samples]),
        weights=tuple(sigma([sample["weights"][bit] for sample in samples])
                      for bit in range(model.BITS)),
        source=sigma([sample["source"] for sample in samples]),
        half=sigma([sample["half"] for sample in samples]),
        cmp_offset=sigma([sample["cmp_offset"] for sample in samples]))
    carry = sigma([sample["carry"] for sample in samples])

    zero = [name for name, value in vars(result).items() if not np.all(np.asarray(value) > 0)]
    if zero or carry <= 0:
        raise BenchError(f"mismatch spread of {zero or ['carry']} is zero")
    return result, carry


# ----------------------------------------------------------------------------
# Nominal corner
# ----------------------------------------------------------------------------

def block_corner(runner, noise=True):
    """The model's parameters from one nominal run of every block."""
    mirrors = run_mirrors(runner)
    laws = run_opamp(runner, mirrors)
    dac, _ = run_dac(runner)
    return model.Corner(laws=laws, mirror_p=mirrors["mirror_p"][0],
                        mirror_n=mirrors["mirror_n"][0], dac=dac,
                        z_shift=run_rz(runner), cmp_offset=run_comparator(runner),
                        noise_rms=run_noise(runner) if noise else math.nan)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def report(name, value):
    print(f"{name} = {value:.6g}")


def environment():
    """Run folder, corner header and netlist that signoff gives a command bench."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set")


def main():
    try:
        folder, header, netlist = environment()
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    try:
        nominal = Runner(folder / "nominal", header, netlist)
        corner = block_corner(nominal)
        transfers = run_transfer(nominal)
        spread, carry = spreads(folder / "mismatch", header, netlist)
        model_error, null_error = model.dc_error(corner, transfers)
        cal_yield, worst = model.calibration_yield(corner, spread)
    except (BenchError, model.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    np.savetxt(folder / "residuals.txt", worst * model.MICRO, fmt="%.6f")

    # parameters from the block runs
    dac = corner.dac
    law = corner.laws[model.Y_CALIBRATION]
    itop, ibot = model.follower_split(0.0, law)
    report("iq_ua", itop * model.MICRO)
    report("vos_mv", law.vos * 1e3)
    report("mirror_p_error_iq_pct", model.mirror_error(itop, corner.mirror_p) * 100)
    report("mirror_n_error_iq_pct", model.mirror_error(ibot, corner.mirror_n) * 100)
    report("lsb_ua", dac.lsb * model.MICRO)
    report("half_ua", dac.half * model.MICRO)
    report("code32_ua", dac.current(model.CODE_MID) * model.MICRO)
    report("cal_shift_ua", corner.z_shift * model.MICRO)
    report("cmp_offset_mv", corner.cmp_offset * 1e3)
    report("noise_rms_na", corner.noise_rms * 1e9)

    # spreads, one sigma
    report("sigma_mirror_p_pct", spread.mirror_p * 100)
    report("sigma_mirror_n_pct", spread.mirror_n * 100)
    report("sigma_vos_mv", spread.vos * 1e3)
    report("sigma_lsb_pct", spread.lsb * 100)
    report("sigma_carry_ua", carry * model.MICRO)
    report("sigma_cmp_mv", spread.cmp_offset * 1e3)

    # figures of the rows
    report("dc_error_ua", model_error * model.MICRO)
    report("null_error_ua", null_error * model.MICRO)
    report("null_ratio", model_error / null_error)
    report("cal_yield_pct", cal_yield * 100)
    report("dr_db", model.dynamic_range_db(corner.noise_rms))
    return 0


if __name__ == "__main__":
    sys.exit(main())
