"""Tests of the overlap threshold bench."""

import importlib.util
import os
import re
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"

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
    assert levels[2] == pytest.approx(-32e-3 - 0.2e-3)
    assert levels[3] == pytest.approx(-32e-3 + 0.2e-3)
    assert ideal[2:4] == [247, 248]
    assert ideal[0:2] == [239, 240]
    assert ideal[14:16] == [271, 272]
    assert names[3] == "D3- +0.2mV"


def test_thresholds_in_ascending_levels():
    steps = [step for _, step in overlap.THRESHOLDS]
    assert steps == sorted(steps)
    assert len(set(steps)) == 8


def test_residue_plan_holds_the_positive_thresholds_near_their_levels():
    plan = overlap.residue_plan(1.2)
    lsb = 2.4 / 512
    assert [step for _, step in plan] == [2, 4, 8, 16]
    assert plan[3][0] == pytest.approx(0.9 * 16 * lsb)
    assert plan[0][0] == pytest.approx(0.9 * 2 * lsb)


def test_zero_residue_levels_mirror_the_positive_thresholds():
    plan = overlap.residue_plan(1.2)
    truth = {2: 8.1e-3, 4: 16.3e-3, 8: 32.9e-3, 16: 66.0e-3}
    residues = [overlap.GAIN * (level - truth[step]) for level, step in plan]
    zeros = overlap.place(plan, residues)
    expected = [truth[abs(step)] * (1 if step > 0 else -1) for _, step in overlap.THRESHOLDS]
    assert zeros == pytest.approx(expected, abs=1e-9)


def test_a_positive_residue_puts_the_zero_below_the_level():
    plan = [(10e-3, 2), (20e-3, 4), (40e-3, 8), (80e-3, 16)]
    zeros = overlap.place(plan, [1e-3, -1e-3, 0.0, 2e-3])
    assert zeros[4] == pytest.approx(10e-3 - 1e-3 / overlap.GAIN)
    assert zeros[5] == pytest.approx(20e-3 + 1e-3 / overlap.GAIN)
    assert zeros[2] == pytest.approx(-zeros[5])
    assert zeros[0] == pytest.approx(-80e-3 + 2e-3 / overlap.GAIN)


@pytest.mark.parametrize("cut", [1, -1])
def test_place_refuses_a_missing_residue(cut):
    plan = overlap.residue_plan(1.2)
    residues = [1e-3] * len(plan)
    with pytest.raises(ValueError):
        overlap.place(plan, residues[:cut] if cut < 0 else residues[cut:])


def test_place_refuses_a_missing_threshold():
    plan = overlap.residue_plan(1.2)[:-1]
    with pytest.raises(ValueError, match="no residue"):
        overlap.place(plan, [1e-3] * len(plan))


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


def test_thresholds_expected_toward_mid_scale():
    assert overlap.estimate(30e-3, 8, 0.3e-3) == pytest.approx(29.7e-3)
    assert overlap.estimate(-30e-3, -8, 0.3e-3) == pytest.approx(-29.7e-3)


def test_first_shift_grows_with_the_bit():
    assert [overlap.first_shift(name) for name in ("D1", "D2", "D3", "D4")] == pytest.approx(
        [0.2e-3, 0.3e-3, 0.4e-3, 0.5e-3])


TIMING = (0.3e-9, 1.0e-9)


def test_search_deck_samples_each_level_and_forces_its_code():
    vdd = 1.08
    plan = overlap.residue_plan(vdd)
    deck = overlap.search_deck(vdd, vdd, "h", "n", "k", plan, TIMING)
    positive, negative = _pwl(deck, "Vsigp"), _pwl(deck, "Vsign")
    sample, cen = _pwl(deck, "Vsample"), _pwl(deck, "Vcen")
    period = overlap.PERIOD
    start, ramp = TIMING
    for k, (level, step) in enumerate(plan):
        zero = overlap.clock_zero(k)
        state = overlap.moved_bits(step)
        # Check the input in the middle of the sampling window
        middle = zero + 0.5 * period + start + ramp
        assert _value(sample, middle) == pytest.approx(vdd)
        assert _value(positive, middle) - _value(negative, middle) == pytest.approx(level, abs=1e-7)
        # Check the register and CEN as the decision at the threshold starts
        read = zero + overlap.decision_clock(step) * period + start + ramp
        assert _value(sample, read) == pytest.approx(0)
        assert _value(cen, read) == pytest.approx(vdd)
        for j in range(4, 8):
            assert _value(_pwl(deck, f"Ve{j}"), read) == pytest.approx(vdd)
            assert _value(_pwl(deck, f"Vd{j}"), read) == pytest.approx(state[j][1] * vdd)
        # Check that the latch of the decision is armed and selected
        latch = overlap.DECISION[next(n for n, s in overlap.THRESHOLDS if s == step)] - 1
        assert _value(_pwl(deck, f"Varm{latch}"), read) == pytest.approx(vdd)
        assert _value(_pwl(deck, f"Vsel{latch}"), read) == pytest.approx(vdd)
        # Check that CEN is low in the clocks without an evaluation
        for clock in (0, 1, 3, 9, 15):
            assert _value(cen, zero + clock * period + start + ramp) == pytest.approx(0)


