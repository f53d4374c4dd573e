"""Tests of the staircase source and the command benches' environment."""

import os
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import channel_levels  # noqa: E402
import deck_run  # noqa: E402
import staircase  # noqa: E402


def _points(line):
    numbers = [float(x) for x in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def _value(points, t):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return points[-1][1]


def test_levels_span_ninety_percent_both_ways():
    levels = staircase.levels_v(1.2)
    assert len(levels) == 16
    assert levels[0] == pytest.approx(-1.08)
    assert levels[-1] == pytest.approx(1.08)


@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_each_conversion_samples_its_own_level(vdd):
    levels = staircase.levels_v(vdd)
    positive, negative = (_points(line) for line in channel_levels.source_lines(vdd, levels)[:2])
    for k, level in enumerate(levels):
        # Check the middle of each sampling window
        t = channel_levels.FIRST_SAMPLE + k * channel_levels.PERIOD + 2.5e-9
        assert _value(positive, t) - _value(negative, t) == pytest.approx(level, abs=1e-6)


def test_levels_step_rather_than_ramp():
    levels = staircase.levels_v(1.2)
    positive = _points(channel_levels.source_lines(1.2, levels)[0])
    steps = [t1 - t0 for (t0, v0), (t1, v1) in zip(positive, positive[1:]) if v1 != v0]
    assert max(steps) <= 0.11e-9


# Release time of the fixture

def test_release_time_reads_the_fixture(tmp_path):
    fixture = tmp_path / "fixture.sp"
    fixture.write_text("* fixture\n.param tstart=100n\n.param trelease=102.5n\n")
    assert channel_levels.release_time(fixture) == pytest.approx(102.5e-9)


def test_first_sample_follows_the_fixture():
    release = channel_levels.release_time(channel_levels.HERE / "channel_fixture.sp")
    assert channel_levels.FIRST_SAMPLE == pytest.approx(release + 7.9e-9)


@pytest.mark.parametrize("text", ["", "* no release here\n", ".param trelease=\n",
                                  ".param trelease=102.5u\n", ".param treleased=102.5n\n"])
def test_release_time_rejects_garbled_fixture(tmp_path, text):
    fixture = tmp_path / "fixture.sp"
    fixture.write_text(text)
    with pytest.raises(ValueError):
        channel_levels.release_time(fixture)


def test_release_time_rejects_missing_fixture(tmp_path):
    with pytest.raises(OSError):
        channel_levels.release_time(tmp_path / "absent.sp")


# Environment of a command bench

def _bench_environment(monkeypatch, tmp_path):
    kit = tmp_path / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice"
    kit.mkdir(parents=True)
    (kit / "sg13g2_stdcell.spice").write_text("* cells\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.sp")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.sp")
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.32")


def test_environment_reads_the_bench_variables(monkeypatch, tmp_path):
    _bench_environment(monkeypatch, tmp_path)
    folder, header, netlist, vdd, vddd, kit = deck_run.environment()
    assert (folder, header, netlist) == (tmp_path, "header.sp", "netlist.sp")
    assert (vdd, vddd) == (1.08, 1.32)
    assert kit.is_file()


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "PDK_ROOT"])
def test_environment_rejects_a_missing_variable(monkeypatch, tmp_path, name):
    _bench_environment(monkeypatch, tmp_path)
    monkeypatch.delenv(name)
    with pytest.raises(ValueError):
        deck_run.environment()


def test_environment_rejects_a_garbled_supply(monkeypatch, tmp_path):
    _bench_environment(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_VDD", "1.08 V")
    with pytest.raises(ValueError):
        deck_run.environment()


# Simulator settings of the level decks

def test_staircase_deck_takes_the_measured_settings():
    text = channel_levels.deck(1.2, "h", "n", "k", [0.0, 0.1], "staircase")
    control = text.index(".control")
    assert "set xtrtol=5" in text[control:]
    assert text.index("set xtrtol=5") < text.index("tran ")
    assert ".option reltol=1e-3 klu" in text


def test_other_level_decks_keep_reltol_alone():
    text = channel_levels.deck(1.2, "h", "n", "k", [0.0, 0.1], "overlap_channel")
    assert "xtrtol" not in text
    assert "klu" not in text
    assert ".option reltol=1e-3" in text


def test_simulate_prints_the_cpu_time_of_its_run(tmp_path, monkeypatch, capsys):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text('#!/bin/sh\ncat "$2"\ngrep -q fail "$2" && exit 3\nexit 0\n')
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:{os.environ['PATH']}")
    assert deck_run.simulate(tmp_path, "probe", "x = 1\n") == "x = 1\n"
    assert (tmp_path / "probe.log").read_text() == "x = 1\n"
    assert re.search(r"^probe: \d+\.\d CPU-minutes in \d+\.\d minutes$", capsys.readouterr().out, re.MULTILINE)
    with pytest.raises(ValueError):
        deck_run.simulate(tmp_path, "broken", "fail\n")
