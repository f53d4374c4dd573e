"""Tests of the overlap settle measurement."""

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

# Load benches/overlap_post.py by path
_POST = Path(__file__).resolve().parent.parent / "benches" / "overlap_post.py"
_SPEC = importlib.util.spec_from_file_location("overlap_post", _POST)
post = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(post)

VDD = 1.2
LSB = 2 * VDD / 512
TAU = 0.15e-9


def ramp(t, start, low=0.0, high=VDD, edge=20e-12):
    return low + (high - low) * np.clip((t - start) / edge, 0, 1)


def waves(sign=1, t_clk=1e-9, t_d=0.5e-9, t_op=0.8e-9, t_e=0.2e-9, t_plate=0.3e-9, step=8 * LSB):
    """An evaluation edge, its decision and an exponential top-plate step."""
    t = np.arange(0, 12e-9, 1e-12)
    clk = ramp(t, t_clk) - ramp(t, t_clk + 1.25e-9)
    clkc = ramp(t, t_clk + t_d) - ramp(t, t_clk + t_d + 1.1e-9)
    start = t_clk + t_d + t_op
    op = ramp(t, start) - ramp(t, t_clk + t_d + 1.1e-9)
    enable = ramp(t, start + t_e)
    plate = sign * ramp(t, start + t_plate, 0, VDD)
    moved = t >= start + t_plate + 10e-12
    top = 2e-3 + sign * step * (1 - np.exp(-(t - start - t_plate - 10e-12) / TAU)) * moved
    return t, clk, clkc, op, enable, plate, top


# Known answers

@pytest.mark.parametrize("sign", [1, -1])
def test_overlap_settle_known_answer(sign):
    result = post.overlap_settle(*waves(sign), VDD)
    assert result.t_d == pytest.approx(0.5e-9, abs=2e-12)
    assert result.decision == pytest.approx(0.8e-9, abs=2e-12)
    assert result.mux == pytest.approx(0.2e-9, abs=2e-12)
    assert result.path == pytest.approx(0.3e-9, abs=2e-12)
    expected = 8 * math.exp(-(1.5e-9 - 0.3e-9) / TAU)
    assert result.err_lsb == pytest.approx(expected, rel=0.02)


def test_overlap_settle_slow_path_reads_more():
    fast = post.overlap_settle(*waves(t_plate=0.3e-9), VDD)
    slow = post.overlap_settle(*waves(t_plate=0.9e-9), VDD)
    assert slow.path == pytest.approx(0.9e-9, abs=2e-12)
    assert slow.err_lsb == pytest.approx(fast.err_lsb * math.exp(0.6e-9 / TAU), rel=0.02)
    assert slow.err_lsb > 0.125 > fast.err_lsb


def test_overlap_settle_times_from_op_not_clock():
    # A later decision moves the measurement with it
    early = post.overlap_settle(*waves(t_op=0.3e-9), VDD)
    late = post.overlap_settle(*waves(t_op=1.0e-9), VDD)
    assert early.err_lsb == pytest.approx(late.err_lsb, rel=0.02)
    assert late.decision == pytest.approx(1.0e-9, abs=2e-12)


def test_overlap_settle_lsb_follows_vdd():
    t, clk, clkc, op, enable, plate, top = waves()
    low = post.overlap_settle(t, clk, clkc, op, enable, plate, top, VDD)
    high = post.overlap_settle(t, 2 * clk, 2 * clkc, 2 * op, 2 * enable, 2 * plate, top, 2 * VDD)
    assert high.err_lsb == pytest.approx(low.err_lsb / 2, rel=1e-6)


# Bad input

def test_overlap_settle_rejects_missing_decision():
    t, clk, clkc, op, enable, plate, top = waves()
    with pytest.raises(ValueError):
        post.overlap_settle(t, clk, clkc, np.zeros_like(op), enable, plate, top, VDD)


def test_overlap_settle_rejects_plate_that_never_moves():
    t, clk, clkc, op, enable, plate, top = waves()
    with pytest.raises(ValueError):
        post.overlap_settle(t, clk, clkc, op, enable, 0.4 * plate, top, VDD)


def test_overlap_settle_rejects_short_run():
    t, clk, clkc, op, enable, plate, top = waves()
    keep = t < 3e-9
    with pytest.raises(ValueError):
        post.overlap_settle(t[keep], clk[keep], clkc[keep], op[keep], enable[keep],
                            plate[keep], top[keep], VDD)


@pytest.mark.parametrize("vdd, period, target", [(0, 2.5e-9, 1e-9), (VDD, 2.5e-9, 3e-9), (None, 2.5e-9, 1e-9)])
def test_overlap_settle_rejects_bad_settings(vdd, period, target):
    with pytest.raises(ValueError):
        post.overlap_settle(*waves(), vdd, period, target)


def test_overlap_settle_rejects_nan():
    t, clk, clkc, op, enable, plate, top = waves()
    top[5000] = np.nan
    with pytest.raises(ValueError):
        post.overlap_settle(t, clk, clkc, op, enable, plate, top, VDD)


# The script

def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(_POST)], env=env, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    t, clk, clkc, op, enable, plate, top = waves()
    table = np.column_stack([t, clk, clkc, op, enable, plate, top, np.full_like(t, VDD)])
    with open(tmp_path / "overlap_settle.txt", "w") as handle:
        handle.write(" ".join(post.COLUMNS) + "\n")
        np.savetxt(handle, table)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "path_ns = 0.3000" in result.stdout
    assert "err_lsb = " in result.stdout


def test_script_fails_without_table(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "err_lsb" not in result.stdout


def test_script_fails_on_garbled_table(tmp_path):
    (tmp_path / "overlap_settle.txt").write_text("time clk\n0 0\n1e-9 x\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "err_lsb" not in result.stdout
