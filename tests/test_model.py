# ============================================================================
# test_model.py  Known answers of the model and its bench's readers
# ============================================================================

import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from orpin import model
from orpin import model_bench

CASES = Path(__file__).resolve().parent / "cases"
IQ    = 20e-6
LSB   = 0.25e-6


# ----------------------------------------------------------------------------
# A corner with known parameters
# ----------------------------------------------------------------------------

def law(vos=0.0):
    # geometric-mean class-AB law, Itop Ibot = Iq^2
    difference = np.linspace(-150e-6, 150e-6, 601)
    itop = (difference + np.sqrt(difference ** 2 + 4 * IQ ** 2)) / 2
    return model.FollowerLaw(difference=difference, itop=itop, vos=vos)


def mirror(error):
    current = np.linspace(0, 200e-6, 401)
    return model.Mirror(iin=current, iout=(1 + error) * current)


def ideal_dac():
    return model.Dac(source=32 * LSB, weights=tuple(LSB * 2 ** bit for bit in range(6)),
                     half=LSB / 2)


def corner(top_error=0.0, bottom_error=0.0, vos=0.0, dac=None, z_shift=0.0, cmp_offset=0.0):
    return model.Corner(laws={level: law(vos) for level in (1.8, 2.1, 2.4)},
                        mirror_p=mirror(top_error), mirror_n=mirror(bottom_error),
                        dac=dac or ideal_dac(), z_shift=z_shift, cmp_offset=cmp_offset,
                        noise_rms=8e-9)


def split(ix):
    itop = (ix + math.sqrt(ix ** 2 + 4 * IQ ** 2)) / 2
    return itop, itop - ix


# ----------------------------------------------------------------------------
# Transfer
# ----------------------------------------------------------------------------

def test_known_mirror_errors_give_gain_error_and_imbalance():
    top, bottom = 0.01, -0.005
    state = corner(top, bottom)

    imbalance = model.conveyed(0.0, state, 2.1)
    assert imbalance == pytest.approx((top - bottom) * IQ, rel=0.01)

    for ix in (100e-6, -100e-6):
        itop, ibot = split(ix)
        expected = ((1 + top) * itop - (1 + bottom) * ibot - (top - bottom) * IQ) / ix - 1
        gain_error = (model.conveyed(ix, state, 2.1) - imbalance) / ix - 1
        assert gain_error == pytest.approx(expected, rel=0.01)


def test_offset_over_source_resistance_has_its_sign_and_size():
    state = corner(vos=2e-3)
    assert model.conveyed(0.0, state, 2.1) == pytest.approx(0.1e-6, rel=1e-3)


def test_mirror_imbalance_sign():
    assert model.conveyed(0.0, corner(0.01, 0.0), 2.1) > 0
    assert model.conveyed(0.0, corner(0.0, 0.01), 2.1) < 0


def test_dac_ends_and_carry():
    dac = ideal_dac()
    assert dac.current(0) == pytest.approx(8e-6)
    assert dac.current(63) == pytest.approx(-7.75e-6)
    assert dac.current(31) - dac.current(32) == pytest.approx(LSB)
    assert dac.lsb == pytest.approx(LSB)


def test_comparator_offset_as_current():
    assert model.comparator_current(10e-3) == pytest.approx(20e-9)


def test_doubled_or_swapped_parameter_fails_agreement():
    truth = corner(0.004, -0.002, vos=1e-3)
    ix = np.linspace(-100e-6, 100e-6, 41)
    transfers = {level: (ix, model.conveyed(ix, truth, level)) for level in (1.8, 2.1, 2.4)}

    error, null = model.dc_error(truth, transfers)
    assert error < 1e-12
    assert null == pytest.approx(0.473e-6, rel=0.01)

    doubled = corner(0.008, -0.002, vos=1e-3)
    swapped = corner(-0.004, -0.002, vos=1e-3)
    for wrong in (doubled, swapped):
        error, null = model.dc_error(wrong, transfers)
        assert error > null / 2


def test_input_beyond_the_opamp_run_is_refused():
    with pytest.raises(model.ModelError):
        model.conveyed(200e-6, corner(), 2.1)


