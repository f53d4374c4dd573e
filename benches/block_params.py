#!/usr/bin/env python3
"""Model parameters from block simulations."""

import math
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import deck_run  # noqa: E402

BOLTZMANN = 1.380649e-23
BITS = 8
AC_HZ = 1e6
BOOT_STEP_V = 0.01
FULL_STEP_LSB = 1.8 * 256
SAMPLE_WINDOW_S = 5e-9

# the cdac's drive nets, in port order after the references and VCM
DRIVES = ["up", "upb", "dn", "dnb", "cmg"]


def figures(text, names):
    """Read 'name = number' lines; every name must be there once at least."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"{match.group(1)} is not a number: {match.group(2)!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError("not printed: " + ", ".join(missing))
    for name, value in found.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
    return found


def includes(title, header, netlist, kit):
    return [title, f".include {header}", f".include {netlist}", f".include {kit}"]


def bench_body(name):
    """A bench deck without its title line, its project includes inlined."""
    return deck_run.expand(HERE / name)[1:]


def cdac_lines(vdd):
    """The cdac with the comparator on its top plates, every bit at VCM."""
    ports = " ".join(f"{drive}{j}" for j in reversed(range(BITS)) for drive in DRIVES)
    lines = [
        f"Vrp vrefp 0 {vdd} ac 1",
        "Vrn vrefn 0 0",
        f"Vcm vcm 0 {vdd / 2}",
        f"Vdd vdd 0 {vdd}",
        "Vclk clk 0 0",
        "Iinj 0 topp dc 0 ac 0",
        "Rbp topp vcm 1e12",
        "Rbn topn vcm 1e12",
        "Xcmp topp topn clk clk q qb op on clkc vdd 0 comparator",
        f"Xdac topp topn vrefp vrefn vcm {ports} vdd 0 cdac",
    ]
    for j in range(BITS):
        lines += [f"Vup{j} up{j} 0 0", f"Vupb{j} upb{j} 0 {vdd}", f"Vdn{j} dn{j} 0 0",
                  f"Vdnb{j} dnb{j} 0 {vdd}", f"Vcmg{j} cmg{j} 0 {vdd + 0.6}"]
    return lines


def weights_deck(vdd, header, netlist, kit):
    """AC transfer from VREFP to each top plate, one bit moved at a time."""
    # The boosted VCM gates stand at vdd + 0.6 V: the AC operating point only
    # needs the switches on, and the drivers' boost has no DC solution.
    # Start each operating point with gmin stepping, because the plain Newton
    # start never converges on the floating top plates and only costs time.
    # Gmin steps of 100 instead of 10 reach the same point in fewer iterations.
    # Leave KLU off here, because with it the operating points stall for minutes.
    lines = includes("wessar model: cdac bit weights", header, netlist, kit) + cdac_lines(vdd)
    lines += [".option noopiter gminfactor=100", ".control", "save v(topp) v(topn)"]
    for j in range(BITS):
        lines += [
            f"alter vup{j} = {vdd}", f"alter vupb{j} = 0", f"alter vcmg{j} = 0",
            f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
            f"let kp = mag(v(topp))",
            f"let kx = mag(v(topn))",
            f'echo "kpp{j} = $&kp"', f'echo "knp{j} = $&kx"',
            f"alter vup{j} = 0", f"alter vupb{j} = {vdd}", f"alter vdn{j} = {vdd}", f"alter vdnb{j} = 0",
            f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
            f"let kn = mag(v(topn))",
            f"let kx = mag(v(topp))",
            f'echo "knn{j} = $&kn"', f'echo "kpn{j} = $&kx"',
            f"alter vdn{j} = 0", f"alter vdnb{j} = {vdd}", f"alter vcmg{j} = {vdd + 0.6}",
            "destroy all",
        ]
    lines += [
        "alter @vrp[acmag] = 0",
        "alter @iinj[acmag] = 1",
        f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
        f"let ctotal = 1 / (2 * pi * {AC_HZ:g} * mag(v(topp)))",
        'echo "ctotal = $&ctotal"',
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def boot_deck(vdd, header, netlist, kit):
    """Charge that the sampler in hold takes from the top plate for a small step."""
    mid = vdd / 2
    lines = includes("wessar model: sampler load on the top plate", header, netlist, kit) + [
        f"Vdd vdd 0 pwl(0 0 0.3n {vdd})",
        f"Vin vin 0 {mid}",
        "Vsample sample 0 0",
        f"Vout out 0 pwl(0 {mid} 20n {mid} 20.5n {mid + BOOT_STEP_V})",
        "Xboot vin out sample vdd 0 bootstrap",
        ".control",
        "save vout#branch",
        "tran 5p 31n 0 50p uic",
        "meas tran qleak integ i(vout) from=9n to=19n",
        "meas tran qstep integ i(vout) from=20n to=30n",
        f"let cboot = abs(qstep - qleak) / {BOOT_STEP_V}",
        'echo "cboot = $&cboot"',
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def ktc_deck(vdd, cboot, header, netlist, kit):
    """Output noise of one top plate sampled through the source and the switch."""
    # The 100 ohm source and the switch stand as 250 ohm (150 ohm is the switch's
    # R_on budget), because the bootstrap's boosted gate has no DC operating
    # point. The integrated noise does not depend on that resistance, but it
    # holds the bottom-plate switches' noise too, about twice kT/C of the top.
    lines = includes("wessar model: sampled noise", header, netlist, kit) + cdac_lines(vdd)
    lines = [line for line in lines if not line.startswith(("Rbp", "Iinj"))]
    lines = [line.replace(" ac 1", "") for line in lines]
    lines += [
        "Vnoise src vcm 0 ac 1",
        "Rsamp src topp 250",
        f"Cboot topp 0 {cboot:.6e}",
        ".control",
        "noise v(topp) vnoise dec 20 1e3 1e13",
        "setplot noise2",
        "let ktc = onoise_total",
        'echo "ktc_v = $&ktc"',
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def comparator_noise_deck(vdd, header, netlist, kit):
    """Input-referred noise density of the comparator while it integrates."""
    # The pair drains are held halfway down their integration swing, a quarter
    # of VDD below it, through noiseless 1 ohm resistors, so the DC point is
    # that of the pair integrating and not the latch's metastable point.
    lines = includes("wessar model: comparator noise density", header, netlist, kit) + [
        f"Vdd vdd 0 {vdd}",
        f"Vcm cm 0 {vdd / 2}",
        "Vinp inp cm 0 ac 1",
        "Einn inn cm inp cm -1",
        f"Vclk clk 0 {vdd}",
        "Xdut inp inn clk clk q qb op on clkc vdd 0 comparator",
        f"Vhp hp 0 {0.75 * vdd}",
        f"Vhn hn 0 {0.75 * vdd}",
        "Rhp hp xdut.dp 1 noisy=0",
        "Rhn hn xdut.dn 1 noisy=0",
        ".control",
        "noise v(xdut.dp, xdut.dn) vinp lin 1 10e6 10e6",
        "setplot noise1",
        "let density = inoise_spectrum",
        'echo "density_v = $&density"',
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def comparator_window_deck(vdd, vddd, header, netlist, kit):
    """Integration time: CLKC rising to the pair drains a quarter of VDD down."""
    # Stop on the first point past the drains' crossing, which is all the figure needs.
    lines = includes("wessar model: comparator integration time", header, netlist, kit) + [
        f"Vdd vdd 0 {vdd}",
        f"Vddd vddd 0 {vddd}",
        f"Vcm cm 0 {vdd / 2}",
        "Vinp inp cm 1m",
        "Einn inn cm inp cm -1",
        f"Vclk clk_src 0 pulse(0 {vddd} 1n 50p 50p 1.2n 2.5n)",
        "Xbclk clk clk_src vddd 0 sg13g2_buf_4",
        "Xdut inp inn clk vddd q qb op on clkc vdd 0 comparator",
        ".control",
        "save v(clkc) v(xdut.dp)",
        f"stop when v(xdut.dp) < {0.75 * vdd}",
        "tran 5p 2.5n",
        f"meas tran tclkc when v(clkc)={vdd / 2} rise=1",
        f"meas tran tdrain when v(xdut.dp)={0.75 * vdd} fall=1",
        "let window = tdrain - tclkc",
        'echo "window_s = $&window"',
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


HYSTERESIS_LEVELS_MV = [0.3, 0.1, 0.03, 0.01, 0.003]


def hysteresis_deck(vdd, vddd, header, netlist, kit, levels_mv=HYSTERESIS_LEVELS_MV, center_mv=0.0):
    """Smallest input about the offset that the comparator resolves from either held state."""
    # Each level takes four evaluations, 2.5 ns apart: +10 mV, -level, -10 mV,
    # +level, all about the offset found by the bisection (center_mv).
    points = []
    for k, level in enumerate(levels_mv):
        for step, value in enumerate((10.0, -level, -10.0, level)):
            start = 2.07e-9 + (4 * k + step) * 2.5e-9
            points.append((start, (center_mv + value) / 2e3))
    pwl = [f"0 {points[0][1]:.6e}"]
    for (start, value), (_, previous) in zip(points[1:], points[:-1]):
        pwl += [f"{start - 0.02e-9:.5e} {previous:.6e}", f"{start:.5e} {value:.6e}"]
    stop = 2.5e-9 * (4 * len(levels_mv) + 1)
    lines = includes("wessar model: comparator hysteresis", header, netlist, kit) + [
        f"Vdd vdd 0 {vdd}",
        f"Vddd vddd 0 {vddd}",
        f"Vcm cm 0 {vdd / 2}",
        "Vinp inp cm pwl(" + " ".join(pwl) + ")",
        "Einn inn cm inp cm -1",
        f"Vclk clk_src 0 pulse(0 {vddd} 2.5n 50p 50p 1.2n 2.5n)",
        "Xbclk clk clk_src vddd 0 sg13g2_buf_4",
        "Xbcen cen vddd vddd 0 sg13g2_buf_1",
        "Xdut inp inn clk cen q qb op on clkc vdd 0 comparator",
        "* the latch and four multiplexers as lumped loads",
        "Xlq q_l q vddd 0 sg13g2_buf_4",
        "Xwop op 0 cparasitic c=12f",
        "Xwon on 0 cparasitic c=12f",
        "Xwq q 0 cparasitic c=12f",
        "Xwqb qb 0 cparasitic c=12f",
        "Xwclkc clkc 0 cparasitic c=15f",
        ".control",
        "save v(q)",
        f"tran 10p {stop:.4e}",
        "let unresolved = 0",
    ]
    half = vdd / 2
    for k, level in enumerate(levels_mv):
        reads = [2.5e-9 + (4 * k + step) * 2.5e-9 + 2.4e-9 for step in range(4)]
        for step, when in enumerate(reads):
            lines.append(f"meas tran q{step} find v(q) at={when:.5e}")
        lines += [
            f"if q0 < {half} or q2 > {half}",
            "  let unresolved = max(unresolved, 10)",
            "end",
            f"if q1 > {half} or q3 < {half}",
            f"  let unresolved = max(unresolved, {level})",
            "end",
        ]
    lines += ["let unresolved_mv = unresolved", 'echo "unresolved_mv = $&unresolved_mv"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def wrapped(name, body_file, header, netlist, kit, prefix=()):
    """A bench deck under the model's title and includes, with prefix lines
    (options, a control block) ahead of the bench's own."""
    lines = includes(f"wessar model: {name}", header, netlist, kit) + list(prefix) + bench_body(body_file)
    return "\n".join(lines) + "\n"


