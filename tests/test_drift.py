# ============================================================================
# test_drift.py  Readers and model figure of the drift bench
# ============================================================================

from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from orpin import drift_bench, model, model_bench

CASES = Path(__file__).resolve().parent / "cases"
IQ    = 20e-6
LSB   = 0.25e-6


def log(case):
    return (CASES / case).read_text()


# ----------------------------------------------------------------------------
# Temperatures and headers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("found, held", [(-40, 125), (125, -40), (27, 125)])
def test_held_temperature_is_the_far_end(found, held):
    assert drift_bench.held_temperature(found) == held


HEADER = "* ss_cold\n.param MC_MM_SWITCH=0\n.temp -40\n.param vdd=4.5\n"


def test_header_moves_to_another_temperature(tmp_path):
    header = tmp_path / "corner.spice"
    header.write_text(HEADER)
    assert model_bench.header_temperature(header) == -40

    made = model_bench.temperature_header(header, 125, tmp_path / "held")
    assert made.read_text() == HEADER.replace(".temp -40", ".temp 125")
    assert model_bench.header_temperature(made) == 125


@pytest.mark.parametrize("text, message", [
    (HEADER.replace(".temp -40\n", ""), "found 0"),
    (HEADER + ".temp 125\n", "found 2"),
    (HEADER.replace(".temp -40", ".temp cold"), "not a temperature"),
])
def test_header_without_one_temperature_fails(tmp_path, text, message):
    header = tmp_path / "corner.spice"
    header.write_text(text)
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.temperature_header(header, 125, tmp_path)


def test_root_is_filled_in(tmp_path):
    written = model_bench.write_rooted(tmp_path, "benches/orpin_logic.spice")
    assert written == tmp_path / "benches" / "orpin_logic.spice"
    text = written.read_text()
    assert "$ROOT" not in text
    assert f'simulation="{model_bench.ROOT}/build/cosim/orpin_sar_cosim.so"' in text

    with pytest.raises(model_bench.BenchError, match="unreadable"):
        model_bench.write_rooted(tmp_path, "benches/absent.spice")


# ----------------------------------------------------------------------------
# Code found by the top bench
# ----------------------------------------------------------------------------

def test_code_is_read():
    assert drift_bench.read_code(log("drift_top.txt"), "top.log") == 31


@pytest.mark.parametrize("case, message", [
    ("drift_top_missing.txt", "no line 'trim_code"),
    ("drift_top_fraction.txt", "not a 6-bit code"),
    ("drift_top_range.txt", "not a 6-bit code"),
])
def test_bad_code_fails(case, message):
    with pytest.raises(model_bench.BenchError, match=message):
        drift_bench.read_code(log(case), "top.log")


def test_code_lines_hold_each_bit():
    assert drift_bench.code_lines(37) == [".param bit0 = 1", ".param bit1 = 0", ".param bit2 = 1",
                                          ".param bit3 = 0", ".param bit4 = 0", ".param bit5 = 1"]


# ----------------------------------------------------------------------------
# Held-code offsets
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, expected, worst", [
    ("drift_offsets.txt",          {1.8: -0.35e-6, 2.1: 0.2e-6, 2.4: 0.15e-6}, 0.35e-6),
    ("drift_offsets_reversed.txt", {1.8: 0.2e-6, 2.1: -0.35e-6, 2.4: 0.4e-6},  0.4e-6),
])
def test_offsets_are_iz_less_ix(case, expected, worst):
    offsets = drift_bench.read_offsets(log(case), case)
    assert offsets == pytest.approx(expected, abs=1e-12)
    assert drift_bench.worst(offsets) == pytest.approx(worst, abs=1e-12)


@pytest.mark.parametrize("case, message", [
    ("drift_offsets_missing.txt",   "no line 'ix_y24"),
    ("drift_offsets_garbled.txt",   "not a number"),
    ("drift_offsets_nan.txt",       "not finite"),
    ("drift_offsets_twice.txt",     "printed 2 times"),
    ("drift_offsets_unsettled.txt", "Y = 2.4 V moved"),
    ("drift_offsets_good_low.txt",  "good fell to 1e-05"),
])
def test_bad_offsets_fail(case, message):
    with pytest.raises(model_bench.BenchError, match=message):
        drift_bench.read_offsets(log(case), case)


# ----------------------------------------------------------------------------
# Model's figure
# ----------------------------------------------------------------------------

