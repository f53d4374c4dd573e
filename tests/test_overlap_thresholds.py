"""Tests of the overlap threshold bench."""

import importlib.util
import re
import sys
from pathlib import Path

import pytest

# Load benches/overlap_thresholds.py by path
BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
_SPEC = importlib.util.spec_from_file_location("overlap_thresholds", BENCHES / "overlap_thresholds.py")
overlap = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(overlap)


def _pwl(deck, source):
    line = next(l for l in deck.splitlines() if l.startswith(source + " "))
    numbers = [float(x) for x in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def _value(points, t):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return points[-1][1]


def test_capacitors_moved_before_d3_of_code_248():
    state = overlap.moved_bits(-8)
    assert [state[j] for j in range(7, -1, -1)] == [
        (1, 0), (1, 1), (1, 1), (1, 1), (1, 1), (0, 1), (0, 0), (0, 0)]


def test_capacitors_moved_before_d4_of_code_272():
    state = overlap.moved_bits(16)
    assert [state[j] for j in range(7, -1, -1)] == [
        (1, 1), (1, 0), (1, 0), (1, 0), (0, 1), (0, 0), (0, 0), (0, 0)]


def test_pairs_straddle_each_threshold_with_adjacent_codes():
    thresholds = [step * 4e-3 for _, step in overlap.THRESHOLDS]
    levels, ideal, names = overlap.pair_levels(thresholds)
    assert len(levels) == 16
    assert levels[6] == pytest.approx(-32e-3 - 0.2e-3)
    assert levels[7] == pytest.approx(-32e-3 + 0.2e-3)
    assert ideal[6:8] == [247, 248]
    assert ideal[0:2] == [271, 272]
    assert names[7] == "D3- +0.2mV"


def test_threshold_placed_where_residue_meets_offset():
    vdd = 1.2
    plan = overlap.segments(vdd)
    gain, offset = 0.98, 0.05e-3
    truth = [step * 2 * vdd / 512 * 0.95 for _, step in overlap.THRESHOLDS]
    # Residue of each segment from a linear front end
    edges = [truth[0]] + truth + [truth[0]]
    residues = [gain * (level - edge) + offset for (level, _), edge in zip(plan, edges)]
    found, found_gain = overlap.place(plan, residues, offset)
    assert found_gain == pytest.approx(gain)
    assert found == pytest.approx(truth, abs=1e-9)


def test_implausible_gain_fails():
    plan = overlap.segments(1.2)
    residues = [0.0] * len(plan)
    with pytest.raises(ValueError, match="gain"):
        overlap.place(plan, residues, 0.0)


def test_score_counts_far_codes_and_shared_pairs():
    ideal = [271, 272, 239, 240]
    assert overlap.score([271, 272, 239, 240], ideal) == (0, 0)
    assert overlap.score([241, 272, 239, 240], ideal) == (1, 0)
    assert overlap.score([272, 272, 239, 240], ideal) == (0, 1)
    assert overlap.score([271, 272, 240, 240], ideal) == (0, 1)
    assert overlap.score([271, 272, 239, 237], ideal) == (1, 0)


def test_score_refuses_unpaired_codes():
    with pytest.raises(ValueError):
        overlap.score([271, 272, 239], [271, 272, 239])


def test_read_values_in_either_order():
    text = "residue 1 -2e-3\nnoise\nresidue 0 1.5e-3\n"
    assert overlap.read_values(text, "residue", 2) == [1.5e-3, -2e-3]


@pytest.mark.parametrize("text", [
    None, "", "residue 0 1e-3\n", "residue 0 1e-3\nresidue 1 x\n",
    "residue 0 1e-3\nresidue 0 2e-3\nresidue 1 0\n", "residue 0\nresidue 1 0\n"])
def test_read_values_refuses_missing_or_garbled(text):
    with pytest.raises(ValueError):
        overlap.read_values(text, "residue", 2)


def test_read_offset():
    assert overlap.read_offset("x\noffset -3.05e-07\n") == pytest.approx(-3.05e-7)
    for text in (None, "", "offset\n", "offset abc\n", "offset 1\noffset 2\n"):
        with pytest.raises(ValueError):
            overlap.read_offset(text)


def test_search_deck_samples_each_level_and_moves_its_bits():
    vdd = 1.08
    plan = overlap.segments(vdd)
    deck = overlap.search_deck(vdd, vdd, "h", "n", "k", plan)
    positive, negative = _pwl(deck, "Vsigp"), _pwl(deck, "Vsign")
    sample, cen = _pwl(deck, "Vsample"), _pwl(deck, "Vcen")
    period = overlap.PERIOD
    for k, (level, state) in enumerate(plan):
        zero = overlap.clock_zero(k)
        # Check the input in the middle of the sampling window
        middle = zero + 0.5 * period + overlap.LOGIC_DELAY
        assert _value(sample, middle) == pytest.approx(vdd)
        assert _value(positive, middle) - _value(negative, middle) == pytest.approx(level, abs=1e-7)
        # Check the capacitors and CEN as the decision at the threshold starts
        decision = min(j for j in range(8) if state[j][0])
        read = zero + overlap.EVALUATION[decision] * period + 0.4e-9
        assert _value(sample, read) == pytest.approx(0)
        assert _value(cen, read) == pytest.approx(vdd)
        for j in range(8):
            assert _value(_pwl(deck, f"Ve{j}"), read) == pytest.approx(state[j][0] * vdd)
            if state[j][0]:
                assert _value(_pwl(deck, f"Vd{j}"), read) == pytest.approx(state[j][1] * vdd)
        # Check that CEN is low in the clocks without an evaluation
        for clock in (0, 1, 3, 9, 15):
            assert _value(cen, zero + clock * period + 0.4e-9) == pytest.approx(0)


def test_search_deck_times_increase():
    plan = overlap.segments(1.2)
    deck = overlap.search_deck(1.2, 1.2, "h", "n", "k", plan)
    names = ["Vsigp", "Vsign", "Vsample", "Vcen"] + [f"V{x}{j}" for x in "ed" for j in range(8)]
    for name in names:
        times = [t for t, _ in _pwl(deck, name)]
        assert all(b > a for a, b in zip(times, times[1:])), name


def test_every_capacitor_moves_before_the_next_clear():
    vdd = 1.08
    plan = overlap.segments(vdd)
    deck = overlap.search_deck(vdd, vdd, "h", "n", "k", plan)
    period = overlap.PERIOD
    for k in range(len(plan) - 1):
        zero = overlap.clock_zero(k + 1)
        # Check that C0 clears as SAMPLE rises and the rest at the clock edge
        for j in range(8):
            enable = _pwl(deck, f"Ve{j}")
            clear = zero + overlap.LOGIC_DELAY - (period / 2 if j == 0 else 0)
            assert _value(enable, clear - 0.1e-9) == pytest.approx(vdd), (k, j)
            assert _value(enable, clear + 0.1e-9) == pytest.approx(0), (k, j)
