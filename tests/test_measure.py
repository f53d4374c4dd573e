"""Tests of the bench measurements."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

# Load benches/measure.py by path
_SPEC = importlib.util.spec_from_file_location(
    "measure", Path(__file__).resolve().parent.parent / "benches" / "measure.py")
measure = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(measure)

FS = 25e6
FREQ = FS * 7 / 16
AMPLITUDE = 256 * 10 ** (-1 / 20)
DELAY = 0.5e-9


def delayed_sine(count):
    times = np.arange(count) / FS - DELAY
    return 256 + AMPLITUDE * np.sin(2 * np.pi * FREQ * times)


# Sine fit

@pytest.mark.parametrize("count", [16, 64])
def test_sine_fit_removes_delay(count):
    result = measure.sine_fit(delayed_sine(count), FREQ, FS)
    assert result.max_err_lsb < 0.1
    assert result.amplitude == pytest.approx(AMPLITUDE, rel=1e-9)
    assert result.offset == pytest.approx(256, abs=1e-9)
    assert result.phase == pytest.approx(-np.pi / 2 - 2 * np.pi * FREQ * DELAY, abs=1e-9)


@pytest.mark.parametrize("count", [16, 64])
def test_sine_fit_quantised(count):
    result = measure.sine_fit(np.floor(delayed_sine(count)), FREQ, FS)
    assert 0.4 < result.max_err_lsb < 0.55


@pytest.mark.parametrize("count, expected", [(16, 3 * (1 - 3 / 16)), (64, 3 * (1 - 3 / 64))])
@pytest.mark.parametrize("sign", [1, -1])
def test_sine_fit_glitch(count, expected, sign):
    # The fit takes 3/N of a lone glitch, so the residual is 3 * (1 - 3/N)
    codes = delayed_sine(count)
    codes[5] += sign * 3
    result = measure.sine_fit(codes, FREQ, FS)
    assert result.max_err_lsb == pytest.approx(expected, abs=1e-6)
    assert np.argmax(np.abs(result.residual)) == 5
    assert np.sign(result.residual[5]) == sign


@pytest.mark.parametrize("codes", [None, [], [1, 2, 3], [1, 2, float("nan"), 4, 5],
                                   [[1, 2], [3, 4]], ["a", "b", "c", "d"]])
def test_sine_fit_rejects_bad_codes(codes):
    with pytest.raises(ValueError):
        measure.sine_fit(codes, FREQ, FS)


@pytest.mark.parametrize("freq, fs", [(FS / 2, FS), (FS, FS), (0, FS), (FREQ, -FS),
                                      (None, FS), (FREQ, float("nan"))])
def test_sine_fit_rejects_bad_frequency(freq, fs):
    with pytest.raises(ValueError):
        measure.sine_fit(delayed_sine(16), freq, fs)


# Endpoint fit

def test_endpoint_fit_ignores_gain_and_offset():
    levels = np.linspace(-0.9, 0.9, 16)
    assert measure.endpoint_fit(levels, 3 * levels + 7) == pytest.approx(0, abs=1e-12)


def test_endpoint_fit_tilted_line():
    # The last code is 4 high, so the line is 1.4 per level and level 9 is 3.6 off
    levels = np.arange(11.0)
    codes = levels.copy()
    codes[-1] = 14
    assert measure.endpoint_fit(levels, codes) == pytest.approx(3.6)


@pytest.mark.parametrize("first, second", [(1.5, -2.0), (-2.0, 1.5)])
def test_endpoint_fit_picks_worst_in_both_orders(first, second):
    levels = np.arange(10.0)
    codes = 2 * levels
    codes[3] += first
    codes[6] += second
    assert measure.endpoint_fit(levels, codes) == pytest.approx(2.0)


@pytest.mark.parametrize("levels, codes", [(None, [1, 2, 3]), ([1, 2, 3], None), ([], []),
                                           ([1, 2], [1, 2]), ([1, 2, 3], [1, 2]),
                                           ([1, 2, 1], [1, 2, 3]), ([1, 2, 3], [1, np.nan, 3])])
def test_endpoint_fit_rejects_bad_input(levels, codes):
    with pytest.raises(ValueError):
        measure.endpoint_fit(levels, codes)


# Settling error

@pytest.mark.parametrize("direction", [1, -1])
def test_settling_error_exponential(direction):
    tau = 0.3e-9
    t = np.linspace(0, 10 * tau, 20001)
    v = 0.6 - direction * 0.5 * np.exp(-t / tau)
    error = measure.settling_error(t, v, 5 * tau, 0.6, 0.01)
    assert error == pytest.approx(50 * math.exp(-5), rel=1e-4)


@pytest.mark.parametrize("t_end, lsb", [(2e-9, 0.01), (-1e-12, 0.01), (1e-9, 0), (1e-9, None)])
def test_settling_error_rejects_bad_input(t_end, lsb):
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.settling_error(t, np.ones_like(t), t_end, 1.0, lsb)


def test_settling_error_rejects_garbled_waveform():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.settling_error(t, np.ones(10), 0.5e-9, 1.0, 0.01)
    with pytest.raises(ValueError):
        measure.settling_error(t[::-1], np.ones(11), 0.5e-9, 1.0, 0.01)


# Edges and delay

def pulse_train(rises, width, edge=0.1, end=10.0, step=0.01):
    """Trapezoid pulses from 0 to 1 starting at each time in rises."""
    t = np.arange(0, end, step)
    v = np.zeros_like(t)
    for start in rises:
        up = np.clip((t - start) / edge, 0, 1)
        down = np.clip((t - start - width) / edge, 0, 1)
        v += up - down
    return t, v


def test_edge_time_rise_and_fall():
    t, v = pulse_train([1.0, 4.0], width=1.5)
    assert measure.edge_time(t, v, 0.5, "rise", 1) == pytest.approx(1.05)
    assert measure.edge_time(t, v, 0.5, "rise", 2) == pytest.approx(4.05)
    assert measure.edge_time(t, v, 0.5, "fall", 1) == pytest.approx(2.55)
    assert measure.edge_time(t, v, 0.25, "rise", 1) == pytest.approx(1.025)


@pytest.mark.parametrize("edge, n", [("rise", 3), ("up", 1), ("rise", 0), ("fall", 1.5)])
def test_edge_time_rejects_bad_request(edge, n):
    t, v = pulse_train([1.0, 4.0], width=1.5)
    with pytest.raises(ValueError):
        measure.edge_time(t, v, 0.5, edge, n)


def test_edge_time_rejects_nan():
    t, v = pulse_train([1.0], width=1.0)
    v[50] = np.nan
    with pytest.raises(ValueError):
        measure.edge_time(t, v, 0.5)


def test_delay_between_signals():
    t, a = pulse_train([1.0, 5.0], width=2.0)
    _, b = pulse_train([1.3, 5.3], width=1.0)
    assert measure.delay(t, a, b, 0.5) == pytest.approx(0.3)
    assert measure.delay(t, a, b, 0.5, edge_b="fall") == pytest.approx(1.3)
    assert measure.delay(t, a, b, 0.5, edge_a="fall") == pytest.approx(2.3)
    assert measure.delay(t, b, a, 0.5) == pytest.approx(3.7)
    assert measure.delay(t, a, b, 0.5, n=2) == pytest.approx(0.3)


def test_delay_rejects_missing_edge():
    t, a = pulse_train([5.0], width=2.0)
    _, b = pulse_train([1.0], width=1.0)
    with pytest.raises(ValueError):
        measure.delay(t, a, b, 0.5)
    with pytest.raises(ValueError):
        measure.delay(t, a, None, 0.5)


# Code decoding

def code_waveforms(codes, vdd=1.2, frame=40e-9, step=0.05e-9, edge=0.05e-9):
    """DVALID and DOUT[8..0] as a logic output would drive them, one code a frame."""
    t = np.arange(0, (len(codes) + 1) * frame, step)
    dvalid = np.zeros_like(t)
    bits = np.zeros((9, t.size))
    for index, code in enumerate(codes):
        start = (index + 0.5) * frame
        up = np.clip((t - start) / edge, 0, 1)
        dvalid += vdd * (up - np.clip((t - start - 2.5e-9) / edge, 0, 1))
        previous = codes[index - 1] if index else 0
        for bit in range(9):
            old = (previous >> (8 - bit)) & 1
            new = (code >> (8 - bit)) & 1
            bits[bit] += vdd * (new - old) * up
    return t, bits, dvalid


def test_decode_codes_msb_first():
    codes = [5, 256, 511, 0, 300, 1]
    t, bits, dvalid = code_waveforms(codes)
    assert list(measure.decode_codes(t, bits, dvalid, 0.6)) == codes


def test_decode_codes_rejects_mid_level_bit():
    t, bits, dvalid = code_waveforms([5, 256])
    bits[3] = np.where(t > 50e-9, 0.6, bits[3])
    with pytest.raises(ValueError, match="between logic levels"):
        measure.decode_codes(t, bits, dvalid, 0.6)


@pytest.mark.parametrize("damage", ["no_dvalid", "eight_bits", "nan", "short", "none"])
def test_decode_codes_rejects_bad_input(damage):
    t, bits, dvalid = code_waveforms([5, 256])
    if damage == "no_dvalid":
        dvalid = np.zeros_like(t)
    elif damage == "eight_bits":
        bits = bits[1:]
    elif damage == "nan":
        bits[0, 10] = np.nan
    elif damage == "short":
        keep = t < 60.2e-9
        t, bits, dvalid = t[keep], bits[:, keep], dvalid[keep]
    else:
        bits = None
    with pytest.raises(ValueError):
        measure.decode_codes(t, bits, dvalid, 0.6)


# Worst value

@pytest.mark.parametrize("values", [[1.0, 3.0], [3.0, 1.0]])
def test_worst_both_orders(values):
    assert measure.worst(values) == 3.0
    assert measure.worst(values, "min") == 1.0


@pytest.mark.parametrize("values", [[-3.0, 2.0], [2.0, -3.0]])
def test_worst_magnitude_keeps_sign(values):
    assert measure.worst(values, "abs") == -3.0


@pytest.mark.parametrize("values, sense", [([], "max"), (None, "max"), ([1.0, np.nan], "max"),
                                           ([1.0, 2.0], "largest")])
def test_worst_rejects_bad_input(values, sense):
    with pytest.raises(ValueError):
        measure.worst(values, sense)


# Command line

def test_cli_sine_fit(tmp_path, capsys):
    path = tmp_path / "codes.txt"
    codes = delayed_sine(16)
    codes[5] += 3
    np.savetxt(path, codes)
    assert measure.main(["sine-fit", str(path), "--freq", str(FREQ), "--fs", str(FS)]) == 0
    name, value = capsys.readouterr().out.split(" = ")
    assert name == "max_err_lsb"
    assert float(value) == pytest.approx(2.4375, abs=1e-4)


def test_cli_convert_reads_paired_columns(tmp_path, capsys):
    # Paired columns are the layout of ngspice wrdata without a single scale
    codes = np.floor(delayed_sine(16)).astype(int)
    t, bits, dvalid = code_waveforms(list(codes), step=0.25e-9, edge=0.25e-9)
    columns = [t, dvalid]
    for wave in bits:
        columns += [t, wave]
    path = tmp_path / "convert.txt"
    np.savetxt(path, np.column_stack([t, dvalid] + columns[2:]))
    argv = ["--name", "max_err_lsb", "convert", str(path), "--threshold", "0.6",
            "--freq", str(FREQ), "--fs", str(FS)]
    assert measure.main(argv) == 0
    value = float(capsys.readouterr().out.split(" = ")[1])
    assert 0.4 < value < 0.55


@pytest.mark.parametrize("content", ["", "1 2 3\n4 5\n", "1\n2\nnan\n4\n5\n", "a b\nc d\n"])
def test_cli_rejects_garbled_file(tmp_path, capsys, content):
    path = tmp_path / "codes.txt"
    path.write_text(content)
    assert measure.main(["sine-fit", str(path), "--freq", str(FREQ), "--fs", str(FS)]) == 1
    assert capsys.readouterr().out == ""


def test_cli_rejects_missing_file(tmp_path, capsys):
    missing = tmp_path / "absent.txt"
    assert measure.main(["settle", str(missing), "--t-end", "1", "--settled", "1",
                         "--lsb", "1"]) == 1
    assert capsys.readouterr().out == ""


# Codes printed by the benches

def _log(codes, start=1):
    lines = ["Doing analysis at TEMP = 27", "tvalid = 4.8e-08"]
    lines += [f"conversion {k} code {c}" for k, c in enumerate(codes, start)]
    return "\n".join(lines) + "\n"


def test_codes_from_log_in_order():
    codes = measure.codes_from_log(_log([256, 3, 511, 0]), 4)
    assert list(codes) == [256, 3, 511, 0]


@pytest.mark.parametrize("text", [
    None,
    "",
    "conversion 1 code 12\nconversion 3 code 14\n",
    "conversion 1 code 12\nconversion 2 code\n",
    "conversion 1 code 12\nconversion 2 code x\n",
    "conversion 1 code 12\nconversion 2 code 512\n",
    "conversion 1 code 12\nconversion 2 code 3.5\n",
    "conversion 1 code 12\nconversion 1 code 13\nconversion 2 code 14\n",
    "conversion 1 code 12\nconversion 2 code 13\nconversion 3 code 14\n",
])
def test_codes_from_log_rejects_bad_log(text):
    with pytest.raises(ValueError):
        measure.codes_from_log(text, 2)


# model against transistors
def test_largest_difference_known_answer():
    assert measure.largest_difference([10, 20, 30], [10, 22, 29]) == 2.0
    assert measure.largest_difference([10, 22, 29], [10, 20, 30]) == 2.0


def test_largest_difference_takes_the_magnitude():
    assert measure.largest_difference([5, 300], [8, 299]) == 3.0
    assert measure.largest_difference([8, 299], [5, 300]) == 3.0


def test_largest_difference_bad_input_fails():
    with pytest.raises(ValueError):
        measure.largest_difference([1, 2, 3], [1, 2])
    with pytest.raises(ValueError):
        measure.largest_difference([1, float("nan")], [1, 2])
    with pytest.raises(ValueError):
        measure.largest_difference(None, [1])
