#!/usr/bin/env python3
"""DC levels either side of the overlapped decision thresholds."""

import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import channel_levels  # noqa: E402
import deck_run  # noqa: E402

# Thresholds in LSB whose residue reaches zero at D4, D3, D2 and D1
THRESHOLDS = [("D4", 16), ("D4", -16), ("D3", 8), ("D3", -8),
              ("D2", 4), ("D2", -4), ("D1", 2), ("D1", -2)]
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
GAIN_STEP_V = 4e-3

# Clock source to the logic's input buffer through the kit clock buffers,
# measured in a deck of those cells at ss_cold, tt and ff_hot
CLOCK_PATH = [(1.08, 0.254e-9), (1.2, 0.163e-9), (1.32, 0.120e-9)]

# Decision search around the residue estimate
FIRST_PROBES_V = (-0.45e-3, -0.15e-3, 0.15e-3, 0.45e-3)
EXTEND_V = (0.4e-3, 1.2e-3)
RESOLUTION_V = 0.1e-3
ROUNDS = 5
WORKERS = int(os.environ.get("OVERLAP_WORKERS", "3"))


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


def segments(vdd):
    """(level, step) of the residue run: one conversion a threshold at its
    ideal level, and one more at the first plus GAIN_STEP_V."""
    lsb = 2 * vdd / 512
    first = THRESHOLDS[0][1]
    plan = [(step * lsb, step) for _, step in THRESHOLDS]
    plan.append((first * lsb + GAIN_STEP_V, first))
    return plan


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


