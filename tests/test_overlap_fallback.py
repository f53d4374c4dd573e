"""Tests of the overlap fallback bench."""

import importlib.util
import re
import sys
from pathlib import Path

import numpy as np
import pytest

# Load benches/overlap_fallback.py by path
BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
_SPEC = importlib.util.spec_from_file_location("overlap_fallback", BENCHES / "overlap_fallback.py")
fallback = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(fallback)

VDD = 1.2
T = fallback.PERIOD
STEP = 10e-12
TQ = 0.4e-9

# Two conversions: a band residue at D3, then large residues throughout
CONVERSIONS = [
    {8: 1, 7: -1, 6: 1, 5: 1, 4: -1, 3: "band", 2: 1, 1: -1, 0: 1},
    {8: -1, 7: 1, 6: 1, 5: 1, 4: 1, 3: -1, 2: 1, 1: -1, 0: 1},
]
# Decisions the latches take: the band residue falls back to D4's decision
DECISIONS = [{4: 0, 3: 0, 2: 1, 1: 0}, {4: 1, 3: 0, 2: 1, 1: 0}]


def _high(t, start, stop):
    return ((t >= start) & (t < stop)).astype(float) * VDD


def make_waves(stored=None, dout=None, glitch=None, resolve=None):
    """Ideal waveforms of the two conversions. stored, dout and glitch put a
    wrong register bit, a wrong code bit or a change of drive on one
    (conversion, decision); resolve raises OP or ON in a band evaluation."""
    zero = 5e-9
    t = np.arange(0, zero + 2 * 16 * T + 4 * T, STEP)
    waves = {"time": t}
    waves["clk"] = sum(_high(t, zero + n * T, zero + (n + 0.5) * T) for n in range(-1, 40))
    for name in ["clkc", "op", "on", "sample", "dvalid"]:
        waves[name] = np.zeros_like(t)
    for j in range(4):
        for name in ("e", "d", "re", "rd"):
            waves[f"{name}{j}"] = np.zeros_like(t)
    for m in fallback.OVERLAPPED:
        waves[f"dout{m}"] = np.zeros_like(t)

    for c, conversion in enumerate(CONVERSIONS):
        start = zero + c * 16 * T
        end = start + 16 * T
        waves["sample"] += _high(t, start - 0.5 * T + TQ, start + 1.5 * T + TQ)
        waves["dvalid"] += _high(t, start + 15 * T + TQ, start + 16 * T + TQ)
        for m, k in fallback.EVALUATION.items():
            rise = start + k * T + 0.5e-9
            waves["clkc"] += _high(t, rise, rise + 1.1e-9)
            forced = resolve is not None and resolve[:2] == (c, m)
            if conversion[m] != "band" or forced:
                side = resolve[2] if forced else "op"
                waves[side] += _high(t, rise + 0.5e-9, rise + 1.1e-9)
        for m in fallback.OVERLAPPED:
            j, k = m - 1, fallback.EVALUATION[m]
            value = DECISIONS[c][m]
            moved_until = end if glitch != (c, m) else start + (k + 2) * T + 0.6e-9
            waves[f"e{j}"] += _high(t, start + k * T + 1.5e-9, end)
            waves[f"d{j}"] += _high(t, start + k * T + 1.5e-9, moved_until) * value
            bit = value if stored != (c, m) else 1 - value
            waves[f"re{j}"] += _high(t, start + (k + 2) * T + TQ, end + TQ)
            waves[f"rd{j}"] += _high(t, start + (k + 2) * T + TQ, end + TQ) * bit
            bit = value if dout != (c, m) else 1 - value
            waves[f"dout{m}"] += _high(t, start + 15 * T + TQ, end + 15 * T + TQ) * bit
    return waves


def test_first_conversion_starts_after_the_counter_is_loaded():
    assert fallback.first_clock_zero() == pytest.approx(16e-9)


def test_run_ends_one_nanosecond_after_the_next_clock_zero():
    assert fallback.stop_time() == pytest.approx(137e-9)


def test_band_and_edge_residues_oppose_the_decision_before():
    values = fallback.residues(1e-6, 1e-4)
    assert len(values) == 9 * len(fallback.CONVERSIONS)
    assert values[0] == pytest.approx(fallback.LARGE_V)
    # D4 of the first conversion follows D5 = +1
    assert values[4] == pytest.approx(-1e-6)
    # D2 of the first conversion follows D3 = -1
    assert values[6] == pytest.approx(1e-6)
    # D3 of the third conversion follows D4 = -1
    assert values[2 * 9 + 5] == pytest.approx(1e-4)


