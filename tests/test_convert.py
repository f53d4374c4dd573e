"""Tests of the sine bench's decks and its combination of their logs."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import convert  # noqa: E402


def log(codes, span, current):
    lines = [f"conversion {k} code {c}" for k, c in enumerate(codes, 1)]
    return "\n".join(lines + [f"span_s = {span}", f"current_a = {current}"]) + "\n"


def test_phase_moves_the_samples_by_whole_periods():
    # 7 samples of 25 MHz * 7/16 are 49/16 turns of the sine
    assert convert.phase_degrees(7) == pytest.approx(22.5)
    assert convert.phase_degrees(1) == pytest.approx(157.5)
    assert convert.phase_degrees(0) == 0


def test_shares_cover_the_sixteen_samples_once_each():
    samples = []
    for (shift, _), (first, last) in zip(convert.SHARES, convert.KEEP):
        samples += [shift + k for k in range(first, last)]
    assert samples == list(range(convert.CONVERSIONS))

    # the second deck is led by the sample just before its share
    assert convert.SHARES[1][0] + 1 == convert.KEEP[0][1]


def test_combine_drops_the_lead_and_weights_power_by_span():
    first = log(range(100, 108), 240e-9, -0.2e-3)
    second = log([511] + list(range(108, 116)), 320e-9, -0.1e-3)
    codes, power = convert.combine([first, second], 1.2)
    assert codes == list(range(100, 116))

    # (0.2 mA * 240 ns + 0.1 mA * 320 ns) / 560 ns at 1.2 V
    assert power == pytest.approx((0.2 * 240 + 0.1 * 320) / 560 * 1.2)


def test_combine_weights_the_longer_span_in_either_order():
    low = convert.combine([log(range(8), 100e-9, -0.1e-3), log(range(9), 300e-9, -0.3e-3)], 1.0)[1]
    high = convert.combine([log(range(8), 300e-9, -0.3e-3), log(range(9), 100e-9, -0.1e-3)], 1.0)[1]
    assert low == pytest.approx(0.25)
    assert high == pytest.approx(0.25)


@pytest.mark.parametrize("texts", [
    [log(range(8), 240e-9, -0.2e-3)],
    [log(range(7), 240e-9, -0.2e-3), log(range(9), 320e-9, -0.1e-3)],
    [log(range(8), 240e-9, -0.2e-3), log(range(9), 320e-9, -0.1e-3).replace("span_s", "span")],
    [log(range(8), 240e-9, -0.2e-3), log(range(9), "nan?", -0.1e-3)],
    [log(range(8), 0, -0.2e-3), log(range(9), 320e-9, -0.1e-3)],
    [log(range(8), 240e-9, -0.2e-3), log(range(9), 320e-9, -0.1e-3) + "current_a = 1\n"],
])
def test_combine_fails_on_missing_or_garbled_logs(texts):
    with pytest.raises(ValueError):
        convert.combine(texts, 1.2)


def test_deck_lengths_and_timing_lines():
    first = convert.deck(1.2, "h", "n", "k", 0, 8, 2, True)
    second = convert.deck(1.2, "h", "n", "k", 7, 9, 1, False)
    assert "let tstop = trelease + 3.3050e-07" in first
    assert "let tstop = trelease + 3.7050e-07" in second
    assert "t_q_ns" in first and "t_q_ns" not in second
    assert "rise=2\n" in first.split("* supply currents")[1].split("\n", 2)[1] + "\n"
    assert " 0 0 22.5)" in second


def places(values):
    return "".join(f"sampling_edge {k} place {v}\n" for k, v in enumerate(values, 1))


def test_windows_follow_the_sampling_edges():
    # the first opens 1.25 ns before the edge 12.275 ns after release
    windows = convert.edge_windows(3)
    assert windows[0] == pytest.approx((11.025e-9, 15.025e-9))
    assert windows[2][0] - windows[1][0] == pytest.approx(40e-9)
    assert all(stop - start == pytest.approx(4e-9) for start, stop in windows)


def test_stepping_runs_trtol_1_inside_each_window_only():
    lines = convert.stepping(2)
    assert lines[0] == "set xtrtol=5"
    assert lines.count("tran 50p $&tstop uic") == 1
    assert lines.count("resume") == 4
    assert lines.count("set xtrtol=1") == 2
    assert lines[lines.index("set xtrtol=1") - 1] == "tran 50p $&tstop uic"
    assert lines[-2:] == ["delete all", "resume"]
    assert "let topen = trelease + 5.102500e-08" in lines


def test_window_check_accepts_edges_inside_the_range():
    convert.check_windows(places([0.64, 0.51, 0.313, 0.749]), 4)


@pytest.mark.parametrize("text", [
    places([0.64, 0.5]),
    places([0.64, 0.2, 0.6]),
    places([0.64, 0.6, 0.8]),
    places([0.64, "nan?", 0.6]),
    places([0.64, 0.6, 0.6]).replace("sampling_edge 2", "sampling_edge 4"),
    "",
])
def test_window_check_fails_on_a_missing_early_late_or_garbled_edge(text):
    with pytest.raises(ValueError):
        convert.check_windows(text, 3)


def test_deck_checks_every_sampling_edge():
    text = convert.deck(1.2, "h", "n", "k", 7, 9, 1, False)
    assert text.count("fall=9\n") == 1
    assert 'echo "sampling_edge 9 place $&place"' in text
    assert text.index("set xtrtol=5") < text.index("tran 50p") < text.index("rusage all")
