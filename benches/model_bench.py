#!/usr/bin/env python3
"""Linearity and spectrum of the channel model at one corner and seed."""

import json
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))
import block_params  # noqa: E402
import deck_run  # noqa: E402
from model import analysis, run  # noqa: E402

DENSITY_SAMPLES = 65536
DENSITY_CYCLES = 8191
TONE_SAMPLES = 4096
TONE_CYCLES = 1791
TONE_DBFS = -1.0


def seed():
    """The run's mismatch seed, which also seeds the model's noise draws.

    A run without mismatch has an empty seed and takes 0."""
    text = os.environ.get("SIGNOFF_SEED", "").strip() or "0"
    try:
        return int(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_SEED is not a whole number: {text!r}") from None


def corner_params(folder):
    """Parameters from this corner's block simulations, written to params.json."""
    _, header, netlist, vdd, vddd, kit = deck_run.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if not corner:
        raise ValueError("SIGNOFF_CORNER is not set")
    params = block_params.extract(folder, header, netlist, kit, vdd, vddd, seed(), corner)
    (Path(folder) / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    return params


def main():
    try:
        folder, *_ = deck_run.environment()
        params = corner_params(folder)

        # code density just over full scale
        print("running the code-density record", flush=True)
        density = run.run_code_density(params, folder, n_samples=DENSITY_SAMPLES, cycles=DENSITY_CYCLES)
        linearity = analysis.code_density(density)

        # near-Nyquist tone
        print(f"running the tone, {TONE_CYCLES} cycles in {TONE_SAMPLES} samples at {TONE_DBFS} dBFS", flush=True)
        tone = run.run_sine(params, TONE_SAMPLES, TONE_CYCLES, TONE_DBFS, folder, name="tone")
        spectrum = analysis.tone(tone, TONE_CYCLES)
    except (KeyError, ValueError, OSError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1

    print(f"worst DNL at code {linearity.worst_dnl_code}, worst INL at code {linearity.worst_inl_code}, "
          f"largest spur in bin {spectrum.spur_bin}, THD {spectrum.thd_db:.1f} dB")
    print(f"dnl_lsb = {linearity.dnl_max:.4f}")
    print(f"inl_lsb = {linearity.inl_max:.4f}")
    print(f"sndr_db = {spectrum.sndr_db:.3f}")
    print(f"sfdr_db = {spectrum.sfdr_db:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
