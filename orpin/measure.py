# ============================================================================
# measure.py  Figures from the dc, top and power bench outputs
# ============================================================================

import argparse
import math
import sys

import numpy as np

FULL_SCALE  = 100e-6   # A, each way
GRID_SLACK  = 1e-10    # A, rounding of the swept source
MICRO       = 1e6      # A to uA
LABELS      = ("precal", "offset", "step")


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def read_lines(path):
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})")
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file")

    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    return lines


def to_number(path, number, token):
    try:
        value = float(token)
    except ValueError:
        raise MeasureError(f"{path}: line {number}: '{token}' is not a number")
    if not math.isfinite(value):
        raise MeasureError(f"{path}: line {number}: '{token}' is not finite")
    return value


# ----------------------------------------------------------------------------
# DC transfer
# ----------------------------------------------------------------------------

def read_table(path):
    """Rows of numbers, every row as wide as the first."""
    lines = read_lines(path)
    width = len(lines[0][1])
    rows = []
    for number, tokens in lines:
        if len(tokens) != width:
            raise MeasureError(f"{path}: line {number}: {len(tokens)} columns, "
                               f"line {lines[0][0]} has {width}")
        rows.append([to_number(path, number, token) for token in tokens])
    return np.array(rows)


def read_transfer(path):
    table = read_table(path)
    width = table.shape[1]
    if width % 2:
        raise MeasureError(f"{path}: {width} columns, not pairs of Ix and Iz")

    ix = table[:, 0]
    for sweep in range(1, width // 2):
        if not np.allclose(table[:, 2 * sweep], ix, rtol=0, atol=GRID_SLACK):
            raise MeasureError(f"{path}: sweep {sweep + 1} is not on the Ix "
                               f"grid of sweep 1")
    if np.any(np.diff(ix) <= 0):
        raise MeasureError(f"{path}: Ix does not increase strictly")
    if ix[0] > -FULL_SCALE + GRID_SLACK or ix[-1] < FULL_SCALE - GRID_SLACK:
        raise MeasureError(f"{path}: Ix runs from {ix[0] * MICRO:g} to "
                           f"{ix[-1] * MICRO:g} uA, short of +-100 uA")
    if np.count_nonzero(np.abs(ix) <= FULL_SCALE + GRID_SLACK) < 3:
        raise MeasureError(f"{path}: fewer than 3 points within +-100 uA")

    return ix, [table[:, 2 * sweep + 1] for sweep in range(width // 2)]


def gain_error_pct(ix, iz):
    low, zero, high = np.interp([-FULL_SCALE, 0.0, FULL_SCALE], ix, iz)
    k_plus  = (high - zero) / FULL_SCALE
    k_minus = (zero - low) / FULL_SCALE
    return 100 * max(abs(k_plus - 1), abs(k_minus - 1))


def inl_ua(ix, iz):
    inside = np.abs(ix) <= FULL_SCALE + GRID_SLACK
    slope, intercept = np.polyfit(ix[inside], iz[inside], 1)
    return MICRO * np.max(np.abs(iz[inside] - (slope * ix[inside] + intercept)))


def transfer(path):
    ix, sweeps = read_transfer(path)
    return {
        "gain_error_pct": max(gain_error_pct(ix, iz) for iz in sweeps),
        "inl_ua":         max(inl_ua(ix, iz) for iz in sweeps),
    }


# ----------------------------------------------------------------------------
# Settled top-bench values
# ----------------------------------------------------------------------------

def read_settled(path, labels, lines=None):
    errors = {label: [] for label in labels}
    for number, tokens in read_lines(path) if lines is None else lines:
        if len(tokens) != 3:
            raise MeasureError(f"{path}: line {number}: {len(tokens)} fields, "
                               f"expected label, ix and iz")
        label = tokens[0]
        if label not in errors:
            raise MeasureError(f"{path}: line {number}: unknown label '{label}'")
        ix, iz = (to_number(path, number, token) for token in tokens[1:])
        errors[label].append(abs(iz - ix))

    missing = [label for label in labels if not errors[label]]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)} lines")
    return errors


def settled(path):
    errors = read_settled(path, LABELS)
    return {
        "offset_precal_ua": MICRO * max(errors["precal"]),
        "offset_ua":        MICRO * max(errors["offset"]),
        "convey_error_ua":  MICRO * max(errors["step"]),
    }


# ----------------------------------------------------------------------------
# Power-bench offsets
# ----------------------------------------------------------------------------

class Uncalibrated(Exception):
    pass


# The power bench states first whether its search ended as expected. Without
# a search there is no offset to give, and the bench's own calibrated figure
# carries the failure. It has no steps of Ix, so a step line is refused.
def offset(path):
    lines = read_lines(path)
    number, tokens = lines[0]
    if tokens not in (["calibrated", "0"], ["calibrated", "1"]):
        raise MeasureError(f"{path}: line {number}: expected 'calibrated 0' "
                           f"or 'calibrated 1' first")
    if tokens[1] == "0":
        if len(lines) > 1:
            raise MeasureError(f"{path}: line {lines[1][0]}: values after "
                               f"'calibrated 0'")
        raise Uncalibrated(f"{path}: the search did not calibrate, so no "
                           f"offset is given")

    errors = read_settled(path, ("precal", "offset"), lines[1:])
    return {
        "offset_precal_ua": MICRO * max(errors["precal"]),
        "offset_ua":        MICRO * max(errors["offset"]),
    }


# ----------------------------------------------------------------------------
# Noise contributors
# ----------------------------------------------------------------------------

NOISE_TOTAL     = "onoise_total"
Z_LOAD          = 2e3    # ohm; its 1 pF adds under 0.01 % to the admittance by 1 MHz
CONTRIBUTORS    = 10
SHARE_SLACK     = 0.01   # the device shares must add up to the total within this


def read_shares(path):
    """Integrated output noise power of each device, from ngspice's
    print all of a noise run with sqrnoise set."""
    values = {}
    for number, tokens in read_lines(path):
        if len(tokens) != 3 or tokens[1] != "=":
            raise MeasureError(f"{path}: line {number}: expected 'name = value'")
        values[tokens[0]] = to_number(path, number, tokens[2])
    if NOISE_TOTAL not in values:
        raise MeasureError(f"{path}: no {NOISE_TOTAL} line")

    # A MOS share is onoise_total.m.NAME and its parts NAME.id, NAME.1overf;
    # a resistor share is onoise_total_r.NAME and its parts NAME_thermal.
    names = [name for name in values
             if name.startswith(NOISE_TOTAL + ".") or name.startswith(NOISE_TOTAL + "_")]
    parents = set()
    for name in names:
        for mark in (".", "_"):
            head = name.rpartition(mark)[0]
            if head in values and head != NOISE_TOTAL:
                parents.add(head)
    parts = {name for name in names
             if any(name.startswith(parent) and name != parent and name[len(parent)] in "._"
                    for parent in parents)}
    shares = {name: values[name] for name in names if name not in parts}
    if not shares:
        raise MeasureError(f"{path}: no device shares")

    total = values[NOISE_TOTAL]
    if total <= 0 or abs(sum(shares.values()) - total) > SHARE_SLACK * total:
        raise MeasureError(f"{path}: the device shares add up to "
                           f"{sum(shares.values()):.6g}, not {NOISE_TOTAL} {total:.6g}")
    return total, shares


def device_name(share):
    """xdut.xcore.x10 for onoise_total.m.xdut.xcore.x10.msky130_fd_pr__nfet_g5v0d10v5."""
    name = share[len(NOISE_TOTAL) + 1:]
    if name[:2] in ("m.", "r."):
        name = name[2:]
    head, _, last = name.rpartition(".")
    return head if head and "__" in last else name


def to_current_na(power):
    return math.copysign(math.sqrt(abs(power)) / Z_LOAD * 1e9, power)


def noise(path):
    total, shares = read_shares(path)
    positive = sum(value for value in shares.values() if value > 0)
    negative = [(name, value) for name, value in shares.items() if value < 0]

    ranked = sorted(shares.items(), key=lambda item: abs(item[1]), reverse=True)
    lines = [f"contributor {device_name(name)} {to_current_na(value):.4g} nA"
             for name, value in ranked[:CONTRIBUTORS]]
    lines += [f"negative {device_name(name)} {to_current_na(value):.4g} nA"
              for name, value in negative]

    figures = {
        "contributors_rms_na":  to_current_na(total),
        "positive_rms_na":      to_current_na(positive),
        "negative_hidden_pct":  100 * (math.sqrt(positive / total) - 1),
        "negative_count":       len(negative),
    }
    return figures, lines


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    # Usage errors are kept to one line, like every other failure.
    def error(self, message):
        raise MeasureError(message)


def main(argv=None):
    parser = Parser(prog="python3 -m orpin.measure")
    commands = parser.add_subparsers(dest="command", required=True,
                                     parser_class=Parser)
    commands.add_parser("transfer").add_argument("file")
    commands.add_parser("settled").add_argument("file")
    commands.add_parser("offset").add_argument("file")
    commands.add_parser("noise").add_argument("file")

    try:
        arguments = parser.parse_args(argv)
        measure = {"transfer": transfer, "settled": settled,
                   "offset": offset, "noise": noise}[arguments.command]
        figures = measure(arguments.file)
        if isinstance(figures, tuple):
            figures, lines = figures
            for line in lines:
                print(line)
    except MeasureError as error:
        print(f"orpin.measure: {error}", file=sys.stderr)
        return 1
    except Uncalibrated as note:
        print(f"orpin.measure: {note}", file=sys.stderr)
        return 0

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
