# ============================================================================
# test_measure.py  Known answers and refused inputs of orpin.measure
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TIGHT = 1e-6


def measure(*arguments):
    result = subprocess.run([sys.executable, "-m", "orpin.measure", *arguments],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


def figures(command, case):
    code, stdout, stderr = measure(command, str(CASES / case))
    assert code == 0, stderr
    assert stderr == ""
    values = {}
    for line in stdout.splitlines():
        name, equals, number = line.split()
        assert equals == "="
        values[name] = float(number)
    return values


# ----------------------------------------------------------------------------
# Transfer
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, gain_error", [
    ("transfer_ideal.txt",        0.0),
    ("transfer_gain_102.txt",     2.0),
    ("transfer_gain_2.txt",     100.0),
    ("transfer_swapped.txt",    200.0),
    ("transfer_sides_plus.txt",   2.5),
    ("transfer_sides_minus.txt",  2.5),
    ("transfer_sweeps_ab.txt",    3.0),
    ("transfer_sweeps_ba.txt",    3.0),
    ("transfer_offgrid.txt",      2.0),
])
def test_gain_error(case, gain_error):
    values = figures("transfer", case)
    assert list(values) == ["gain_error_pct", "inl_ua"]
    assert values["gain_error_pct"] == pytest.approx(gain_error, abs=TIGHT)


@pytest.mark.parametrize("case", [
    "transfer_ideal.txt",
    "transfer_gain_102.txt",
    "transfer_gain_2.txt",
    "transfer_swapped.txt",
    "transfer_sweeps_ab.txt",
    "transfer_offgrid.txt",
])
def test_straight_line_has_no_inl(case):
    assert figures("transfer", case)["inl_ua"] == pytest.approx(0.0, abs=TIGHT)


# A bow of peak b over the chord: (Ix/100u)^2 averages 0.35 over the 41
# points within +-100 uA, so the fitted line lies 0.65 b from the ends.
@pytest.mark.parametrize("case", ["transfer_bow_ab.txt", "transfer_bow_ba.txt"])
def test_bow_gives_worst_inl(case):
    values = figures("transfer", case)
    assert values["inl_ua"] == pytest.approx(0.65 * 2.0, abs=TIGHT)
    assert values["gain_error_pct"] == pytest.approx(2.0, abs=TIGHT)


# ----------------------------------------------------------------------------
# Settled values
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["settled_basic.txt", "settled_reversed.txt"])
def test_settled(case):
    values = figures("settled", case)
    assert list(values) == ["offset_precal_ua", "offset_ua", "convey_error_ua"]
    assert values["offset_precal_ua"] == pytest.approx(2.3,  abs=TIGHT)
    assert values["offset_ua"]        == pytest.approx(0.34, abs=TIGHT)
    assert values["convey_error_ua"]  == pytest.approx(0.9,  abs=TIGHT)


# ----------------------------------------------------------------------------
# Power-bench offsets
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["power_basic.txt", "power_reversed.txt"])
def test_offset(case):
    values = figures("offset", case)
    assert list(values) == ["offset_precal_ua", "offset_ua"]
    assert values["offset_precal_ua"] == pytest.approx(0.07, abs=TIGHT)
    assert values["offset_ua"]        == pytest.approx(0.44, abs=TIGHT)


# The bench prints calibrated = 0 itself, and no offset is made up here.
def test_offset_uncalibrated():
    code, stdout, stderr = measure("offset", str(CASES / "power_uncalibrated.txt"))
    assert code == 0
    assert stdout == ""
    assert len(stderr.splitlines()) == 1
    assert "did not calibrate" in stderr


# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Noise contributors
# ----------------------------------------------------------------------------

def noise_report(case):
    code, stdout, stderr = measure("noise", str(CASES / case))
    assert code == 0, stderr
    rows, values = [], {}
    for line in stdout.splitlines():
        tokens = line.split()
        if tokens[1] == "=":
            values[tokens[0]] = float(tokens[2])
        else:
            rows.append((tokens[0], tokens[1], float(tokens[2])))
    return rows, values


# 4e-12 V^2 over the 2 kOhm load is 1 nA, so the two shares are 1 and 2 nA
@pytest.mark.parametrize("case", ["noise_basic.txt", "noise_reversed.txt"])
def test_noise_contributors(case):
    rows, values = noise_report(case)
    assert rows == [("contributor", "xdut.xcore.xrz.rbody", 2.0),
                    ("contributor", "xdut.xcore.xm1", 1.0)]
    assert values["contributors_rms_na"] == pytest.approx(5 ** 0.5, rel=TIGHT)
    assert values["positive_rms_na"] == pytest.approx(5 ** 0.5, rel=TIGHT)
    assert values["negative_hidden_pct"] == pytest.approx(0, abs=TIGHT)
    assert values["negative_count"] == 0


