#!/usr/bin/env python3
"""Logic testbench around the channel model."""

import os
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))
from model import run  # noqa: E402

BINARY = ROOT / "build" / "model" / "Vtb_logic_model"
PARAMS = ROOT / "tests" / "cases" / "model_logic.json"


def main(argv):
    params_path = Path(argv[1]) if len(argv) > 1 else PARAMS
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model" / "logic"))
    try:
        params = run.load_params(params_path)

        # Build once, then run with the parameters as "key value" lines
        result = subprocess.run(["make", "-C", str(ROOT), "model-logic-lib"], capture_output=True, text=True)
        if result.returncode != 0 or not BINARY.is_file():
            raise RuntimeError(f"make model-logic-lib failed:\n{result.stdout}{result.stderr}")
        folder.mkdir(parents=True, exist_ok=True)
        text_path = folder / "logic.params"
        run.write_params(params, text_path)
        print(f"running the logic testbench with {params_path.name}", flush=True)
        result = subprocess.run([str(BINARY), "+verilator+quiet", f"+params={text_path}"],
                                capture_output=True, text=True, timeout=120)
    except (OSError, ValueError, RuntimeError, subprocess.TimeoutExpired) as problem:
        print(f"logic_bench: {problem}", file=sys.stderr)
        return 1

    print(result.stdout, end="")
    figures = [line for line in result.stdout.splitlines() if line.startswith("failures = ")]
    if result.returncode != 0 or len(figures) != 1:
        print(f"logic_bench: the testbench stopped (exit {result.returncode})\n{result.stderr}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
