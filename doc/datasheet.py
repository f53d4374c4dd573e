#!/usr/bin/env python3
"""Datasheet tables and plots from the last sign-off run."""

import csv
import json
import re
import sys
import time
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import analysis  # noqa: E402

CONFIGS = {"wessar": ["signoff/wessar.limits.toml", "signoff/wessar.toml"], "cdac": ["signoff/cdac.toml"]}
README_BEGIN = "<!-- results: written by make datasheet -->"
README_END = "<!-- end of results -->"
TONE_CYCLES = 1791

# where each row's figure comes from
EXTRACTED = "transistors, extracted cdac"
SOURCES = {
    "function_typical": EXTRACTED, "function": EXTRACTED, "staircase": EXTRACTED, "power": EXTRACTED,
    "settle": EXTRACTED, "dac_settle": EXTRACTED, "oxide": EXTRACTED, "start_up": EXTRACTED,
    "reset_cut": EXTRACTED, "overlap_settle": EXTRACTED, "overlap_thresholds": EXTRACTED,
    "comparator_delay": "schematic", "comparator_offset": "schematic",
    "comparator_offset_stretch": "schematic", "comparator_hysteresis": "schematic",
    "overlap_fallback": "schematic", "overlap_fallback_seen": "schematic",
    "dnl": "model, extracted weights", "inl": "model, extracted weights", "sndr": "model, extracted weights",
    "sfdr_stretch": "model, extracted weights", "agreement": "model against extracted",
    "logic_bench": "RTL and model (Verilator)", "logic_reset": "RTL (Icarus)",
    "flow_routed": "routed logic", "flow_setup_slack": "routed logic", "flow_hold_slack": "routed logic",
    "cdac_dnl": "extracted layout",
}


def rows_of(config_files):
    """Each [[spec]] row of a configuration, by name, in file order."""
    rows = {}
    for name in config_files:
        data = tomllib.loads((ROOT / name).read_text())
        for row in data.get("spec", []):
            rows[row["name"]] = row
    return rows


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g} {unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g} {unit}")
    text = ", ".join(parts)
    if row.get("statistic"):
        text = f"{row['statistic']} {text}"
    return text.strip()


def read_values(path):
    """Figures of a run's values.csv, by row, in file order."""
    if not Path(path).is_file():
        raise ValueError(f"no {path}: run signoff first")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ValueError(f"{path} has no row, where, value and unit columns")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise ValueError(f"{path}: {line['row']} has no number: {line['value']!r}") from None
            values.setdefault(line["row"], []).append((line["where"], value, line["unit"]))
    return values


def statuses(report):
    """Status of each row in a report.json, with what sign-off said of it."""
    data = json.loads(Path(report).read_text())
    return data.get("verdict", "?"), {item["name"]: (item["status"], item.get("text", ""))
                                      for item in data["checks"].get("spec", {}).get("items", [])}


def figure(value):
    return f"{value:.4g}"


def summarised(row, found):
    """Figures of a row, each corner's mismatch samples folded into their worst."""
    samples = {}
    plain = []
    for where, value, unit in found:
        match = re.fullmatch(r"(\S+) sample \d+", where)
        if match:
            samples.setdefault(match.group(1), []).append(value)
        else:
            plain.append(f"{where} {figure(value)}")
    pick = min if "min" in row and "max" not in row else max
    folded = [f"{corner} {figure(pick(values))} (worst of {len(values)} samples)" for corner, values in samples.items()]
    return "; ".join(plain + folded) or "not measured"

def table(rows, values, status):
    """RST list-table of every row with its figures at each corner."""
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 18 16 36 18 12", "",
             "   * - row", "     - limit", "     - figures", "     - source", "     - status"]
    for name, row in rows.items():
        figures = summarised(row, values.get(name, []))
        state = "stretch, gates nothing" if row.get("stretch") else status.get(name, ("not run", ""))[0]
        lines += [f"   * - {name}", f"     - {limit_text(row)}", f"     - {figures}",
                  f"     - {SOURCES.get(name, 'transistors')}", f"     - {state}"]
    return lines


def markdown_table(rows, values, status):
    lines = ["| row | limit | figures | source | status |", "|---|---|---|---|---|"]
    for name, row in rows.items():
        figures = summarised(row, values.get(name, []))
        state = "stretch" if row.get("stretch") else status.get(name, ("not run", ""))[0]
        lines.append(f"| {name} | {limit_text(row)} | {figures} | {SOURCES.get(name, 'transistors')} | {state} |")
    return lines