def test_input_wave_holds_each_residue_through_its_evaluation():
    points = fallback.input_wave(VDD, 1e-6, 1e-4)
    times, levels = zip(*points)
    values = fallback.residues(1e-6, 1e-4)
    index = 0
    for c in range(len(fallback.CONVERSIONS)):
        for decision in range(8, -1, -1):
            edge = fallback.first_clock_zero() + (c * 16 + fallback.EVALUATION[decision]) * T
            assert np.interp(edge + 1.0e-9, times, levels) == pytest.approx(values[index])
            index += 1


def test_clean_conversions_match_and_count_the_fallback():
    mismatches, fallbacks, both, report = fallback.check(make_waves(), VDD, CONVERSIONS)
    assert (mismatches, fallbacks, both) == (0, 1, 0)
    assert len(report) == 8
    assert "conversion 1 D3 (band): fallback" in report[1]


@pytest.mark.parametrize("fault", [
    {"stored": (0, 3)}, {"stored": (1, 1)}, {"dout": (0, 4)}, {"dout": (1, 2)},
    {"glitch": (0, 2)}])
def test_each_wrong_bit_is_one_mismatch(fault):
    mismatches, _, _, _ = fallback.check(make_waves(**fault), VDD, CONVERSIONS)
    assert mismatches == 1


@pytest.mark.parametrize("side", ["op", "on"])
def test_a_resolved_band_residue_is_no_fallback(side):
    _, fallbacks, both, report = fallback.check(make_waves(resolve=(0, 3, side)), VDD, CONVERSIONS)
    assert (fallbacks, both) == (0, 0)
    assert "conversion 1 D3 (band): resolved" in report[1]


def test_both_outputs_firing_is_no_fallback():
    waves = make_waves(resolve=(0, 3, "op"))
    waves["on"] = waves["on"] + (waves["op"] > 0) * (waves["time"] < 5e-9 + 16 * T)
    _, fallbacks, both, report = fallback.check(waves, VDD, CONVERSIONS)
    assert (fallbacks, both) == (0, 1)
    assert "conversion 1 D3 (band): both RZ outputs fired" in report[1]


def test_missing_or_garbled_waveforms_fail():
    waves = make_waves()
    del waves["rd2"]
    with pytest.raises(ValueError, match="rd2"):
        fallback.check(waves, VDD, CONVERSIONS)
    waves = make_waves()
    waves["time"] = waves["time"][::-1]
    with pytest.raises(ValueError):
        fallback.check(waves, VDD, CONVERSIONS)
    waves = make_waves()
    waves["dvalid"] = np.zeros_like(waves["time"])
    with pytest.raises(ValueError):
        fallback.check(waves, VDD, CONVERSIONS)


def test_a_run_that_ends_before_the_last_read_fails():
    waves = make_waves()
    last_read = 5e-9 + 31 * T + TQ + 1.2e-9
    kept = waves["time"] < last_read - 0.5e-9
    short = {name: values[kept] for name, values in waves.items()}
    with pytest.raises(ValueError, match="after the end"):
        fallback.check(short, VDD, CONVERSIONS)
    kept = waves["time"] < last_read + 0.5e-9
    short = {name: values[kept] for name, values in waves.items()}
    assert fallback.check(short, VDD, CONVERSIONS)[0] == 0


def test_read_boundary():
    text = ("positive_at_low 0\npositive_at_high 1\nbalance 4.0e-05\n"
            "resolved_at_low 0\nresolved_at_high 1\nedge 1.5e-04\n")
    assert fallback.read_boundary(text) == pytest.approx((4e-5, 1.5e-4))
    for bad in (None, "", "edge 1e-5\n", text.replace("1.5e-04", "x"),
                text.replace("resolved_at_low 0", "resolved_at_low 1"),
                text.replace("positive_at_high 1", "positive_at_high 0"),
                text.replace("1.5e-04", "3e-05"), text + "edge 2e-4\n"):
        with pytest.raises(ValueError):
            fallback.read_boundary(bad)


def test_read_waves_names_columns(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(clk) v(dout4)\n 0 0 1\n 1e-9 1.2 1\n")
    waves = fallback.read_waves(path)
    assert sorted(waves) == ["clk", "dout4", "time"]
    assert waves["clk"][1] == pytest.approx(1.2)
    path.write_text(" time v(clk)\n 0 0 1\n")
    with pytest.raises(ValueError):
        fallback.read_waves(path)
    with pytest.raises(ValueError):
        fallback.read_waves(tmp_path / "none.txt")


def test_deck_saves_every_signal_the_check_reads():
    deck = fallback.fallback_deck(VDD, VDD, "h", "n", "k", "lib.so", 1e-6, 1e-4, "out.txt")
    saved = re.search(r"^save (.*)$", deck, re.MULTILINE).group(1).lower().split()
    assert saved == [f"v({name})" for name in fallback.SIGNALS]