def search_deck(vdd, vddd, header, netlist, kit_cells, plan, timing):
    """Front end at the corner as the channel has it, with the logic replaced
    by its outputs forced to the code above each segment's threshold. The
    capture latches move C3..C0 from the comparator as in the channel. Prints
    the top-plate residue as CLKC rises for the decision at the threshold,
    and the value the capture latch took for it."""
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
        ".control",
        "save v(topp) v(topn) v(clkc) " + " ".join(f"v(le{j}) v(ld{j})" for j in range(4)),
        f"tran 50p {clock_zero(len(plan)):.5e} uic",
        f"let half = {vdd / 2}",
    ]
    for k, (_, step) in enumerate(plan):
        clock = decision_clock(step)
        edge = clock_zero(k) + clock * PERIOD
        latch = next(DECISION[n] for n, s in THRESHOLDS if s == step) - 1
        taken = clock_zero(k) + (clock + 2) * PERIOD - 0.1e-9
        lines += [
            f"meas tran tc{k} when v(clkc)=$&half rise=1 td={edge:.5e}",
            f"meas tran rp{k} find v(topp) at=$&tc{k}",
            f"meas tran rn{k} find v(topn) at=$&tc{k}",
            f"let r{k} = rp{k} - rn{k}",
            f'echo "residue {k} $&r{k}"',
            f"meas tran taken{k} find v(le{latch}) at={taken:.5e}",
            f"meas tran value{k} find v(ld{latch}) at={taken:.5e}",
            f'echo "captured {k} $&taken{k}"',
            f'echo "decision {k} $&value{k}"',
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def offset_deck(vdd, vddd, header, netlist, kit_cells):
    """Comparator offset by bisection, loaded as in the channel."""
    return "\n".join([
        "wessar overlap thresholds: comparator offset",
        f".include {header}", f".include {netlist}", f".include {kit_cells}",
        f"Vdd vdd 0 {vdd}",
        f"Vddd vddd 0 {vddd}",
        f"Vcm cm 0 {vdd / 2}",
        "Vinp inp_src cm 0",
        "Einn inn_src cm inp_src cm -1",
        "Rinp inp_src inp 100",
        "Rinn inn_src inn 100",
        f"Vclk clk_src 0 pulse(0 {vddd} 0.1n 50p 50p 5n 10n)",
        "Xbclk clk clk_src vddd 0 sg13g2_buf_4",
        "Xbcen cen vddd vddd 0 sg13g2_buf_1",
        "Xcmp inp inn clk cen q qb op on clkc vdd 0 comparator",
        "Xlq q_l q vddd 0 sg13g2_buf_4",
        "Xwop op 0 cparasitic c=12f",
        "Xwon on 0 cparasitic c=12f",
        "Xwq q 0 cparasitic c=12f",
        "Xwqb qb 0 cparasitic c=12f",
        "Xwclkc clkc 0 cparasitic c=15f",
        ".control",
        "save v(op) v(on)",
        "let lo = -5e-3",
        "let hi = 5e-3",
        "repeat 14",
        "  let half_input = (lo + hi) / 4",
        "  alter vinp = half_input",
        "  tran 5p 2.4n",
        "  let last = length(v(op)) - 1",
        "  if v(op)[last] - v(on)[last] > 0",
        "    let hi = (lo + hi) / 2",
        "  else",
        "    let lo = (lo + hi) / 2",
        "  end",
        "  destroy",
        "end",
        "let vos = (lo + hi) / 2",
        'echo "offset $&vos"',
        ".endc",
        ".end",
    ]) + "\n"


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


def read_offset(text):
    """The offset a bisection printed as 'offset VALUE'."""
    values = [line.split() for line in (text or "").splitlines() if line.startswith("offset")]
    if len(values) != 1 or len(values[0]) != 2:
        raise ValueError("expected one 'offset VALUE' line")
    try:
        return float(values[0][1])
    except ValueError:
        raise ValueError(f"garbled offset line: {' '.join(values[0])!r}") from None


def place(plan, residues, offset):
    """Input level of each threshold, where the residue meets the offset.
    The gain from input to residue comes from the last segment."""
    if len(residues) != len(plan):
        raise ValueError(f"{len(plan)} segments but {len(residues)} residues")
    gain = (residues[-1] - residues[0]) / (plan[-1][0] - plan[0][0])
    if not 0.5 < gain < 1.5:
        raise ValueError(f"input-to-residue gain {gain:.3f} is implausible")
    levels = [level - (residue - offset) / gain
              for (level, _), residue in zip(plan[:-1], residues[:-1])]
    return levels, gain


def next_probes(estimate, below, above):
    """Levels to try next for one threshold, given the highest level that
    read the code below and the lowest that read the code above (None where
    there is none yet). Empty once the two are RESOLUTION_V apart."""
    if below is None and above is None:
        return [estimate + offset for offset in FIRST_PROBES_V]
    if below is None:
        return [above - step for step in EXTEND_V]
    if above is None:
        return [below + step for step in EXTEND_V]
    width = above - below
    if width < RESOLUTION_V + 1e-9:
        return []
    return [below + width / 3, below + 2 * width / 3]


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
    outputs, pending, running = {}, list(decks.items()), []
    while pending or running:
        while pending and len(running) < WORKERS:
            name, text = pending.pop(0)
            path = Path(folder) / f"{name}.sp"
            path.write_text(text)
            print(f"running {path}", flush=True)
            with open(Path(folder) / f"{name}.log", "w") as log:
                run = subprocess.Popen(["ngspice", "-b", str(path)], cwd=folder,
                                       stdout=log, stderr=subprocess.STDOUT)
            running.append((name, run))
        name, run = running.pop(0)
        if run.wait() != 0:
            for _, other in running:
                other.kill()
                other.wait()
            raise ValueError(f"ngspice exited with {run.returncode} on {name}")
        outputs[name] = (Path(folder) / f"{name}.log").read_text()
    return outputs


def run_plan(folder, name, plan, deck):
    """Convert each (level, step) of plan in WORKERS decks, each after a
    conversion to warm up. Returns the residues, the captured decisions and
    the warm-up residue less that of its repeat, in plan order."""
    shares = [list(range(len(plan)))[w::WORKERS] for w in range(WORKERS)]
    shares = [share for share in shares if share]
    decks = {f"{name}_{w}": deck([plan[share[0]]] + [plan[k] for k in share])
             for w, share in enumerate(shares)}
    outputs = simulate_all(folder, decks)
    residues, decisions, memory = [None] * len(plan), [None] * len(plan), []
    for w, share in enumerate(shares):
        text = outputs[f"{name}_{w}"]
        values = read_values(text, "residue", len(share) + 1)
        taken = read_decisions(text, len(share) + 1, deck.vdd)
        memory.append(values[0] - values[1])
        for k, value, decision in zip(share, values[1:], taken[1:]):
            residues[k], decisions[k] = value, decision
    return residues, decisions, memory


class Deck:
    """Search decks of one corner."""

    def __init__(self, vdd, vddd, header, netlist, kit, timing):
        self.vdd, self.vddd = vdd, vddd
        self.files = (header, netlist, kit)
        self.timing = timing

    def __call__(self, plan):
        return search_deck(self.vdd, self.vddd, *self.files, plan, self.timing)


def decide(folder, deck, estimates):
    """Thresholds from the capture latches' own decisions, narrowed round by
    round around the residue estimates; returns (below, above) of each."""
    brackets = [(None, None)] * len(THRESHOLDS)
    for round_number in range(1, ROUNDS + 1):
        probes = [(index, level) for index, (estimate, (below, above))
                  in enumerate(zip(estimates, brackets))
                  for level in next_probes(estimate, below, above)]
        if not probes:
            return brackets

        # Narrow each bracket on what the capture latches took
        plan = [(level, THRESHOLDS[index][1]) for index, level in probes]
        _, decisions, _ = run_plan(folder, f"overlap_decide_{round_number}", plan, deck)
        found = {index: ([], []) for index in range(len(THRESHOLDS))}
        for (index, level), decision in zip(probes, decisions):
            found[index][0].append(level)
            found[index][1].append(decision)
        brackets = [bracket(below, above, *found[index])
                    for index, (below, above) in enumerate(brackets)]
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


def main():
    try:
        folder, header, netlist, vdd, vddd, kit = deck_run.environment()
        lsb = 2 * vdd / 512
        timing = logic_timing(ROOT / "spice/logic_timing.sp", vddd)
        print(f"logic outputs start {timing[0] * 1e9:.3f} ns after the clock edge "
              f"and ramp over {timing[1] * 1e9:.3f} ns")

        # Estimate each threshold from the residue as CLKC rises
        deck = Deck(vdd, vddd, header, netlist, kit, timing)
        offset = read_offset(deck_run.simulate(
            folder, "overlap_offset", offset_deck(vdd, vddd, header, netlist, kit)))
        plan = segments(vdd)
        residues, _, memory = run_plan(folder, "overlap_search", plan, deck)
        estimates, gain = place(plan, residues, offset)
        print(f"input-to-residue gain {gain:.4f}, comparator offset {offset * 1e3:.4f} mV, "
              "warm-up less repeat " + " ".join(f"{value * 1e3:+.4f}" for value in memory) + " mV")

        # Narrow each threshold on the capture latch's own decision
        brackets = decide(folder, deck, estimates)
        thresholds = [(below + above) / 2 for below, above in brackets]
        for (name, step), estimate, threshold in zip(THRESHOLDS, estimates, thresholds):
            print(f"threshold {name} at {step:+d} LSB: {threshold * 1e3:+.4f} mV "
                  f"({threshold / lsb / step:.4f} of ideal), residue estimate {estimate * 1e3:+.4f} mV")

        # Convert a level either side of each threshold through the channel
        levels, ideal, names = pair_levels(thresholds)
        codes = channel_levels.run_levels(levels, "overlap_channel")
        far, same = score(codes, ideal)
    except (KeyError, ValueError) as problem:
        print(f"overlap_thresholds: {problem}", file=sys.stderr)
        return 1

    for name, level, code, want in zip(names, levels, codes, ideal):
        print(f"{name:>14}: {level * 1e3:+9.4f} mV  code {int(code):3d}  "
              f"ideal {want:3d}  error {int(code) - want:+d}")
    print(f"codes more than 1 LSB off: {far}, pairs reading one code: {same}")
    print(f"misses = {far + same}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