def test_noise_negative_share():
    rows, values = noise_report("noise_negative.txt")
    assert rows == [("contributor", "xdut.xcore.xrz.rbody", 2.0),
                    ("contributor", "xdut.xcore.xm1", 1.0),
                    ("contributor", "xdut.xtg_load.xn", -0.5),
                    ("negative", "xdut.xtg_load.xn", -0.5)]
    assert values["contributors_rms_na"] == pytest.approx(19 ** 0.5 / 2, rel=TIGHT)
    assert values["positive_rms_na"] == pytest.approx(5 ** 0.5, rel=TIGHT)
    assert values["negative_hidden_pct"] == pytest.approx(100 * ((20 / 19) ** 0.5 - 1), rel=1e-5)
    assert values["negative_count"] == 1


@pytest.mark.parametrize("command, case, message", [
    ("transfer", "no_such_file.txt",       "cannot read"),
    ("transfer", "transfer_empty.txt",     "empty"),
    ("transfer", "transfer_blank.txt",     "empty"),
    ("transfer", "transfer_garbled.txt",   "line 21: '-2.000000000000e-0S' is not a number"),
    ("transfer", "transfer_header.txt",    "line 1: 'i(vx)' is not a number"),
    ("transfer", "transfer_nan.txt",       "line 31: 'nan' is not finite"),
    ("transfer", "transfer_inf.txt",       "line 11: '-inf' is not finite"),
    ("transfer", "transfer_odd.txt",       "3 columns"),
    ("transfer", "transfer_ragged.txt",    "line 26: 2 columns"),
    ("transfer", "transfer_narrow.txt",    "short of +-100 uA"),
    ("transfer", "transfer_one_side.txt",  "short of +-100 uA"),
    ("transfer", "transfer_unequal.txt",   "sweep 2 is not on the Ix grid"),
    ("transfer", "transfer_unsorted.txt",  "does not increase"),
    ("settled",  "no_such_file.txt",       "cannot read"),
    ("settled",  "settled_empty.txt",      "empty"),
    ("settled",  "settled_garbled.txt",    "line 4: '0.2u' is not a number"),
    ("settled",  "settled_nan.txt",        "line 7: 'NaN' is not finite"),
    ("settled",  "settled_unknown.txt",    "unknown label 'offst'"),
    ("settled",  "settled_missing.txt",    "no step lines"),
    ("settled",  "settled_fields.txt",     "line 2: 2 fields"),
    ("offset",   "no_such_file.txt",       "cannot read"),
    ("offset",   "power_empty.txt",        "empty"),
    ("offset",   "power_no_flag.txt",      "line 1: expected 'calibrated 0' or 'calibrated 1'"),
    ("offset",   "power_flag_2.txt",       "line 1: expected 'calibrated 0' or 'calibrated 1'"),
    ("offset",   "power_after_zero.txt",   "line 2: values after 'calibrated 0'"),
    ("offset",   "power_step.txt",         "line 6: unknown label 'step'"),
    ("offset",   "power_missing.txt",      "no precal lines"),
    ("offset",   "power_garbled.txt",      "line 4: '0.2u' is not a number"),
    ("noise",    "no_such_file.txt",       "cannot read"),
    ("noise",    "noise_empty.txt",        "empty"),
    ("noise",    "noise_garbled.txt",      "line 3: 'four' is not a number"),
    ("noise",    "noise_nan.txt",          "line 6: '-nan' is not finite"),
    ("noise",    "noise_no_total.txt",     "no onoise_total line"),
    ("noise",    "noise_unbalanced.txt",   "the device shares add up to 2e-11"),
])
def test_refused(command, case, message):
    code, stdout, stderr = measure(command, str(CASES / case))
    assert code != 0
    assert stdout == ""
    assert len(stderr.splitlines()) == 1
    assert message in stderr


@pytest.mark.parametrize("arguments", [[], ["transfer"], ["spectrum", "x.txt"]])
def test_usage_refused(arguments):
    code, stdout, stderr = measure(*arguments)
    assert code != 0
    assert stdout == ""
    assert len(stderr.splitlines()) == 1