def test_latches_armed_for_their_own_clock_and_handed_to_the_register():
    vdd = 1.2
    plan = overlap.residue_plan(vdd)
    deck = overlap.search_deck(vdd, vdd, "h", "n", "k", plan, TIMING)
    period = overlap.PERIOD
    start, ramp = TIMING
    zero = overlap.clock_zero(3)
    state = overlap.moved_bits(plan[3][1])
    for j in range(4):
        evaluation = overlap.EVALUATION[j + 1]
        arm, sel = _pwl(deck, f"Varm{j}"), _pwl(deck, f"Vsel{j}")
        enable, direction = _pwl(deck, f"Vre{j}"), _pwl(deck, f"Vrd{j}")
        settled = start + ramp
        assert _value(arm, zero + (evaluation - 1) * period + settled) == pytest.approx(0)
        assert _value(arm, zero + evaluation * period + settled) == pytest.approx(vdd)
        assert _value(arm, zero + (evaluation + 1) * period + settled) == pytest.approx(0)
        # The register holds the latch's value for the last selected clock
        assert _value(enable, zero + (evaluation + 1) * period + settled) == pytest.approx(0)
        assert _value(enable, zero + (evaluation + 2) * period + settled) == pytest.approx(vdd)
        assert _value(direction, zero + (evaluation + 2) * period + settled) == pytest.approx(
            state[j][1] * vdd)
        assert _value(sel, zero + (evaluation + 2) * period + settled) == pytest.approx(vdd)
        assert _value(sel, zero + (evaluation + 3) * period + settled) == pytest.approx(0)


def test_search_deck_times_increase():
    plan = overlap.residue_plan(1.08)
    deck = overlap.search_deck(1.08, 1.08, "h", "n", "k", plan, (0.28e-9, 1.16e-9))
    names = ["Vsigp", "Vsign", "Vsample", "Vcen"] + [f"V{x}{j}" for x in "ed" for j in range(4, 8)]
    names += [f"V{x}{j}" for x in ("arm", "sel", "re", "rd") for j in range(4)]
    for name in names:
        times = [t for t, _ in _pwl(deck, name)]
        assert all(b > a for a, b in zip(times, times[1:])), name


def test_accurate_decks_run_at_the_channel_time_step_control():
    plan = overlap.residue_plan(1.2)
    plain = overlap.search_deck(1.2, 1.2, "h", "n", "k", plan, TIMING)
    accurate = overlap.search_deck(1.2, 1.2, "h", "n", "k", plan, TIMING, accurate=True)
    assert "trtol" not in plain
    assert ".option trtol=1" in accurate.splitlines()
    assert accurate.index(".option trtol=1") < accurate.index(".control")
    assert ".option klu" in accurate.splitlines()
    assert "klu" not in plain


@pytest.mark.parametrize("last, clocks", [(16, 12), (2, 15), (-8, 13)])
def test_deck_ends_after_the_last_latch_took_its_decision(last, clocks):
    plan = [(1e-3, 2), (2e-3, last)]
    deck = overlap.search_deck(1.2, 1.2, "h", "n", "k", plan, TIMING)
    end = float(re.search(r"^tran 50p (\S+) uic", deck, re.MULTILINE).group(1))
    assert end == pytest.approx(overlap.clock_zero(1) + clocks * overlap.PERIOD, abs=1e-13)
    taken = [float(x) for x in re.findall(r"meas tran taken\d+ find v\(le\d\) at=(\S+)", deck)]
    assert max(taken) < end


def test_residue_read_before_the_kick():
    plan = overlap.residue_plan(1.2)
    deck = overlap.search_deck(1.2, 1.2, "h", "n", "k", plan, TIMING).splitlines()
    assert "let tb0 = tc0 - 5.000e-11" in deck
    assert "meas tran rp0 find v(topp) at=$&tb0" in deck
    assert "meas tran rn0 find v(topn) at=$&tb0" in deck


