"""DC levels converted once each through the whole channel."""

import re
from pathlib import Path

import deck_run
import measure

HERE = Path(__file__).resolve().parent
PERIOD = 40e-9


def release_time(path):
    """RST_N release time (s), the trelease parameter of the channel fixture."""
    text = Path(path).read_text()
    match = re.search(r"^\.param\s+trelease\s*=\s*([0-9.]+)n\s*$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ValueError(f"no trelease parameter in {path}")
    return float(match.group(1)) * 1e-9


# The first whole conversion samples from 7.9 ns after the reset is released
# (counter preset to 14) for 5 ns, and its code is out about 40 ns later. Each
# level is applied mid-conversion, well before its own sampling phase.
FIRST_SAMPLE = release_time(HERE / "channel_fixture.sp") + 7.9e-9
FIRST_CHANGE = FIRST_SAMPLE + 15e-9


def source_lines(vdd, levels):
    """Piecewise-linear input pair, one level a conversion, 0.1 ns steps."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        start = FIRST_CHANGE + (k - 1) * PERIOD
        points += [(start, levels[k - 1]), (start + 0.1e-9, levels[k])]
    pos = " ".join(f"{t:.4e} {vdd / 2 + level / 2:.6f}" for t, level in points)
    neg = " ".join(f"{t:.4e} {vdd / 2 - level / 2:.6f}" for t, level in points)
    return [
        f"Vsigp srcp 0 pwl({pos})",
        f"Vsign srcn 0 pwl({neg})",
        "Rsp srcp vinp 100",
        "Rsn srcn vinn 100",
    ]


# Simulator settings of each deck by its title. Only the staircase was compared
# against the settings before, at every residue (datasheet, Simulator
# settings). Any other deck keeps the loosened reltol alone. The threshold
# bench's decks were compared at ss_cold at their bar of 0.05 mV, and neither
# KLU nor xtrtol=5 outside windows around the sampling edge and D4..D1 met it.
# A reltol of 0.999e-3 missed it as well, so that bar lies below the run's own
# numerical spread (datasheet, Threshold bench).
SETTINGS = {"staircase": HERE / "channel_settings.sp"}
RELTOL_ONLY = [".option reltol=1e-3"]


def settings_lines(title):
    if title in SETTINGS:
        return deck_run.expand(SETTINGS[title])
    return RELTOL_ONLY


def deck(vdd, header, netlist, kit_cells, levels, title):
    lines = [f"wessar {title}: {len(levels)} DC levels through the whole channel",
             f".include {header}", f".include {netlist}", f".include {kit_cells}"]
    lines += deck_run.expand(HERE / "channel_fixture.sp")
    lines += deck_run.expand(HERE / "channel_reset.sp")
    lines += source_lines(vdd, levels)
    lines += settings_lines(title)
    lines += [
        ".control",
        "save v(halfd) v(dvalid) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4)"
        " v(dout3) v(dout2) v(dout1) v(dout0)",
        f"tran 50p {FIRST_SAMPLE + len(levels) * PERIOD + 2e-9:.4e} uic",
        f"let conversions = {len(levels)}",
        f"source {HERE / 'read_codes.ngs'}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_levels(levels, title):
    """Convert each differential level (V) once on transistors; returns the codes."""
    folder, header, netlist, vdd, _, kit = deck_run.environment()
    text = deck_run.simulate(folder, title, deck(vdd, header, netlist, kit, levels, title))
    return measure.codes_from_log(text, len(levels))
