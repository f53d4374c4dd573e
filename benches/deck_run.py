"""Deck helpers of the command benches."""

import os
import re
import resource
import subprocess
from pathlib import Path
from time import monotonic

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent


def environment():
    """Run folder, header, netlist, supplies and kit cells of a command bench."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))
        kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    except (KeyError, ValueError) as error:
        raise ValueError(f"environment incomplete: {error}") from None
    if not kit.is_file():
        raise ValueError(f"no kit cells at {kit}")
    return folder, header, netlist, vdd, vddd, kit


def expand(path):
    """Inline the project's includes and put the project root in for $ROOT."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, re.IGNORECASE)
        if match:
            lines.extend(expand(ROOT / match.group(1)))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def simulate(folder, name, text):
    """Write a deck into the run folder, run ngspice on it, and return its
    output. Prints the run's CPU time, as simulate_all does."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    print(f"running {path}", flush=True)
    started, cpu_start = monotonic(), children_cpu_seconds()
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (Path(folder) / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ValueError(f"ngspice exited with {run.returncode} on {name}")
    print(f"{name}: {(children_cpu_seconds() - cpu_start) / 60:.1f} CPU-minutes "
          f"in {(monotonic() - started) / 60:.1f} minutes", flush=True)
    return run.stdout


def children_cpu_seconds():
    """CPU time of every process this one has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate_all(folder, decks, workers):
    """Run named decks in the run folder, workers at a time; returns their
    outputs by name and prints the CPU time of each run. A failed run stops
    the others and fails."""
    outputs, pending, running = {}, list(decks.items()), {}
    while pending or running:
        while pending and len(running) < workers:
            name, text = pending.pop(0)
            path = Path(folder) / f"{name}.sp"
            path.write_text(text)
            print(f"running {path}", flush=True)
            with open(Path(folder) / f"{name}.log", "w") as log:
                run = subprocess.Popen(["ngspice", "-b", str(path)], cwd=folder,
                                       stdout=log, stderr=subprocess.STDOUT)
            running[run.pid] = (name, run, monotonic())

        # Take whichever run ends first, with its own CPU time
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        name, run, started = running.pop(pid)
        run.returncode = os.waitstatus_to_exitcode(status)
        if run.returncode != 0:
            for _, other, _ in running.values():
                other.kill()
                other.wait()
            raise ValueError(f"ngspice exited with {run.returncode} on {name}")
        print(f"{name}: {(usage.ru_utime + usage.ru_stime) / 60:.1f} CPU-minutes "
              f"in {(monotonic() - started) / 60:.1f} minutes", flush=True)
        outputs[name] = (Path(folder) / f"{name}.log").read_text()
    return outputs
