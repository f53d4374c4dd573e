#!/usr/bin/env python3
"""Score the converted sine."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

CONVERSIONS = 16
FS_HZ = 25e6
FIN_HZ = FS_HZ * 7 / 16


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("convert_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    log = Path(folder) / "run.log"
    try:
        text = log.read_text()
        codes = measure.codes_from_log(text, CONVERSIONS)
        fit = measure.sine_fit(codes, FIN_HZ, FS_HZ)
    except (OSError, ValueError) as error:
        print(f"convert_post: {error}", file=sys.stderr)
        return 1

    # Report the codes against the fit
    print("codes: " + " ".join(str(int(c)) for c in codes))
    print("fitted amplitude %.2f LSB, offset %.2f" % (fit.amplitude, fit.offset))
    print(f"max_err_lsb = {fit.max_err_lsb:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
