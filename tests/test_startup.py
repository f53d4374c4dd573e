"""Tests of the start-up measurement of the startup bench, on ideal waveforms."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/startup.sp"

VDD = 1.2
TUP = 0.3
RELEASE = 82.5
RESTART = RELEASE + 125
BOOSTED = ["xbootp", "xbootn"] + [f"xdrv{j}" for j in range(7, -1, -1)]


def control_block(bench=BENCH):
    """The bench's .control section, with the project root put in."""
    text = Path(bench).read_text()
    match = re.search(r"^\.control$.*?^\.endc$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise ValueError(f"no .control section in {bench}")
    return match.group(0).replace("$ROOT", str(ROOT))


def _pwl(points):
    return " ".join(f"{t}n {v}" for t, v in points)


def deck(vcm, charged=None, samples=((7.9, 12.9),), vdda_ohm=4000, vrefp_ohm=12000, boosted=BOOSTED):
    """A stand-in channel: VCM from (ns, V) points, each boost capacitor full at
    5 ns unless charged gives another time, SAMPLE high over (start, stop) ns
    after release, and resistive loads on VDDA and VREFP."""
    charged = charged or {}
    lines = ["startup measurement on ideal waveforms",
             f".param tup={TUP}n trelease={RELEASE}n trestart={RESTART}n",
             ".csparam tup={tup}", ".csparam trelease={trelease}", ".csparam trestart={trestart}",
             f"Vhalf half 0 {VDD / 2}", f"Vhalfd halfd 0 {VDD / 2}",
             f"Vdda vdda 0 pwl(0 0 {TUP}n {VDD})", f"Rdda vdda 0 {vdda_ohm}",
             f"Vrefp vrefp 0 pwl(0 0 {TUP}n {VDD})", f"Rrefp vrefp 0 {vrefp_ohm}",
             "Vrefn vrefn 0 0"]

    # three DVALID pulses with code 0, the last after the restart
    pulses = [RELEASE + 50, RELEASE + 90, RESTART + 40]
    points = [(0, 0)]
    for t in pulses:
        points += [(t, 0), (t + 0.1, VDD), (t + 2.5, VDD), (t + 2.6, 0)]
    lines.append(f"Vdvalid dvalid 0 pwl({_pwl(points)})")
    lines += [f"Vdout{b} dout{b} 0 0" for b in range(9)]

    # boost capacitors
    for node in BOOSTED:
        full = charged.get(node, 5)
        lines += [f".subckt boost_{node}", f"Vctop ctop 0 pwl(0 0 {full}n {VDD})", ".ends"]

    # VCM and SAMPLE inside the stand-in
    points = [(0, 0)]
    for start, stop in samples:
        points += [(RELEASE + start, 0), (RELEASE + start + 0.1, VDD),
                   (RELEASE + stop, VDD), (RELEASE + stop + 0.1, 0)]
    lines += [".subckt channel", f"Vvcm vcm 0 pwl({_pwl(vcm)})", f"Vsample sample 0 pwl({_pwl(points)})"]
    lines += [f"{node} boost_{node}" for node in boosted]
    lines += [".ends", "Xdut channel", control_block(), ".end"]
    return "\n".join(lines) + "\n"


def measure(tmp_path, text, clean=True):
    """Figures the bench prints, and its log. A clean run has no error in it."""
    path = tmp_path / "startup.sp"
    path.write_text(text)
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                         cwd=tmp_path, timeout=120)
    log = run.stdout + run.stderr
    if clean:
        assert not re.search(r"^\s*error", log, re.MULTILINE | re.IGNORECASE)
    figures = {}
    for line in run.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, log


def ramp(end, start_v=0.5):
    """VCM from start_v at the supply step to the midpoint at end ns."""
    return [(0, 0), (TUP, start_v), (end, VDD / 2)]


def bump(start, stop, mv):
    """VCM mv off the midpoint from start to stop ns after release."""
    offset = VDD / 2 + mv * 1e-3
    return [(RELEASE + start, VDD / 2), (RELEASE + start + 0.01, offset),
            (RELEASE + stop, offset), (RELEASE + stop + 0.01, VDD / 2)]