def test_every_register_bit_is_set_before_the_next_clear():
    vdd = 1.08
    plan = overlap.residue_plan(vdd)
    deck = overlap.search_deck(vdd, vdd, "h", "n", "k", plan, TIMING)
    start, ramp = TIMING
    for k in range(1, len(plan)):
        clear = overlap.clock_zero(k) + start
        for name in [f"Ve{j}" for j in range(4, 8)] + [f"Vre{j}" for j in range(4)]:
            wave = _pwl(deck, name)
            assert _value(wave, clear - 0.05e-9) == pytest.approx(vdd), (k, name)
            assert _value(wave, clear + ramp) == pytest.approx(0), (k, name)


def test_logic_timing_follows_the_channel_table():
    table = Path(__file__).resolve().parent.parent / "spice/logic_timing.sp"
    start, ramp = overlap.logic_timing(table, 1.2)
    assert ramp == pytest.approx(2 * 0.39e-9)
    assert start == pytest.approx(0.163e-9 + overlap.EDGE / 2)
    start, ramp = overlap.logic_timing(table, 1.08)
    assert ramp == pytest.approx(2 * 0.62e-9)
    assert start == pytest.approx(0.254e-9 + overlap.EDGE / 2)
    _, ramp = overlap.logic_timing(table, 1.32)
    assert ramp == pytest.approx(2 * 0.26e-9)
    start, ramp = overlap.logic_timing(table, 1.14)
    assert ramp == pytest.approx(2 * 0.39e-9)
    assert start == pytest.approx((0.254e-9 + 0.163e-9) / 2 + overlap.EDGE / 2)


def test_logic_timing_refuses_a_missing_law():
    with pytest.raises(ValueError, match="tq_logic table"):
        overlap.logic_timing(CASES / "logic_timing_garbled.sp", 1.2)
    with pytest.raises(OSError):
        overlap.logic_timing(CASES / "no_such_file.sp", 1.2)


def test_first_probes_straddle_the_guess():
    assert overlap.next_probes(10e-3, None, None, 0) == pytest.approx([9.95e-3, 10.05e-3])


def test_open_bracket_steps_further_each_round():
    assert overlap.next_probes(10e-3, 10.05e-3, None, 1) == pytest.approx([10.45e-3, 11.25e-3])
    assert overlap.next_probes(10e-3, 11.25e-3, None, 2) == pytest.approx([12.45e-3, 14.85e-3])
    assert overlap.next_probes(10e-3, None, 9.95e-3, 1) == pytest.approx([8.75e-3, 9.55e-3])
    assert overlap.next_probes(10e-3, None, 8.75e-3, 2) == pytest.approx([5.15e-3, 7.55e-3])


def test_open_bracket_ignores_the_guess():
    assert overlap.next_probes(20e-3, 10.05e-3, None, 1) == pytest.approx([10.45e-3, 11.25e-3])
    assert overlap.next_probes(0, None, 9.95e-3, 1) == pytest.approx([8.75e-3, 9.55e-3])


def test_closed_bracket_is_split_down_to_the_resolution():
    assert overlap.next_probes(0, 9.85e-3, 10.05e-3, 0) == pytest.approx([9.95e-3])
    assert overlap.next_probes(0, 9.85e-3, 10.15e-3, 0) == pytest.approx([9.95e-3, 10.05e-3])
    assert overlap.next_probes(0, 10.05e-3, 10.35e-3, 0) == pytest.approx([10.15e-3, 10.25e-3])
    assert overlap.next_probes(0, 10.45e-3, 11.25e-3, 0) == pytest.approx([10.45e-3 + 0.8e-3 / 3, 10.45e-3 + 1.6e-3 / 3])
    assert overlap.next_probes(0, 9.95e-3, 10.05e-3, 0) == []


def test_bracket_in_either_order():
    levels, decisions = [9.55e-3, 9.85e-3, 10.15e-3, 10.45e-3], [0, 0, 1, 1]
    assert overlap.bracket(None, None, levels, decisions) == pytest.approx((9.85e-3, 10.15e-3))
    assert overlap.bracket(None, None, levels[::-1], decisions[::-1]) == pytest.approx((9.85e-3, 10.15e-3))
    assert overlap.bracket(9.9e-3, 10.1e-3, [9.95e-3], [1]) == pytest.approx((9.9e-3, 9.95e-3))
    below, above = overlap.bracket(None, None, levels, [1, 1, 1, 1])
    assert below is None and above == pytest.approx(9.55e-3)


