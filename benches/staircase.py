#!/usr/bin/env python3
"""DC staircase through the whole channel."""

import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import measure  # noqa: E402

ROOT = HERE.parent
LEVELS = 16
SPAN = 0.9
PERIOD = 40e-9


def release_time(path):
    """RST_N release time (s), the trelease parameter of the channel fixture."""
    text = Path(path).read_text()
    match = re.search(r"^\.param\s+trelease\s*=\s*([0-9.]+)n\s*$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ValueError(f"no trelease parameter in {path}")
    return float(match.group(1)) * 1e-9


# The first whole conversion samples from 7.9 ns after the reset is released
# (counter preset to 14) for 5 ns, and its code is out about 40 ns later. Each
# level is applied mid-conversion, well before its own sampling phase.
FIRST_SAMPLE = release_time(HERE / "channel_fixture.sp") + 7.9e-9
FIRST_CHANGE = FIRST_SAMPLE + 15e-9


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


def levels_v(vdd):
    """Differential levels evenly over +-90% of full scale (2*vdd pp)."""
    step = 2 * SPAN * vdd / (LEVELS - 1)
    return [-SPAN * vdd + k * step for k in range(LEVELS)]


def source_lines(vdd, levels):
    """Piecewise-linear input pair, one level a conversion, 0.1 ns steps."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        start = FIRST_CHANGE + (k - 1) * PERIOD
        points += [(start, levels[k - 1]), (start + 0.1e-9, levels[k])]
    pos = " ".join(f"{t:.4e} {vdd / 2 + level / 2:.6f}" for t, level in points)
    neg = " ".join(f"{t:.4e} {vdd / 2 - level / 2:.6f}" for t, level in points)
    return [
        f"Vsigp srcp 0 pwl({pos})",
        f"Vsign srcn 0 pwl({neg})",
        "Rsp srcp vinp 100",
        "Rsn srcn vinn 100",
    ]


def deck(vdd, header, netlist, kit_cells, levels, title):
    lines = [f"wessar {title}: {len(levels)} DC levels through the whole channel",
             f".include {header}", f".include {netlist}", f".include {kit_cells}"]
    lines += expand(HERE / "channel_fixture.sp")
    lines += expand(HERE / "channel_reset.sp")
    lines += source_lines(vdd, levels)
    lines += [
        "* Loosen reltol for the whole channel, as the convert bench does",
        ".option reltol=1e-3",
        ".control",
        "save v(halfd) v(dvalid) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4)"
        " v(dout3) v(dout2) v(dout1) v(dout0)",
        f"tran 50p {FIRST_SAMPLE + len(levels) * PERIOD + 2e-9:.4e} uic",
        f"let conversions = {len(levels)}",
        f"source {HERE / 'read_codes.ngs'}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_levels(levels, title):
    """Convert each differential level (V) once on transistors; returns the codes."""
    folder, header, netlist, vdd, _, kit = environment()
    text = simulate(folder, title, deck(vdd, header, netlist, kit, levels, title))
    return measure.codes_from_log(text, len(levels))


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


def simulate(folder, name, text):
    """Write a deck into the run folder, run ngspice on it, and return its output."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    print(f"running {path}", flush=True)
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (Path(folder) / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ValueError(f"ngspice exited with {run.returncode} on {name}")
    return run.stdout


def model_codes(levels, vdd):
    """The same levels through the model, with this corner's block parameters."""
    import model_bench
    from model import run

    folder = environment()[0]
    params = model_bench.corner_params(folder)
    return run.run_levels(params, levels, vdd / 2, folder, name="staircase_model")


def main():
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        lsb = 2 * vdd / 512
        levels = levels_v(vdd)
        codes = run_levels(levels, "staircase")
        error = measure.endpoint_fit([level / lsb for level in levels], codes)
        print("codes: " + " ".join(str(int(c)) for c in codes), flush=True)
        print(f"max_err_lsb = {error:.4f}", flush=True)
        model = model_codes(levels, vdd)
        difference = measure.largest_difference(codes, model)
    except (KeyError, ValueError, OSError) as problem:
        print(f"staircase: {problem}", file=sys.stderr)
        return 1
    print("model codes: " + " ".join(str(int(c)) for c in model))
    print(f"model_diff_lsb = {difference:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
