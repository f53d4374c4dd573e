"""Tests of the residue comparison between two runs of one deck."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import residues  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.08


def case(name):
    return residues.read_waves(CASES / f"residues_{name}.txt")


def synthetic(values, step=10e-12):
    """Comparator clock pulses 2.5 ns apart with the given residues before each."""
    t = np.arange(0, 2.5e-9 * (len(values) + 1), step)
    clkc = np.zeros_like(t)
    difference = np.zeros_like(t)
    for k, value in enumerate(values):
        edge = 2.5e-9 * (k + 1)
        clkc[(t >= edge) & (t < edge + 1e-9)] = VDD
        difference[t >= edge - 1e-9] = value
    return {"time": t, "clkc": clkc, "topp": VDD / 2 + difference / 2, "topn": VDD / 2 - difference / 2}


# Residues of one run

def test_residues_are_read_as_the_clock_rises():
    times, values = residues.residues(case("reference"), VDD / 2)
    assert times == pytest.approx([2.125e-9, 7.125e-9, 12.125e-9], abs=1e-15)
    assert values == pytest.approx([10e-3, -3e-3, 0.5e-3], abs=1e-9)


def test_plus_and_minus_set_the_sign():
    _, values = residues.residues(case("reference"), VDD / 2, plus="topn", minus="topp")
    assert values == pytest.approx([-10e-3, 3e-3, -0.5e-3], abs=1e-9)


def test_codes_are_read_after_dvalid():
    assert residues.codes(case("reference"), VDD / 2) == (300,)
    assert residues.codes(case("flipped"), VDD / 2) == (301,)


# Two runs compared

def test_largest_move_and_its_evaluation():
    result = residues.compare(case("reference"), case("trial"), VDD)
    assert result.evaluations == 3
    assert result.largest_v == pytest.approx(0.4e-3, abs=1e-9)
    assert result.worst == 2
    assert result.codes_equal


def test_largest_move_is_the_same_in_either_order():
    forward = residues.compare(case("reference"), case("trial"), VDD)
    backward = residues.compare(case("trial"), case("reference"), VDD)
    assert backward.largest_v == pytest.approx(forward.largest_v, abs=1e-12)


@pytest.mark.parametrize("moves, worst", [((0.3e-3, 0.1e-3), 0), ((0.1e-3, 0.3e-3), 1)])
def test_worst_move_is_found_in_both_orders(moves, worst):
    reference = synthetic([5e-3, -2e-3])
    trial = synthetic([5e-3 + moves[0], -2e-3 - moves[1]])
    result = residues.compare(reference, trial, VDD)
    assert result.worst == worst
    assert result.largest_v == pytest.approx(0.3e-3, abs=1e-9)


def test_a_changed_code_is_reported():
    result = residues.compare(case("reference"), case("flipped"), VDD)
    assert result.largest_v == pytest.approx(0, abs=1e-12)
    assert not result.codes_equal


def test_a_missing_evaluation_fails():
    with pytest.raises(ValueError, match="evaluations"):
        residues.compare(case("reference"), case("missing"), VDD)


def test_evaluations_far_apart_fail():
    reference = synthetic([5e-3, -2e-3])
    trial = {name: values.copy() for name, values in reference.items()}
    trial["time"] = trial["time"] + 2e-9
    with pytest.raises(ValueError, match="partner"):
        residues.compare(reference, trial, VDD)


def test_a_clock_that_never_rises_fails():
    waves = synthetic([5e-3])
    waves["clkc"] = np.zeros_like(waves["clkc"])
    with pytest.raises(ValueError, match="never rises"):
        residues.residues(waves, VDD / 2)


def test_some_code_bits_missing_fail():
    waves = case("reference")
    del waves["dout3"]
    with pytest.raises(ValueError, match="only some"):
        residues.codes(waves, VDD / 2)


# Files and the command line

def test_a_missing_column_fails(tmp_path):
    path = tmp_path / "short.txt"
    lines = (CASES / "residues_reference.txt").read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:3]) for line in lines) + "\n")
    with pytest.raises(ValueError, match="topn"):
        residues.compare(residues.read_waves(path), case("trial"), VDD)


def test_a_garbled_table_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    lines = (CASES / "residues_reference.txt").read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        residues.read_waves(path)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        residues.read_waves(tmp_path / "none.txt")
    assert residues.main([str(tmp_path / "none.txt"), str(CASES / "residues_trial.txt"),
                          "--vdd", str(VDD)]) == 1


def test_command_line_judges_the_limit(capsys):
    files = [str(CASES / "residues_reference.txt"), str(CASES / "residues_trial.txt"), "--vdd", str(VDD)]
    assert residues.main(files + ["--limit-mv", "0.5"]) == 0
    printed = capsys.readouterr().out
    assert "largest_move_mv = 0.4000" in printed
    assert "largest_move_lsb = 0.0948" in printed
    assert residues.main(files + ["--limit-mv", "0.3"]) == 1
    assert residues.main(files + ["--limit-lsb", "0.1"]) == 0
    assert residues.main(files + ["--limit-lsb", "0.05"]) == 1


def test_command_line_fails_on_a_changed_code():
    files = [str(CASES / "residues_reference.txt"), str(CASES / "residues_flipped.txt"), "--vdd", str(VDD)]
    assert residues.main(files + ["--limit-lsb", "0.1"]) == 1


def test_common_compares_a_shorter_run_on_what_it_holds():
    result = residues.compare(case("reference"), case("missing"), VDD, common=True)
    assert result.evaluations == 2
    assert result.largest_v == pytest.approx(0, abs=1e-12)
    assert result.codes_equal


def test_level_sets_where_the_clock_edge_is_taken():
    times, _ = residues.residues(case("reference"), 0.1 * VDD)
    assert times == pytest.approx([2.025e-9, 7.025e-9, 12.025e-9], abs=1e-15)
    result = residues.compare(case("reference"), case("trial"), VDD, level=0.1)
    assert result.largest_v == pytest.approx(0.4e-3, abs=1e-9)


@pytest.mark.parametrize("level", [0.0, 1.0, -0.2])
def test_a_level_outside_the_supply_fails(level):
    with pytest.raises(ValueError, match="fraction"):
        residues.compare(case("reference"), case("trial"), VDD, level=level)
