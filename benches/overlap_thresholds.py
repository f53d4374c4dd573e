#!/usr/bin/env python3
"""DC levels either side of the overlapped decision thresholds."""

import math
import re
import sys
from pathlib import Path
from time import monotonic

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import channel_levels  # noqa: E402
import deck_run  # noqa: E402
import measure  # noqa: E402

# Thresholds in LSB whose residue reaches zero at D4, D3, D2 and D1, in the
# order the channel converts their pairs. Ascending levels keep the jump from
# one pair to the next at 31 mV or less, so each level follows a conversion
# near its own.
THRESHOLDS = [("D4", -16), ("D3", -8), ("D2", -4), ("D1", -2),
              ("D1", 2), ("D2", 4), ("D3", 8), ("D4", 16)]
DECISION = {"D4": 4, "D3": 3, "D2": 2, "D1": 1}
OFFSET_V = 0.2e-3

# Front-end timing of the threshold search, one conversion a segment
PERIOD = 2.5e-9
CLOCKS = 16
SEGMENT = CLOCKS * PERIOD
START = 10e-9
CLOCK_DELAY = 1e-9
EDGE = 50e-12
EVALUATION = {8: 2, 7: 4, 6: 6, 5: 8, 4: 10, 3: 11, 2: 12, 1: 13, 0: 14}

# Residue run near the thresholds, where a residue of 1.6 mV or less makes the
# input-to-residue gain matter little: 0.991 to 0.993 at ff_hot and ss_cold
# from a pair of levels 4 mV apart
NEAR_THRESHOLD = 0.9
GAIN = 0.99

# Residue read before the comparator's kick, which moves the top plates by
# up to 0.9 mV within 0.1 ns of CLKC and makes a value read on the edge
# depend on the time step
BEFORE_EDGE = 50e-12

# Clock source to the logic's input buffer through the kit clock buffers,
# measured in a deck of those cells at ss_cold, tt and ff_hot
CLOCK_PATH = [(1.08, 0.254e-9), (1.2, 0.163e-9), (1.32, 0.120e-9)]

# Time-step control of the decision probes
# The channel deck runs at trtol=1, which ngspice sets for the whole circuit
# because of its XSPICE devices, while the search deck has none and ran at 7.
# Compared on the search deck at ff_hot, trtol=7 kept every residue before a
# decision within 0.05 mV of trtol=1 (0.11 mV in a deck's first conversion)
# but moved the D3- threshold from a residue between 1.29 and 1.49 mV to one
# between 0.81 and 1.01 mV, because the capture latch there takes the earlier
# of two rising RZ outputs a few picoseconds apart. The channel deck decided
# between 1.19 and 1.38 mV. trtol=2 still moved the threshold below 1.29 mV,
# and a largest step of 250 ps at trtol=1 kept every decision and every
# residue within 0.003 mV but saved only 2% of the time points.
ACCURATE = [".option trtol=1"]

# Sparse solver of the decision probes
# KLU was compared with the default solver on a round of nine decision probes
# at ss_cold: 636 against 697 CPU-seconds, 29 180 against 29 193 time points,
# every decision the same and no residue moved by more than 0.004 mV.
SOLVER = [".option klu"]

# Decision search
# The capture latch decides nearer mid-scale than the level where the residue
# before CLKC is zero, by 0.2, 0.3, 0.4 and 0.5 mV at D1, D2, D3 and D4 in the
# search at ss_cold: the capacitor moved just before the decision is the
# larger, and its kick on the floating top plates the larger, the higher the
# bit. The first probes straddle that shift. At ff_hot both RZ outputs rise
# for these small inputs and the latch takes the earlier. There the thresholds
# sat 1.2, 1.3, 1.4 and 1.5 mV toward mid-scale from their residue-zero levels
# at D4- to D1-, and 0.1, 0.1, 0.2 and 0.4 mV at D4+ to D1+, which is an offset
# of 0.55 to 0.6 mV common to every bit on top of a shift toward mid-scale of
# 0.65 to 0.95 mV. A threshold outside its first probes is looked for 0.4 and
# 1.2 mV beyond the known side.
SHIFT_STEP_V = 0.1e-3
HALF_WIDTH_V = 0.05e-3
LADDER_V = (0.4e-3, 1.2e-3)
RESOLUTION_V = 0.1e-3
MOST_SPLITS = 2
ROUNDS = 8
WORKERS = 2
SPLIT_AT = 4

