#!/usr/bin/env python3
"""DNL of the extracted cdac from its simulated bit weights."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck_run  # noqa: E402

BITS = 8
CODES = 512
STEP = 10e-9
FIRST = 5e-9
UNIT = "w=6.5u l=6.5u"


def check_weights(weights):
    if len(weights) != BITS:
        raise ValueError(f"expected {BITS} weights (C7..C0), got {len(weights)}")
    for weight in weights:
        if not isinstance(weight, (int, float)) or not math.isfinite(weight) or weight <= 0:
            raise ValueError(f"weight {weight!r} is not a positive number")


def convert(level, weights):
    """Code of the VCM-based SAR for one input level, with an ideal comparator.

    D8 is the sign; decision D(j+1) then moves Cj against the residue.
    weights are the top-plate steps of C7..C0, in the unit of level.
    """
    check_weights(weights)
    residue, code = level, 0
    for bit in range(BITS, -1, -1):
        decision = residue > 0
        code |= decision << bit
        if bit > 0:
            moved = weights[BITS - bit]
            residue -= moved if decision else -moved
    return code


def transitions(weights):
    """Input level of every transition from code k to k + 1 (511 levels)."""
    check_weights(weights)
    levels = []
    for code in range(CODES - 1):
        flip = next(bit for bit in range(BITS + 1) if not (code >> bit) & 1)
        level = 0.0
        for bit in range(flip + 1, BITS + 1):
            moved = weights[BITS - bit]
            level += moved if (code >> bit) & 1 else -moved
        levels.append(level)
    return levels


def dnl(weights):
    """DNL in LSB of codes 1..510 after an endpoint fit of the transitions."""
    levels = transitions(weights)
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if lsb <= 0:
        raise ValueError("the transitions do not rise")
    return [(high - low) / lsb - 1 for low, high in zip(levels, levels[1:])]


def worst(values):
    """Largest magnitude, keeping its sign."""
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


def capacitors(netlist, cell="cdac"):
    """{(net, net): farads} of the plain capacitors in one subcircuit of a netlist."""
    found, inside = {}, False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise ValueError(f"unreadable capacitor: {line}")
            value = float(re.sub(r"(?i)f$", "e-15", words[3]))
            pair = tuple(sorted(words[1:3]))
            found[pair] = found.get(pair, 0.0) + value
    if not found:
        raise ValueError(f"no capacitors of {cell} in {netlist}")
    return found


def parasitics(caps, node, skip):
    """Sum of the capacitors on node, leaving out those to nets matching skip."""
    return sum(value for pair, value in caps.items()
               if node in pair and not re.fullmatch(skip, pair[0] if pair[1] == node else pair[1]))


def read_figures(text, names):
    """Values printed as 'name = number' by ngspice, each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{name} printed {len(found)} times")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise ValueError(f"{name} = {found[0]} is not a number") from None
    return values


def gate_sources(bit, start):
    """Reference switches of one bit: P side at VREFN and N side at VREFP, then swapped."""
    release, make = start, start + 0.5e-9
    edge = 50e-12
    high = "{vddd}"

    def wave(initial, at):
        final = "0" if initial == high else high
        return f"pwl(0 {initial} {at:.4e} {initial} {at + edge:.4e} {final})"

    # DN and DNB release the first state before UPB and UP make the second
    return [
        f"Vdn{bit} dn{bit}_src 0 {wave(high, release)}",
        f"Vdnb{bit} dnb{bit}_src 0 {wave('0', release)}",
        f"Vupb{bit} upb{bit}_src 0 {wave(high, make)}",
        f"Vup{bit} up{bit}_src 0 {wave('0', make)}",
    ] + [f"Xb{name}{bit} {name}{bit} {name}{bit}_src vddd 0 sg13g2_buf_4" for name in ("dn", "dnb", "upb", "up")]


def deck(header, netlist, kit_cells):
    ports = " ".join(f"up{b} upb{b} dn{b} dnb{b} 0" for b in range(BITS - 1, -1, -1))
    lines = ["cdac weights: each bit swapped between the references through its own switches",
             f".include {header}", f".include {netlist}", f".include {kit_cells}",
             "Vdda vdda 0 pwl(0 0 0.3n {vdd})",
             "Vddd vddd 0 pwl(0 0 0.3n {vddd})",
             "Vrp refp_src 0 pwl(0 0 0.3n {vdd})",
             "Rrp refp_src vrefp 5",
             "Rrn vrefn 0 5",
             "Vcm vcm 0 pwl(0 0 0.3n {vdd/2})",
             f"Xdut topp topn vrefp vrefn vcm {ports} vdda 0 cdac",
             "* sampler and comparator inputs, about 40 fF a side",
             "Xloadp topp 0 cap_cmim w=5u l=5u",
             "Xloadn topn 0 cap_cmim w=5u l=5u",
             "* unit capacitance, from the current of a 1 V/ns ramp",
             "Vunit unit 0 pwl(0 0 1n 1)",
             f"Xunit unit 0 cap_cmim {UNIT}"]
    for bit in range(BITS):
        lines += gate_sources(bit, FIRST + STEP * (BITS - 1 - bit))
    end = FIRST + STEP * BITS
    lines += [".control", "save v(topp) v(topn) i(vunit)", f"tran 10p {end:.4e} uic",
              "let vd = v(topp) - v(topn)",
              "meas tran iunit find i(vunit) at=0.5n",
              "let cunit = -iunit * 1e-9 * 1e15",
              'echo "unit_ff = $&cunit"']
    for bit in range(BITS):
        start = FIRST + STEP * (BITS - 1 - bit)
        lines += [f"meas tran before{bit} find vd at={start - 0.1e-9:.4e}",
                  f"meas tran after{bit} find vd at={start + STEP - 0.2e-9:.4e}",
                  f"let step{bit} = after{bit} - before{bit}",
                  f'echo "step{bit} = $&step{bit}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    try:
        folder, header, netlist, _, _, kit = deck_run.environment()

        # Simulate the weights
        text = deck_run.simulate(folder, "cdac_weights", deck(header, netlist, kit))
        names = ["unit_ff"] + [f"step{bit}" for bit in range(BITS)]
        figures = read_figures(text, names)
        weights = [figures[f"step{bit}"] for bit in range(BITS - 1, -1, -1)]

        # DNL and the parasitics of both sides
        errors = dnl(weights)
        caps = capacitors(netlist)
        unit = figures["unit_ff"] * 1e-15
        top = max(parasitics(caps, "TOPP", r"lsbp|bp\d"), parasitics(caps, "TOPN", r"lsbn|bn\d"))
        lsb = max(parasitics(caps, "lsbp", r"TOPP"), parasitics(caps, "lsbn", r"TOPN"))
    except (KeyError, ValueError, OSError) as problem:
        print(f"cdac_dnl: {problem}", file=sys.stderr)
        return 1

    print("weights_mv: " + " ".join(f"{1e3 * w:.4f}" for w in weights))
    print(f"dnl_lsb = {abs(worst(errors)):.4f}")
    print(f"dnl_code = {errors.index(worst(errors)) + 1}")
    print(f"cu_ff = {1e15 * unit:.3f}")
    print(f"cpar_top_ff = {1e15 * top:.3f}")
    print(f"cpar_top_pct = {100 * top / (16 * unit):.2f}")
    print(f"cpar_lsb_ff = {1e15 * lsb:.3f}")
    print(f"bridge_target_ff = {1e15 * (16 * unit + lsb) / 15:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
