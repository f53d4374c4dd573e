#!/usr/bin/env python3
"""wessar bench measurements."""

import argparse
import sys
from typing import NamedTuple

import numpy as np

CODE_BITS = 9


class SineFit(NamedTuple):
    amplitude: float
    phase: float
    offset: float
    fit: np.ndarray
    residual: np.ndarray
    max_err_lsb: float


def _vector(values, name, minimum=1):
    """Return values as a finite 1-D float array, or raise ValueError."""
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def _scalar(value, name):
    if value is None:
        raise ValueError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} is not finite")
    return number


def _waveform(t, v, name):
    """Check a waveform against its time axis."""
    t = _vector(t, "time", minimum=2)
    v = _vector(v, name, minimum=2)
    if t.size != v.size:
        raise ValueError(f"{name} has {v.size} points but time has {t.size}")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase strictly")
    return t, v


def worst(values, sense="max"):
    """Pick the worst of values: the largest ("max"), the smallest ("min")
    or the one of largest magnitude, sign kept ("abs")."""
    array = _vector(values, "values")
    if sense == "max":
        return float(np.max(array))
    if sense == "min":
        return float(np.min(array))
    if sense == "abs":
        return float(array[np.argmax(np.abs(array))])
    raise ValueError(f"unknown sense {sense!r}, use max, min or abs")



def largest_difference(codes, other):
    """Largest magnitude of the code difference, level by level."""
    codes = _vector(codes, "codes")
    other = _vector(other, "other codes")
    if codes.size != other.size:
        raise ValueError(f"{codes.size} codes against {other.size}")
    return float(np.max(np.abs(codes - other)))

def sine_fit(codes, freq_hz, fs_hz):
    """Three-parameter least-squares sine fit at a known frequency."""
    codes = _vector(codes, "codes", minimum=4)
    freq_hz = _scalar(freq_hz, "freq_hz")
    fs_hz = _scalar(fs_hz, "fs_hz")
    if fs_hz <= 0 or freq_hz <= 0:
        raise ValueError("frequencies must be positive")

    # Fit cosine, sine and offset at the sample times
    times = np.arange(codes.size) / fs_hz
    angle = 2 * np.pi * freq_hz * times
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(angle)])

    # A tone at fs/2 or an alias of DC leaves the basis singular
    if np.linalg.matrix_rank(basis, tol=1e-9 * codes.size) < 3:
        raise ValueError(f"{freq_hz} Hz cannot be fitted at {fs_hz} Hz sampling")
    (a, b, offset), *_ = np.linalg.lstsq(basis, codes, rcond=None)

    fit = basis @ np.array([a, b, offset])
    residual = codes - fit
    return SineFit(
        amplitude=float(np.hypot(a, b)),
        phase=float(np.arctan2(-b, a)),
        offset=float(offset),
        fit=fit,
        residual=residual,
        max_err_lsb=worst(np.abs(residual)),
    )


def endpoint_fit(levels, codes):
    """Largest distance of codes from the line through the first and last points."""
    levels = _vector(levels, "levels", minimum=3)
    codes = _vector(codes, "codes", minimum=3)
    if levels.size != codes.size:
        raise ValueError(f"{levels.size} levels but {codes.size} codes")
    if levels[-1] == levels[0]:
        raise ValueError("first and last levels are equal")
    slope = (codes[-1] - codes[0]) / (levels[-1] - levels[0])
    line = codes[0] + slope * (levels - levels[0])
    return worst(np.abs(codes - line))


def settling_error(t, v, t_end, v_settled, lsb):
    """Magnitude of v(t_end) - v_settled, in LSB."""
    t, v = _waveform(t, v, "v")
    t_end = _scalar(t_end, "t_end")
    v_settled = _scalar(v_settled, "v_settled")
    lsb = _scalar(lsb, "lsb")
    if lsb <= 0:
        raise ValueError("lsb must be positive")
    if not t[0] <= t_end <= t[-1]:
        raise ValueError(f"t_end {t_end} lies outside the waveform ({t[0]} to {t[-1]})")
    return abs(float(np.interp(t_end, t, v)) - v_settled) / lsb


