#!/usr/bin/env python3
"""Stock flow of the wessar logic"""

import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "flow"
WORK = BUILD / "work"
DESIGN = "wessar_logic"
PLATFORM = "ihp-sg13g2"

STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
STAGE_LIMIT_S = 1800
TOOL_LIMIT_S = 600

# Liberty and RC scale of each corner
# The flow has one set of extraction rules, so the slow and fast corners scale
# every resistance and capacitance by 11%, the spread of the kit's RC corners.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "typical": ("sg13g2_stdcell_typ_1p20V_25C.lib", 1.0),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}
SLACK_CORNERS = ["slow", "fast"]

GROUPS = {
    "e": r"E\[\d+\]",
    "d": r"D\[\d+\]",
    "sel": r"SEL\[\d+\]",
    "arm": r"ARM\[\d+\]",
    "sample": r"SAMPLE",
    "cen": r"CEN",
}

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def run(command, log, limit_s, env=None):
    """Run one tool into its log, with a time limit"""
    with open(log, "w") as out:
        process = subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT, cwd=ROOT,
                                   env=env, start_new_session=True)
        try:
            code = process.wait(timeout=limit_s)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise FlowError(f"{command[0]} ran over {limit_s} s, see {log}")
    if code != 0:
        raise FlowError(f"{command[0]} exited with {code}, see {log}")


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


# Report parsing

def count_drc(report_text, log_text):
    """Routing DRC count from the final DRC report, checked against the router's last count"""
    in_report = len(re.findall(r"^\s*violation type:", report_text, re.M))
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("the detailed routing log gives no violation count")
    if int(counts[-1]) != in_report:
        raise FlowError(f"the router's last count {counts[-1]} differs from the DRC report's {in_report}")
    return in_report


def count_antennas(log_text):
    """Antenna net violations from the last check after detailed routing"""
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log_text)
    if not counts:
        raise FlowError("the detailed routing log gives no antenna check")
    return int(counts[-1])


def parse_slacks(text):
    """Worst setup and hold slack of one corner's report"""
    found = {}
    for side in ("max", "min"):
        values = re.findall(rf"^worst slack {side} ({NUMBER})$", text, re.M)
        if len(values) != 1:
            raise FlowError(f"expected one worst {side} slack, found {len(values)}")
        found[side] = float(values[0])
    return found["max"], found["min"]


def split_paths(text):
    """Path reports of the port sweep, by port and side"""
    parts = re.split(r"^==== port (\S+) (max|min)$", text, flags=re.M)
    paths = {}
    for index in range(1, len(parts), 3):
        paths[(parts[index], parts[index + 1])] = parts[index + 2]
    if not paths:
        raise FlowError("no port paths in the timing report")
    return paths


def parse_path(port, text):
    """Clock edge, tree, clock to Q and output stage of one register-to-port path"""
    start = re.search(r"^Startpoint: (\S+)", text, re.M)
    edge = re.search(rf"^\s*{NUMBER}\s+({NUMBER})\s+clock \S+ \((?:rise|fall) edge\)$", text, re.M)
    arrival = re.search(rf"^\s*({NUMBER})\s+data arrival time$", text, re.M)
    if not (start and edge and arrival):
        raise FlowError(f"unparsed path report for {port}")
    points = re.findall(rf"^\s*{NUMBER}\s+({NUMBER})\s+[v^]\s+(\S+) \(([^)]*)\)$", text, re.M)
    register = [float(time) for time, pin, cell in points if pin.startswith(start.group(1) + "/")]
    at_port = [index for index, (time, pin, cell) in enumerate(points) if pin == port and cell == "out"]
    if len(register) != 2 or len(at_port) != 1 or at_port[0] == 0:
        raise FlowError(f"path to {port} does not start at a register's clock pin")
    edge_time = float(edge.group(1))
    clock_pin, output_pin = register
    return {
        "tq": float(arrival.group(1)) - edge_time,
        "tree": clock_pin - edge_time,
        "clkq": output_pin - clock_pin,
        "out": float(points[at_port[0]][0]) - output_pin,
        "driver": points[at_port[0] - 1][2],
    }