# Probes a search deck
# A decision probe took about 100 CPU-seconds at ff_hot (15.1 CPU-minutes for a
# lead and eight probes), so eleven segments keep a run within 20 minutes.
MOST_PROBES = 10

# Channel run in this many decks at once, each led by the level before its first
# A third deck adds its own reset and leading conversion, about 13% more time
# points at ss_cold, and shortens the longest deck by only about 18%.
CHANNEL_DECKS = 2


def code_above(step):
    """Ideal code just above a threshold at step LSB from mid-scale."""
    return 256 + step


def moved_bits(step):
    """(moved, D) of C7..C0 when the decision at step is taken. The capacitors
    that D8 down to the decision before it set have moved. D is that of the
    code above for every capacitor, as the rest move later in the conversion."""
    name = next(n for n, s in THRESHOLDS if s == step)
    decision = DECISION[name]
    code = code_above(step)
    return {j: (int(j >= decision), (code >> (j + 1)) & 1) for j in range(7, -1, -1)}


def logic_timing(path, vddd):
    """(start, ramp) of a logic output after its clock edge at the clock
    source: the channel's bridges ramp over twice the logic's clock-to-output,
    starting once the clock has reached the logic."""
    text = Path(path).read_text()
    match = re.search(r"^\.param\s+tq_logic\s*=\s*\{\s*vddd\s*<\s*([0-9.]+)\s*\?\s*([0-9.]+)n\s*:"
                      r"\s*\(\s*vddd\s*>\s*([0-9.]+)\s*\?\s*([0-9.]+)n\s*:\s*([0-9.]+)n\s*\)\s*\}",
                      text, re.MULTILINE)
    if not match:
        raise ValueError(f"no tq_logic table in {path}")
    low, slow, high, fast, typical = (float(x) for x in match.groups())
    clock_to_output = 1e-9 * (slow if vddd < low else fast if vddd > high else typical)
    return EDGE / 2 + _clock_path(vddd), 2 * clock_to_output


def _clock_path(vddd):
    points = CLOCK_PATH
    if vddd <= points[0][0]:
        return points[0][1]
    for (v0, t0), (v1, t1) in zip(points, points[1:]):
        if vddd <= v1:
            return t0 + (t1 - t0) * (vddd - v0) / (v1 - v0)
    return points[-1][1]


def _pwl(points):
    return " ".join(f"{t:.5e} {v:.9g}" for t, v in points)


def _logic_wave(vddd, changes, initial, ramp):
    """PWL of a logic level that starts each (time, level) change at time
    and takes ramp to finish it."""
    points = [(0.0, initial * vddd)]
    level = initial
    for time, new in sorted(changes):
        if new != level:
            if time <= points[-1][0]:
                raise ValueError(f"logic changes overlap at {time:.4e} s")
            points += [(time, level * vddd), (time + ramp, new * vddd)]
            level = new
    return _pwl(points)


def clock_zero(k):
    """Rising clock edge that starts segment k."""
    return START + CLOCK_DELAY + k * SEGMENT


def decision_clock(step):
    """Evaluation clock of the decision at a threshold."""
    name = next(n for n, s in THRESHOLDS if s == step)
    return EVALUATION[DECISION[name]]


def end_of(plan):
    """End of a search deck: the clock after the last segment's latch has taken
    its decision."""
    last = len(plan) - 1
    return clock_zero(last) + (decision_clock(plan[last][1]) + 2) * PERIOD