def offset_settings(vdd):
    """Options and breakpoints ahead of the offset bench's own control block."""
    # Start each of the search's operating points with gmin stepping, because the
    # plain Newton start fails on the comparator's latch and only costs time.
    # Stop each comparison once the outputs have split to within a fifth of the
    # rails, because the latch then holds its decision to the end of the clock.
    high, low = 0.8 * vdd, 0.2 * vdd
    return [".option noopiter", ".control", f"stop when v(op) > {high:g} when v(on) < {low:g}",
            f"stop when v(on) > {high:g} when v(op) < {low:g}", ".endc"]


def differential_weights(values, ctotal):
    """Bit capacitances per side, each as it moves its own top plate against the other."""
    result = {}
    for side, other in (("p", "n"), ("n", "p")):
        caps = []
        for j in range(BITS):
            own = values[f"k{side}{side}{j}"]
            cross = values[f"k{other}{side}{j}"]
            if not 0 < own < 1 or not 0 <= cross < own:
                raise ValueError(f"bit {j} on side {side}: transfer {own} against {cross}")
            caps.append((own - cross) * ctotal)
        for j in range(1, BITS):
            if not 1.5 < caps[j] / caps[j - 1] < 2.5:
                raise ValueError(f"side {side}: bit {j} is {caps[j] / caps[j - 1]:.3f} times bit {j - 1}")
        result[side] = caps
    return result


