"""Tests of the CPU time record."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cpu_time  # noqa: E402

# A stat line with a space and a parenthesis in the name; utime 1500, stime 300, start 9000
STAT = "4242 (ngspice (x) y) R 1 2 3 4 5 6 7 8 9 10 1500 300 0 0 20 0 1 0 9000 100 200"


def test_stat_gives_user_plus_system_and_start():
    assert cpu_time.read_stat(STAT) == (1800, 9000)


@pytest.mark.parametrize("text", ["", "4242 ngspice R 1 2", "4242 (ngspice) R 1 2 3"])
def test_stat_rejects_a_garbled_line(text):
    with pytest.raises(ValueError):
        cpu_time.read_stat(text)


def test_only_tracked_tools_count():
    assert cpu_time.tool_of(["/usr/bin/ngspice", "-b", "run.sp"]) == "ngspice"
    assert cpu_time.tool_of(["/usr/local/bin/openroad.bin", "-exit"]) == "openroad"
    assert cpu_time.tool_of(["python3", "bench.py"]) is None
    assert cpu_time.tool_of([]) is None


def _write(path, rows):
    lines = [",".join(cpu_time.FIELDS)] + [",".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_runs_are_summed_by_deck_folder(tmp_path):
    root = tmp_path / "build/signoff"
    rows = tmp_path / "rows.csv"
    _write(rows, [
        [1, "ngspice", 10.0, 120.0, f"ngspice -b {root}/wessar/spec/convert/tt/run.sp", root],
        [2, "ngspice", 11.0, 30.0, f"ngspice -b {root}/wessar/spec/model/tt_1/model_steps.sp", root],
        [3, "ngspice", 12.0, 6.0, f"ngspice -b {root}/wessar/spec/model/tt_1/model_boot.sp", root],
        [4, "Vtb_model", 13.0, 3.0, "build/model/Vtb_model +params=x", root / "wessar/spec/model/tt_1"],
        [5, "yosys", 14.0, 2.5, "yosys -q", tmp_path / "elsewhere"],
    ])
    by_run, total, outside = cpu_time.totals(cpu_time.read_rows(rows), root)
    assert by_run["wessar/spec/convert/tt"] == pytest.approx(120.0)
    assert by_run["wessar/spec/model/tt_1"] == pytest.approx(39.0)
    assert outside == {"yosys": pytest.approx(2.5)}
    assert total == pytest.approx(159.0)


def test_rows_with_a_garbled_time_fail(tmp_path):
    rows = tmp_path / "rows.csv"
    _write(rows, [[1, "ngspice", 10.0, "twelve", "ngspice -b run.sp", tmp_path]])
    with pytest.raises(ValueError):
        cpu_time.read_rows(rows)


def test_rows_with_missing_columns_fail(tmp_path):
    rows = tmp_path / "rows.csv"
    rows.write_text("pid,tool,cpu_s\n1,ngspice,3\n")
    with pytest.raises(ValueError):
        cpu_time.read_rows(rows)


def test_a_missing_file_fails(tmp_path):
    assert cpu_time.main(["table", str(tmp_path / "absent.csv")]) == 1


def test_runs_are_grouped_by_bench_and_fault():
    by_run = {"wessar/spec/convert/tt": 600.0, "wessar/spec/convert/ss_cold": 900.0,
              "wessar/faults/bridge_one_unit/run/spec/model/tt_sample_1": 30.0,
              "cdac/spec/cdac_dnl/tt": 20.0, "cdac/drc": 18.0}
    benches = cpu_time.by_bench(by_run)
    assert benches[("cdac", "drc")] == [18.0]
    assert sorted(benches[("wessar", "convert")]) == [600.0, 900.0]
    assert benches[("wessar", "fault bridge_one_unit: model")] == [30.0]
    assert benches[("cdac", "cdac_dnl")] == [20.0]


def test_a_run_of_no_bench_fails():
    with pytest.raises(ValueError):
        cpu_time.by_bench({"wessar/netlists": 3.0})


def test_the_table_puts_the_costliest_bench_first_in_either_order():
    for order in (1, -1):
        benches = dict(list({("wessar", "settle"): [60.0, 120.0], ("wessar", "convert"): [1800.0]}.items())[::order])
        lines = cpu_time.cost_lines(benches, {"openroad": 120.0}, "title")
        first = lines.index("     - convert")
        assert first < lines.index("     - settle")
        assert "     - 1.00 to 2.00" in lines
        assert lines[-1] == "     - 35.0"


def test_descendants_follow_the_parents_and_nothing_else():
    parents = {10: 1, 11: 10, 12: 11, 20: 1, 21: 20}
    assert cpu_time.descendants(parents, 10) == {10, 11, 12}
    assert cpu_time.descendants(parents, 20) == {20, 21}


def test_parent_of_reads_the_fourth_field():
    assert cpu_time.parent_of(STAT) == 1
    with pytest.raises(ValueError):
        cpu_time.parent_of("garbled")
