# Tests of the cdac DNL measurement

import math
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
import cdac_dnl  # noqa: E402

IDEAL = [128.0, 64.0, 32.0, 16.0, 8.0, 4.0, 2.0, 1.0]
CASE = HERE / "cases" / "cdac_parasitics.spice"


def test_ideal_weights_give_no_dnl():
    errors = cdac_dnl.dnl(IDEAL)
    assert len(errors) == 510
    assert max(abs(e) for e in errors) < 1e-12


def test_transitions_fall_on_integers_and_zero_is_the_sign():
    levels = cdac_dnl.transitions(IDEAL)
    assert levels[0] == -255 and levels[-1] == 255
    assert levels[255] == 0
    assert levels == sorted(levels)


def test_units_do_not_matter():
    scaled = [w * 4.37e-3 for w in IDEAL]
    scaled[1] *= 1.01
    plain = list(IDEAL)
    plain[1] *= 1.01
    assert cdac_dnl.dnl(scaled) == pytest.approx(cdac_dnl.dnl(plain), abs=1e-9)


def test_review_case_of_three_small_bit_errors():
    # +0.25, -0.25 and -0.25 LSB on C6, C5 and C4: codes beside the C6 step are 1.75 LSB wide
    weights = [128.0, 64.25, 31.75, 15.75, 8.0, 4.0, 2.0, 1.0]
    assert abs(cdac_dnl.worst(cdac_dnl.dnl(weights))) == pytest.approx(1.75 * 510 / 509.5 - 1, abs=1e-9)


def test_bridge_of_one_unit():
    # Cb = Cu instead of 16 Cu / 15 scales the LSB sub-array by 16/17: DNL 8/9
    weights = IDEAL[:4] + [w * 16 / 17 for w in IDEAL[4:]]
    assert cdac_dnl.worst(cdac_dnl.dnl(weights)) == pytest.approx(8 / 9, abs=1e-9)


def test_msb_too_large_and_too_small():
    large = [129.0] + IDEAL[1:]
    small = [127.0] + IDEAL[1:]
    assert cdac_dnl.worst(cdac_dnl.dnl(large)) == pytest.approx(2 * 510 / 512 - 1, abs=1e-9)
    assert cdac_dnl.worst(cdac_dnl.dnl(small)) == pytest.approx(-1.0, abs=1e-9)
    assert cdac_dnl.dnl(large).index(cdac_dnl.worst(cdac_dnl.dnl(large))) == 254


def test_worst_keeps_the_sign_in_either_order():
    assert cdac_dnl.worst([0.1, -0.3, 0.2]) == -0.3
    assert cdac_dnl.worst([-0.1, 0.3, -0.2]) == 0.3
    assert cdac_dnl.worst([0.05, 0.4]) == 0.4
    assert cdac_dnl.worst([0.4, 0.05]) == 0.4


def test_transitions_agree_with_conversion():
    weights = [127.6, 63.8, 32.2, 15.9, 8.05, 3.98, 2.02, 0.99]
    levels = cdac_dnl.transitions(weights)
    for code in (0, 1, 62, 63, 127, 128, 254, 255, 256, 383, 509, 510):
        assert cdac_dnl.convert(levels[code] - 1e-6, weights) == code
        assert cdac_dnl.convert(levels[code] + 1e-6, weights) == code + 1


def test_bad_weights_fail():
    for weights in (IDEAL[:7], IDEAL + [0.5], [-w for w in IDEAL], IDEAL[:7] + [math.nan], IDEAL[:7] + [0.0]):
        with pytest.raises(ValueError):
            cdac_dnl.dnl(weights)
    with pytest.raises(ValueError):
        cdac_dnl.dnl([1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0][:0] + ["1"] * 8)


def test_read_figures():
    text = "step0 = 8.4e-03\nunit_ff = 64.4\n"
    assert cdac_dnl.read_figures(text, ["step0", "unit_ff"]) == {"step0": 8.4e-3, "unit_ff": 64.4}
    with pytest.raises(ValueError):
        cdac_dnl.read_figures(text, ["step1"])
    with pytest.raises(ValueError):
        cdac_dnl.read_figures(text + "step0 = 1\n", ["step0"])
    with pytest.raises(ValueError):
        cdac_dnl.read_figures("step0 = $&step0\n", ["step0"])


def test_parasitics_of_the_extracted_netlist():
    caps = cdac_dnl.capacitors(CASE)
    assert cdac_dnl.parasitics(caps, "TOPP", r"lsbp|bp\d") == pytest.approx(41e-15)
    assert cdac_dnl.parasitics(caps, "TOPN", r"lsbn|bn\d") == pytest.approx(25e-15)
    assert cdac_dnl.parasitics(caps, "lsbp", r"TOPP") == pytest.approx(37.1e-15)


def test_missing_netlist_or_cell_fails(tmp_path):
    with pytest.raises(OSError):
        cdac_dnl.capacitors(tmp_path / "none.spice")
    with pytest.raises(ValueError):
        cdac_dnl.capacitors(CASE, cell="nocell")
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt cdac A B\nCw0 A\n.ends\n")
    with pytest.raises(ValueError):
        cdac_dnl.capacitors(broken)
