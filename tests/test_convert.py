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
