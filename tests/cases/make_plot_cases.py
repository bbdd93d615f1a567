# ============================================================================
# make_plot_cases.py  Generates the small curves of the plot tests
# ============================================================================

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
U    = 1e-6


def write_columns(name, columns):
    rows = np.column_stack(columns)
    text = "".join(" ".join(f"{value: .10e}" for value in row) + "\n" for row in rows)
    (HERE / name).write_text(text)
    return text


def scaled(scale, *values):
    columns = []
    for value in values:
        columns += [scale, value]
    return columns


# dc: four sweeps of Ix, a small gain error and a bow
ix = np.linspace(-110 * U, 110 * U, 45)
sweeps = [ix * (1 + gain) + 3e-9 * (1 - (ix / (100 * U)) ** 2)
          for gain in (2e-4, 1e-4, 0.0, -1e-4)]
write_columns("plots_transfer.txt", scaled(ix, *sweeps))

# ac: one pole at 20 MHz, Zx rising with frequency, at two Y voltages
frequency = np.logspace(3, 9, 25)
gain = 1 / np.abs(1 + 1j * frequency / 20e6)
impedance = 0.15 * frequency / 1e3 / np.abs(1 + 1j * frequency / 30e6)
text = write_columns("plots_ac.txt", scaled(frequency, gain, impedance,
                                            0.999 * gain, 1.01 * impedance))

# the same with a token that is not a number on line 3
lines = text.splitlines(keepends=True)
tokens = lines[2].split()
tokens[3] = "1.0e0x"
lines[2] = " ".join(tokens) + "\n"
(HERE / "plots_ac_garbled.txt").write_text("".join(lines))

# noise: 1/f corner near 30 kHz over a white floor
frequency = np.logspace(3, 6, 13)
density = 5e-12 * np.sqrt(1 + 3e4 / frequency)
write_columns("plots_noise.txt", scaled(frequency, density))

# calibration: one integration a trial, code walking 32, 48, 40, 36, 34, 33
time = 58.5 * U + np.arange(0, 26.01, 0.5) * U
elapsed = (time - time[0]) / U
trial = np.minimum(elapsed // 4, 5).astype(int)
code = np.array([32, 48, 40, 36, 34, 33])[trial].astype(float)
code[elapsed >= 25] = 32
cap = 1.0 + np.where(code > 32, -0.1, 0.05) * (elapsed % 4) / 4
vref = np.full_like(time, 1.0)
done = np.where(elapsed >= 25, 1.8, 0.0)
write_columns("plots_calibration.txt", scaled(time, cap, vref, code, done))

# residual offsets in uA, fixed seed
residuals = np.random.default_rng(1).normal(0.0, 0.06, 200)
(HERE / "plots_residuals.txt").write_text("".join(f"{value:.6f}\n" for value in residuals))
