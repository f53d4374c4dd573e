#!/usr/bin/env python3
"""Near-Nyquist sine through the whole channel."""

import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import deck_run  # noqa: E402
import measure  # noqa: E402

CONVERSIONS = 16
FS_HZ = 25e6
FIN_HZ = FS_HZ * 7 / 16
PERIOD = 1 / FS_HZ

# Two decks run at once, each under the 20 minutes a run may take, as (samples
# the sine is advanced by, conversions). The second starts from its own reset,
# and its first conversion stands for the one before its share, so every kept
# sample follows the conversion it follows in one long run.
SHARES = [(0, 8), (7, 9)]
KEEP = [(0, 8), (1, 9)]

# Power is averaged over conversions 3 to 16, from the second DVALID of the
# first deck and the first of the second
POWER_FROM = [2, 1]

# Settings of this deck
# KLU factors the channel's matrix in about a third of the default solver's
# time. Around each sampling edge trtol stays where the logic's XSPICE devices
# put it (1): a looser one there moves the sampling edge by a few picoseconds,
# which the sine's slope turns into held samples more than 0.1 LSB off. Away
# from it the input is held or does not matter, and trtol is 5, as on the
# channel decks with DC inputs.
SETTINGS = [".option reltol=1e-3 klu"]
TRTOL_EDGE = 1
TRTOL_HELD = 5

# SAMPLE falls on the falling clock edge 12.275 ns after the release of RST_N
# and every conversion after it; the edge window opens 1.25 ns before that
# clock edge, while SAMPLE is still high, and closes 2.75 ns after it, past the
# sampler's turn-off at every corner (1.3 ns after the edge at ss_cold).
SAMPLE_EDGE_S = 12.275e-9
WINDOW_BEFORE_S = 1.25e-9
WINDOW_AFTER_S = 2.75e-9


def edge_windows(conversions):
    """(open, close) of each sampling edge's window, in seconds after the
    release of RST_N."""
    return [(SAMPLE_EDGE_S + k * PERIOD - WINDOW_BEFORE_S, SAMPLE_EDGE_S + k * PERIOD + WINDOW_AFTER_S)
            for k in range(conversions)]


def stepping(conversions):
    """Control lines that run the transient at TRTOL_HELD and stop at each
    window's edges to run it at TRTOL_EDGE inside."""
    lines = [f"set xtrtol={TRTOL_HELD}"]
    for number, (start, stop) in enumerate(edge_windows(conversions)):
        lines.append(f"let topen = trelease + {start:.6e}")
        lines.append("stop when time > $&topen")
        lines.append("tran 50p $&tstop uic" if number == 0 else "resume")
        lines += [f"set xtrtol={TRTOL_EDGE}", "delete all", f"let tclose = trelease + {stop:.6e}",
                  "stop when time > $&tclose", "resume", f"set xtrtol={TRTOL_HELD}", "delete all"]
    lines.append("resume")
    return lines


def window_check(conversions):
    """Control lines that print each SAMPLE fall's place in its window, as a
    fraction of the window (0 at its opening, 1 at its close)."""
    lines = []
    for number, (start, stop) in enumerate(edge_windows(conversions), 1):
        lines += [f"meas tran tsample{number} when v(xdut.sample)=$&hd fall={number}",
                  f"let place = (tsample{number} - trelease - {start:.6e}) / {stop - start:.6e}",
                  f'echo "sampling_edge {number} place $&place"']
    return lines


def phase_degrees(shift):
    """Phase of the input sine that moves its samples shift periods on."""
    return (360.0 * FIN_HZ * shift * PERIOD) % 360.0