def test_bracket_refuses_decisions_out_of_order():
    with pytest.raises(ValueError, match="monotonic"):
        overlap.bracket(None, None, [9.55e-3, 10.45e-3], [1, 0])


def test_read_decisions_in_either_order():
    text = "decision 1 1.07\ncaptured 1 1.08\ncaptured 0 1.08\ndecision 0 0.001\n"
    assert overlap.read_decisions(text, 2, 1.08) == [0, 1]


@pytest.mark.parametrize("text", [
    None, "", "captured 0 1.08\ndecision 0 1.08\n",
    "captured 0 1.08\ncaptured 1 0.02\ndecision 0 1.08\ndecision 1 0\n",
    "captured 0 1.08\ncaptured 1 1.08\ndecision 0 high\ndecision 1 0\n"])
def test_read_decisions_refuses_missing_garbled_or_empty_latch(text):
    with pytest.raises(ValueError):
        overlap.read_decisions(text, 2, 1.08)


class _FakeDeck:
    vdd = 1.08

    def __call__(self, plan, accurate=False):
        return "\n".join(f"{level!r}" for level, _ in plan)


def _fake_simulate(folder, decks):
    outputs = {}
    for name, text in decks.items():
        lines = []
        for k, level in enumerate(float(x) for x in text.split()):
            residue = level - 1e-3 + (0.5e-3 if k == 0 else 0)
            lines += [f"residue {k} {residue}", f"captured {k} 1.08",
                      f"decision {k} {1.08 if residue > 0 else 0}"]
        outputs[name] = "\n".join(reversed(lines))
    return outputs


def test_run_decks_keeps_order_and_drops_the_leading_segment(monkeypatch):
    monkeypatch.setattr(overlap, "simulate_all", _fake_simulate)
    shares = [((0.9e-3, -2), [(0.5e-3, -2), (1.5e-3, -2), (0.2e-3, -2)]),
              ((0.7e-3, 2), [(2.5e-3, 2), (0.9e-3, 2)])]
    results = overlap.run_decks("folder", "probe", shares, _FakeDeck(), True)
    assert results[0][0] == pytest.approx([-0.5e-3, 0.5e-3, -0.8e-3])
    assert results[0][1] == [0, 1, 0]
    assert results[1][0] == pytest.approx([1.5e-3, -0.1e-3])
    assert results[1][1] == [1, 0]


def test_a_full_round_is_split_between_two_workers():
    leads = [10e-3 * index for index in range(8)]
    wanted = [(index, index * 1e-3 + side) for index in range(8) for side in (0.1e-3, 0.2e-3)]
    shares, owners = overlap.shares_of(wanted[::-1], leads)
    assert owners == [[0, 0, 1, 1, 2, 2, 3, 3], [4, 4, 5, 5, 6, 6, 7, 7]]
    assert shares[0][0] == (leads[0], -16)
    assert shares[1][0] == (leads[4], -2)
    assert shares[1][1][:2] == [(4.1e-3, 2), (4.2e-3, 2)]


def test_consecutive_thresholds_share_a_chain():
    leads = [10e-3 * index for index in range(8)]
    shares, owners = overlap.shares_of([(4, 2e-3), (3, 1e-3), (6, 3e-3)], leads)
    assert owners == [[3, 4], [6]]
    assert shares[0] == ((leads[3], -4), [(1e-3, -2), (2e-3, 2)])
    assert shares[1] == ((leads[6], 4), [(3e-3, 8)])


def test_a_skipped_threshold_gets_a_lead_of_its_own():
    leads = [10e-3 * index for index in range(8)]
    shares, owners = overlap.shares_of([(0, 1e-3), (2, 2e-3), (4, 3e-3)], leads)
    assert owners == [[0, None, 2], [4]]
    assert shares[0] == ((leads[0], -16), [(1e-3, -16), (leads[2], -8), (2e-3, -4)])
    assert shares[1] == ((leads[4], -2), [(3e-3, 2)])


def test_one_probe_a_threshold_still_uses_both_workers():
    leads = [10e-3 * index for index in range(8)]
    shares, owners = overlap.shares_of([(index, index * 1e-3) for index in range(8)], leads)
    assert owners == [[0, 1, 2, 3], [4, 5, 6, 7]]
    assert [lead for lead, _ in shares] == [(leads[0], -16), (leads[4], -2)]


