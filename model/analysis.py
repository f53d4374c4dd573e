"""Code-density linearity and tone spectra of model codes."""

from typing import NamedTuple

import numpy as np

CODES = 512


class Linearity(NamedTuple):
    dnl: np.ndarray
    inl: np.ndarray
    dnl_max: float
    inl_max: float
    worst_dnl_code: int
    worst_inl_code: int


class Spectrum(NamedTuple):
    sndr_db: float
    sfdr_db: float
    thd_db: float
    spur_bin: int


def _codes(codes, codes_count, minimum):
    """Return codes as an integer array, or raise ValueError."""
    if codes is None:
        raise ValueError("codes are missing")
    try:
        array = np.asarray(codes)
    except (TypeError, ValueError) as error:
        raise ValueError(f"codes are not numeric: {error}") from None
    if array.ndim != 1 or array.size < minimum:
        raise ValueError(f"need a 1-D record of at least {minimum} codes, got shape {array.shape}")
    if array.dtype.kind not in "iuf":
        raise ValueError(f"codes are not numeric ({array.dtype})")
    if array.dtype.kind == "f":
        if not np.all(np.isfinite(array)) or np.any(array != np.round(array)):
            raise ValueError("codes must be whole numbers")
    array = array.astype(np.int64)
    if array.min() < 0 or array.max() >= codes_count:
        raise ValueError(f"codes out of 0..{codes_count - 1}")
    return array


def code_density(codes, codes_count=CODES):
    """DNL and INL (LSB) of each code from a sine over full scale.

    The transition levels come from the cumulative histogram through the
    sine's arcsine distribution. Both end codes are dropped, and INL is taken
    against the line through the first and last transitions.
    """
    array = _codes(codes, codes_count, 4 * codes_count)
    hits = np.bincount(array, minlength=codes_count)
    if hits[0] == 0 or hits[-1] == 0:
        raise ValueError("the sine does not reach both end codes")
    total = array.size

    # Transition k lies between codes k-1 and k
    cumulative = np.cumsum(hits)[:-1]
    transitions = -np.cos(np.pi * cumulative / total)

    widths = np.diff(transitions)
    average = (transitions[-1] - transitions[0]) / (codes_count - 2)
    dnl = widths / average - 1.0
    inl = (transitions - transitions[0]) / average - np.arange(codes_count - 1)

    worst_dnl = int(np.argmax(np.abs(dnl)))
    worst_inl = int(np.argmax(np.abs(inl)))
    return Linearity(dnl=dnl, inl=inl, dnl_max=float(abs(dnl[worst_dnl])),
                     inl_max=float(abs(inl[worst_inl])),
                     worst_dnl_code=worst_dnl + 1, worst_inl_code=worst_inl + 1)


def _fold(index, count):
    index %= count
    return count - index if index > count // 2 else index


def tone(codes, cycles, harmonics=9, codes_count=CODES):
    """SNDR, SFDR and THD (dB) of a coherent tone of cycles periods in the record.

    DC is excluded. Harmonics are folded into the first Nyquist zone, and the
    largest bin other than DC and the tone sets SFDR.
    """
    array = _codes(codes, codes_count, 64)
    count = array.size
    if not isinstance(cycles, (int, np.integer)) or not 0 < cycles < count / 2:
        raise ValueError(f"cycles must be an integer from 1 to below {count / 2}, got {cycles!r}")
    if np.gcd(int(cycles), count) != 1:
        raise ValueError(f"{cycles} cycles in {count} samples is not coherent")

    spectrum = np.abs(np.fft.rfft(array - array.mean())) ** 2
    spectrum[0] = 0.0
    if count % 2 == 0:
        spectrum[-1] /= 2.0
    signal = spectrum[cycles]
    if signal <= 0.0 or np.argmax(spectrum) != cycles:
        raise ValueError(f"bin {cycles} is not the largest, so the record holds no such tone")

    rest = spectrum.copy()
    rest[cycles] = 0.0
    noise_distortion = rest.sum()
    spur = int(np.argmax(rest))
    harmonic_bins = {_fold(h * cycles, count) for h in range(2, harmonics + 1)} - {0, cycles}
    harmonic_power = sum(spectrum[b] for b in harmonic_bins)

    def db(ratio):
        return float(10 * np.log10(ratio)) if ratio > 0 else float("inf")

    return Spectrum(sndr_db=db(signal / noise_distortion) if noise_distortion > 0 else float("inf"),
                    sfdr_db=db(signal / rest[spur]) if rest[spur] > 0 else float("inf"),
                    thd_db=-db(signal / harmonic_power) if harmonic_power > 0 else float("-inf"),
                    spur_bin=spur)
