"""Runs of the channel model."""

import json
import math
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "Vtb_model"
SAMPLE_RATE = 25e6
CODES = 512
BITS = 8

KEYS = {"corner", "seed", "vdd", "vrefp", "vrefn", "vcm", "cdac", "sampler", "comparator", "settle"}
SIDE_KEYS = {"weights_f", "ctotal_f"}
SAMPLER_KEYS = {"tau_s", "gain", "ktc_v"}
COMPARATOR_KEYS = {"offset_v", "noise_v", "hysteresis_v"}
SETTLE_KEYS = {"residual"}

_built = False


def _number(value, name, minimum=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} is not a finite number: {value!r}")
    if minimum is not None and value < minimum:
        raise ValueError(f"{name} = {value} is below {minimum}")
    return float(value)


def _section(params, name, keys):
    section = params.get(name)
    if not isinstance(section, dict):
        raise ValueError(f"{name} must be an object")
    if set(section) != keys:
        raise ValueError(f"{name} has keys {sorted(section)}, expected {sorted(keys)}")
    return section


def _list(values, name, length):
    if not isinstance(values, list) or len(values) != length:
        raise ValueError(f"{name} must be a list of {length} numbers")
    return values


def check_params(params):
    """Raise ValueError unless params has exactly the model's keys and sane values."""
    if not isinstance(params, dict):
        raise ValueError("parameters must be an object")
    if set(params) != KEYS:
        raise ValueError(f"parameters have keys {sorted(params)}, expected {sorted(KEYS)}")
    if not isinstance(params["corner"], str) or not params["corner"]:
        raise ValueError("corner must be a name")
    if isinstance(params["seed"], bool) or not isinstance(params["seed"], int) or not 0 <= params["seed"] < 2**31:
        raise ValueError(f"seed must be an integer from 0 to 2^31 - 1, got {params['seed']!r}")
    vdd = _number(params["vdd"], "vdd", 0.0)
    vrefp = _number(params["vrefp"], "vrefp")
    vrefn = _number(params["vrefn"], "vrefn")
    vcm = _number(params["vcm"], "vcm")
    if vdd == 0.0 or not vrefn < vcm < vrefp:
        raise ValueError(f"need vdd > 0 and vrefn < vcm < vrefp, got {vdd}, {vrefn}, {vcm}, {vrefp}")

    cdac = params["cdac"]
    if not isinstance(cdac, dict) or set(cdac) != {"p", "n"}:
        raise ValueError("cdac must have exactly the sides p and n")
    for side in ("p", "n"):
        section = _section(cdac, side, SIDE_KEYS)
        weights = [_number(w, f"cdac.{side}.weights_f[{j}]", 0.0)
                   for j, w in enumerate(_list(section["weights_f"], f"cdac.{side}.weights_f", BITS))]
        ctotal = _number(section["ctotal_f"], f"cdac.{side}.ctotal_f", 0.0)
        if min(weights) <= 0.0 or ctotal < sum(weights):
            raise ValueError(f"cdac.{side}: every weight must be positive and ctotal_f at least their sum")

    sampler = _section(params, "sampler", SAMPLER_KEYS)
    _number(sampler["tau_s"], "sampler.tau_s", 0.0)
    _number(sampler["ktc_v"], "sampler.ktc_v", 0.0)
    if not 0.5 < _number(sampler["gain"], "sampler.gain") < 1.5:
        raise ValueError(f"sampler.gain = {sampler['gain']} is implausible")
    comparator = _section(params, "comparator", COMPARATOR_KEYS)
    _number(comparator["offset_v"], "comparator.offset_v")
    _number(comparator["noise_v"], "comparator.noise_v", 0.0)
    _number(comparator["hysteresis_v"], "comparator.hysteresis_v", 0.0)
    settle = _section(params, "settle", SETTLE_KEYS)
    for j, value in enumerate(_list(settle["residual"], "settle.residual", BITS)):
        if abs(_number(value, f"settle.residual[{j}]")) >= 1.0:
            raise ValueError(f"settle.residual[{j}] = {value} is not a fraction")
    return params


def load_params(path):
    """Read and check a parameter file (JSON)."""
    with open(path) as handle:
        return check_params(json.load(handle))


def lsb_v(params):
    """Differential input step of one code, from C0's weight on the P side (V)."""
    side = params["cdac"]["p"]
    return (params["vrefp"] - params["vrefn"]) * side["weights_f"][0] / side["ctotal_f"]


def build():
    """Build the model binary once per process with make model-lib."""
    global _built
    if not _built:
        print("building the model (make model-lib)", flush=True)
        result = subprocess.run(["make", "-C", str(ROOT), "model-lib"], capture_output=True, text=True)
        if result.returncode != 0:
            raise RuntimeError(f"make model-lib failed:\n{result.stdout}{result.stderr}")
        _built = True
    if not BINARY.is_file():
        raise FileNotFoundError(f"no model binary at {BINARY}")
    return BINARY


