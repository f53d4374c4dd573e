"""Tests of the channel model, its runs and its analysis."""

import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import analysis, run  # noqa: E402

IDEAL = ROOT / "tests" / "cases" / "model_ideal.json"
UNIT = 64.42e-15
IDEAL_SNDR = 6.02 * 9 + 1.76


@pytest.fixture(scope="module")
def model():
    run.build()
    return run


@pytest.fixture
def ideal():
    return run.load_params(IDEAL)


def _levels(params, levels_lsb, workdir, name="levels"):
    lsb = run.lsb_v(params)
    return run.run_levels(params, [x * lsb for x in levels_lsb], 0.6, workdir, name)


# Reference SAR in LSB of the DAC
def _reference(levels_lsb, weights_lsb=None, offset=0.0, hysteresis=0.0, residual=(0.0,) * 8, q=False):
    weights = weights_lsb or [2.0 ** j for j in range(8)]
    codes = []
    for level in levels_lsb:
        residue = level
        missing = 0.0
        code = 0
        for k in range(8, -1, -1):
            seen = residue - missing - offset
            if not -hysteresis < seen < hysteresis:
                q = seen > 0
            code |= int(q) << k
            missing = 0.0
            if k:
                step = -weights[k - 1] if q else weights[k - 1]
                residue += step
                missing = residual[k - 1] * step
        codes.append(code)
    return codes


def _reference_either(levels_lsb, **kwargs):
    return [_reference(levels_lsb, q=q, **kwargs) for q in (False, True)]


def _ideal_codes(levels_lsb):
    return [min(max(math.floor(x) + 256, 0), 511) for x in levels_lsb]


def _bridge_array(bridge, parasitic_top=0.07 * 16 * UNIT):
    lsb_array = 16 * UNIT
    ratio = bridge / (lsb_array + bridge)
    weights = [UNIT * 2 ** j * ratio for j in range(4)] + [UNIT * 2 ** j for j in range(4)]
    total = 15 * UNIT + bridge * lsb_array / (bridge + lsb_array) + parasitic_top
    return {"weights_f": weights, "ctotal_f": total}


# Quantize a sine through given transition levels
def _quantize_sine(transitions, count, cycles, amplitude, offset=0.0):
    phase = 2 * np.pi * cycles * np.arange(count) / count + 0.1
    wave = offset + amplitude * np.sin(phase)
    return np.searchsorted(np.asarray(transitions), wave, side="right")


def _uniform_transitions():
    return np.arange(1, 512) - 256.0


# Parameters

def test_ideal_parameters_give_the_unit_step(ideal):
    print("checking the ideal parameter file")
    assert run.lsb_v(ideal) == pytest.approx(1.2 / (16 * 17.12), rel=1e-4)
    side = ideal["cdac"]["p"]
    assert side["weights_f"][4] == pytest.approx(UNIT)
    assert side["ctotal_f"] - sum(side["weights_f"]) == pytest.approx(0.07 * 16 * UNIT + UNIT / 16, rel=1e-3)


@pytest.mark.parametrize("damage", [
    lambda p: p.pop("settle"),
    lambda p: p.update(extra=1),
    lambda p: p["cdac"]["p"].pop("ctotal_f"),
    lambda p: p["cdac"]["n"]["weights_f"].pop(),
    lambda p: p["cdac"]["p"]["weights_f"].__setitem__(3, -1e-15),
    lambda p: p["cdac"]["p"].__setitem__("ctotal_f", 1e-13),
    lambda p: p["sampler"].__setitem__("tau_s", float("nan")),
    lambda p: p["comparator"].__setitem__("noise_v", -1e-3),
    lambda p: p["comparator"].__setitem__("offset_v", "1m"),
    lambda p: p["settle"]["residual"].__setitem__(2, 1.5),
    lambda p: p.__setitem__("seed", 1.5),
    lambda p: p.__setitem__("vcm", 1.5),
])
def test_garbled_parameters_fail(ideal, damage):
    print("checking a damaged parameter set")
    damage(ideal)
    with pytest.raises(ValueError):
        run.check_params(ideal)


