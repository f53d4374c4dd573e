#!/usr/bin/env python3
"""Score the overlapped capacitor's settling."""

import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

PERIOD_S = 2.5e-9
TARGET_S = 1.0e-9
COLUMNS = ["time", "clk", "clkc", "op", "e3", "plate", "top", "vdd"]


class OverlapSettle(NamedTuple):
    t_d: float
    decision: float
    mux: float
    path: float
    err_lsb: float


def _rises(t, v, level):
    """Interpolated times at which v rises through level."""
    index = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def overlap_settle(t, clk, clkc, op, enable, plate, top, vdd, period=PERIOD_S, target=TARGET_S):
    """Settling of an overlapped capacitor moved by the comparator.

    The evaluation is the first CLKC rise and t_d runs from the CLK rise
    before it. The decision is OP rising after that. The multiplexer delay
    runs from OP to the driver's enable, and the path from OP to the bottom
    plates' differential crossing half its step (vdd/2) in either direction.
    The error is the top-plate differential against its last value, period -
    target after OP, which is the next evaluation for a decision made target
    after CLKC rose. It is given in LSB of 2 vdd / 512."""
    waves = {}
    for name, values in (("clk", clk), ("clkc", clkc), ("op", op), ("enable", enable),
                         ("plate", plate), ("top", top)):
        t, waves[name] = measure._waveform(t, values, name)
    vdd = measure._scalar(vdd, "vdd")
    period = measure._scalar(period, "period")
    target = measure._scalar(target, "target")
    if vdd <= 0 or period <= 0 or target <= 0:
        raise ValueError("vdd, period and target must be positive")
    if target >= period:
        raise ValueError("target must be shorter than the period")
    half = vdd / 2

    # find the evaluation and the clock edge before it
    t_clkc = measure.edge_time(t, waves["clkc"], half, "rise")
    edges = _rises(t, waves["clk"], half)
    edges = edges[edges <= t_clkc]
    if edges.size == 0:
        raise ValueError("clk has no rising edge before clkc rises")

    # time the decision, the enable and the plate step
    ops = _rises(t, waves["op"], half)
    ops = ops[ops >= t_clkc]
    if ops.size == 0:
        raise ValueError("op does not rise after clkc")
    t_op = ops[0]
    enables = _rises(t, waves["enable"], half)
    enables = enables[enables >= t_op]
    if enables.size == 0:
        raise ValueError("the enable does not rise after op")
    steps = np.concatenate([_rises(t, waves["plate"], half), _rises(t, -waves["plate"], half)])
    steps = np.sort(steps[steps >= t_op])
    if steps.size == 0:
        raise ValueError("the bottom plates do not cross half their step after op")

    # error at the next evaluation against the settled value
    t_next = t_op + period - target
    err = measure.settling_error(t, waves["top"], t_next, waves["top"][-1], 2 * vdd / 512)
    return OverlapSettle(t_clkc - edges[-1], t_op - t_clkc, enables[0] - t_op, steps[0] - t_op, err)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("overlap_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    path = Path(folder) / "overlap_settle.txt"
    print(f"overlap_post: reading {path}")
    try:
        table = measure.read_table(path)
        if table.shape[1] != len(COLUMNS):
            raise ValueError(f"{path} has {table.shape[1]} columns, expected {len(COLUMNS)}")
        t, clk, clkc, op, enable, plate, top, vdd = table.T
        result = overlap_settle(t, clk, clkc, op, enable, plate, top, vdd[0])
    except ValueError as error:
        print(f"overlap_post: {error}", file=sys.stderr)
        return 1

    # Report the timing, then the figures
    print("clock to CLKC %.3f ns, CLKC to OP %.3f ns, OP to E %.3f ns"
          % (result.t_d * 1e9, result.decision * 1e9, result.mux * 1e9))
    print(f"path_ns = {result.path * 1e9:.4f}")
    print(f"err_lsb = {result.err_lsb:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
