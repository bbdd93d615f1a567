# ============================================================================
# make_measure_cases.py  Generates the transfer, settled and power cases
# ============================================================================

from pathlib import Path

import numpy as np

HERE  = Path(__file__).resolve().parent
U     = 1e-6
SCALE = 100 * U


def grid(low, high, step):
    count = round((high - low) / step) + 1
    return np.linspace(low * U, high * U, count)


WIDE    = grid(-120, 120, 5)
OFFGRID = grid(-105, 105, 3)   # +-100 uA falls between points


def conveyed(ix, inside):
    # Beyond +-100 uA the transfer kinks, so points there must be ignored.
    clipped = np.clip(ix, -SCALE, SCALE)
    return inside(clipped) + 3 * (ix - clipped)


def linear(gain, offset=0.0):
    return lambda ix: conveyed(ix, lambda x: gain * x + offset)


def sided(k_plus, k_minus):
    return lambda ix: conveyed(ix, lambda x: np.where(x >= 0, k_plus * x, k_minus * x))


def bow(peak):
    return lambda ix: conveyed(ix, lambda x: x + peak * (1 - (x / SCALE) ** 2))


def write_rows(name, rows):
    text = "".join(" ".join(f"{value: .12e}" for value in row) + "\n" for row in rows)
    (HERE / name).write_text(text)


def write_transfer(name, sweeps, ix=WIDE, grids=None):
    grids = grids or [ix] * len(sweeps)
    columns = []
    for sweep_ix, sweep in zip(grids, sweeps):
        columns += [sweep_ix, sweep(sweep_ix)]
    write_rows(name, np.column_stack(columns))


# ----------------------------------------------------------------------------
# Transfers with known answers
# ----------------------------------------------------------------------------

write_transfer("transfer_ideal.txt",       [linear(1.0), linear(1.0)])
write_transfer("transfer_gain_102.txt",    [linear(1.02, 0.3 * U), linear(1.02, -0.2 * U)])
write_transfer("transfer_gain_2.txt",      [linear(2.0)])
write_transfer("transfer_swapped.txt",     [linear(1.0), linear(-1.0)])
write_transfer("transfer_bow_ab.txt",      [bow(2 * U), bow(-1 * U)])
write_transfer("transfer_bow_ba.txt",      [bow(-1 * U), bow(2 * U)])
write_transfer("transfer_sides_plus.txt",  [sided(1.025, 0.99)])
write_transfer("transfer_sides_minus.txt", [sided(1.01, 0.975)])
write_transfer("transfer_sweeps_ab.txt",   [linear(1.01), linear(0.97)])
write_transfer("transfer_sweeps_ba.txt",   [linear(0.97), linear(1.01)])
write_transfer("transfer_offgrid.txt",     [lambda ix: 1.02 * ix + 0.5 * U], ix=OFFGRID)

# ----------------------------------------------------------------------------
# Transfers that must be refused
# ----------------------------------------------------------------------------

(HERE / "transfer_empty.txt").write_text("")
(HERE / "transfer_blank.txt").write_text("\n   \n\n")

ideal = (HERE / "transfer_ideal.txt").read_text().splitlines(keepends=True)
(HERE / "transfer_garbled.txt").write_text("".join(ideal[:20] + [ideal[20].replace("e-05", "e-0S", 1)] + ideal[21:]))
(HERE / "transfer_nan.txt").write_text("".join(ideal[:30] + [ideal[30].replace(ideal[30].split()[3], "nan")] + ideal[31:]))
(HERE / "transfer_inf.txt").write_text("".join(ideal[:10] + [ideal[10].replace(ideal[10].split()[1], "-inf")] + ideal[11:]))
(HERE / "transfer_header.txt").write_text("i(vx) i(vz) i(vx) i(vz)\n" + "".join(ideal))
(HERE / "transfer_ragged.txt").write_text("".join(ideal[:25] + [" ".join(ideal[25].split()[:2]) + "\n"] + ideal[26:]))

write_transfer("transfer_odd.txt",       [linear(1.0)])
(HERE / "transfer_odd.txt").write_text("".join(
    line.rstrip("\n") + f" {0.0: .12e}\n" for line in (HERE / "transfer_odd.txt").read_text().splitlines(keepends=True)))
write_transfer("transfer_narrow.txt",    [linear(1.0)], ix=grid(-50, 50, 5))
write_transfer("transfer_one_side.txt",  [linear(1.0)], ix=grid(-120, 80, 5))
write_transfer("transfer_unequal.txt",   [linear(1.0), linear(1.0)], grids=[WIDE, WIDE + 1 * U])
write_transfer("transfer_unsorted.txt",  [linear(1.0)], ix=WIDE[::-1])

# ----------------------------------------------------------------------------
# Settled values
# ----------------------------------------------------------------------------

SETTLED = [
    ("precal",   0.0,     1.8e-6),
    ("precal",   0.0,    -2.3e-6),
    ("offset",   0.0,     0.21e-6),
    ("offset",   0.0,    -0.34e-6),
    ("offset",   0.0,     0.12e-6),
    ("step",    50e-6,   50.4e-6),
    ("step",   -50e-6,  -50.9e-6),
    ("step",   100e-6,   99.2e-6),
]


def write_settled(name, lines):
    (HERE / name).write_text("".join(f"{label:<7} {ix: .6e} {iz: .6e}\n" for label, ix, iz in lines))


write_settled("settled_basic.txt",    SETTLED)
write_settled("settled_reversed.txt", SETTLED[::-1])
write_settled("settled_missing.txt",  [line for line in SETTLED if line[0] != "step"])
(HERE / "settled_empty.txt").write_text("")

basic = (HERE / "settled_basic.txt").read_text().splitlines(keepends=True)
(HERE / "settled_garbled.txt").write_text("".join(basic[:3] + ["offset   0.0  0.2u\n"] + basic[3:]))
(HERE / "settled_nan.txt").write_text("".join(basic[:6] + ["step     1.0e-05  NaN\n"] + basic[6:]))
(HERE / "settled_unknown.txt").write_text("".join(basic + ["offst    0.0  1.0e-07\n"]))
(HERE / "settled_fields.txt").write_text("".join(basic[:1] + ["precal   0.0\n"] + basic[1:]))


# ----------------------------------------------------------------------------
# Power-bench offsets
# ----------------------------------------------------------------------------

# The precal line carries a source current, as in the recalibration case.
POWER = [
    ("precal",  2.0e-6,   1.93e-6),
    ("offset",  0.0,      0.21e-6),
    ("offset",  0.0,     -0.44e-6),
    ("offset",  1.0e-6,   1.12e-6),
]


def write_power(name, flag, lines, extra=""):
    rows = "".join(f"{label:<7} {ix: .6e} {iz: .6e}\n" for label, ix, iz in lines)
    (HERE / name).write_text((f"calibrated {flag}\n" if flag is not None else "") + rows + extra)


write_power("power_basic.txt",        1,    POWER)
write_power("power_reversed.txt",     1,    POWER[::-1])
write_power("power_uncalibrated.txt", 0,    [])
write_power("power_no_flag.txt",      None, POWER)
write_power("power_flag_2.txt",       2,    POWER)
write_power("power_after_zero.txt",   0,    POWER)
write_power("power_step.txt",         1,    POWER, "step     5.0e-05  5.04e-05\n")
write_power("power_missing.txt",      1,    [line for line in POWER if line[0] != "precal"])
write_power("power_garbled.txt",      1,    POWER[:2], "offset   0.0  0.2u\n")
(HERE / "power_empty.txt").write_text("")