def test_missing_or_garbled_parameter_file_fails(tmp_path):
    print("checking missing and garbled parameter files")
    with pytest.raises(FileNotFoundError):
        run.load_params(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text(IDEAL.read_text()[:-20])
    with pytest.raises(ValueError):
        run.load_params(bad)


# Code density

def test_code_density_of_an_ideal_quantizer_is_flat():
    print("code density of an ideal quantizer")
    codes = _quantize_sine(_uniform_transitions(), 2 ** 17, 8191, 270.0)
    result = analysis.code_density(codes)
    assert result.dnl.size == 510 and result.inl.size == 511
    assert result.dnl_max < 0.02
    assert result.inl_max < 0.02


@pytest.mark.parametrize("wide, narrow", [(100, 300), (300, 100)])
def test_code_density_finds_the_worst_code_in_either_order(wide, narrow):
    print(f"code {wide} 0.6 LSB wide, code {narrow} 0.4 LSB narrow")
    transitions = _uniform_transitions()

    # Widen one code by 0.6 and narrow the next three by 0.2 each
    transitions[wide:wide + 3] += [0.6, 0.4, 0.2]

    # Narrow one code by 0.4 and widen the next two by 0.2 each
    transitions[narrow:narrow + 2] -= [0.4, 0.2]

    result = analysis.code_density(_quantize_sine(transitions, 2 ** 17, 8191, 270.0))
    assert result.worst_dnl_code == wide
    assert result.dnl_max == pytest.approx(0.6, abs=0.03)
    assert result.dnl[wide - 1] > 0
    assert result.dnl[narrow - 1] == pytest.approx(-0.4, abs=0.03)
    assert result.worst_inl_code == wide + 1
    assert result.inl[wide] == pytest.approx(0.6, abs=0.03)


def test_code_density_removes_gain_and_offset_but_keeps_a_bow():
    print("gain error and bowed transfer")
    k = np.arange(1, 512)
    straight = (k - 256.0) * 1.05 + 3.0
    result = analysis.code_density(_quantize_sine(straight, 2 ** 17, 8191, 285.0, 3.0))
    assert result.dnl_max < 0.03 and result.inl_max < 0.03

    # Bow of 2 LSB at mid-scale, zero at both ends
    x = (k - 1) / 510
    bowed = k - 256.0 + 8.0 * x * (1 - x)
    result = analysis.code_density(_quantize_sine(bowed, 2 ** 17, 8191, 270.0))
    assert result.inl_max == pytest.approx(2.0, abs=0.05)
    assert result.inl[255] > 0


@pytest.mark.parametrize("codes", [
    None,
    [],
    np.zeros((64, 64), dtype=int),
    ["a"] * 4096,
    np.full(4096, np.nan),
    np.r_[np.arange(512), np.full(4096, 10.5)],
    np.r_[np.arange(512), np.full(4096, 512)],
    np.r_[np.arange(512), np.full(4096, -1)],
    np.r_[np.arange(1, 512), np.full(4096, 300)],
])
def test_code_density_fails_on_garbled_codes(codes):
    print("garbled code-density record")
    with pytest.raises(ValueError):
        analysis.code_density(codes)


# Tone

def test_tone_of_an_ideal_quantizer():
    print("tone of an ideal quantizer at -1 dBFS")
    count, cycles = 4096, 1789
    amplitude = 256 * 10 ** (-1 / 20)
    codes = _quantize_sine(_uniform_transitions(), count, cycles, amplitude)
    result = analysis.tone(codes, cycles)
    assert result.sndr_db == pytest.approx(IDEAL_SNDR - 1, abs=0.5)
    assert result.sfdr_db > 62


@pytest.mark.parametrize("second, third", [(-55.0, -65.0), (-65.0, -55.0)])
def test_tone_folds_harmonics_and_picks_the_largest_spur(second, third):
    print(f"harmonics at {second} and {third} dBc")
    count, cycles = 4096, 1789
    n = np.arange(count)
    amplitude = 240.0
    wave = amplitude * np.sin(2 * np.pi * cycles * n / count)
    wave += amplitude * 10 ** (second / 20) * np.sin(2 * np.pi * 2 * cycles * n / count)
    wave += amplitude * 10 ** (third / 20) * np.sin(2 * np.pi * 3 * cycles * n / count)
    result = analysis.tone(np.floor(256 + wave).astype(int), cycles)

    # 2 x 1789 and 3 x 1789 fold to bins 518 and 1271
    assert result.spur_bin == (518 if second > third else 1271)
    assert result.sfdr_db == pytest.approx(55.0, abs=0.5)
    expected_thd = 10 * np.log10(10 ** (-5.5) + 10 ** (-6.5))
    assert result.thd_db == pytest.approx(expected_thd, abs=0.5)
    assert result.sndr_db < 55.0


@pytest.mark.parametrize("codes, cycles", [
    (np.full(4096, 256), 1789),
    (np.r_[np.full(4095, 256), 600], 1789),
    (np.floor(256 + 200 * np.sin(2 * np.pi * 1789 * np.arange(4096) / 4096)).astype(int), 1790),
    (np.floor(256 + 200 * np.sin(2 * np.pi * 1789 * np.arange(4096) / 4096)).astype(int), 1791),
    (np.floor(256 + 200 * np.sin(2 * np.pi * 1789 * np.arange(4096) / 4096)).astype(int), 2048),
    (np.floor(256 + 200 * np.sin(2 * np.pi * 1789 * np.arange(4096) / 4096)).astype(int), 1789.0),
    ([], 3),
])
def test_tone_fails_on_garbled_records(codes, cycles):
    print("garbled tone record")
    with pytest.raises(ValueError):
        analysis.tone(codes, cycles)


# Run failures

def test_missing_binary_fails(ideal, tmp_path, monkeypatch):
    print("run without a binary")
    monkeypatch.setattr(run, "BINARY", tmp_path / "none")
    with pytest.raises(FileNotFoundError):
        run.run_levels(ideal, [0.0], 0.6, tmp_path)


@pytest.mark.parametrize("script, error", [
    ("exit 3", RuntimeError),
    ("echo converting", RuntimeError),
    ("for a in \"$@\"; do case $a in +codes=*) printf '1\\n2\\n' > ${a#+codes=};; esac; done; echo model done",
     ValueError),
    ("for a in \"$@\"; do case $a in +codes=*) printf '1\\nx\\n3\\n' > ${a#+codes=};; esac; done; echo model done",
     ValueError),
])
def test_failed_or_short_run_fails(ideal, tmp_path, monkeypatch, script, error):
    print("run of a broken binary")
    fake = tmp_path / "fake"
    fake.write_text("#!/bin/sh\n" + script + "\n")
    fake.chmod(0o755)
    monkeypatch.setattr(run, "BINARY", fake)
    with pytest.raises(error):
        run.run_levels(ideal, [0.0, 0.1, 0.2], 0.6, tmp_path)


def test_model_rejects_a_garbled_stimulus(model, ideal, tmp_path):
    print("model run with an unknown stimulus key")
    with pytest.raises(RuntimeError):
        model._run(ideal, [("codes", 2), ("vcm", 0.6), ("levle", 0.1)], 2, tmp_path, "garbled")


def test_model_rejects_a_garbled_parameter_file(model, ideal, tmp_path, monkeypatch):
    print("model run with a parameter missing")

    def write_short(params, path):
        Path(path).write_text("seed 1\nvrefp 1.2\n")

    monkeypatch.setattr(run, "write_params", write_short)
    with pytest.raises(RuntimeError):
        run.run_levels(ideal, [0.0], 0.6, tmp_path)


def test_incoherent_tone_is_refused(ideal, tmp_path):
    print("incoherent tone request")
    with pytest.raises(ValueError):
        run.run_sine(ideal, 4096, 1792, -1.0, tmp_path)


# Model, static

STAIRCASE = [k + 0.5 for k in (-256, -255, -129, -128, -100, -37, -17, -16, -9, -8, -1, 0, 1, 7, 8, 15, 16,
                               31, 32, 63, 64, 100, 127, 128, 200, 254, 255)] + [300.0, -300.0]


def test_ideal_staircase_reads_every_code_exactly(model, ideal, tmp_path):
    print("ideal staircase")
    codes = _levels(ideal, STAIRCASE, tmp_path)
    assert list(codes) == _ideal_codes(STAIRCASE)
    assert model.unresolved(tmp_path, "levels") == 0


def test_staircase_does_not_depend_on_phase(model, ideal, tmp_path):
    print("ideal staircase with PHASE = 5")
    lsb = run.lsb_v(ideal)
    codes = run.run_levels(ideal, [x * lsb for x in STAIRCASE], 0.6, tmp_path, phase=5)
    assert list(codes) == _ideal_codes(STAIRCASE)


def test_model_follows_a_wrong_bit_weight(model, ideal, tmp_path):
    print("C5 twice its weight on both sides")
    for side in ("p", "n"):
        ideal["cdac"][side]["ctotal_f"] += ideal["cdac"][side]["weights_f"][5]
        ideal["cdac"][side]["weights_f"][5] *= 2
    levels = [100.5, 60.5, -40.5, 20.5, 90.25]
    weights = [2.0 ** j for j in range(8)]
    weights[5] *= 2
    codes = _levels(ideal, levels, tmp_path)
    assert list(codes) == _reference(levels, weights)
    assert list(codes) != _ideal_codes(levels)


@pytest.mark.parametrize("offset_lsb", [3.0, -3.0])
def test_offset_moves_the_mid_code(model, ideal, tmp_path, offset_lsb):
    print(f"comparator offset of {offset_lsb} LSB")
    ideal["comparator"]["offset_v"] = offset_lsb * run.lsb_v(ideal)
    codes = _levels(ideal, [0.5, 0.5, 100.5], tmp_path)
    assert list(codes) == [256 - int(offset_lsb)] * 2 + [356 - int(offset_lsb)]



@pytest.mark.parametrize("gain", [0.98, 1.02])
def test_sampler_gain_scales_the_input(model, ideal, tmp_path, gain):
    print(f"sampler gain of {gain}")
    ideal["sampler"]["gain"] = gain
    codes = _levels(ideal, [200.3, -150.3, 0.3], tmp_path)
    assert list(codes) == _ideal_codes([200.3 * gain, -150.3 * gain, 0.3 * gain])

def test_residual_of_the_msb_moves_its_threshold(model, ideal, tmp_path):
    print("C7 settling residual of 0.25")
    ideal["settle"]["residual"][7] = 0.25
    codes = _levels(ideal, [80.5, 110.5, -110.5], tmp_path)

    # D7 sees 96 LSB of the 128 LSB step, so 110.5 reads as if above 128
    assert list(codes) == [336, 384, 127]


@pytest.mark.parametrize("bit", range(8))
def test_residual_of_each_bit_matches_the_reference(model, ideal, tmp_path, bit):
    print(f"settling residual of 0.25 on C{bit}")
    ideal["settle"]["residual"][bit] = 0.25
    levels = [x + 0.3 for x in range(-40, 40, 3)] + [22.3, 23.3, 110.3, -120.3]
    residual = [0.0] * 8
    residual[bit] = 0.25
    codes = _levels(ideal, levels, tmp_path)
    assert list(codes) == _reference(levels, residual=residual)


def test_overlapped_residual_known_answer(model, ideal, tmp_path):
    print("C3 settling residual of 0.25")
    ideal["settle"]["residual"][3] = 0.25
    codes = _levels(ideal, [22.5, 21.5], tmp_path)

    # D3 sees -1.5 + 2 LSB at 22.5 and -2.5 + 2 LSB at 21.5
    assert list(codes) == [280, 277]


def test_hysteresis_keeps_the_previous_decision(model, ideal, tmp_path):
    print("unresolved band of 1 LSB")
    ideal["comparator"]["hysteresis_v"] = 1.0 * run.lsb_v(ideal)
    levels = [200.5, 0.5, 201.5, 0.5, 16.3, 15.7, -99.6]
    codes = _levels(ideal, levels, tmp_path)
    assert list(codes) in _reference_either(levels, hysteresis=1.0)
    assert codes[1] != codes[3]
    assert model.unresolved(tmp_path, "levels") > 0


def test_unresolved_overlapped_bit_stores_what_moved(model, ideal, tmp_path):
    print("D4 unresolved, latch falls back to Q")

    # D4 sees +0.3 LSB and keeps D5 = 0, so C3 moves as for a zero, and the
    # code is one below the ideal instead of eight above it
    ideal["comparator"]["hysteresis_v"] = 0.5 * run.lsb_v(ideal)
    codes = _levels(ideal, [16.3, -16.3], tmp_path)
    assert list(codes) == [271, 240]
    assert model.unresolved(tmp_path, "levels") >= 2


def test_sampler_time_constant_known_answer(model, ideal, tmp_path):
    print("sampler tau of 1 ns and 2 ns")
    lsb = run.lsb_v(ideal)
    for tau in (1e-9, 2e-9):
        ideal["sampler"]["tau_s"] = tau
        levels = [200.3] * 6 + [-150.6] * 6
        codes = _levels(ideal, levels, tmp_path)
        assert codes[5] == _tracked_code(200.3, tau, lsb)
        assert codes[11] == _tracked_code(-150.6, tau, lsb)
        assert codes[5] > 456


def test_sampler_lags_a_tone_by_tau(model, ideal, tmp_path):
    print("tone through a sampler tau of 0.5 ns")
    count, cycles = 4096, 1789
    phases = []
    for tau in (0.0, 0.5e-9):
        ideal["sampler"]["tau_s"] = tau
        codes = run.run_sine(ideal, count, cycles, -1.0, tmp_path)
        phases.append(np.angle(np.fft.rfft(codes)[cycles]))
    omega = 2 * np.pi * cycles / count * run.SAMPLE_RATE
    lag = np.angle(np.exp(1j * (phases[1] - phases[0])))
    assert lag == pytest.approx(-math.atan(omega * 0.5e-9), abs=0.002)


def _tracked_code(level, tau, lsb):
    """Steady-state code of a repeated level through the one-pole sampler.

    C0 returns to CM when SAMPLE rises, the rest of the array 1.25 ns later,
    and SAMPLE falls 5 ns after it rose. Steps are in LSB, differential.
    """
    held = level
    for _ in range(50):
        code = _ideal_codes([held])[0]
        bits = [(code >> (j + 1)) & 1 for j in range(8)]
        array = sum(-(2 ** j) if bit else 2 ** j for j, bit in enumerate(bits))
        before_clear = level - (array - (-1 if bits[0] else 1))
        tracked = before_clear + (held - before_clear) * math.exp(-1.25e-9 / tau)
        held = level + (tracked - level) * math.exp(-3.75e-9 / tau)
    return _ideal_codes([held])[0]


# Model, noise

def test_ktc_noise_per_side(model, ideal, tmp_path):
    print("kT/C of 2 LSB per side")
    ideal["sampler"]["ktc_v"] = 2.0 * run.lsb_v(ideal)
    codes = _levels(ideal, [100.5] * 600, tmp_path)
    assert codes.std() == pytest.approx(2.0 * math.sqrt(2), rel=0.12)
    assert codes.mean() == pytest.approx(356.0, abs=0.4)


def test_comparator_noise(model, ideal, tmp_path):
    print("comparator noise of 2 LSB")
    ideal["comparator"]["noise_v"] = 2.0 * run.lsb_v(ideal)
    codes = _levels(ideal, [100.5] * 600, tmp_path)

    # A SAR without redundancy spreads its codes by about 0.8 of the noise
    assert codes.std() == pytest.approx(1.6, abs=0.25)


def test_seed_fixes_the_codes(model, ideal, tmp_path):
    print("same seed, same codes")
    ideal["sampler"]["ktc_v"] = 1.0 * run.lsb_v(ideal)
    ideal["comparator"]["noise_v"] = 1.0 * run.lsb_v(ideal)
    first = _levels(ideal, [10.5] * 50, tmp_path, "first")
    second = _levels(ideal, [10.5] * 50, tmp_path, "second")
    ideal["seed"] = 2
    third = _levels(ideal, [10.5] * 50, tmp_path, "third")
    assert list(first) == list(second)
    assert list(first) != list(third)


# Model, records

def test_ideal_code_density(model, ideal, tmp_path):
    print("ideal code density, 32768 samples")
    result = analysis.code_density(run.run_code_density(ideal, tmp_path, n_samples=32768, cycles=4093))
    assert result.dnl_max < 0.08
    assert result.inl_max < 0.05


def test_default_code_density_record(model, ideal, tmp_path):
    print("ideal code density, default record")
    codes = run.run_code_density(ideal, tmp_path)
    assert codes.size == 8192
    result = analysis.code_density(codes)

    # 16 hits a code on average leave about 0.2 LSB of count quantization
    assert result.dnl_max < 0.25
    assert result.inl_max < 0.15


def test_bridge_of_one_unit_opens_the_sub_array_boundaries(model, ideal, tmp_path):
    print("bridge sized as one unit")
    for side in ("p", "n"):
        ideal["cdac"][side] = _bridge_array(UNIT)
    result = analysis.code_density(run.run_code_density(ideal, tmp_path, n_samples=32768, cycles=4093))

    # The two codes either side of each change of C7..C5 take the error
    codes = np.arange(1, 511)
    boundary = (codes % 32 == 31) | (codes % 32 == 0)
    assert np.all(result.dnl[boundary] > 0.7)
    assert np.all(np.abs(result.dnl[~boundary]) < 0.15)
    assert result.worst_dnl_code % 32 in (0, 31)


def test_right_bridge_keeps_the_array_ideal(ideal):
    print("bridge sized by the formula")
    array = _bridge_array(16 * UNIT / 15)
    assert array["weights_f"] == pytest.approx(ideal["cdac"]["p"]["weights_f"], rel=1e-5)
    assert array["ctotal_f"] == pytest.approx(ideal["cdac"]["p"]["ctotal_f"], rel=1e-5)


def test_ideal_tone_near_nyquist(model, ideal, tmp_path):
    print("ideal -1 dBFS tone near Nyquist")
    codes = run.run_sine(ideal, 4096, 1789, -1.0, tmp_path)
    result = analysis.tone(codes, 1789)

    # The array's top-plate parasitic raises the tone's size in codes by 1.07
    gain = ideal["vdd"] * 2 / 512 / run.lsb_v(ideal)
    assert gain == pytest.approx(1.07, rel=1e-3)
    assert result.sndr_db == pytest.approx(IDEAL_SNDR - 1 + 20 * math.log10(gain), abs=0.5)
    assert result.sfdr_db > 62
    assert (codes.max() - codes.min()) / 2 == pytest.approx(256 * 10 ** (-1 / 20) * gain, abs=1.5)


# Logic testbench around the model

def _logic_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "model" / "logic_bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_logic_bench_runs_clean(tmp_path, monkeypatch, capsys):
    print("logic testbench around the model")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert _logic_bench().main(["logic_bench"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 0" in lines
    unresolved = [int(line.split("=")[1]) for line in lines if line.startswith("unresolved = ")]
    assert unresolved and unresolved[0] > 0


def test_logic_bench_fails_without_its_parameters(tmp_path, monkeypatch):
    print("logic testbench with a missing parameter file")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert _logic_bench().main(["logic_bench", str(tmp_path / "none.json")]) == 1