def test_start_is_when_vcm_comes_within_2_mv(tmp_path):
    # 0.1 V over 39.7 ns: 2 mV off at 39.206 ns, 38.906 ns after the step
    print("VCM ramps in; boost capacitors full at 5 ns")
    figures, _ = measure(tmp_path, deck(ramp(40)))
    assert figures["t_start_ns"] == pytest.approx(38.906, abs=0.06)
    assert figures["vcm_after_release_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["reset_errors"] == 0


@pytest.mark.parametrize("vcm_end, boost_end, expect", [(40, 60, 59.1), (60, 40, 58.5)])
def test_start_takes_the_later_of_vcm_and_boost(tmp_path, vcm_end, boost_end, expect):
    # A capacitor reaches 99% at 0.99 of its ramp, VCM comes within 2 mV at 0.98
    print(f"VCM ready near {vcm_end} ns, one boost capacitor full at {boost_end} ns")
    figures, _ = measure(tmp_path, deck(ramp(vcm_end), charged={"xdrv3": boost_end}))
    assert figures["t_start_ns"] == pytest.approx(expect, abs=0.06)


@pytest.mark.parametrize("sign", [1, -1])
def test_an_error_after_release_extends_the_start(tmp_path, sign):
    # 3 mV from 2 to 5 ns after release, inside the window
    print(f"VCM {3 * sign} mV off after release")
    figures, _ = measure(tmp_path, deck(ramp(40) + bump(2, 5, 3 * sign)))
    assert figures["vcm_after_release_mv"] == pytest.approx(3, abs=0.01)
    assert figures["t_start_ns"] == pytest.approx(RELEASE + 5 - TUP, abs=0.06)


def test_an_error_after_the_first_sample_is_not_counted(tmp_path):
    print("VCM 5 mV off after the first SAMPLE has ended")
    figures, _ = measure(tmp_path, deck(ramp(40) + bump(20, 25, 5)))
    assert figures["vcm_after_release_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["t_start_ns"] == pytest.approx(38.906, abs=0.06)


def test_the_window_ends_as_sample_rises(tmp_path):
    # SAMPLE rises 7.9 ns after release: an error before it counts, one after it does not
    print("VCM 3 mV off just before the first SAMPLE")
    figures, _ = measure(tmp_path, deck(ramp(40) + bump(5, 7.5, 3)))
    assert figures["t_start_ns"] == pytest.approx(RELEASE + 7.5 - TUP, abs=0.06)
    print("VCM 3 mV off while the first SAMPLE is high")
    figures, _ = measure(tmp_path, deck(ramp(40) + bump(9, 11, 3)))
    assert figures["t_start_ns"] == pytest.approx(38.906, abs=0.06)
    assert figures["vcm_after_release_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("mv", [3, -4])
def test_vcm_is_read_as_the_first_sample_ends(tmp_path, mv):
    # SAMPLE falls 12.9 ns after release
    print(f"VCM {mv} mV off as the first SAMPLE ends")
    figures, _ = measure(tmp_path, deck(ramp(40) + bump(12, 14, mv)))
    assert figures["vcm_sampled_mv"] == pytest.approx(mv, abs=0.01)
    assert figures["t_start_ns"] == pytest.approx(38.906, abs=0.06)


def test_reset_current_sums_vdda_and_vrefp(tmp_path):
    # 1.2 V into 4 kohm and 12 kohm: 0.3 mA and 0.1 mA
    print("reset current of two resistive loads")
    figures, _ = measure(tmp_path, deck(ramp(40)))
    assert figures["i_reset_ma"] == pytest.approx(0.4, rel=1e-3)
    figures, _ = measure(tmp_path, deck(ramp(40), vdda_ohm=12000, vrefp_ohm=4000))
    assert figures["i_reset_ma"] == pytest.approx(0.4, rel=1e-3)


def test_no_sample_after_release_gives_no_start_time(tmp_path):
    print("SAMPLE never rises after release")
    figures, log = measure(tmp_path, deck(ramp(40), samples=()), clean=False)
    assert "t_start_ns" not in figures
    assert "vcm_after_release_mv" not in figures
    assert "vcm_sampled_mv" not in figures
    assert "start-up time is not known" in log


def test_a_missing_boost_capacitor_is_an_error(tmp_path):
    print("stand-in without xdrv0")
    _, log = measure(tmp_path, deck(ramp(40), boosted=BOOSTED[:-1]), clean=False)
    assert re.search(r"^\s*error", log, re.MULTILINE | re.IGNORECASE)


def test_a_bench_without_control_section_fails(tmp_path):
    broken = tmp_path / "startup.sp"
    broken.write_text("startup\n.end\n")
    with pytest.raises(ValueError):
        control_block(broken)


def test_a_missing_bench_fails(tmp_path):
    with pytest.raises(OSError):
        control_block(tmp_path / "absent.sp")
