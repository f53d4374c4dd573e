#!/usr/bin/env python3
"""Overlapped decisions left to the capture latch's fallback."""

import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import deck_run  # noqa: E402
import measure  # noqa: E402

PERIOD = 2.5e-9
CLOCK_DELAY = 1e-9
RELEASE = 7.5e-9
CLOCKS = 16
EDGE = 50e-12

# Evaluation clock of each decision, D8 first
EVALUATION = {8: 2, 7: 4, 6: 6, 5: 8, 4: 10, 3: 11, 2: 12, 1: 13, 0: 14}
OVERLAPPED = (4, 3, 2, 1)
LARGE_V = 10e-3
INPUT_LEAD = 0.4e-9

# Residues of each conversion, D8 first, as signs of LARGE_V. "band" marks
# the input at which the comparator is balanced after the decision before it,
# and "edge" the one that resolves as CLKC falls. Both lean against the
# decision before them, so a late resolution fights the fallback, which
# takes the comparator's previous state.
CONVERSIONS = [
    {8: 1, 7: -1, 6: 1, 5: 1, 4: "band", 3: -1, 2: "band", 1: 1, 0: -1},
    {8: -1, 7: 1, 6: -1, 5: -1, 4: 1, 3: "band", 2: -1, 1: "band", 0: 1},
    {8: 1, 7: 1, 6: -1, 5: 1, 4: -1, 3: "edge", 2: 1, 1: "edge", 0: -1},
]

SIGNALS = ["clk", "clkc", "op", "on", "sample", "dvalid"]
SIGNALS += [f"{name}{j}" for name in ("e", "d", "re", "rd") for j in (3, 2, 1, 0)]
SIGNALS += [f"dout{m}" for m in OVERLAPPED]


def first_clock_zero():
    """Rising edge that starts clock 0 of the first conversion. The counter
    holds 2*PHASE = 14 up to the second edge after release, so clock 0
    starts at the fourth."""
    first = math.ceil((RELEASE - CLOCK_DELAY) / PERIOD)
    return CLOCK_DELAY + (first + 3) * PERIOD


def residues(band_v, edge_v):
    """Differential comparator input of every evaluation, in order. band_v
    and edge_v are taken after a negative decision, so they are mirrored
    after a positive one."""
    values = []
    for conversion in CONVERSIONS:
        for decision in range(8, -1, -1):
            sign = conversion[decision]
            if sign in ("band", "edge"):
                previous = conversion[decision + 1]
                size = band_v if sign == "band" else edge_v
                values.append(-previous * size)
            else:
                values.append(sign * LARGE_V)
    return values


def input_wave(vdd, band_v, edge_v):
    """PWL points of the differential input, each residue set INPUT_LEAD
    before its evaluation clock."""
    values = residues(band_v, edge_v)
    start = first_clock_zero()
    points = [(0.0, values[0])]
    index = 0
    for c in range(len(CONVERSIONS)):
        for decision in range(8, -1, -1):
            time = start + (c * CLOCKS + EVALUATION[decision]) * PERIOD - INPUT_LEAD
            points += [(time, points[-1][1]), (time + EDGE, values[index])]
            index += 1
    return points


def stop_time():
    """End of the run, 1 ns after the clock 0 that follows the last
    conversion. That conversion's DVALID rises within its clock 15 and is
    read 1.2 ns later, about 1.2 ns before the end at ss_cold."""
    return first_clock_zero() + len(CONVERSIONS) * CLOCKS * PERIOD + 1e-9