def corner(offset_lsb):
    difference = np.linspace(-150e-6, 150e-6, 601)
    law = model.FollowerLaw(difference=difference,
                            itop=(difference + np.sqrt(difference ** 2 + 4 * IQ ** 2)) / 2, vos=0.0)
    current = np.linspace(0, 200e-6, 401)
    mirror = model.Mirror(iin=current, iout=current)
    dac = model.Dac(source=(32 + offset_lsb) * LSB,
                    weights=tuple(LSB * 2 ** bit for bit in range(6)), half=LSB / 2)
    return model.Corner(laws={level: law for level in (1.8, 2.1, 2.4, 2.5)}, mirror_p=mirror,
                        mirror_n=mirror, dac=dac, z_shift=0.0, cmp_offset=0.0, noise_rms=8e-9)


def test_model_holds_the_code_of_the_found_corner():
    # 0.7 LSB high where the search runs rounds to 33; 0.4 LSB low where the
    # code is held then leaves 1.4 LSB below zero.
    code, held = drift_bench.model_drift(corner(0.7), corner(-0.4))
    assert code == 33
    assert held == pytest.approx({1.8: -1.4 * LSB, 2.1: -1.4 * LSB, 2.4: -1.4 * LSB}, abs=1e-12)

    code, held = drift_bench.model_drift(corner(-0.4), corner(0.7))
    assert code == 32
    assert held == pytest.approx({1.8: 0.7 * LSB, 2.1: 0.7 * LSB, 2.4: 0.7 * LSB}, abs=1e-12)


def test_model_without_a_y_level_fails():
    short = corner(0.0)
    short = replace(short, laws={level: short.laws[level] for level in (2.1, 2.4)})
    with pytest.raises(model.ModelError, match="1.8"):
        drift_bench.model_drift(corner(0.0), short)


# ----------------------------------------------------------------------------
# Source current through the search
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, current", [(None, 0.0), ("2e-06", 2e-6), ("-2e-06", -2e-6)])
def test_source_current_is_read(monkeypatch, text, current):
    if text is None:
        monkeypatch.delenv("SIGNOFF_ICAL", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_ICAL", text)
    assert drift_bench.source_current() == current


@pytest.mark.parametrize("text", ["two", "", "nan", "inf"])
def test_garbled_source_current_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_ICAL", text)
    with pytest.raises(model_bench.BenchError, match="is not a current"):
        drift_bench.source_current()


@pytest.mark.parametrize("deck", [drift_bench.TOP, drift_bench.DRIFT])
def test_decks_take_the_source_current(tmp_path, deck):
    made = drift_bench.with_current(deck, -2e-6, tmp_path)
    text = made.read_text()
    assert ".param ical = -2e-06" in text
    assert drift_bench.CURRENT_LINE not in text
    assert text.count("\n") == deck.read_text().count("\n")


@pytest.mark.parametrize("text, found", [("* no current here\n", 0),
                                         (".param ical = 0\n.param ical = 0\n", 2)])
def test_deck_without_one_current_line_fails(tmp_path, text, found):
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    with pytest.raises(model_bench.BenchError, match=f"found {found}"):
        drift_bench.with_current(deck, 2e-6, tmp_path / "out")


# The search removes the current that it saw along with the offset, so the
# offset is Iz less only the source current beyond it.
@pytest.mark.parametrize("current", [2e-6, -2e-6])
def test_offsets_count_the_searched_current_as_trimmed(current):
    plain = drift_bench.read_offsets(log("drift_offsets.txt"), "drift_offsets.txt")
    offsets = drift_bench.read_offsets(log("drift_offsets.txt"), "drift_offsets.txt", current)
    assert offsets == pytest.approx({level: plain[level] + current for level in plain}, abs=1e-12)


def test_model_trims_the_searched_current():
    # +2 uA in the search is eight LSBs that the sinks take, so the code is
    # 40 and the held corner's 0.3 LSB is all that is left.
    code, held = drift_bench.model_drift(corner(0.0), corner(0.3), 2e-6)
    assert code == 40
    assert held == pytest.approx({1.8: 0.3 * LSB, 2.1: 0.3 * LSB, 2.4: 0.3 * LSB}, abs=1e-12)

    code, held = drift_bench.model_drift(corner(0.0), corner(-0.3), -2e-6)
    assert code == 24
    assert held == pytest.approx({1.8: -0.3 * LSB, 2.1: -0.3 * LSB, 2.4: -0.3 * LSB}, abs=1e-12)