def deck(vdd, header, netlist, kit_cells, shift, conversions, power_from, timing):
    """Deck of conversions samples of the sine from sample shift + 1, after
    the channel's reset. timing adds the clock-to-output and comparator clock
    measurements."""
    lines = [f"wessar convert: {conversions} samples of a near-Nyquist sine from sample {shift + 1}",
             f".include {header}", f".include {netlist}", f".include {kit_cells}"]
    lines += deck_run.expand(HERE / "channel_fixture.sp")
    lines += deck_run.expand(HERE / "channel_reset.sp")
    lines += [
        ".csparam trelease={trelease}",
        "",
        "* -1 dBFS at 25 MHz * 7/16 through 100 ohm per side",
        f".param fin={FIN_HZ:.6g}",
        ".param amp={0.5*vdd*pow(10, -1/20)}",
        f"Vsigp srcp 0 sin({{vdd/2}} {{amp}} {{fin}} 0 0 {phase_degrees(shift):.6g})",
        f"Vsign srcn 0 sin({{vdd/2}} {{-amp}} {{fin}} 0 0 {phase_degrees(shift):.6g})",
        "Rsp srcp vinp 100",
        "Rsn srcn vinn 100",
        "",
    ]
    lines += SETTINGS
    lines += [
        ".control",
        "save vdda#branch vrefp#branch v(half) v(halfd) v(clk) v(dvalid)",
        "+ v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)",
        "+ v(xdut.arm3) v(xdut.clkc) v(xdut.sample)",
        f"let tstop = trelease + {conversions * PERIOD + 10.5e-9:.4e}",
    ]
    lines += stepping(conversions)
    lines += [
        "rusage all",
        "let h = v(half)[0]",
        "let vsup = 2*h",
        f"let conversions = {conversions}",
        f"source {HERE / 'read_codes.ngs'}",
        "",
        "* each SAMPLE fall inside its window of trtol 1",
    ]
    lines += window_check(conversions)
    lines += [
        "",
        "* supply currents over whole conversions",
        f"meas tran tfirst when v(dvalid)=$&hd rise={power_from}",
        f"meas tran tlast when v(dvalid)=$&hd rise={conversions}",
        "meas tran idda avg vdda#branch from=$&tfirst to=$&tlast",
        "meas tran irefp avg vrefp#branch from=$&tfirst to=$&tlast",
        "let span = tlast - tfirst",
        "let current = idda + irefp",
        'echo "span_s = $&span"',
        'echo "current_a = $&current"',
    ]
    if timing:
        lines += [
            "",
            "* clock-to-output at the pin, and clock to CLKC",
            "meas tran tarm when v(xdut.arm3)=$&hd rise=1",
            "let tsearch = tarm - 1.25n",
            "meas tran tclk when v(clk)=$&hd rise=1 td=$&tsearch",
            "let tq = (tarm - tclk)*1e9",
            'echo "t_q_ns = $&tq"',
            "meas tran tclkc when v(xdut.clkc)=$&h rise=1",
            "let tsearch = tclkc - 1.25n",
            "meas tran tclk2 when v(clk)=$&hd rise=1 td=$&tsearch",
            "let td = (tclkc - tclk2)*1e9",
            'echo "t_d_ns = $&td"',
            "meas tran tclkcfall when v(xdut.clkc)=$&h fall=1 td=$&tclkc",
            "let clkc_high = (tclkcfall - tclkc)*1e9",
            'echo "clkc_high_ns = $&clkc_high"',
            "",
            "* SAMPLE falling at the sampler to the first evaluation",
            "meas tran tsfall when v(xdut.sample)=$&hd fall=1",
            "meas tran tfirsteval when v(xdut.clkc)=$&h rise=1 td=$&tsfall",
            "let tfe = (tfirsteval - tsfall)*1e9",
            'echo "t_first_eval_ns = $&tfe"',
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def printed(text, name):
    """Value of a 'name = number' line that a deck printed once."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{name} printed {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise ValueError(f"garbled {name}: {found[0]!r}") from None


# SAMPLE must cross mid-rail at least 1.25 ns after a window opens and 1 ns
# before it closes, so that the sampler turns off inside it
PLACE_RANGE = (WINDOW_BEFORE_S / (WINDOW_BEFORE_S + WINDOW_AFTER_S),
               1 - 1e-9 / (WINDOW_BEFORE_S + WINDOW_AFTER_S))


def check_windows(text, conversions):
    """Raise ValueError unless the deck printed the place of each of its
    conversions' SAMPLE falls, and each lies inside PLACE_RANGE."""
    found = re.findall(r"^sampling_edge (\d+) place (\S+)\s*$", text, re.MULTILINE)
    if [int(number) for number, _ in found] != list(range(1, conversions + 1)):
        raise ValueError(f"{len(found)} sampling edges placed, not {conversions}")
    for number, value in found:
        try:
            place = float(value)
        except ValueError:
            raise ValueError(f"garbled place of sampling edge {number}: {value!r}") from None
        if not PLACE_RANGE[0] <= place <= PLACE_RANGE[1]:
            raise ValueError(f"sampling edge {number} at {place:.3f} of its window, "
                             f"outside {PLACE_RANGE[0]:.3f} to {PLACE_RANGE[1]:.3f}")


def combine(logs, vdd):
    """Codes of the whole sine and the analog power, from the logs of the
    shares in order. Each share's power is weighted by the time it spans, and
    its leading conversion is dropped."""
    if len(logs) != len(SHARES):
        raise ValueError(f"{len(logs)} logs for {len(SHARES)} decks")
    codes, charge, span = [], 0.0, 0.0
    for text, (_, conversions), (first, last) in zip(logs, SHARES, KEEP):
        share = measure.codes_from_log(text, conversions)
        codes += list(share[first:last])
        seconds = printed(text, "span_s")
        if seconds <= 0:
            raise ValueError(f"a deck spans {seconds} s between its DVALID pulses")
        charge += printed(text, "current_a") * seconds
        span += seconds
    if len(codes) != CONVERSIONS:
        raise ValueError(f"{len(codes)} codes kept, not {CONVERSIONS}")
    return codes, -charge / span * vdd * 1e3


def main():
    try:
        folder, header, netlist, vdd, _, kit = deck_run.environment()
        texts = {f"convert_{number}": deck(vdd, header, netlist, kit, shift, conversions, start, number == 0)
                 for number, ((shift, conversions), start) in enumerate(zip(SHARES, POWER_FROM))}
        outputs = deck_run.simulate_all(folder, texts, len(texts))
        logs = [outputs[name] for name in texts]
        for text, (_, conversions) in zip(logs, SHARES):
            check_windows(text, conversions)
        codes, power = combine(logs, vdd)
        fit = measure.sine_fit(codes, FIN_HZ, FS_HZ)
        timing = {name: printed(logs[0], name) for name in ("t_q_ns", "t_d_ns", "clkc_high_ns", "t_first_eval_ns")}
    except (OSError, ValueError) as problem:
        print(f"convert: {problem}", file=sys.stderr)
        return 1

    # Report the codes against the fit
    for number, code in enumerate(codes, 1):
        print(f"conversion {number} code {int(code)}")
    print("fitted amplitude %.2f LSB, offset %.2f" % (fit.amplitude, fit.offset))
    print(f"max_err_lsb = {fit.max_err_lsb:.4f}")
    print(f"p_analog_mw = {power:.6g}")
    for name, value in timing.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