def printed(path, name):
    """The number that a log printed as 'name = number'; it must be there."""
    text = Path(path).read_text()
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise ValueError(f"{path} prints no {name}")
    return float(match.group(1))


def worst_run(folders, name, sense):
    """The run folder whose log printed the worst figure: the largest or the smallest."""
    if sense not in ("max", "min"):
        raise ValueError(f"unknown sense {sense!r}")
    scored = [(printed(folder / "command.log", name), folder) for folder in folders]
    if not scored:
        raise ValueError(f"no runs print {name}")
    pick = max if sense == "max" else min
    return pick(scored, key=lambda item: item[0])


def codes_line(path, label):
    """Codes that a log printed on a 'label: c1 c2 ...' line."""
    for line in Path(path).read_text().splitlines():
        if line.startswith(label + ":"):
            return [int(word) for word in line[len(label) + 1:].split()]
    raise ValueError(f"{path} prints no '{label}:' line")


def plot_spectrum(folder, picture):
    codes = np.loadtxt(folder / "tone.codes")
    result = analysis.tone(codes.astype(int), TONE_CYCLES)
    spectrum = np.abs(np.fft.rfft((codes - codes.mean()) * np.hanning(codes.size))) ** 2
    spectrum_db = 10 * np.log10(spectrum / spectrum.max() + 1e-20)
    frequency = np.arange(spectrum.size) * 25.0 / codes.size
    fig, ax = plt.subplots(figsize=(6, 3.2))
    ax.plot(frequency, spectrum_db, lw=0.6)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("dB below the tone")
    ax.set_ylim(-130, 5)
    ax.set_title(f"model, {folder.name}: SNDR {result.sndr_db:.1f} dB, SFDR {result.sfdr_db:.1f} dB", fontsize=9)
    fig.tight_layout()
    fig.savefig(picture, dpi=110)
    plt.close(fig)


def plot_linearity(folder, picture):
    codes = np.loadtxt(folder / "density.codes").astype(int)
    result = analysis.code_density(codes)
    fig, axes = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    axes[0].plot(np.arange(1, result.dnl.size + 1), result.dnl, lw=0.6)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].plot(np.arange(1, result.inl.size + 1), result.inl, lw=0.6)
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].set_title(f"model, {folder.name}: DNL {result.dnl_max:.2f}, INL {result.inl_max:.2f} LSB", fontsize=9)
    fig.tight_layout()
    fig.savefig(picture, dpi=110)
    plt.close(fig)


def plot_staircase(folders, picture):
    fig, ax = plt.subplots(figsize=(6, 3.2))
    for folder in folders:
        log = folder / "command.log"
        transistors = codes_line(log, "codes")
        model = codes_line(log, "model codes")
        level = np.arange(len(transistors))
        ax.plot(level, np.array(transistors) - np.array(model), "o-", ms=3, lw=0.8, label=folder.name)
    ax.set_xlabel("staircase level")
    ax.set_ylabel("transistors - model (codes)")
    ax.axhline(1, color="grey", lw=0.5, ls="--")
    ax.axhline(-1, color="grey", lw=0.5, ls="--")
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(picture, dpi=110)
    plt.close(fig)


def plot_offsets(spec, picture):
    fig, ax = plt.subplots(figsize=(6, 3.2))
    for corner in ("tt", "ss_cold", "ff_hot"):
        logs = sorted(spec.glob(f"comp_offset/{corner}_sample_*/run.log"))
        offsets = [printed(log, "vos_mv") for log in logs]
        if offsets:
            ax.hist(offsets, bins=12, histtype="step", label=f"{corner}, {len(offsets)} samples")
    ax.set_xlabel("input-referred offset (mV)")
    ax.set_ylabel("samples")
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(picture, dpi=110)
    plt.close(fig)


CORNERS = [("tt", 27), ("ss_cold", -40), ("ff_hot", 85)]