def schedule(plan, start, ramp):
    """Logic outputs of every segment as (time, level) changes, with the
    register forced to the code above each segment's threshold."""
    waves = {name: [] for name in ["sample", "cen"] + [f"{x}{j}" for x in ("arm", "sel") for j in range(4)]}
    waves.update({f"{x}{j}": [] for x in ("e", "d") for j in range(4, 8)})
    waves.update({f"{x}{j}": [] for x in ("re", "rd") for j in range(4)})
    for k, (_, step) in enumerate(plan):
        zero = clock_zero(k)
        state = moved_bits(step)

        def rise(clock):
            return zero + clock * PERIOD + start

        def fall(clock):
            return zero + (clock + 0.5) * PERIOD + start

        # Sample from the falling edge of clock 15 to that of clock 1
        waves["sample"] += [(fall(-1), 1), (fall(1), 0)]
        for clock in range(CLOCKS):
            waves["cen"].append((fall(clock - 1), int(clock in EVALUATION.values())))

        # Clear the register, then take D8..D5 a clock after each evaluation
        for j in range(4, 8):
            waves[f"e{j}"] += [(rise(0), 0), (rise(EVALUATION[j + 1] + 1), 1)]
            waves[f"d{j}"] += [(rise(0), 0), (rise(EVALUATION[j + 1] + 1), state[j][1])]

        # Arm and select each capture latch, and hand over to the register
        for j in range(4):
            evaluation = EVALUATION[j + 1]
            waves[f"arm{j}"] += [(rise(evaluation), 1), (rise(evaluation + 1), 0)]
            waves[f"sel{j}"] += [(rise(evaluation), 1), (rise(evaluation + 3), 0)]
            waves[f"re{j}"] += [(rise(0), 0), (rise(evaluation + 2), 1)]
            waves[f"rd{j}"] += [(rise(0), 0), (rise(evaluation + 2), state[j][1])]
    return waves


