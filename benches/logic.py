#!/usr/bin/env python3
"""Logic testbench around the model, and the reset test in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
SOURCES = ["rtl/tb_logic.sv", "rtl/phase_gen.sv", "rtl/sar_reg.sv", "rtl/out_reg.sv", "rtl/wessar_logic.sv"]


def unknown_outputs(text):
    """Output checks that found an unknown, as the Icarus testbench counts them."""
    found = re.findall(r"^unknown outputs after reset: (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"the reset test printed {len(found)} unknown-output counts")
    return int(found[0])


def reset_test(folder):
    """Build and run the Icarus testbench; it checks every output after each clock edge."""
    binary = Path(folder) / "tb_logic.vvp"
    print("running the reset test in Icarus", flush=True)
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary), "-s", "tb_logic",
                            *SOURCES], cwd=ROOT, capture_output=True, text=True)
    if build.returncode != 0:
        raise ValueError(f"iverilog failed:\n{build.stdout}{build.stderr}")
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=ROOT, capture_output=True, text=True)
    (Path(folder) / "tb_logic.log").write_text(result.stdout + result.stderr)
    for line in result.stdout.splitlines():
        if line.startswith(("phase", "unknown", "asserting")) or "passed" in line:
            print(f"  {line}")
    return unknown_outputs(result.stdout)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)

    # Verilator testbench around the model
    print("running the logic testbench around the model", flush=True)
    bench = subprocess.run([sys.executable, str(ROOT / "model" / "logic_bench.py")], cwd=ROOT,
                           capture_output=True, text=True)
    print(bench.stdout, end="")
    if bench.returncode != 0:
        print(f"logic: the testbench around the model stopped\n{bench.stderr}", file=sys.stderr)
        return 1

    try:
        unknown = reset_test(folder)
    except (OSError, ValueError) as problem:
        print(f"logic: {problem}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