def timing_table(spec):
    """Clock-to-output, comparator clock and decision timing at each corner's own temperature."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - corner", "     - t_q (ns)", "     - t_d (ns)", "     - CLKC high (ns)",
             "     - SAMPLE fall to first CLKC (ns)", "     - resolve, 2 mV (ns)", "     - decision after CLK (ns)"]
    for corner, temp in CORNERS:
        log = spec / "convert" / corner / "command.log"
        t_q, t_d = printed(log, "t_q_ns"), printed(log, "t_d_ns")
        high, first = printed(log, "clkc_high_ns"), printed(log, "t_first_eval_ns")
        resolve = printed(spec / "comp_delay" / f"{corner}_temp_{temp}" / "run.log", "t_resolve_ns")
        lines += [f"   * - {corner}, {temp} C", f"     - {t_q:.2f}", f"     - {t_d:.2f}", f"     - {high:.2f}",
                  f"     - {first:.2f}", f"     - {resolve:.2f}", f"     - {t_d + resolve:.2f}"]
    return lines


def noise_table(spec):
    """Noise estimates from .noise in each corner's first model sample, in LSB rms."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - corner", "     - quantization", "     - sampled, differential", "     - comparator",
             "     - total", "     - SNR (dB, full-scale sine)"]
    for corner, _ in CORNERS:
        params = json.loads((spec / "model" / f"{corner}_sample_1" / "params.json").read_text())
        lsb = 2 * params["vdd"] / 512
        quantization = 1 / np.sqrt(12)
        sampled = np.sqrt(2) * params["sampler"]["ktc_v"] / lsb
        comparator = params["comparator"]["noise_v"] / lsb
        total = np.sqrt(quantization ** 2 + sampled ** 2 + comparator ** 2)
        snr = 20 * np.log10(256 / np.sqrt(2) / total)
        lines += [f"   * - {corner}", f"     - {quantization:.3f}", f"     - {sampled:.3f}", f"     - {comparator:.3f}",
                  f"     - {total:.3f}", f"     - {snr:.1f}"]
    return lines

def main(build):
    build = Path(build)
    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime((build / "wessar/spec/values.csv").stat().st_mtime))
    out = ["..", "   Written by doc/datasheet.py (make datasheet) from the sign-off run of " + stamp + ",",
           "   build/signoff/*/spec/values.csv and report.json. Edit the generator, not this file.", ""]
    readme = [README_BEGIN, "",
              f"Written by `make datasheet` from the sign-off run of {stamp} (`signoff run` on each "
              "configuration, as `make test` runs it).", ""]
    for config, files in CONFIGS.items():
        print(f"reading {build / config}")
        values = read_values(build / config / "spec/values.csv")
        verdict, status = statuses(build / config / "report.json")
        rows = rows_of(files)
        out += [f"Configuration ``{config}`` (verdict {verdict})", "", *table(rows, values, status), ""]
        readme += [f"Configuration `{config}`, verdict {verdict}:", "", *markdown_table(rows, values, status), ""]
    spec = build / "wessar/spec"
    out += ["Timing at each corner (whole channel in the convert bench, comparator in comp_delay)", "",
            *timing_table(spec), "",
            "Noise estimates from .noise (model bench, first sample of each corner)", "", *noise_table(spec), ""]
    readme.append(README_END)
    (ROOT / "doc/results.rst").write_text("\n".join(out) + "\n")

    # Replace the README's results between its markers
    text = (ROOT / "README.md").read_text()
    if README_BEGIN not in text or README_END not in text:
        raise ValueError("README.md has no results markers")
    head, rest = text.split(README_BEGIN, 1)
    _, tail = rest.split(README_END, 1)
    (ROOT / "README.md").write_text(head + "\n".join(readme) + tail)

    # Draw the curves
    runs = sorted(path for path in spec.glob("model/*") if path.is_dir())
    _, tone_run = worst_run(runs, "sndr_db", "min")
    _, density_run = worst_run(runs, "dnl_lsb", "max")
    print(f"plotting the spectrum of {tone_run.name} and the linearity of {density_run.name}")
    plot_spectrum(tone_run, ROOT / "doc/model_spectrum.png")
    plot_linearity(density_run, ROOT / "doc/model_linearity.png")
    plot_staircase(sorted(path for path in spec.glob("staircase/*") if path.is_dir()), ROOT / "doc/staircase_model.png")
    plot_offsets(spec, ROOT / "doc/offset_histogram.png")
    print("wrote doc/results.rst, README.md results and doc/*.png")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/signoff"))
    except (OSError, ValueError, KeyError) as problem:
        print(f"datasheet: {problem}", file=sys.stderr)
        sys.exit(1)
