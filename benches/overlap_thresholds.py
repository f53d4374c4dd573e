#!/usr/bin/env python3
"""DC levels either side of the overlapped decision thresholds."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import staircase  # noqa: E402

# Thresholds in LSB whose residue reaches zero at D4, D3, D2 and D1
THRESHOLDS = [("D4", 16), ("D4", -16), ("D3", 8), ("D3", -8),
              ("D2", 4), ("D2", -4), ("D1", 2), ("D1", -2)]
DECISION = {"D4": 4, "D3": 3, "D2": 2, "D1": 1}
OFFSET_V = 0.2e-3

# Front-end timing of the threshold search, one conversion a threshold
PERIOD = 2.5e-9
CLOCKS = 16
SEGMENT = CLOCKS * PERIOD
START = 10e-9
CLOCK_DELAY = 1e-9
EVALUATION = {8: 2, 7: 4, 6: 6, 5: 8, 4: 10, 3: 11, 2: 12, 1: 13, 0: 14}
# Register outputs follow their clock edge by about the logic's t_q. An
# overlapped capacitor is moved OVERLAP_MOVE after its evaluation edge, a
# little later than the capture latch moved C3 in the ss_cold channel run
# (1.49 ns), so the search does not flatter the overlap path's settling.
LOGIC_DELAY = 0.6e-9
OVERLAP_MOVE = 1.8e-9
GAIN_STEP_V = 4e-3
EDGE = 50e-12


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
    """Input and capacitor state of each search segment: one to warm up,
    one a threshold, and one more at the first threshold plus GAIN_STEP_V."""
    lsb = 2 * vdd / 512
    plan = [(THRESHOLDS[0][1] * lsb, moved_bits(THRESHOLDS[0][1]))]
    plan += [(step * lsb, moved_bits(step)) for _, step in THRESHOLDS]
    plan.append((THRESHOLDS[0][1] * lsb + GAIN_STEP_V, moved_bits(THRESHOLDS[0][1])))
    return plan


def _pwl(points):
    return " ".join(f"{t:.5e} {v:.9g}" for t, v in points)


def _logic_wave(vddd, changes, initial):
    """PWL of a logic level that takes each (time, level) with EDGE ramps."""
    points = [(0.0, initial * vddd)]
    level = initial
    for time, new in changes:
        if new != level:
            points += [(time, level * vddd), (time + EDGE, new * vddd)]
            level = new
    return _pwl(points)


def clock_zero(k):
    """Rising clock edge that starts segment k."""
    return START + CLOCK_DELAY + k * SEGMENT


def search_deck(vdd, vddd, header, netlist, kit_cells, plan):
    """Front end at the corner: samplers, array, drivers and the comparator,
    with SAMPLE, CEN and E/D from kit buffers on the channel's schedule.
    Each segment is a conversion forced to the code above its threshold,
    with the comparator evaluating every bit, because each evaluation kicks
    charge onto the floating top plates. Prints the top-plate residue as
    CLKC rises for the decision at the threshold."""
    lines = ["wessar overlap thresholds: top-plate residue at each overlapped decision",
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
        f"Vclk clk_src 0 pulse(0 {vddd} {CLOCK_DELAY:.4e} 50p 50p 1.2n {PERIOD:.4e})",
        "Xck1 clk_buf clk_src vddd 0 sg13g2_buf_2",
        "Xck2 clk clk_buf vddd 0 sg13g2_buf_8",
        "",
    ]

    # Input held at each segment's level from the middle of the one before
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

    # SAMPLE, CEN, the register's clear and the moves of each segment
    sample, cen = [], []
    enable = {j: [] for j in range(8)}
    direction = {j: [] for j in range(8)}
    for k, (_, state) in enumerate(plan):
        zero = clock_zero(k)
        sample += [(zero - PERIOD / 2 + LOGIC_DELAY, 1), (zero + 1.5 * PERIOD + LOGIC_DELAY, 0)]
        for clock in range(CLOCKS):
            high = int(clock in EVALUATION.values())
            cen.append((zero + (clock - 0.5) * PERIOD + LOGIC_DELAY, high))
        # Every capacitor moves in every conversion, so that all eight VCM
        # gates are boosted together at the clear, as in the channel. A gate
        # boosted beside one that stays boosted loses a third of its lift to
        # the coupling between their tracks in the drawn array, and its plate
        # then reaches VCM only after SAMPLE has fallen. C0 is cleared as
        # SAMPLE rises, because its multiplexer still passes the latch then.
        for j in range(8):
            clear = zero - PERIOD / 2 + LOGIC_DELAY if j == 0 else zero + LOGIC_DELAY
            enable[j].append((clear, 0))
            evaluated = zero + EVALUATION[j + 1] * PERIOD
            move = evaluated + (PERIOD + LOGIC_DELAY if j >= 4 else OVERLAP_MOVE)
            direction[j].append((move - 0.1e-9, state[j][1]))
            enable[j].append((move, 1))
    lines.append("* SAMPLE, CEN and register outputs through kit buffers")
    lines.append(f"Vsample sample_src 0 pwl({_logic_wave(vddd, sample, 0)})")
    lines.append("Xbsample sample sample_src vddd 0 sg13g2_buf_4")
    lines.append(f"Vcen cen_src 0 pwl({_logic_wave(vddd, cen, 0)})")
    lines.append("Xbcen cen cen_src vddd 0 sg13g2_buf_2")
    for j in range(8):
        lines.append(f"Ve{j} e{j}_src 0 pwl({_logic_wave(vddd, enable[j], 1)})")
        lines.append(f"Vd{j} d{j}_src 0 pwl({_logic_wave(vddd, direction[j], j % 2)})")
        lines.append(f"Xbe{j} e{j} e{j}_src vddd 0 sg13g2_buf_1")
        lines.append(f"Xbd{j} d{j} d{j}_src vddd 0 sg13g2_buf_1")
    lines.append("")

    gates = " ".join(f"up{j} upb{j} dn{j} dnb{j} cmg{j}" for j in range(7, -1, -1))
    lines += [
        "* samplers, array, drivers and comparator",
        "Xbootp vinp topp sample vdda 0 bootstrap",
        "Xbootn vinn topn sample vdda 0 bootstrap",
        f"Xdac topp topn vrefp vrefn vcm {gates} vdda 0 cdac",
        "Xvcm vrefp vrefn vcm vcmgen",
    ]
    for j, units in zip(range(7, -1, -1), (8, 4, 2, 1, 8, 4, 2, 1)):
        lines.append(f"Xdrv{j} e{j} d{j} up{j} upb{j} dn{j} dnb{j} cmg{j} vcm vdda 0 refdrv units={units}")
    lines += [
        "Xcmp topp topn clk cen q qb op on clkc vdda 0 comparator",
        "Xlq q_l q vddd 0 sg13g2_buf_1",
        "Xwq q 0 cparasitic c=4f",
        "Xwqb qb 0 cparasitic c=2f",
        "Xwop op 0 cparasitic c=5f",
        "Xwon on 0 cparasitic c=5f",
        "Xwclkc clkc 0 cparasitic c=6f",
        "",
        "* loosen reltol as the channel benches do",
        ".option reltol=1e-3",
        ".control",
        "save v(topp) v(topn) v(clkc)",
        f"tran 50p {clock_zero(len(plan)):.5e} uic",
        f"let half = {vdd / 2}",
    ]
    for k, (_, state) in enumerate(plan):
        decision = min(j for j in range(8) if state[j][0])
        edge = clock_zero(k) + EVALUATION[decision] * PERIOD
        lines += [
            f"meas tran tc{k} when v(clkc)=$&half rise=1 td={edge:.5e}",
            f"meas tran rp{k} find v(topp) at=$&tc{k}",
            f"meas tran rn{k} find v(topn) at=$&tc{k}",
            f"let r{k} = rp{k} - rn{k}",
            f'echo "residue {k} $&r{k}"',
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
        "Xlq q_l q vddd 0 sg13g2_buf_1",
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
    gain = (residues[-1] - residues[1]) / (plan[-1][0] - plan[1][0])
    if not 0.5 < gain < 1.5:
        raise ValueError(f"input-to-residue gain {gain:.3f} is implausible")
    levels = [level - (residue - offset) / gain
              for (level, _), residue in zip(plan[1:-1], residues[1:-1])]
    return levels, gain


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


def main():
    try:
        folder, header, netlist, vdd, vddd, kit = staircase.environment()
        lsb = 2 * vdd / 512

        # Find each threshold on the front end at this corner
        plan = segments(vdd)
        residues = read_values(staircase.simulate(
            folder, "overlap_search", search_deck(vdd, vddd, header, netlist, kit, plan)),
            "residue", len(plan))
        offset = read_offset(staircase.simulate(
            folder, "overlap_offset", offset_deck(vdd, vddd, header, netlist, kit)))
        thresholds, gain = place(plan, residues, offset)
        print(f"input-to-residue gain {gain:.4f}, comparator offset {offset * 1e3:.4f} mV")
        for (name, step), threshold in zip(THRESHOLDS, thresholds):
            print(f"threshold {name} at {step:+d} LSB: {threshold * 1e3:+.4f} mV "
                  f"({threshold / lsb / step:.4f} of ideal)")

        # Convert a level either side of each threshold through the channel
        levels, ideal, names = pair_levels(thresholds)
        codes = staircase.run_levels(levels, "overlap_channel")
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
