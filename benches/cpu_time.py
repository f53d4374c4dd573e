#!/usr/bin/env python3
"""CPU time of every simulation a sign-off run starts."""

import argparse
import csv
import os
import signal
import sys
import time
from collections import defaultdict
from pathlib import Path

# Programs whose CPU time counts as simulation or flow time
TOOLS = {"ngspice", "Vtb_model", "Vtb_logic_model", "vvp", "iverilog", "verilator_bin", "openroad",
         "yosys", "yosys-abc", "klayout", "magic", "netgen", "sta"}
FIELDS = ["pid", "tool", "start_s", "cpu_s", "command", "cwd"]


def read_stat(text):
    """(utime + stime, start) in clock ticks from the text of /proc/PID/stat."""
    # The command name in parentheses may hold spaces, so split after its last ')'
    close = text.rfind(")")
    if close < 0:
        raise ValueError("no command name in the stat line")
    fields = text[close + 2:].split()
    if len(fields) < 20:
        raise ValueError(f"stat line has {len(fields)} fields after the name")
    return int(fields[11]) + int(fields[12]), int(fields[19])


def tool_of(argv):
    """Name of the tracked tool that argv runs, or None."""
    if not argv:
        return None
    # The kit's tools run as NAME.bin behind a shell wrapper named NAME
    name = os.path.basename(argv[0]).removesuffix(".bin")
    return name if name in TOOLS else None


def parent_of(text):
    """Parent pid from the text of /proc/PID/stat."""
    close = text.rfind(")")
    fields = text[close + 2:].split()
    if close < 0 or len(fields) < 2:
        raise ValueError("garbled stat line")
    return int(fields[1])


def descendants(parents, root):
    """Every pid whose chain of parents reaches root, root included."""
    found = {root}
    for pid in parents:
        chain, current = [], pid
        while current not in found and current in parents and current not in chain:
            chain.append(current)
            current = parents[current]
        if current in found:
            found.update(chain)
    return found


def scan(proc, ticks, under=None):
    """Every tracked process now running, below pid under if given:
    {(pid, start): (tool, cpu_s, argv, cwd)}."""
    stats, parents = {}, {}
    for entry in os.scandir(proc):
        if not entry.name.isdigit():
            continue
        try:
            text = Path(entry.path, "stat").read_text()
            stats[int(entry.name)] = text
            parents[int(entry.name)] = parent_of(text)
        except (OSError, ValueError):
            continue
    allowed = descendants(parents, under) if under is not None else set(stats)
    found = {}
    for pid, text in stats.items():
        if pid not in allowed:
            continue
        try:
            argv = Path(proc, str(pid), "cmdline").read_bytes().split(b"\0")
            argv = [a.decode(errors="replace") for a in argv if a]
            tool = tool_of(argv)
            if tool is None:
                continue
            cpu, start = read_stat(text)
            cwd = os.readlink(Path(proc, str(pid), "cwd"))
        except (OSError, ValueError):
            continue
        found[(pid, start)] = (tool, cpu / ticks, argv, cwd)
    return found


def watch(out, interval, under=None, proc="/proc"):
    """Poll until SIGTERM or SIGINT, then write one row per process seen."""
    ticks = os.sysconf("SC_CLK_TCK")
    seen = {}
    stop = []
    for sig in (signal.SIGTERM, signal.SIGINT):
        signal.signal(sig, lambda *_: stop.append(1))
    print(f"watching {proc} every {interval} s, writing {out} when stopped", flush=True)
    while not stop:
        for key, value in scan(proc, ticks, under).items():
            seen[key] = value
        time.sleep(interval)
    write_rows(out, seen, ticks)
    print(f"{len(seen)} processes written to {out}", flush=True)