def write_params(params, path):
    """Write the parameters as the "key value" lines that the model reads."""
    check_params(params)
    lines = [f"seed {params['seed']}"]
    lines += [f"{key} {params[key]!r}" for key in ("vrefp", "vrefn", "vcm")]
    for side in ("p", "n"):
        section = params["cdac"][side]
        lines += [f"weight_{side}{j} {w!r}" for j, w in enumerate(section["weights_f"])]
        lines.append(f"ctotal_{side} {section['ctotal_f']!r}")
    lines.append(f"tau {params['sampler']['tau_s']!r}")
    lines.append(f"gain {params['sampler']['gain']!r}")
    lines.append(f"ktc {params['sampler']['ktc_v']!r}")
    lines.append(f"offset {params['comparator']['offset_v']!r}")
    lines.append(f"noise {params['comparator']['noise_v']!r}")
    lines.append(f"hysteresis {params['comparator']['hysteresis_v']!r}")
    lines += [f"residual{j} {r!r}" for j, r in enumerate(params["settle"]["residual"])]
    Path(path).write_text("\n".join(lines) + "\n")


def read_codes(path, count):
    """Read exactly count codes, one a line, each from 0 to 511."""
    text = Path(path).read_text()
    lines = text.split()
    if len(lines) != count:
        raise ValueError(f"{path}: {len(lines)} codes, expected {count}")
    codes = []
    for line in lines:
        if not re.fullmatch(r"[0-9]+", line):
            raise ValueError(f"{path}: garbled code {line!r}")
        code = int(line)
        if code >= CODES:
            raise ValueError(f"{path}: code {code} out of range")
        codes.append(code)
    return np.array(codes, dtype=int)


def _run(params, stimulus, count, workdir, name, phase=0):
    """Run the binary on one stimulus and return its codes."""
    if not BINARY.is_file():
        raise FileNotFoundError(f"no model binary at {BINARY}; run make model-lib")
    folder = Path(workdir)
    folder.mkdir(parents=True, exist_ok=True)
    params_path = folder / f"{name}.params"
    stimulus_path = folder / f"{name}.stimulus"
    codes_path = folder / f"{name}.codes"
    log_path = folder / f"{name}.log"
    for path in (codes_path, log_path):
        path.unlink(missing_ok=True)
    write_params(params, params_path)
    stimulus_path.write_text("".join(f"{key} {value!r}\n" for key, value in stimulus))

    # Give the run a CPU budget far above its expected second or so
    command = [str(BINARY), "+verilator+quiet", f"+params={params_path}", f"+stimulus={stimulus_path}",
               f"+codes={codes_path}", f"+phase={phase}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=60 + count * 0.01)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"model run {name} timed out") from None
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"model run {name} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    if "model done" not in result.stdout:
        raise RuntimeError(f"model run {name} did not finish:\n{result.stdout}")
    return read_codes(codes_path, count)


def unresolved(workdir, name):
    """Number of unresolved comparator decisions in a finished run."""
    text = (Path(workdir) / f"{name}.log").read_text()
    match = re.search(r"^unresolved = ([0-9]+)$", text, re.MULTILINE)
    if not match:
        raise ValueError(f"no unresolved count in the log of {name}")
    return int(match.group(1))


def run_levels(params, levels_diff_v, vcm, workdir, name="levels", phase=0):
    """Convert DC levels (differential, V) about the common mode vcm, one conversion each."""
    check_params(params)
    levels = [_number(level, "level") for level in levels_diff_v]
    if not levels:
        raise ValueError("no levels")
    stimulus = [("codes", len(levels)), ("vcm", _number(vcm, "vcm"))]
    stimulus += [("level", level) for level in levels]
    return _run(params, stimulus, len(levels), workdir, name, phase)


def run_sine(params, n_samples, cycles, amplitude_dbfs, workdir, name="sine", phase_rad=0.3):
    """Convert a coherent tone of cycles periods in n_samples; full scale is 2*vdd pp differential."""
    check_params(params)
    if not isinstance(n_samples, int) or not isinstance(cycles, int) or n_samples < 16:
        raise ValueError("n_samples and cycles must be integers, n_samples at least 16")
    if not 0 < cycles < n_samples / 2 or math.gcd(n_samples, cycles) != 1:
        raise ValueError(f"{cycles} cycles in {n_samples} samples is not a coherent tone below Nyquist")
    amplitude = params["vdd"] * 10 ** (_number(amplitude_dbfs, "amplitude_dbfs") / 20)
    stimulus = [("codes", n_samples), ("vcm", params["vdd"] / 2), ("amplitude", amplitude),
                ("frequency", cycles * SAMPLE_RATE / n_samples), ("phase", _number(phase_rad, "phase"))]
    return _run(params, stimulus, n_samples, workdir, name)


def run_code_density(params, workdir, n_samples=CODES * 16, cycles=1021, overdrive_dbfs=0.5, name="density"):
    """Convert a coherent sine slightly over full scale for a code-density record."""
    if overdrive_dbfs <= 0:
        raise ValueError("the code-density sine must be over full scale")
    return run_sine(params, n_samples, cycles, overdrive_dbfs, workdir, name)
