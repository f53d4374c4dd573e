#!/usr/bin/env python3
"""DC staircase through the whole channel."""

import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import channel_levels  # noqa: E402
import deck_run  # noqa: E402
import measure  # noqa: E402
import model_bench  # noqa: E402
from model import run  # noqa: E402

LEVELS = 16
SPAN = 0.9


def levels_v(vdd):
    """Differential levels evenly over +-90% of full scale (2*vdd pp)."""
    step = 2 * SPAN * vdd / (LEVELS - 1)
    return [-SPAN * vdd + k * step for k in range(LEVELS)]


def model_codes(levels, vdd):
    """The same levels through the model, with this corner's block parameters."""
    folder = deck_run.environment()[0]
    params = model_bench.corner_params(folder)
    return run.run_levels(params, levels, vdd / 2, folder, name="staircase_model")


def main():
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        lsb = 2 * vdd / 512
        levels = levels_v(vdd)
        codes = channel_levels.run_levels(levels, "staircase")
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
