#!/usr/bin/env python3
"""Plot the converted sine against its input."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from convert import CONVERSIONS, FIN_HZ, FS_HZ  # noqa: E402


def main(log, picture):
    codes = measure.codes_from_log(Path(log).read_text(), CONVERSIONS)
    fit = measure.sine_fit(codes, FIN_HZ, FS_HZ)
    print("codes: " + " ".join(str(int(c)) for c in codes))
    print(f"max_err_lsb = {fit.max_err_lsb:.4f}")

    # Draw the fitted input over two periods of the sample frame
    times = np.arange(CONVERSIONS) / FS_HZ
    fine = np.linspace(0, times[-1], 400)
    angle = 2 * np.pi * FIN_HZ * fine
    a = fit.amplitude * np.cos(fit.phase)
    b = -fit.amplitude * np.sin(fit.phase)
    curve = a * np.cos(angle) + b * np.sin(angle) + fit.offset

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(fine * 1e9, curve, color="0.6", label="fitted input")
    top.plot(times * 1e9, codes, "o", color="C0", label="output code")
    top.set_ylabel("code")
    top.legend(loc="upper right", fontsize=8)
    bottom.stem(times * 1e9, fit.residual, basefmt=" ")
    bottom.set_ylabel("error (LSB)")
    bottom.set_xlabel("time (ns)")
    top.set_title("10.94 MHz at -1 dBFS, 25 MS/s, tt 27 C (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(picture, dpi=80)
    print(f"wrote {picture}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: plot_typical.py LOG PICTURE", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1], sys.argv[2]))
    except (OSError, ValueError) as error:
        print(f"plot_typical: {error}", file=sys.stderr)
        sys.exit(1)