def boundary_deck(vdd, vddd, header, netlist, kit_cells):
    """Inputs that leave the comparator balanced and that resolve as CLKC
    falls, each found by bisection with the comparator loaded by four unarmed
    capture latches. Every trial follows an evaluation of -LARGE_V, as in a
    conversion, so both include the comparator's hysteresis."""
    trial = [
        "  alter vinp = half_input",
        "  tran 5p 4.7n",
        "  meas tran trise when v(clkc)=$&half rise=2",
        "  meas tran tfall when v(clkc)=$&half fall=2",
        "  meas tran peak_p max v(op) from=$&trise to=$&tfall",
        "  meas tran peak_n max v(on) from=$&trise to=$&tfall",
        "  meas tran end_p find v(op) at=$&tfall",
        "  meas tran end_n find v(on) at=$&tfall",
        "  let positive = end_p gt end_n",
        "  let resolved = (peak_p gt half) * (peak_n lt half)",
        "  destroy",
    ]
    return "\n".join([
        "wessar overlap fallback: balanced input and input that resolves as CLKC falls",
        f".include {header}", f".include {netlist}", f".include {kit_cells}",
        f"Vdd vdd 0 {vdd}",
        f"Vddd vddd 0 {vddd}",
        f"Vcm cm 0 {vdd / 2}",
        f"Vpre inp_pre cm pwl(0 {-LARGE_V / 2} 2.4n {-LARGE_V / 2} 2.45n 0)",
        "Vinp inp_src inp_pre 0",
        "Einn inn_src cm inp_src cm -1",
        "Rinp inp_src inp 100",
        "Rinn inn_src inn 100",
        f"Vclk clk_src 0 pulse(0 {vddd} 0.2n 50p 50p 1.2n 2.5n)",
        "Xbclk clk clk_src vddd 0 sg13g2_buf_4",
        "Xbcen cen vddd vddd 0 sg13g2_buf_1",
        "Xbzero zero 0 vddd 0 sg13g2_buf_1",
        "Xcmp inp inn clk cen q qb op on clkc vdd 0 comparator",
        *[f"Xmux{j} op on q qb clkc zero zero zero zero zero e{j} d{j} le{j} ld{j} vdd 0 ovmux"
          for j in range(4)],
        "Xlq q_l q vddd 0 sg13g2_buf_4",
        "Xwop op 0 cparasitic c=5f",
        "Xwon on 0 cparasitic c=5f",
        "Xwq q 0 cparasitic c=4f",
        "Xwqb qb 0 cparasitic c=2f",
        "Xwclkc clkc 0 cparasitic c=6f",
        ".control",
        "save v(op) v(on) v(clkc)",
        f"let half = {vdd / 2}",
        "let positive = 0",
        "let resolved = 0",
        "",
        "* balance: the input at which the outputs are level when CLKC falls",
        "let lo = -2e-3",
        "let hi = 2e-3",
        "let half_input = lo / 2",
        *trial,
        'echo "positive_at_low $&positive"',
        "let half_input = hi / 2",
        *trial,
        'echo "positive_at_high $&positive"',
        "repeat 14",
        "  let half_input = (lo + hi) / 4",
        *trial,
        "  if positive",
        "    let hi = (lo + hi) / 2",
        "  else",
        "    let lo = (lo + hi) / 2",
        "  end",
        "end",
        "let balance = (lo + hi) / 2",
        'echo "balance $&balance"',
        "",
        "* edge: the smallest step above balance that one output crosses in time",
        "let lo = -7",
        "let hi = -2",
        "let half_input = (balance + 10^lo) / 2",
        *trial,
        'echo "resolved_at_low $&resolved"',
        "let half_input = (balance + 10^hi) / 2",
        *trial,
        'echo "resolved_at_high $&resolved"',
        "repeat 10",
        "  let half_input = (balance + 10^((lo + hi) / 2)) / 2",
        *trial,
        "  if resolved",
        "    let hi = (lo + hi) / 2",
        "  else",
        "    let lo = (lo + hi) / 2",
        "  end",
        "end",
        "let edge = balance + 10^((lo + hi) / 2)",
        'echo "edge $&edge"',
        ".endc",
        ".end",
    ]) + "\n"