def write_rows(out, seen, ticks):
    with open(out, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        for (pid, start), (tool, cpu, argv, cwd) in sorted(seen.items(), key=lambda item: item[0][1]):
            writer.writerow([pid, tool, f"{start / ticks:.2f}", f"{cpu:.2f}", " ".join(argv), cwd])


def read_rows(path):
    """Rows of a watch file; a missing column or a garbled number fails."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != FIELDS:
            raise ValueError(f"{path}: columns {reader.fieldnames}, expected {FIELDS}")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                row["cpu_s"] = float(row["cpu_s"])
                row["start_s"] = float(row["start_s"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}, line {number}: garbled number") from None
            rows.append(row)
    return rows


def run_of(row, root):
    """The run a process belongs to: its deck's folder below root, else its
    working folder below root, else None."""
    words = row["command"].split()
    for word in words[1:]:
        if word.endswith((".sp", ".spice", ".cir")):
            folder = Path(word).parent
            break
    else:
        folder = Path(row["cwd"])
    try:
        return str(folder.resolve().relative_to(Path(root).resolve()))
    except ValueError:
        return None


def totals(rows, root):
    """CPU seconds summed by run below root, their sum, and the seconds of
    each tool outside root."""
    by_run, outside = defaultdict(float), defaultdict(float)
    for row in rows:
        run = run_of(row, root)
        if run is None:
            outside[row["tool"]] += row["cpu_s"]
        else:
            by_run[run] += row["cpu_s"]
    return dict(by_run), sum(by_run.values()), dict(outside)


# Sign-off checks that run a layout tool in a folder of their own
LAYOUT_CHECKS = ("drc", "lvs", "pex")


def bench_of(run):
    """(configuration, bench) of a run folder below the sign-off folder: a
    fault's reruns count under 'fault NAME: BENCH', and a check of the
    sign-off's own (drc, lvs, pex) under its name. None for anything else."""
    parts = run.split("/")
    if len(parts) == 2 and parts[1] in LAYOUT_CHECKS:
        return parts[0], parts[1]
    if len(parts) >= 4 and parts[1] == "spec":
        return parts[0], parts[2]
    if len(parts) >= 6 and parts[1] == "faults" and parts[3:5] == ["run", "spec"]:
        return parts[0], f"fault {parts[2]}: {parts[5]}"
    return None


def by_bench(by_run):
    """{(configuration, bench): [CPU seconds of each run]}; a run folder
    that belongs to no bench fails."""
    benches = defaultdict(list)
    for run, seconds in by_run.items():
        key = bench_of(run)
        if key is None:
            raise ValueError(f"run folder {run} belongs to no bench")
        benches[key].append(seconds)
    return dict(benches)


def cost_lines(benches, outside, title):
    """An rst table of CPU time by bench, costliest first."""
    lines = [title, "", ".. list-table::", "   :header-rows: 1", "",
             "   * - configuration", "     - bench", "     - runs", "     - CPU-minutes a run",
             "     - CPU-minutes"]
    total = 0.0
    for (config, bench), runs in sorted(benches.items(), key=lambda item: -sum(item[1])):
        low, high = min(runs) / 60, max(runs) / 60
        spread = f"{low:.2f}" if high - low < 0.005 else f"{low:.2f} to {high:.2f}"
        lines += [f"   * - {config}", f"     - {bench}", f"     - {len(runs)}", f"     - {spread}",
                  f"     - {sum(runs) / 60:.1f}"]
        total += sum(runs)
    for tool, seconds in sorted(outside.items(), key=lambda item: -item[1]):
        if seconds >= 0.5:
            lines += ["   * - outside the sign-off folder", f"     - {tool}", "     - ", "     - ",
                      f"     - {seconds / 60:.1f}"]
            total += seconds
    lines += ["   * - total", "     - ", "     - ", "     - ", f"     - {total / 60:.1f}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    watch_parser = commands.add_parser("watch", help="poll every tracked process until stopped")
    watch_parser.add_argument("out")
    watch_parser.add_argument("--interval", type=float, default=0.2)
    watch_parser.add_argument("--under", type=int, help="only processes started below this pid")
    table_parser = commands.add_parser("table", help="CPU minutes by run below a folder")
    table_parser.add_argument("rows")
    table_parser.add_argument("--root", default="build/signoff")
    rst_parser = commands.add_parser("rst", help="write the CPU time by bench as an rst table")
    rst_parser.add_argument("rows")
    rst_parser.add_argument("out")
    rst_parser.add_argument("--root", default="build/signoff")
    rst_parser.add_argument("--run", required=True, help="the run that made the record, for the heading")
    args = parser.parse_args(argv)

    if args.command == "watch":
        watch(args.out, args.interval, args.under)
        return 0
    try:
        by_run, total, outside = totals(read_rows(args.rows), args.root)
        if args.command == "rst":
            header = ["..", f"   Written by benches/cpu_time.py rst from {Path(args.rows).name}. "
                      "Edit the generator, not this file.", ""]
            lines = cost_lines(by_bench(by_run), outside, f"CPU time of {args.run}, one ngspice thread a run:")
            Path(args.out).write_text("\n".join(header + lines) + "\n")
            print(f"wrote {args.out}, {total / 60:.1f} CPU-minutes below {args.root}")
            return 0
    except (OSError, ValueError) as problem:
        print(f"cpu_time: {problem}", file=sys.stderr)
        return 1
    for run, seconds in sorted(by_run.items()):
        print(f"{seconds / 60:9.2f}  {run}")
    print(f"{total / 60:9.2f}  CPU-minutes below {args.root}")
    for tool, seconds in sorted(outside.items()):
        print(f"{seconds / 60:9.2f}  outside: {tool}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