# A short mirror run once held its last value, so 135 uA read as 130 uA
def test_current_beyond_the_mirror_run_is_refused():
    short = model.Mirror(iin=np.linspace(0, 130e-6, 27), iout=np.linspace(0, 130e-6, 27))
    assert short.output(130e-6) == pytest.approx(130e-6)
    with pytest.raises(model.ModelError):
        short.output(135e-6)
    with pytest.raises(model.ModelError):
        short.output(np.array([10e-6, 135e-6]))
    narrow = model.Corner(laws={level: law() for level in (1.8, 2.1, 2.4)},
                          mirror_p=short, mirror_n=short, dac=ideal_dac(),
                          z_shift=0.0, cmp_offset=0.0, noise_rms=8e-9)
    with pytest.raises(model.ModelError):
        model.conveyed(140e-6, narrow, 2.1)


# ----------------------------------------------------------------------------
# Search and calibration
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("offset_lsb, code", [
    (0.0,    32),
    (0.3,    32),
    (0.7,    33),
    (-0.7,   31),
    (-0.3,   32),
    (10.2,   42),
    (-20.6,  11),
    (31.4,   63),
    (40.0,   63),
    (-32.4,   0),
    (-40.0,   0),
])
def test_calibration_rounds(offset_lsb, code):
    state = corner(dac=replace(ideal_dac(), source=32 * LSB + offset_lsb * LSB))
    found = model.calibrate(state)
    assert found == code
    if 0 < code < 63:
        left = model.residual(state, found)[2.1]
        assert abs(left) <= LSB / 2 + 1e-15


@pytest.mark.parametrize("offset_lsb, code", [(0.5, 32), (-0.5, 31)])
def test_exact_half_lsb_ties_keep_the_lower_code(offset_lsb, code):
    # CAP exactly at VREF does not read high, so the trial bit is dropped.
    # A binary LSB keeps the tie exact in floating point.
    unit = 2.0 ** -22
    dac = model.Dac(source=(32 + offset_lsb) * unit,
                    weights=tuple(unit * 2 ** bit for bit in range(6)), half=unit / 2)
    state = corner(dac=dac)
    assert model.calibrate(state) == code
    assert model.residual(state, code)[2.1] == unit / 2


def test_comparator_offset_moves_the_code():
    # 0.5 LSB of current over 4 pF and 2 us
    volts = 0.5 * LSB * model.T_INTEGRATE / model.C_CAP
    assert model.calibrate(corner(cmp_offset=2 * volts)) == 31
    assert model.calibrate(corner(cmp_offset=-2 * volts)) == 33


def test_z_shift_enters_the_search():
    assert model.calibrate(corner(z_shift=LSB)) == 33
    assert model.calibrate(corner(z_shift=-LSB)) == 31


class RzRun:
    """The rz deck's printout for a Z that pushes i0 out, shunted by r to ground."""

    def __init__(self, i0, r):
        self.i0, self.r = i0, r

    def run(self, name, deck, **_):
        # ngspice's i(vzforce) is the current out of Z into the forcing source
        def iz(volts):
            return -(self.i0 - volts / self.r)
        return f"z_shift_ua = {(iz(1.0) - iz(2.5)) * 1e6:.6e}\n"


def test_z_shift_from_the_rz_deck_has_the_sign_of_a_shunt():
    # A shunt to ground draws 1.5 V / r less at 1.0 V than at 2.5 V, so
    # that much more flows from ZI into CAP than into the load.
    r = 1.5 / (0.7 * LSB)
    z_shift = model_bench.run_rz(RzRun(10e-6, r))
    assert z_shift == pytest.approx(1.5 / r, rel=1e-6)
    assert model.calibrate(corner(z_shift=z_shift)) == 33


def spreads(cmp_offset=0.0):
    return model.Spreads(mirror_p=1e-3, mirror_n=1e-3, vos=1e-4, lsb=0.01,
                         weights=(0.01,) * 6, source=0.002, half=0.01, cmp_offset=cmp_offset)