def search_deck(vdd, vddd, header, netlist, kit_cells, plan, timing, accurate=False):
    """Front end at the corner as the channel has it, with the logic replaced
    by its outputs forced to the code above each segment's threshold. The
    capture latches move C3..C0 from the comparator as in the channel. Prints
    the top-plate residue just before CLKC rises for the decision at the
    threshold, and the value the capture latch took for it. accurate runs the
    deck at the channel deck's time-step control."""
    start, ramp = timing
    lines = ["wessar overlap thresholds: the decision at each overlapped threshold",
             f".include {header}", f".include {netlist}", f".include {kit_cells}", ""]
    lines += [
        "* supplies ramped from zero, as in the channel",
        f"Vdda vdda 0 pwl(0 0 0.3n {vdd})",
        f"Vrefp vrefp_src 0 pwl(0 0 0.3n {vdd})",
        "Rrefp vrefp_src vrefp 0.5",
        "Vrefn vrefn 0 0",
        f"Vddd vddd 0 pwl(0 0 0.3n {vddd})",
        "Xdec0 vrefp vrefn cap_cmim w=40u l=42u",
        "Xdec1 vrefp vrefn cap_cmim w=40u l=42u",
        "Xdec2 vrefp vrefn cap_cmim w=40u l=42u",
        "Xdec3 vrefp vrefn cap_cmim w=40u l=42u",
        "",
        "* 400 MHz clock through a real driver",
        f"Vclk clk_src 0 pulse(0 {vddd} {CLOCK_DELAY:.4e} {EDGE:.4e} {EDGE:.4e} 1.2n {PERIOD:.4e})",
        "Xck1 clk_buf clk_src vddd 0 sg13g2_buf_2",
        "Xck2 clk clk_buf vddd 0 sg13g2_buf_8",
        "",
    ]

    # Hold the input at each segment's level from the middle of the one before
    pos, neg = [(0.0, vdd / 2 + plan[0][0] / 2)], [(0.0, vdd / 2 - plan[0][0] / 2)]
    for k in range(1, len(plan)):
        change = clock_zero(k) - SEGMENT / 2
        for points, sign in ((pos, 1), (neg, -1)):
            points += [(change, vdd / 2 + sign * plan[k - 1][0] / 2),
                       (change + EDGE, vdd / 2 + sign * plan[k][0] / 2)]
    lines += [
        "* input through 100 ohm per side",
        f"Vsigp srcp 0 pwl({_pwl(pos)})",
        f"Vsign srcn 0 pwl({_pwl(neg)})",
        "Rsp srcp vinp 100",
        "Rsn srcn vinn 100",
        "",
    ]

    # Drive the logic outputs through the channel's kit buffers
    strength = {"sample": 4, "cen": 2}
    strength.update({f"{x}{j}": 1 for x in ("arm", "sel") for j in range(4)})
    strength.update({f"e{j}": 4 for j in range(4, 8)})
    strength.update({f"d{j}": 2 for j in range(4, 8)})
    strength.update({f"re{j}": 4 for j in range(4)})
    strength.update({f"rd{j}": 2 for j in range(4)})
    reset = {name: 0 for name in strength}
    reset.update({f"e{j}": 1 for j in range(4, 8)})
    reset.update({f"re{j}": 1 for j in range(4)})
    lines.append("* logic outputs forced to each segment's code, with the channel's bridge timing")
    for name, changes in schedule(plan, start, ramp).items():
        lines.append(f"V{name} {name}_src 0 pwl({_logic_wave(vddd, changes, reset[name], ramp)})")
        lines.append(f"Xb{name} {name} {name}_src vddd 0 sg13g2_buf_{strength[name]}")
    lines.append("")

    gates = " ".join(f"up{j} upb{j} dn{j} dnb{j} cmg{j}" for j in range(7, -1, -1))
    lines += [
        "* samplers, array, drivers, capture latches and comparator",
        "Xbootp vinp topp sample vdda 0 bootstrap",
        "Xbootn vinn topn sample vdda 0 bootstrap",
        f"Xdac topp topn vrefp vrefn vcm {gates} vdda 0 cdac",
        "Xvcm vrefp vrefn vcm vdda vdda 0 vcmgen",
        "Xcmp topp topn clk cen q qb op on clkc vdda 0 comparator",
    ]
    for j in range(3, -1, -1):
        lines.append(f"Xmux{j} op on q qb clkc arm{j} sample sel{j} re{j} rd{j} e{j} d{j} le{j} ld{j} vdda 0 ovmux")
    for j, units in zip(range(7, -1, -1), (8, 4, 2, 1, 8, 4, 2, 1)):
        lines.append(f"Xdrv{j} e{j} d{j} up{j} upb{j} dn{j} dnb{j} cmg{j} vcm vdda 0 refdrv units={units}")
    lines += [
        "",
        "* wire loads and logic inputs as in the channel",
        "Xwsample sample 0 cparasitic c=8f",
        "Xwcen cen 0 cparasitic c=3f",
        "Xwclkc clkc 0 cparasitic c=6f",
        "Xwq q 0 cparasitic c=4f",
        "Xwqb qb 0 cparasitic c=2f",
        "Xwop op 0 cparasitic c=5f",
        "Xwon on 0 cparasitic c=5f",
    ]
    for j in range(8):
        lines.append(f"Xwe{j} e{j} 0 cparasitic c=2f")
        lines.append(f"Xwd{j} d{j} 0 cparasitic c=2f")
    lines.append("Xinq q_in q vddd 0 sg13g2_buf_4")
    for name in ["clk"] + [f"{x}{j}" for x in ("le", "ld") for j in range(4)]:
        lines.append(f"Xin{name} {name}_in {name} vddd 0 sg13g2_buf_1")
    lines += [
        "",
        "* loosen reltol as the channel benches do",
        ".option reltol=1e-3",
    ]
    if accurate:
        lines += ACCURATE + SOLVER
    lines += [
        ".control",
        "save v(topp) v(topn) v(clkc) " + " ".join(f"v(le{j}) v(ld{j})" for j in range(4)),
        f"tran 50p {end_of(plan):.5e} uic",
        f"let half = {vdd / 2}",
    ]
    for k, (_, step) in enumerate(plan):
        clock = decision_clock(step)
        edge = clock_zero(k) + clock * PERIOD
        latch = next(DECISION[n] for n, s in THRESHOLDS if s == step) - 1
        taken = clock_zero(k) + (clock + 2) * PERIOD - 0.1e-9
        lines += [
            f"meas tran tc{k} when v(clkc)=$&half rise=1 td={edge:.5e}",
            f"let tb{k} = tc{k} - {BEFORE_EDGE:.3e}",
            f"meas tran rp{k} find v(topp) at=$&tb{k}",
            f"meas tran rn{k} find v(topn) at=$&tb{k}",
            f"let r{k} = rp{k} - rn{k}",
            f'echo "residue {k} $&r{k}"',
            f"meas tran taken{k} find v(le{latch}) at={taken:.5e}",
            f"meas tran value{k} find v(ld{latch}) at={taken:.5e}",
            f'echo "captured {k} $&taken{k}"',
            f'echo "decision {k} $&value{k}"',
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_values(text, word, count):
    """Values printed as 'WORD K VALUE' lines, K = 0..count-1."""
    if text is None:
        raise ValueError("the log is missing")
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != word:
            continue
        if len(words) != 3:
            raise ValueError(f"garbled {word} line: {line.strip()!r}")
        try:
            index, value = int(words[1]), float(words[2])
        except ValueError:
            raise ValueError(f"garbled {word} line: {line.strip()!r}") from None
        if index in found:
            raise ValueError(f"{word} {index} is printed twice")
        found[index] = value
    if sorted(found) != list(range(count)):
        raise ValueError(f"expected {word} 0 to {count - 1}, found {sorted(found)}")
    return [found[k] for k in range(count)]


def read_decisions(text, count, vdd):
    """Value each capture latch took at its threshold (1 for the code above).
    A latch that took nothing fails."""
    captured = read_values(text, "captured", count)
    decided = read_values(text, "decision", count)
    for k, level in enumerate(captured):
        if level < vdd / 2:
            raise ValueError(f"the capture latch took nothing in segment {k}")
    return [int(level > vdd / 2) for level in decided]


def residue_plan(vdd):
    """(level, step) of the residue run: the positive thresholds a little
    below their ideal levels."""
    lsb = 2 * vdd / 512
    return [(NEAR_THRESHOLD * step * lsb, step) for _, step in THRESHOLDS if step > 0]


def place(plan, residues):
    """Level at which each threshold's residue is zero, in THRESHOLDS order.
    The two sides of the array mirror each other, so a negative threshold is
    its positive one mirrored."""
    if len(residues) != len(plan):
        raise ValueError(f"{len(plan)} segments but {len(residues)} residues")
    zeros = {step: level - residue / GAIN for (level, step), residue in zip(plan, residues)}
    missing = [step for _, step in THRESHOLDS if abs(step) not in zeros]
    if missing:
        raise ValueError(f"no residue for the thresholds at {missing} LSB")
    return [zeros[step] if step > 0 else -zeros[-step] for _, step in THRESHOLDS]


def toward_middle(step):
    """Sign of a level change toward mid-scale at a threshold."""
    return -1 if step > 0 else 1


def first_shift(name):
    """First guess of a threshold's distance toward mid-scale from its
    residue-zero level."""
    return SHIFT_STEP_V * (DECISION[name] + 1)


def estimate(zero, step, shift):
    """Expected threshold level from its residue-zero level and its shift."""
    return zero + toward_middle(step) * shift


def next_probes(guess, below, above, open_rounds):
    """Levels to try next for one threshold, given the expected threshold, the
    highest level that read the code below and the lowest that read the code
    above (None where there is none yet), and the rounds the bracket has been
    open on one side. Empty once the two are RESOLUTION_V apart."""
    if below is None and above is None:
        return [guess - HALF_WIDTH_V, guess + HALF_WIDTH_V]

    # Step past the known side, three times further each round
    scale = 3 ** max(open_rounds - 1, 0)
    if above is None:
        return [below + step * scale for step in LADDER_V]
    if below is None:
        return [above - step * scale for step in LADDER_V[::-1]]

    # Split a closed bracket into parts no wider than the resolution, or as
    # near as MOST_SPLITS probes get
    width = above - below
    parts = min(math.ceil(width / RESOLUTION_V - 1e-6), MOST_SPLITS + 1)
    return [below + width * k / parts for k in range(1, parts)]


def bracket(below, above, probes, decisions):
    """The bracket after probes read decisions (1 for the code above).
    Fails if a level reads the code above while a higher one reads below."""
    for level, decision in zip(probes, decisions):
        if decision:
            above = level if above is None else min(above, level)
        else:
            below = level if below is None else max(below, level)
    if below is not None and above is not None and below >= above:
        raise ValueError(f"decisions not monotonic: code below at {below * 1e3:+.4f} mV, "
                         f"code above at {above * 1e3:+.4f} mV")
    return below, above


def pair_levels(thresholds_v):
    """Two levels a threshold, OFFSET_V below and above, with their ideal codes."""
    levels, ideal, names = [], [], []
    for (name, step), threshold in zip(THRESHOLDS, thresholds_v):
        for side in (-1, 1):
            levels.append(threshold + side * OFFSET_V)
            ideal.append(code_above(step) - (1 if side < 0 else 0))
            names.append(f"{name}{'+' if step > 0 else '-'} {'+' if side > 0 else '-'}0.2mV")
    return levels, ideal, names


def score(codes, ideal):
    """Codes more than 1 LSB from the ideal, plus pairs that read the same code."""
    if len(codes) != len(ideal) or len(codes) % 2:
        raise ValueError(f"{len(codes)} codes for {len(ideal)} ideal codes, in pairs")
    far = sum(abs(int(c) - int(i)) > 1 for c, i in zip(codes, ideal))
    same = sum(int(codes[k]) == int(codes[k + 1]) for k in range(0, len(codes), 2))
    return far, same


def simulate_all(folder, decks):
    """Run named decks in the run folder, WORKERS at a time; returns their outputs."""
    return deck_run.simulate_all(folder, decks, WORKERS)


def run_decks(folder, name, shares, deck, accurate):
    """Convert each share's (level, step) segments in a deck of its own, after
    one leading segment that gives the first the history it has in the
    channel. Returns the residues and captured decisions of every share,
    leading segments dropped."""
    decks = {f"{name}_{w}": deck([lead] + segments, accurate)
             for w, (lead, segments) in enumerate(shares)}
    outputs = simulate_all(folder, decks)
    results = []
    for w, (_, segments) in enumerate(shares):
        text = outputs[f"{name}_{w}"]
        residues = read_values(text, "residue", len(segments) + 1)
        decisions = read_decisions(text, len(segments) + 1, deck.vdd)
        results.append((residues[1:], decisions[1:]))
    return results


class Deck:
    """Search decks of one corner."""

    def __init__(self, vdd, vddd, header, netlist, kit, timing):
        self.vdd, self.vddd = vdd, vddd
        self.files = (header, netlist, kit)
        self.timing = timing

    def __call__(self, plan, accurate=False):
        return search_deck(self.vdd, self.vddd, *self.files, plan, self.timing, accurate)


def _parts(chain, count):
    """A chain cut at thresholds into about count parts of equal probes, none
    over MOST_PROBES unless one threshold holds more."""
    size = len(chain) / count
    parts = [[]]
    for index in sorted({index for index, _ in chain}):
        probes = [p for p in chain if p[0] == index]
        held = len(parts[-1])
        if parts[-1] and (held >= size - 1e-9 or held + len(probes) > MOST_PROBES):
            parts.append([])
        parts[-1] += probes
    return parts


def shares_of(wanted, lead_levels):
    """Group probes [(index, level)] into decks, in THRESHOLDS order and
    ascending level. Probes of consecutive thresholds form a chain, which a
    conversion at the level before its first threshold in the channel run
    leads; a chain of more than SPLIT_AT probes is cut at thresholds into
    parts for every worker, more if a part would hold more than MOST_PROBES.
    Returns the decks as (lead, segments) and the threshold index
    of each segment."""
    chains = []
    for index, level in sorted(wanted):
        if not chains or index > chains[-1][-1][0] + 1:
            chains.append([])
        chains[-1].append((index, level))
    cut = []
    for chain in chains:
        if len(chain) > SPLIT_AT:
            cut += _parts(chain, max(WORKERS, math.ceil(len(chain) / MOST_PROBES)))
        else:
            cut.append(chain)

    # Fill the decks in order, about equally, each chain still led by its own conversion
    count = max(min(WORKERS, len(cut)), math.ceil(len(wanted) / MOST_PROBES))
    target = len(wanted) / count
    decks = [[]]
    for chain in cut:
        held = sum(len(c) for c in decks[-1])
        if decks[-1] and (held >= target - 1e-9 or held + len(chain) > MOST_PROBES):
            decks.append([])
        decks[-1].append(chain)
    shares, owners = [], []
    for deck in decks:
        segments, indices = [], []
        for chain in deck:
            first = chain[0][0]
            lead = (lead_levels[first], THRESHOLDS[max(first - 1, 0)][1])
            segments += [lead] + [(level, THRESHOLDS[index][1]) for index, level in chain]
            indices += [None] + [index for index, _ in chain]
        shares.append((segments[0], segments[1:]))
        owners.append(indices[1:])
    return shares, owners


def decide(folder, deck, zeros, lead_levels):
    """Thresholds from the capture latches' own decisions, narrowed round by
    round from the first guesses; returns (below, above) of each."""
    brackets = [(None, None)] * len(THRESHOLDS)
    open_rounds = [0] * len(THRESHOLDS)
    for round_number in range(1, ROUNDS + 1):
        wanted = []
        for index, ((name, step), zero, (below, above)) in enumerate(zip(THRESHOLDS, zeros, brackets)):
            guess = estimate(zero, step, first_shift(name))
            wanted += [(index, level) for level in next_probes(guess, below, above, open_rounds[index])]
        if not wanted:
            return brackets

        # Narrow each bracket on what the capture latches took
        shares, owners = shares_of(wanted, lead_levels)
        results = run_decks(folder, f"overlap_decide_{round_number}", shares, deck, True)
        for (_, segments), indices, (residues, decisions) in zip(shares, owners, results):
            for index, (level, _), residue, decision in zip(indices, segments, residues, decisions):
                if index is None:
                    continue
                brackets[index] = bracket(*brackets[index], [level], [decision])
                name, step = THRESHOLDS[index]
                print(f"probe {name} at {step:+d} LSB: {level * 1e3:+.4f} mV, residue "
                      f"{residue * 1e3:+.4f} mV, code {'above' if decision else 'below'}", flush=True)
        for index, (below, above) in enumerate(brackets):
            open_rounds[index] += (below is None) != (above is None)
        for (name, step), (below, above) in zip(THRESHOLDS, brackets):
            low = "none" if below is None else f"{below * 1e3:+.4f}"
            high = "none" if above is None else f"{above * 1e3:+.4f}"
            print(f"round {round_number} {name} at {step:+d} LSB: code below up to {low} mV, "
                  f"code above from {high} mV", flush=True)
    unresolved = [name for (name, _), (below, above) in zip(THRESHOLDS, brackets)
                  if below is None or above is None or above - below >= RESOLUTION_V + 1e-9]
    if unresolved:
        raise ValueError(f"thresholds not resolved after {ROUNDS} rounds: {', '.join(unresolved)}")
    return brackets


def channel_shares(lead, levels):
    """The channel's levels cut into CHANNEL_DECKS runs of about equal length,
    each as (lead, levels): the first led by lead, every other by the level
    converted before its first."""
    size = math.ceil(len(levels) / CHANNEL_DECKS)
    shares = []
    for start in range(0, len(levels), size):
        shares.append((lead if start == 0 else levels[start - 1], levels[start:start + size]))
    return shares


def channel_codes(folder, deck, shares):
    """Codes of every share's levels, converted in decks that run at once,
    each deck's leading conversion dropped, in the order of the shares."""
    decks = {f"overlap_channel_{k}": deck([lead] + levels, f"overlap_channel_{k}")
             for k, (lead, levels) in enumerate(shares)}
    outputs = simulate_all(folder, decks)
    codes = []
    for k, (_, levels) in enumerate(shares):
        read = measure.codes_from_log(outputs[f"overlap_channel_{k}"], len(levels) + 1)
        codes += [int(code) for code in read[1:]]
    return codes


def main():
    try:
        folder, header, netlist, vdd, vddd, kit = deck_run.environment()
        lsb = 2 * vdd / 512
        timing = logic_timing(ROOT / "spice/logic_timing.sp", vddd)
        print(f"logic outputs start {timing[0] * 1e9:.3f} ns after the clock edge "
              f"and ramp over {timing[1] * 1e9:.3f} ns")
        started, cpu_start = monotonic(), deck_run.children_cpu_seconds()

        # Find where each threshold's residue is zero
        deck = Deck(vdd, vddd, header, netlist, kit, timing)
        plan = residue_plan(vdd)
        [(residues, _)] = run_decks(folder, "overlap_residue", [(plan[0], plan)], deck, False)
        zeros = place(plan, residues)
        print("residue-zero levels " + " ".join(f"{zero * 1e3:+.4f}" for zero in zeros) + " mV", flush=True)

        # Lead each search deck and the channel run as the channel's own order does
        lead_levels = [zeros[max(index - 1, 0)] for index in range(len(THRESHOLDS))]
        first_zeros = list(zeros)
        brackets = decide(folder, deck, zeros, lead_levels)
        thresholds = [(below + above) / 2 for below, above in brackets]
        for (name, step), first, threshold in zip(THRESHOLDS, first_zeros, thresholds):
            print(f"threshold {name} at {step:+d} LSB: {threshold * 1e3:+.4f} mV "
                  f"({threshold / lsb / step:.4f} of ideal), "
                  f"{toward_middle(step) * (threshold - first) * 1e3:+.4f} mV toward mid-scale "
                  f"from the residue estimate")
        search_cpu, search_wall = deck_run.children_cpu_seconds() - cpu_start, monotonic() - started

        # Convert a level either side of each threshold through the channel, after
        # one conversion that stands for the pair before the first
        levels, ideal, names = pair_levels(thresholds)

        def channel_deck(plan, title):
            return channel_levels.deck(vdd, header, netlist, kit, plan, title)

        codes = channel_codes(folder, channel_deck, channel_shares(lead_levels[0], levels))
        channel_cpu = deck_run.children_cpu_seconds() - cpu_start - search_cpu
        channel_wall = monotonic() - started - search_wall
        far, same = score(codes, ideal)
    except (KeyError, ValueError) as problem:
        print(f"overlap_thresholds: {problem}", file=sys.stderr)
        return 1

    for name, level, code, want in zip(names, levels, codes, ideal):
        print(f"{name:>14}: {level * 1e3:+9.4f} mV  code {int(code):3d}  "
              f"ideal {want:3d}  error {int(code) - want:+d}")
    print(f"search: {search_cpu / 60:.1f} CPU-minutes in {search_wall / 60:.1f} minutes; "
          f"channel run: {channel_cpu / 60:.1f} CPU-minutes in {channel_wall / 60:.1f} minutes")
    print(f"codes more than 1 LSB off: {far}, pairs reading one code: {same}")
    print(f"misses = {far + same}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
