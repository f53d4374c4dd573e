#!/usr/bin/env python3
"""Residues before each decision, compared between two runs of one deck."""

import argparse
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

BITS = 9
READ_AFTER = 1.2e-9


class Comparison(NamedTuple):
    evaluations: int
    largest_v: float
    worst: int
    worst_time: float
    codes: tuple
    codes_equal: bool


def read_waves(path):
    """Columns of a wrdata table with vector names, keyed by the last part of
    each name in lower case (v(xdut.topp) gives topp)."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if not names or names[0].lower() != "time":
        raise ValueError(f"{path} has no header line starting with time")
    table = measure.read_table(path)
    if table.shape[1] != len(names):
        raise ValueError(f"{path} has {len(names)} names for {table.shape[1]} columns")
    waves = {}
    for index, name in enumerate(names):
        key = name.lower()
        if key.startswith("v(") and key.endswith(")"):
            key = key[2:-1]
        key = key.split(".")[-1]
        if key in waves:
            raise ValueError(f"{path} holds {key} twice")
        waves[key] = table[:, index]
    if np.any(np.diff(waves["time"]) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return waves


def residues(waves, threshold, plus="topp", minus="topn", clock="clkc"):
    """Time of each rising edge of the comparator clock and the differential
    input (plus - minus) at that moment."""
    for name in (clock, plus, minus):
        if name not in waves:
            raise ValueError(f"waveform {name} is missing")
    t = waves["time"]
    edges = measure._crossings(t, waves[clock], threshold, "rise")
    if edges.size == 0:
        raise ValueError(f"{clock} never rises through {threshold}")
    return edges, np.interp(edges, t, waves[plus] - waves[minus])


def codes(waves, threshold):
    """Codes read from DOUT after each DVALID edge, or None when the table
    holds no code."""
    names = [f"dout{bit}" for bit in range(BITS - 1, -1, -1)]
    present = [name in waves for name in names + ["dvalid"]]
    if not any(present):
        return None
    if not all(present):
        raise ValueError("the table holds only some of DOUT[8:0] and DVALID")
    bits = [waves[name] for name in names]
    return tuple(int(c) for c in measure.decode_codes(waves["time"], bits, waves["dvalid"],
                                                     threshold, after=READ_AFTER))


def compare(reference, trial, vdd, vddd=None, plus="topp", minus="topn", tolerance=1.25e-9, common=False,
            level=0.5):
    """Largest move of any residue between two runs, with the evaluations
    paired in order. Both runs must hold the same evaluations, each within
    tolerance of its partner's time, and the same number of codes. With
    common, a shorter run is compared on the evaluations and codes it holds.
    level is the fraction of vdd at which the clock's rising edge is taken."""
    if not 0 < level < 1:
        raise ValueError(f"clock level {level} is not a fraction of the supply")
    vddd = vdd if vddd is None else vddd
    times_a, values_a = residues(reference, level * vdd, plus, minus)
    times_b, values_b = residues(trial, level * vdd, plus, minus)
    codes_a, codes_b = codes(reference, vddd / 2), codes(trial, vddd / 2)
    if common:
        count = min(times_a.size, times_b.size)
        times_a, values_a, times_b, values_b = times_a[:count], values_a[:count], times_b[:count], values_b[:count]
        if codes_a is not None and codes_b is not None:
            count = min(len(codes_a), len(codes_b))
            codes_a, codes_b = codes_a[:count], codes_b[:count]
    if times_a.size != times_b.size:
        raise ValueError(f"{times_a.size} evaluations against {times_b.size}")
    apart = np.abs(times_a - times_b)
    if np.any(apart > tolerance):
        k = int(np.argmax(apart))
        raise ValueError(f"evaluation {k + 1} is {apart[k] * 1e9:.3f} ns from its partner")
    moves = np.abs(values_b - values_a)
    worst = int(np.argmax(moves))
    if (codes_a is None) != (codes_b is None):
        raise ValueError("only one of the runs holds codes")
    if codes_a is not None and len(codes_a) != len(codes_b):
        raise ValueError(f"{len(codes_a)} codes against {len(codes_b)}")
    return Comparison(times_a.size, float(moves[worst]), worst, float(times_a[worst]),
                      (codes_a, codes_b), codes_a == codes_b)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reference", help="wrdata table of the run at the present settings")
    parser.add_argument("trial", help="wrdata table of the run at the new settings")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--vddd", type=float)
    parser.add_argument("--plus", default="topp")
    parser.add_argument("--minus", default="topn")
    parser.add_argument("--level", type=float, default=0.5,
                        help="fraction of vdd at which the comparator clock's rising edge is taken")
    parser.add_argument("--common", action="store_true",
                        help="compare only the evaluations and codes that both runs hold")
    limit = parser.add_mutually_exclusive_group()
    limit.add_argument("--limit-lsb", type=float, help="largest move allowed, in LSB")
    limit.add_argument("--limit-mv", type=float, help="largest move allowed, in mV")
    args = parser.parse_args(argv)

    lsb = 2 * args.vdd / 2 ** BITS
    try:
        result = compare(read_waves(args.reference), read_waves(args.trial), args.vdd, args.vddd,
                         args.plus, args.minus, common=args.common, level=args.level)
    except ValueError as problem:
        print(f"residues: {problem}", file=sys.stderr)
        return 1

    print(f"evaluations = {result.evaluations}")
    print(f"largest_move_mv = {result.largest_v * 1e3:.4f}")
    print(f"largest_move_lsb = {result.largest_v / lsb:.4f}")
    print(f"worst evaluation {result.worst + 1} at {result.worst_time * 1e9:.3f} ns")
    if result.codes[0] is not None:
        print("reference codes: " + " ".join(str(c) for c in result.codes[0]))
        print("trial codes: " + " ".join(str(c) for c in result.codes[1]))
        print(f"codes_equal = {int(result.codes_equal)}")

    # Judge against the limit, if one was given
    allowed = args.limit_lsb * lsb if args.limit_lsb is not None else (
        args.limit_mv * 1e-3 if args.limit_mv is not None else None)
    if allowed is not None:
        held = result.largest_v <= allowed and result.codes_equal
        print(f"within_limit = {int(held)}")
        return 0 if held else 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