def test_a_short_chain_stays_in_one_deck():
    leads = [10e-3 * index for index in range(8)]
    shares, owners = overlap.shares_of([(2, 1e-3), (2, 1.1e-3), (3, 2e-3), (4, 3e-3)], leads)
    assert owners == [[2, 2, 3, 4]]


def test_a_long_round_takes_more_decks():
    leads = [10e-3 * index for index in range(8)]
    wanted = [(index, index * 1e-3 + side * 1e-4) for index in range(8) for side in range(4)]
    shares, owners = overlap.shares_of(wanted, leads)
    assert [len(o) for o in owners] == [8, 8, 8, 8]
    assert all(len(o) <= overlap.MOST_PROBES for o in owners)
    assert owners[1] == [2, 2, 2, 2, 3, 3, 3, 3]
    assert shares[1][0] == (leads[2], -8)
    assert sorted(i for o in owners for i in o) == sorted(i for i, _ in wanted)


def test_three_probes_a_threshold_fill_three_decks():
    leads = [10e-3 * index for index in range(8)]
    wanted = [(index, index * 1e-3 + side * 1e-4) for index in range(8) for side in range(3)]
    shares, owners = overlap.shares_of(wanted, leads)
    assert [len(o) for o in owners] == [9, 9, 6]
    assert shares[1][0] == (leads[3], -4)
    assert shares[2][0] == (leads[6], 4)


def test_channel_shares_lead_each_run_with_the_level_before():
    levels = [float(k) for k in range(16)]
    shares = overlap.channel_shares(-1.0, levels)
    assert shares == [(-1.0, levels[:8]), (7.0, levels[8:])]


def test_channel_shares_of_an_odd_count():
    shares = overlap.channel_shares(-1.0, [0.0, 1.0, 2.0])
    assert shares == [(-1.0, [0.0, 1.0]), (1.0, [2.0])]


def _channel_log(codes):
    return "\n".join(f"conversion {k + 1} code {code}" for k, code in enumerate(codes)) + "\n"


def test_channel_codes_in_order_without_the_leads(monkeypatch):
    logs = {"overlap_channel_0": _channel_log([250, 239, 240]),
            "overlap_channel_1": _channel_log([240, 271, 272])}
    seen = {}

    def fake(folder, decks):
        seen.update(decks)
        return {name: logs[name] for name in reversed(list(decks))}

    monkeypatch.setattr(overlap, "simulate_all", fake)
    shares = [(-1.0, [1.0, 2.0]), (2.0, [3.0, 4.0])]
    codes = overlap.channel_codes("folder", lambda plan, title: repr(plan), shares)
    assert [int(c) for c in codes] == [239, 240, 271, 272]
    assert seen == {"overlap_channel_0": "[-1.0, 1.0, 2.0]", "overlap_channel_1": "[2.0, 3.0, 4.0]"}


@pytest.mark.parametrize("log", ["", "conversion 1 code 250\nconversion 2 code 239\n",
                                 "conversion 1 code 250\nconversion 2 code x\nconversion 3 code 240\n"])
def test_channel_codes_refuse_a_short_or_garbled_log(monkeypatch, log):
    monkeypatch.setattr(overlap, "simulate_all", lambda folder, decks: {
        "overlap_channel_0": log, "overlap_channel_1": _channel_log([240, 271, 272])})
    with pytest.raises(ValueError):
        overlap.channel_codes("folder", lambda plan, title: "", [(-1.0, [1.0, 2.0]), (2.0, [3.0, 4.0])])


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text('#!/bin/sh\ncat "$2"\ngrep -q fail "$2" && exit 3\nexit 0\n')
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:{os.environ['PATH']}")
    folder = tmp_path / "run"
    folder.mkdir()
    return folder


def test_simulate_all_returns_every_output_by_name(fake_ngspice, monkeypatch):
    monkeypatch.setattr(overlap, "WORKERS", 2)
    decks = {f"deck_{k}": f"residue 0 {k}e-3\n" for k in range(3)}
    outputs = overlap.simulate_all(fake_ngspice, decks)
    assert outputs == decks
    assert (fake_ngspice / "deck_2.sp").read_text() == decks["deck_2"]


def test_simulate_all_fails_on_a_failed_run(fake_ngspice):
    with pytest.raises(ValueError, match="exited with 3 on deck_1"):
        overlap.simulate_all(fake_ngspice, {"deck_0": "fine\n", "deck_1": "fail\n"})