def _crossings(t, v, threshold, edge):
    """Interpolated times at which v crosses threshold on the given edge."""
    if edge == "rise":
        index = np.nonzero((v[:-1] < threshold) & (v[1:] >= threshold))[0]
    elif edge == "fall":
        index = np.nonzero((v[:-1] > threshold) & (v[1:] <= threshold))[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    fraction = (threshold - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def edge_time(t, v, threshold, edge="rise", n=1):
    """Time of the n-th rising or falling crossing of threshold (n from 1)."""
    t, v = _waveform(t, v, "v")
    threshold = _scalar(threshold, "threshold")
    if int(n) != n or n < 1:
        raise ValueError(f"n must be a positive integer, got {n!r}")
    times = _crossings(t, v, threshold, edge)
    if times.size < n:
        raise ValueError(f"only {times.size} {edge} crossings of {threshold}, wanted number {n}")
    return float(times[int(n) - 1])


def delay(t, a, b, threshold, edge_a="rise", edge_b="rise", n=1, threshold_b=None):
    """Time from the n-th crossing of a to the next crossing of b."""
    t, a = _waveform(t, a, "a")
    t, b = _waveform(t, b, "b")
    start = edge_time(t, a, threshold, edge_a, n)
    level_b = threshold if threshold_b is None else _scalar(threshold_b, "threshold_b")
    after = _crossings(t, b, level_b, edge_b)
    after = after[after >= start]
    if after.size == 0:
        raise ValueError(f"b has no {edge_b} crossing of {level_b} after {start}")
    return float(after[0] - start)


def decode_codes(t, bits, dvalid, threshold, after=0.5e-9):
    """Read offset-binary codes from DOUT waveforms (DOUT[8] first) a little
    after each rising edge of DVALID."""
    t, dvalid = _waveform(t, dvalid, "dvalid")
    threshold = _scalar(threshold, "threshold")
    after = _scalar(after, "after")
    if threshold <= 0:
        raise ValueError("threshold must be positive")
    if bits is None:
        raise ValueError("bits are missing")
    try:
        bits = np.asarray(bits, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"bits are not numeric: {error}") from None
    if bits.ndim != 2 or bits.shape[0] != CODE_BITS:
        raise ValueError(f"bits must hold {CODE_BITS} waveforms, got shape {bits.shape}")
    for index, wave in enumerate(bits):
        _waveform(t, wave, f"DOUT[{CODE_BITS - 1 - index}]")

    # Sample every bit after each DVALID edge
    edges = _crossings(t, dvalid, threshold, "rise")
    if edges.size == 0:
        raise ValueError("DVALID never rises")
    times = edges + after
    if times[-1] > t[-1]:
        raise ValueError("the waveform ends before the last code can be read")
    samples = np.array([np.interp(times, t, wave) for wave in bits])

    # Refuse a bit that sits between the logic levels
    low, high = 0.5 * threshold, 1.5 * threshold
    unclear = (samples > low) & (samples < high)
    if np.any(unclear):
        bit, code = np.argwhere(unclear)[0]
        raise ValueError(f"DOUT[{CODE_BITS - 1 - bit}] is {samples[bit, code]:.3f} "
                         f"at {times[code]:.4g} s, between logic levels")
    weights = 2 ** np.arange(CODE_BITS - 1, -1, -1)
    return (samples >= high).astype(int).T @ weights


def codes_from_log(text, count):
    """Codes that a bench printed as 'conversion K code C' lines, K = 1..count."""
    if text is None:
        raise ValueError("the log is missing")
    count = int(_scalar(count, "count"))
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "conversion":
            continue
        if len(words) != 4 or words[2] != "code":
            raise ValueError(f"garbled conversion line: {line.strip()!r}")
        try:
            index, code = int(words[1]), float(words[3])
        except ValueError:
            raise ValueError(f"garbled conversion line: {line.strip()!r}") from None
        if index in found:
            raise ValueError(f"conversion {index} is printed twice")
        if code != int(code) or not 0 <= code < 2 ** CODE_BITS:
            raise ValueError(f"conversion {index} has no {CODE_BITS}-bit code: {words[3]}")
        found[index] = int(code)
    missing = [k for k in range(1, count + 1) if k not in found]
    if missing or len(found) != count:
        raise ValueError(f"expected conversions 1 to {count}, missing {missing}, "
                         f"found {sorted(found)}")
    return np.array([found[k] for k in range(1, count + 1)], dtype=float)


def read_table(path):
    """Read a whitespace table such as ngspice wrdata writes, with an optional
    header line. Paired scale columns (time, value, time, value) are merged."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if lines and not _is_number(lines[0][0]):
        lines = lines[1:]
    if not lines:
        raise ValueError(f"{path} holds no data")
    widths = {len(line) for line in lines}
    if len(widths) != 1:
        raise ValueError(f"{path} has rows of different lengths {sorted(widths)}")
    try:
        table = np.array(lines, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path} is garbled: {error}") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} contains NaN or infinite values")

    # Merge wrdata's repeated scale columns
    columns = table.shape[1]
    if columns >= 4 and columns % 2 == 0 and all(
            np.array_equal(table[:, 0], table[:, k]) for k in range(2, columns, 2)):
        table = np.column_stack([table[:, 0], table[:, 1::2]])
    return table


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(description="wessar bench measurements")
    parser.add_argument("--name", help="figure name to print")
    commands = parser.add_subparsers(dest="command", required=True)

    sine = commands.add_parser("sine-fit", help="codes file, one code a line")
    sine.add_argument("file")
    sine.add_argument("--freq", type=float, required=True)
    sine.add_argument("--fs", type=float, required=True)

    line = commands.add_parser("endpoint-fit", help="table of level and code")
    line.add_argument("file")

    settle = commands.add_parser("settle", help="table of time and value")
    settle.add_argument("file")
    settle.add_argument("--t-end", type=float, required=True)
    settle.add_argument("--settled", type=float, required=True)
    settle.add_argument("--lsb", type=float, required=True)

    timing = commands.add_parser("delay", help="table of time, a and b")
    timing.add_argument("file")
    timing.add_argument("--threshold", type=float, required=True)
    timing.add_argument("--edge-a", default="rise", choices=["rise", "fall"])
    timing.add_argument("--edge-b", default="rise", choices=["rise", "fall"])
    timing.add_argument("--n", type=int, default=1)
    timing.add_argument("--scale", type=float, default=1e9, help="1e9 prints ns")

    decode = commands.add_parser("convert", help="table of time, DVALID, DOUT[8] to DOUT[0]")
    decode.add_argument("file")
    decode.add_argument("--threshold", type=float, required=True)
    decode.add_argument("--freq", type=float, required=True)
    decode.add_argument("--fs", type=float, required=True)
    decode.add_argument("--skip", type=int, default=0, help="codes to drop at the start")

    args = parser.parse_args(argv)
    try:
        name, value = _run(args)
    except ValueError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    print(f"{args.name or name} = {value:.6g}")
    return 0


def _column(table, count):
    if table.shape[1] != count:
        raise ValueError(f"expected {count} columns, got {table.shape[1]}")
    return table.T


def _run(args):
    table = read_table(args.file)
    if args.command == "sine-fit":
        codes = table.ravel() if table.shape[1] == 1 else _column(table, 1)[0]
        return "max_err_lsb", sine_fit(codes, args.freq, args.fs).max_err_lsb
    if args.command == "endpoint-fit":
        levels, codes = _column(table, 2)
        return "max_err_lsb", endpoint_fit(levels, codes)
    if args.command == "settle":
        t, v = _column(table, 2)
        return "err_lsb", settling_error(t, v, args.t_end, args.settled, args.lsb)
    if args.command == "delay":
        t, a, b = _column(table, 3)
        value = delay(t, a, b, args.threshold, args.edge_a, args.edge_b, args.n)
        return "delay", value * args.scale
    columns = _column(table, 2 + CODE_BITS)
    codes = decode_codes(columns[0], columns[2:], columns[1], args.threshold)
    if args.skip >= codes.size:
        raise ValueError(f"{codes.size} codes read, {args.skip} to skip")
    return "max_err_lsb", sine_fit(codes[args.skip:], args.freq, args.fs).max_err_lsb


if __name__ == "__main__":
    sys.exit(main())
