"""Tests of the datasheet generator's readings."""

import importlib.util
from pathlib import Path

import pytest

_SPEC = importlib.util.spec_from_file_location(
    "datasheet", Path(__file__).resolve().parent.parent / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(datasheet)


def _runs(tmp_path, figures):
    folders = []
    for name, value in figures:
        folder = tmp_path / name
        folder.mkdir()
        (folder / "command.log").write_text(f"running\nsndr_db = {value}\n")
        folders.append(folder)
    return folders


def test_worst_run_picks_the_smallest_in_both_orders(tmp_path):
    folders = _runs(tmp_path, [("tt_sample_1", 55.2), ("ss_cold_sample_3", 53.9)])
    assert datasheet.worst_run(folders, "sndr_db", "min")[1].name == "ss_cold_sample_3"
    assert datasheet.worst_run(list(reversed(folders)), "sndr_db", "min")[1].name == "ss_cold_sample_3"
    assert datasheet.worst_run(folders, "sndr_db", "max") == (55.2, folders[0])


def test_worst_run_missing_figure_fails(tmp_path):
    folder = tmp_path / "tt_sample_1"
    folder.mkdir()
    (folder / "command.log").write_text("sndr_db = \n")
    with pytest.raises(ValueError):
        datasheet.worst_run([folder], "sndr_db", "min")
    with pytest.raises(ValueError):
        datasheet.worst_run([], "sndr_db", "min")


def test_read_values_groups_rows(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nsettle,tt temp=27,0.004,LSB,schematic\n"
                    "settle,ss_cold temp=-40,0.469,LSB,schematic\npower,tt,0.235,mW,schematic\n")
    values = datasheet.read_values(path)
    assert values["settle"] == [("tt temp=27", 0.004, "LSB"), ("ss_cold temp=-40", 0.469, "LSB")]
    assert values["power"] == [("tt", 0.235, "mW")]


def test_read_values_garbled_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit\npower,tt,lots,mW\n")
    with pytest.raises(ValueError):
        datasheet.read_values(path)
    with pytest.raises(ValueError):
        datasheet.read_values(tmp_path / "none.csv")


def test_codes_line(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("codes: 4 37 71\nmax_err_lsb = 0.6\nmodel codes: 4 38 71\n")
    assert datasheet.codes_line(path, "codes") == [4, 37, 71]
    assert datasheet.codes_line(path, "model codes") == [4, 38, 71]
    with pytest.raises(ValueError):
        datasheet.codes_line(path, "other codes")


def test_summarised_folds_samples_into_their_worst():
    found = [("tt sample 1", 0.19, "LSB"), ("tt sample 2", 0.22, "LSB"), ("ss_cold sample 1", 0.26, "LSB")]
    text = datasheet.summarised({"max": 0.5}, found)
    assert text == "tt 0.22 (worst of 2 samples); ss_cold 0.26 (worst of 1 samples)"
    assert datasheet.summarised({"max": 0.5}, list(reversed(found))).startswith("ss_cold 0.26")
    assert "tt 0.22 (worst of 2" in datasheet.summarised({"max": 0.5}, list(reversed(found)))
    low = [("tt sample 1", 55.2, "dB"), ("tt sample 2", 54.1, "dB")]
    assert datasheet.summarised({"min": 50}, low) == "tt 54.1 (worst of 2 samples)"
    assert datasheet.summarised({"min": 50}, list(reversed(low))) == "tt 54.1 (worst of 2 samples)"
    assert datasheet.summarised({"max": 1}, [("tt", 1.0, "LSB")]) == "tt 1"
    assert datasheet.summarised({"max": 1}, []) == "not measured"
