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


def scan(proc, ticks):
    """Every tracked process now running: {(pid, start): (tool, cpu_s, argv, cwd)}."""
    found = {}
    for entry in os.scandir(proc):
        if not entry.name.isdigit():
            continue
        try:
            argv = Path(entry.path, "cmdline").read_bytes().split(b"\0")
            argv = [a.decode(errors="replace") for a in argv if a]
            tool = tool_of(argv)
            if tool is None:
                continue
            cpu, start = read_stat(Path(entry.path, "stat").read_text())
            cwd = os.readlink(Path(entry.path, "cwd"))
        except (OSError, ValueError):
            continue
        found[(int(entry.name), start)] = (tool, cpu / ticks, argv, cwd)
    return found


def watch(out, interval, proc="/proc"):
    """Poll until SIGTERM or SIGINT, then write one row per process seen."""
    ticks = os.sysconf("SC_CLK_TCK")
    seen = {}
    stop = []
    for sig in (signal.SIGTERM, signal.SIGINT):
        signal.signal(sig, lambda *_: stop.append(1))
    print(f"watching {proc} every {interval} s, writing {out} when stopped", flush=True)
    while not stop:
        for key, value in scan(proc, ticks).items():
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    watch_parser = commands.add_parser("watch", help="poll every tracked process until stopped")
    watch_parser.add_argument("out")
    watch_parser.add_argument("--interval", type=float, default=0.2)
    table_parser = commands.add_parser("table", help="CPU minutes by run below a folder")
    table_parser.add_argument("rows")
    table_parser.add_argument("--root", default="build/signoff")
    args = parser.parse_args(argv)

    if args.command == "watch":
        watch(args.out, args.interval)
        return 0
    try:
        by_run, total, outside = totals(read_rows(args.rows), args.root)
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