def worst_path(paths, side):
    """The latest path for max, the earliest for min, as (port, path)"""
    if not paths:
        raise FlowError("no paths to choose from")
    pick = max if side == "max" else min
    return pick(paths.items(), key=lambda item: item[1]["tq"])


def worst_slack(slacks):
    if not slacks:
        raise FlowError("no slacks to choose from")
    return min(slacks)


# Flow steps

def run_flow():
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
            f"WORK_HOME={WORK}", "NUM_CORES=2"]
    for stage in STAGES:
        start = time.time()
        print(f"flow stage {stage}", flush=True)
        run(make + [stage], BUILD / f"make_{stage}.log", STAGE_LIMIT_S)
        print(f"flow stage {stage} done in {time.time() - start:.0f} s", flush=True)


def result(kind, name):
    return WORK / kind / PLATFORM / DESIGN / "base" / name


def time_corners():
    flow_home = Path(os.environ["FLOW_HOME"])
    lib_dir = flow_home / "platforms" / PLATFORM / "lib"
    reports = {}
    for corner, (liberty, scale) in CORNERS.items():
        print(f"extracting and timing the {corner} corner", flush=True)
        spef = BUILD / f"{corner}.spef"
        env = dict(os.environ, FLOW_ODB=str(result("results", "6_final.odb")), FLOW_SPEF=str(spef),
                   FLOW_RC_SCALE=str(scale), FLOW_RCX_RULES=str(flow_home / "platforms" / PLATFORM / "rcx_patterns.rules"))
        run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "extract.tcl")],
            BUILD / f"extract_{corner}.log", TOOL_LIMIT_S, env)
        if not spef.is_file():
            raise FlowError(f"extraction wrote no {spef}")

        env = dict(os.environ, FLOW_LIBERTY=str(lib_dir / liberty), FLOW_NETLIST=str(result("results", "6_final.v")),
                   FLOW_SDC=str(ROOT / "flow" / "constraint.sdc"), FLOW_SPEF=str(spef))
        report = BUILD / f"timing_{corner}.rpt"
        run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "timing.tcl")], report, TOOL_LIMIT_S, env)
        text = read(report)
        if re.search(r"^(Error|\[ERROR)", text, re.M):
            raise FlowError(f"the {corner} timing session reported an error, see {report}")
        reports[corner] = text
    return reports


def main():
    started = time.time()
    if "--retime" in sys.argv[1:]:
        print("timing the last flow run again")
    else:
        run_flow()

    # Count routing DRC and antenna violations
    route_log = read(result("logs", "5_2_route.log"))
    drc = count_drc(read(result("reports", "5_route_drc.rpt")), route_log)
    antennas = count_antennas(route_log)
    print(f"routing DRC violations {drc}, antenna violations {antennas}")

    # Time each corner alone
    reports = time_corners()
    setup, hold = {}, {}
    for corner, text in reports.items():
        setup[corner], hold[corner] = parse_slacks(text)
        print(f"{corner}: setup slack {setup[corner]:.3f} ns, hold slack {hold[corner]:.3f} ns")

    # Clock to output of each group
    figures = [("violations", f"{drc + antennas}"),
               ("setup_slack_ns", f"{worst_slack([setup[c] for c in SLACK_CORNERS]):.4f}"),
               ("hold_slack_ns", f"{worst_slack([hold[c] for c in SLACK_CORNERS]):.4f}")]
    for corner, text in reports.items():
        paths = split_paths(text)
        for group, pattern in GROUPS.items():
            for side, suffix in (("max", ""), ("min", "_best")):
                chosen = {port: parse_path(port, body) for (port, kind), body in paths.items()
                          if kind == side and re.fullmatch(pattern, port)}
                port, path = worst_path(chosen, side)
                print(f"{corner} {side} {port}: tree {path['tree']:.3f}, clock to Q {path['clkq']:.3f}, "
                      f"to the pin {path['out']:.3f} through {path['driver']}, t_q {path['tq']:.3f} ns")
                figures.append((f"tq_{group}_{corner}{suffix}_ns", f"{path['tq']:.4f}"))

    for name, value in figures:
        print(f"{name} = {value}")
    print(f"flow script finished in {time.time() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