def test_yield_is_fixed_by_its_seed():
    first = model.calibration_yield(corner(), spreads(), samples=200, seed=3)
    second = model.calibration_yield(corner(), spreads(), samples=200, seed=3)
    assert first[0] == second[0]
    assert np.array_equal(first[1], second[1])
    assert len(set(first[1])) == 200


def test_yield_falls_with_a_large_comparator_offset():
    good, _ = model.calibration_yield(corner(), spreads(), samples=300)
    bad, _ = model.calibration_yield(corner(), spreads(cmp_offset=0.3), samples=300)
    assert good == 1.0
    assert 0.05 < bad < 0.8


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_flat_noise_density_integrates():
    frequency = np.logspace(3, 6, 61)
    rms = model.output_noise_rms(frequency, np.full(61, 1e-11))
    assert rms == pytest.approx(1e-11 * math.sqrt(999e3), rel=1e-3)


def test_noise_band_must_be_covered():
    frequency = np.logspace(3, 5, 41)
    with pytest.raises(model.ModelError):
        model.output_noise_rms(frequency, np.full(41, 1e-11))


def test_dynamic_range():
    assert model.dynamic_range_db(100e-6 / math.sqrt(2) / 1e4) == pytest.approx(80.0)


# ----------------------------------------------------------------------------
# Block-run outputs
# ----------------------------------------------------------------------------

def test_columns_are_read():
    time, (first, second) = model_bench.read_columns(CASES / "model_columns.txt", 2)
    assert list(time) == [0.0, 1e-6, 2e-6]
    assert list(second) == [2.0, 2.5, 3.0]


@pytest.mark.parametrize("case", ["model_columns_ragged.txt", "model_columns_nan.txt",
                                  "model_absent.txt"])
def test_bad_columns_fail(case):
    with pytest.raises(model_bench.BenchError, match=case):
        model_bench.read_columns(CASES / case, 2)


def test_wrong_column_count_fails():
    with pytest.raises(model_bench.BenchError, match="expected 6 columns"):
        model_bench.read_columns(CASES / "model_columns.txt", 3)


def test_dac_currents_are_read():
    currents = model_bench.read_dac(CASES / "model_dac.txt")
    assert currents[(31, "run")] == pytest.approx(0.25e-6)
    assert currents[(32, "half")] == pytest.approx(0.125e-6)


@pytest.mark.parametrize("case, message", [
    ("model_dac_missing.txt", "no current"),
    ("model_dac_garbled.txt", "line 6"),
    ("model_absent.txt", "unreadable"),
])
def test_bad_dac_output_fails(case, message):
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.read_dac(CASES / case)


def test_comparator_offset_is_read():
    assert model_bench.read_comparator(CASES / "model_comparator.txt") == pytest.approx(0.25e-3)


@pytest.mark.parametrize("case", ["model_comparator_garbled.txt", "model_comparator_wide.txt",
                                  "model_absent.txt"])
def test_bad_comparator_output_fails(case):
    with pytest.raises(model_bench.BenchError, match=case):
        model_bench.read_comparator(CASES / case)


def test_printed_value_is_found():
    log = "Circuit: x\nz_shift_ua = -2.6503e-03\nrz_mohm = 5.6e+02\n"
    assert model_bench.printed(log, "z_shift_ua", "rz.log") == [-2.6503e-03]
    with pytest.raises(model_bench.BenchError, match="no line 'out_rms_na"):
        model_bench.printed(log, "out_rms_na", "noise.log")
    with pytest.raises(model_bench.BenchError, match="not a number"):
        model_bench.printed("rz_mohm = many\n", "rz_mohm", "rz.log")


def test_mismatch_header_needs_the_switch(tmp_path):
    header = tmp_path / "plain.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1 reltol=1e-4\n")
    made = model_bench.mismatch_header(header, 7, tmp_path)
    assert made.read_text() == ".param MC_MM_SWITCH=1\n.option seed=7 reltol=1e-4\n"

    header.write_text(".option seed=1 reltol=1e-4\n")
    with pytest.raises(model_bench.BenchError, match="MC_MM_SWITCH"):
        model_bench.mismatch_header(header, 7, tmp_path)
