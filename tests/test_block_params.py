"""Tests of the model's block parameter readings."""

import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import block_params  # noqa: E402


# figure lines
def test_figures_reads_named_numbers():
    text = "noise\nvos_mv = -1.25\nother = 3\nunresolved_mv = 0.1\n"
    found = block_params.figures(text, ["vos_mv", "unresolved_mv"])
    assert found == {"vos_mv": -1.25, "unresolved_mv": 0.1}


def test_figures_missing_name_fails():
    with pytest.raises(ValueError, match="density_v"):
        block_params.figures("vos_mv = 1\ndensity_v = \n", ["vos_mv", "density_v"])


def test_figures_garbled_number_fails():
    with pytest.raises(ValueError):
        block_params.figures("vos_mv = 1.2.3\n", ["vos_mv"])
    with pytest.raises(ValueError):
        block_params.figures("vos_mv = nan\n", ["vos_mv"])


# bit weights
def transfers(scale_p, scale_n, cross):
    values = {}
    for j in range(8):
        ideal = 0.46 * 2.0 ** (j - 7)
        values[f"kpp{j}"] = ideal * scale_p
        values[f"knn{j}"] = ideal * scale_n
        values[f"knp{j}"] = ideal * scale_p * cross
        values[f"kpn{j}"] = ideal * scale_n * cross
    return values


def test_weights_take_the_cross_coupling_off():
    caps = block_params.differential_weights(transfers(1.0, 1.01, 0.005), 1.1e-12)
    assert caps["p"][7] == pytest.approx(0.46 * 0.995 * 1.1e-12, rel=1e-9)
    assert caps["n"][7] == pytest.approx(0.46 * 1.01 * 0.995 * 1.1e-12, rel=1e-9)
    assert caps["p"][0] == pytest.approx(caps["p"][7] / 128, rel=1e-9)


def test_weights_sides_are_not_swapped():
    caps = block_params.differential_weights(transfers(1.02, 0.98, 0.0), 1e-12)
    assert caps["p"][3] > caps["n"][3]
    caps = block_params.differential_weights(transfers(0.98, 1.02, 0.0), 1e-12)
    assert caps["p"][3] < caps["n"][3]


def test_weights_out_of_order_fail():
    values = transfers(1.0, 1.0, 0.0)
    values["kpp4"], values["kpp5"] = values["kpp5"], values["kpp4"]
    with pytest.raises(ValueError, match="side p"):
        block_params.differential_weights(values, 1e-12)


def test_weights_cross_larger_than_own_fails():
    values = transfers(1.0, 1.0, 0.0)
    values["knp2"] = 2 * values["kpp2"]
    with pytest.raises(ValueError, match="bit 2"):
        block_params.differential_weights(values, 1e-12)


def test_weights_missing_bit_fails():
    values = transfers(1.0, 1.0, 0.0)
    del values["knn6"]
    with pytest.raises(KeyError):
        block_params.differential_weights(values, 1e-12)


# sampler and comparator
def test_sampler_tau_known_answer():
    tau = 0.3e-9
    err = 458 * math.exp(-5e-9 / tau)
    assert block_params.sampler_tau(err, 5e-9, 458) == pytest.approx(tau, rel=1e-9)


def test_sampler_tau_bad_error_fails():
    for err in (0.0, -0.1, 500.0):
        with pytest.raises(ValueError):
            block_params.sampler_tau(err, 5e-9, 458)


def test_comparator_noise_known_answer():
    assert block_params.comparator_noise(3e-9, 125e-12) == pytest.approx(3e-9 * math.sqrt(4e9), rel=1e-12)
    assert block_params.comparator_noise(3e-9, 250e-12) < block_params.comparator_noise(3e-9, 125e-12)


def test_comparator_noise_bad_input_fails():
    with pytest.raises(ValueError):
        block_params.comparator_noise(-1e-9, 1e-10)
    with pytest.raises(ValueError):
        block_params.comparator_noise(1e-9, 0)


# hysteresis stimulus
def test_hysteresis_stimulus_order():
    deck = block_params.hysteresis_deck(1.2, 1.2, "h", "n", "k", [0.1, 0.01])
    pwl = re.search(r"Vinp inp cm pwl\(([^)]*)\)", deck).group(1).split()
    times = [float(value) for value in pwl[0::2]]
    values = [float(value) * 2e3 for value in pwl[1::2]]
    assert all(b > a for a, b in zip(times, times[1:]))
    levels = [values[0]] + values[2::2]
    assert levels == pytest.approx([10, -0.1, -10, 0.1, 10, -0.01, -10, 0.01])
    assert "let unresolved = max(unresolved, 0.01)" in deck


def test_hysteresis_stimulus_about_the_offset():
    deck = block_params.hysteresis_deck(1.2, 1.2, "h", "n", "k", [0.1], center_mv=-1.5)
    pwl = re.search(r"Vinp inp cm pwl\(([^)]*)\)", deck).group(1).split()
    values = [float(value) * 2e3 for value in pwl[1::2]]
    levels = [values[0]] + values[2::2]
    assert levels == pytest.approx([8.5, -1.6, -11.5, -1.4])


# run seed
def test_seed_of_a_run(monkeypatch):
    import model_bench
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert model_bench.seed() == 7
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert model_bench.seed() == 0
    monkeypatch.delenv("SIGNOFF_SEED")
    assert model_bench.seed() == 0
    monkeypatch.setenv("SIGNOFF_SEED", "seven")
    with pytest.raises(ValueError):
        model_bench.seed()


# offset search settings
def test_offset_stops_on_either_decision():
    lines = block_params.offset_settings(1.2)
    assert "stop when v(op) > 0.96 when v(on) < 0.24" in lines
    assert "stop when v(on) > 0.96 when v(op) < 0.24" in lines
    assert lines.index(".control") < lines.index(".endc")


def test_offset_stop_follows_the_supply():
    assert "stop when v(op) > 0.864 when v(on) < 0.216" in block_params.offset_settings(1.08)


def test_wrapped_puts_prefix_between_includes_and_bench():
    deck = block_params.wrapped("offset", "comp_offset.sp", "h.spice", "n.spice", "k.spice",
                                prefix=block_params.offset_settings(1.2)).splitlines()
    assert deck[0] == "wessar model: offset"
    assert deck[1:4] == [".include h.spice", ".include n.spice", ".include k.spice"]
    assert deck[4] == ".option noopiter"
    controls = [k for k, line in enumerate(deck) if line.strip() == ".control"]
    assert len(controls) == 2 and controls[0] < deck.index(".endc") < controls[1]
