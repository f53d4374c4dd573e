#!/usr/bin/env python3
"""DC levels at the D4 and D3 decision thresholds through the whole channel."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import staircase  # noqa: E402

# The DAC steps reach the top plates attenuated, so each decision threshold sits
# at DAC_GAIN of its ideal level. The convert bench at tt (schematic) fitted an
# amplitude of 241.9 LSB to the -1 dBFS tone of 228.2 LSB, which gives 0.943.
DAC_GAIN = 228.2 / 241.9
OFFSET_V = 0.2e-3
THRESHOLDS = {"D4+": 16, "D3+": 8, "D3-": -8, "D4-": -16}


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    lsb = 2 * vdd / 512
    names, levels, ideal = [], [], []
    for name, step in THRESHOLDS.items():
        for side in (-1, 1):
            level = step * DAC_GAIN * lsb + side * OFFSET_V
            names.append(f"{name}{'+' if side > 0 else '-'}0.2mV")
            levels.append(level)
            # Ideal code at the channel's own gain: the transition sits exactly here
            ideal.append(256 + step - (1 if side < 0 else 0))

    codes = staircase.run_levels(levels, "dr2")
    misses = 0
    for name, level, code, want in zip(names, levels, codes, ideal):
        error = code - want
        misses += abs(error) > 1
        print(f"{name:>14}: {level * 1e3:8.3f} mV  code {int(code):3d}  ideal {want:3d}  error {error:+.0f}")
    print(f"dr2: {len(codes) - misses} of {len(codes)} codes within 1 LSB of the ideal")
    print(f"dr2_misses = {misses}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, ValueError) as error:
        print(f"dr2_thresholds: {error}", file=sys.stderr)
        sys.exit(1)