def sampler_tau(err_lsb, window=SAMPLE_WINDOW_S, step_lsb=FULL_STEP_LSB):
    """Tracking time constant that leaves err_lsb of a full step after the window."""
    if not 0 < err_lsb < step_lsb:
        raise ValueError(f"settling error {err_lsb} LSB is outside (0, {step_lsb})")
    return window / math.log(step_lsb / err_lsb)


def comparator_noise(density, window):
    """RMS input noise of an integrator over the window: density * sqrt(1 / (2 window))."""
    if density <= 0 or window <= 0:
        raise ValueError(f"density {density} and window {window} must be positive")
    return density * math.sqrt(1 / (2 * window))


def extract(folder, header, netlist, kit, vdd, vddd, seed, corner):
    """Simulate the blocks at this corner and sample and return the model parameters."""
    def run(name, text, names):
        return figures(deck_run.simulate(folder, name, text), names)

    # cdac weights and top-plate load
    names = [f"k{a}{b}{j}" for a in "pn" for b in "pn" for j in range(BITS)] + ["ctotal"]
    ac = run("model_weights", weights_deck(vdd, header, netlist, kit), names)
    boot = run("model_boot", boot_deck(vdd, header, netlist, kit), ["cboot"])["cboot"]
    if not 0 < boot < 0.2 * ac["ctotal"]:
        raise ValueError(f"sampler load {boot} F is implausible")
    ctotal = ac["ctotal"] + boot
    caps = differential_weights(ac, ac["ctotal"])
    print(f"cdac: ctotal {ctotal * 1e15:.2f} fF, sampler load {boot * 1e15:.2f} fF, "
          f"C7 {caps['p'][7] * 1e15:.2f} / {caps['n'][7] * 1e15:.2f} fF", flush=True)

    # comparator offset, hysteresis and noise
    offset = run("model_offset", wrapped("offset", "comp_offset.sp", header, netlist, kit,
                                         prefix=offset_settings(vdd)), ["vos_mv"])
    band = run("model_hysteresis", hysteresis_deck(vdd, vddd, header, netlist, kit, center_mv=offset["vos_mv"]),
               ["unresolved_mv"])
    density = run("model_comparator_noise", comparator_noise_deck(vdd, header, netlist, kit),
                  ["density_v"])["density_v"]
    window = run("model_comparator_window", comparator_window_deck(vdd, vddd, header, netlist, kit),
                 ["window_s"])["window_s"]
    comp_noise = comparator_noise(density, window)
    print(f"comparator: offset {offset['vos_mv']:.3f} mV, unresolved {band['unresolved_mv']:.4f} mV, "
          f"noise {comp_noise * 1e6:.1f} uV rms over {window * 1e12:.0f} ps", flush=True)

    # sampled noise
    ktc = run("model_ktc", ktc_deck(vdd, boot, header, netlist, kit), ["ktc_v"])["ktc_v"]
    print(f"sampled noise {ktc * 1e6:.1f} uV rms a side "
          f"(kT/C of the top plate is {math.sqrt(BOLTZMANN * 300 / ctotal) * 1e6:.1f} uV at 300 K)", flush=True)

    # settling: sampler, MSB capacitor, overlapped capacitor
    track = run("model_sampler", wrapped("sampler", "model_sampler.sp", header, netlist, kit),
                ["track_err_lsb", "step_lsb", "gain"])
    steps = run("model_steps", wrapped("steps", "model_steps.sp", header, netlist, kit, prefix=[".option klu"]),
                ["window7_ns", "step7_lsb", "step3_lsb", "residual7", "residual3"])
    tau = sampler_tau(track["track_err_lsb"], SAMPLE_WINDOW_S, track["step_lsb"])
    if not 0.9 < track["gain"] < 1.02:
        raise ValueError(f"sampler gain {track['gain']} is implausible")
    print(f"settling: sampler gain {track['gain']:.5f}, tau {tau * 1e12:.0f} ps ({track['track_err_lsb']:.4f} LSB of "
          f"{track['step_lsb']:.0f}), C7 {steps['residual7']:.2e} of {steps['step7_lsb']:.1f} LSB "
          f"after {steps['window7_ns']:.3f} ns, C3 {steps['residual3']:.2e} of {steps['step3_lsb']:.2f} LSB",
          flush=True)

    return {
        "corner": corner,
        "seed": seed,
        "vdd": vdd,
        "vrefp": vdd,
        "vrefn": 0.0,
        "vcm": vdd / 2,
        "cdac": {side: {"weights_f": caps[side], "ctotal_f": ctotal} for side in ("p", "n")},
        "sampler": {"tau_s": tau, "gain": track["gain"], "ktc_v": ktc},
        "comparator": {"offset_v": offset["vos_mv"] * 1e-3, "noise_v": comp_noise,
                       "hysteresis_v": band["unresolved_mv"] * 1e-3},
        "settle": {"residual": [steps["residual3"]] * 4 + [steps["residual7"]] * 4},
    }