def fallback_deck(vdd, vddd, header, netlist, kit_cells, library, band_v, edge_v, table):
    """Comparator, capture latches, drivers of C3..C0 and the co-simulated
    logic, with the comparator input driven by the bench."""
    points = input_wave(vdd, band_v, edge_v)
    pos = " ".join(f"{t:.5e} {vdd / 2 + v / 2:.9g}" for t, v in points)
    neg = " ".join(f"{t:.5e} {vdd / 2 - v / 2:.9g}" for t, v in points)
    inputs = ["RST_N", "PHASE2", "PHASE1", "PHASE0", "CLK", "Q",
              "LE3", "LE2", "LE1", "LE0", "LD3", "LD2", "LD1", "LD0"]
    outputs = (["SAMPLE", "CEN"] + [f"ARM{j}" for j in (3, 2, 1, 0)]
               + [f"SEL{j}" for j in (3, 2, 1, 0)]
               + [f"E{j}" for j in (7, 6, 5, 4)] + [f"RE{j}" for j in (3, 2, 1, 0)]
               + [f"D{j}" for j in (7, 6, 5, 4)] + [f"RD{j}" for j in (3, 2, 1, 0)]
               + [f"DOUT{m}" for m in range(8, -1, -1)] + ["DVALID"])
    driven = (["SAMPLE", "CEN"] + [f"ARM{j}" for j in (3, 2, 1, 0)]
              + [f"SEL{j}" for j in (3, 2, 1, 0)] + [f"RE{j}" for j in (3, 2, 1, 0)]
              + [f"RD{j}" for j in (3, 2, 1, 0)] + [f"DOUT{m}" for m in OVERLAPPED] + ["DVALID"])
    strength = {"SAMPLE": "4", "CEN": "2"}

    lines = ["wessar overlap fallback: decisions left to the capture latches",
             f".include {header}", f".include {netlist}", f".include {kit_cells}", ""]
    lines += [
        "* supplies ramped from zero",
        f"Vdda VDDA 0 pwl(0 0 0.3n {vdd})",
        f"Vddd VDDD 0 pwl(0 0 0.3n {vddd})",
        "Xvcm VDDA 0 VCM VDDA VDDA 0 vcmgen",
        "",
        "* comparator input through 100 ohm per side",
        f"Vinp inp_src 0 pwl({pos})",
        f"Vinn inn_src 0 pwl({neg})",
        "Rinp inp_src INP 100",
        "Rinn inn_src INN 100",
        "",
        "* 400 MHz clock through a real driver, reset, PHASE = 7",
        f"Vclk clk_src 0 pulse(0 {vddd} {CLOCK_DELAY:.4e} 50p 50p 1.2n {PERIOD:.4e})",
        "Xck1 clk_buf clk_src VDDD 0 sg13g2_buf_2",
        "Xck2 CLK clk_buf VDDD 0 sg13g2_buf_8",
        f"Vrst RST_N 0 pwl(0 0 {RELEASE - 0.1e-9:.4e} 0 {RELEASE:.4e} {vddd})",
        "Xph2 PHASE2 VDDD VDDD 0 sg13g2_buf_1",
        "Xph1 PHASE1 VDDD VDDD 0 sg13g2_buf_1",
        "Xph0 PHASE0 VDDD VDDD 0 sg13g2_buf_1",
        "",
        "* comparator, capture latches and drivers of C3..C0",
        "Xcmp INP INN CLK CEN Q QB OP ON CLKC VDDA 0 comparator",
    ]
    for j in (3, 2, 1, 0):
        lines.append(f"Xmux{j} OP ON Q QB CLKC ARM{j} SAMPLE SEL{j} RE{j} RD{j} E{j} D{j} LE{j} LD{j} VDDA 0 ovmux")
    for j, units in zip((3, 2, 1, 0), (8, 4, 2, 1)):
        lines.append(f"Xdrv{j} E{j} D{j} UP{j} UPB{j} DN{j} DNB{j} CMG{j} VCM VDDA 0 refdrv units={units}")
    lines += [
        "",
        "* estimated wire loads between blocks",
        "Xwsample SAMPLE 0 cparasitic c=8f",
        "Xwcen CEN 0 cparasitic c=3f",
        "Xwclkc CLKC 0 cparasitic c=6f",
        "Xwq Q 0 cparasitic c=4f",
        "Xwqb QB 0 cparasitic c=2f",
        "Xwop OP 0 cparasitic c=5f",
        "Xwon ON 0 cparasitic c=5f",
    ]
    for j in (3, 2, 1, 0):
        lines += [f"Xwe{j} E{j} 0 cparasitic c=2f", f"Xwd{j} D{j} 0 cparasitic c=2f"]
    lines += ["", "* logic inputs, each loaded by one kit buffer"]
    for name in inputs:
        lines.append(f"Xin{name.lower()} {name}_buf {name} VDDD 0 sg13g2_buf_1")
    lines += [
        f"Ainputs [{' '.join(n + '_buf' for n in inputs)}] [{' '.join(n + '_dig' for n in inputs)}] logic_in",
        "",
        "* co-simulated logic with the channel's output timing",
        f"Alogic [{' '.join(n + '_dig' for n in inputs)}] [{' '.join(n + '_dig' for n in outputs)}] logic_cosim",
        f'.model logic_cosim d_cosim(simulation="{library}" delay=1p)',
        f".include {ROOT / 'spice' / 'logic_timing.sp'}",
        f"Aoutputs [{' '.join(n + '_dig' for n in driven)}] [{' '.join(n + '_ramp' for n in driven)}] logic_out",
    ]
    for name in driven:
        lines.append(f"Xout{name.lower()} {name} {name}_ramp VDDD 0 sg13g2_buf_{strength.get(name, '1')}")
    lines += ["Xlv dvalid_l DVALID VDDD 0 sg13g2_buf_1"]
    lines += [f"Xldout{m} dout{m}_l DOUT{m} VDDD 0 sg13g2_buf_1" for m in OVERLAPPED]
    saved = " ".join(f"v({name.upper()})" for name in SIGNALS)
    lines += [
        "",
        "* loosen reltol for the co-simulated logic, as the channel benches do, and take KLU",
        ".option reltol=1e-3 klu",
        ".control",
        f"save {saved}",
        f"tran 50p {stop_time():.5e} uic",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {table} {saved}",
        'echo "fallback deck done"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_boundary(text):
    """Balanced and edge inputs from the bisections, checked against their
    end points."""
    names = ("balance", "edge", "positive_at_low", "positive_at_high",
             "resolved_at_low", "resolved_at_high")
    found = {}
    for line in (text or "").splitlines():
        words = line.split()
        if words and words[0] in names:
            if len(words) != 2 or words[0] in found:
                raise ValueError(f"garbled bisection line: {line.strip()!r}")
            try:
                found[words[0]] = float(words[1])
            except ValueError:
                raise ValueError(f"garbled bisection line: {line.strip()!r}") from None
    if set(found) != set(names):
        raise ValueError(f"bisection incomplete, found {sorted(found)}")
    if found["positive_at_low"] != 0 or found["positive_at_high"] != 1:
        raise ValueError("the comparator must take -2 mV as negative and +2 mV as positive")
    if found["resolved_at_low"] != 0 or found["resolved_at_high"] != 1:
        raise ValueError("the comparator must resolve 10 mV above balance in time, "
                         "and not 0.1 uV above it")
    if not found["balance"] < found["edge"]:
        raise ValueError("the edge input must lie above the balanced one")
    return found["balance"], found["edge"]


def _crossings(t, v, level, rising):
    if rising:
        index = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        index = np.nonzero((v[:-1] >= level) & (v[1:] < level))[0]
    return t[index] + (level - v[index]) / (v[index + 1] - v[index]) * (t[index + 1] - t[index])


def logic_level(t, v, time, vdd):
    """0 or 1 at time, or None between 30% and 70% of the supply."""
    value = float(np.interp(time, t, v))
    if value < 0.3 * vdd:
        return 0
    if value > 0.7 * vdd:
        return 1
    return None


def check(waves, vdd, conversions=CONVERSIONS):
    """Compare what moved each overlapped capacitor with what the register
    and the output register stored. Returns the mismatches, the fallbacks
    seen where a residue sat inside the band, the band residues that fired
    both RZ outputs instead, and a line for each bit."""
    for name in ["time"] + SIGNALS:
        if name not in waves:
            raise ValueError(f"waveform {name} is missing")
    t = np.asarray(waves["time"], dtype=float)
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("time must increase strictly")
    half = vdd / 2
    clock = _crossings(t, waves["clk"], half, True)
    samples = _crossings(t, waves["sample"], half, True)
    valid = _crossings(t, waves["dvalid"], half, True)
    clkc_rise = _crossings(t, waves["clkc"], half, True)
    clkc_fall = _crossings(t, waves["clkc"], half, False)
    if samples.size < len(conversions) or valid.size < len(conversions):
        raise ValueError(f"{samples.size} SAMPLE and {valid.size} DVALID pulses "
                         f"for {len(conversions)} conversions")

    mismatches, fallbacks, both, report = 0, 0, 0, []
    for c, conversion in enumerate(conversions):
        after = clock[clock > samples[c]]
        if after.size < CLOCKS:
            raise ValueError(f"conversion {c + 1} runs past the end of the waveforms")
        edges = after[:CLOCKS]
        read = valid[valid > edges[0]]
        if read.size == 0:
            raise ValueError(f"conversion {c + 1} has no DVALID")
        read_time = read[0] + 1.2e-9
        if read_time > t[-1]:
            raise ValueError(f"conversion {c + 1} is read after the end of the waveforms")

        for m in OVERLAPPED:
            j = m - 1
            k = EVALUATION[m]

            # Take this evaluation's CLKC pulse and the RZ outputs within it
            rise = clkc_rise[(clkc_rise > edges[k]) & (clkc_rise < edges[k] + PERIOD)]
            fall = clkc_fall[(clkc_fall > edges[k]) & (clkc_fall < edges[k] + PERIOD)]
            if rise.size != 1 or fall.size != 1:
                raise ValueError(f"conversion {c + 1}: no single CLKC pulse in clock {k}")
            window = (t >= rise[0]) & (t <= fall[0])
            fired = int(np.max(waves["op"][window]) > half) + int(np.max(waves["on"][window]) > half)
            outcome = ("fallback", "resolved", "both RZ outputs fired")[fired]
            late = ""
            if conversion[m] == "band":
                fallbacks += fired == 0
                both += fired == 2
            if conversion[m] == "edge":
                crossing = [x for name in ("op", "on")
                            for x in _crossings(t, waves[name], half, True)
                            if rise[0] < x < fall[0] + PERIOD / 2]
                late = (f", RZ output crossed {(crossing[0] - fall[0]) * 1e9:+.3f} ns from CLKC falling"
                        if crossing else ", RZ outputs stayed low")

            # Read the capacitor's drive at each later evaluation
            moved = set()
            for later in range(k + 1, EVALUATION[0] + 1):
                pulse = clkc_rise[(clkc_rise > edges[later]) & (clkc_rise < edges[later] + PERIOD)]
                if pulse.size != 1:
                    raise ValueError(f"conversion {c + 1}: no single CLKC pulse in clock {later}")
                at = pulse[0] + 0.2e-9
                moved.add((logic_level(t, waves[f"e{j}"], at, vdd),
                           logic_level(t, waves[f"d{j}"], at, vdd)))

            # Read the register after it took the latch, and the output code
            taken = edges[k + 2] + 0.88 * PERIOD
            stored = (logic_level(t, waves[f"re{j}"], taken, vdd),
                      logic_level(t, waves[f"rd{j}"], taken, vdd))
            code_bit = logic_level(t, waves[f"dout{m}"], read_time, vdd)

            drive = moved.pop() if len(moved) == 1 else None
            good = (drive is not None and drive[0] == 1 and stored == drive
                    and code_bit == drive[1])
            mismatches += not good
            report.append(
                f"conversion {c + 1} D{m} ({conversion[m] if isinstance(conversion[m], str) else 'large'}): "
                f"{outcome}{late}; "
                f"moved {drive if drive is not None else 'changing'}, register {stored}, "
                f"DOUT {code_bit}: {'match' if good else 'MISMATCH'}")
    return mismatches, fallbacks, both, report


def read_waves(path):
    """Columns of a wrdata file with vector names, keyed by lower-case name."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    table = measure.read_table(path)
    if table.shape[1] != len(names):
        raise ValueError(f"{path} has {len(names)} names for {table.shape[1]} columns")
    waves = {}
    for index, name in enumerate(names):
        key = name.lower()
        if key.startswith("v(") and key.endswith(")"):
            key = key[2:-1]
        waves[key] = table[:, index]
    return waves


def main():
    try:
        folder, header, netlist, vdd, vddd, kit = deck_run.environment()
        library = ROOT / "build/logic/wessar_cosim.so"
        if not library.is_file():
            raise ValueError(f"no logic library at {library}, run make logic-lib")

        # Find the balanced input and the one that resolves as CLKC falls
        band, edge = read_boundary(deck_run.simulate(
            folder, "fallback_boundary", boundary_deck(vdd, vddd, header, netlist, kit)))
        print(f"after a negative decision the comparator is balanced at {band * 1e3:+.5f} mV "
              f"and resolves {edge * 1e3:+.5f} mV as CLKC falls")

        # Convert with residues in the band and at its edge
        table = folder / "fallback.txt"
        deck_run.simulate(folder, "fallback", fallback_deck(
            vdd, vddd, header, netlist, kit, library, band, edge, table))
        mismatches, fallbacks, both, report = check(read_waves(table), vdd)
    except (KeyError, ValueError) as problem:
        print(f"overlap_fallback: {problem}", file=sys.stderr)
        return 1

    for line in report:
        print(line)
    print(f"mismatches = {mismatches}")
    print(f"fallbacks_seen = {fallbacks}")
    print(f"both_fired = {both}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
