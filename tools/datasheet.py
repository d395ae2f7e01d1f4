#!/usr/bin/env python3
"""Datasheet figures and plots"""

import argparse
import json
import math
import re
import shutil
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from suiva_sar import model  # noqa: E402
from suiva_sar.density import CODES, code_density  # noqa: E402
from suiva_sar.spectrum import sfdr, sndr  # noqa: E402
from suiva_sar.weights import LSB_V  # noqa: E402

SCRIPT = "tools/datasheet.py"
CORNERS = ("tt", "ss_cold", "ff_hot")
WORKERS = 2

DATASHEET = ROOT / "doc" / "datasheet.md"
BEGIN = f"<!-- linearity table: written by {SCRIPT} -->"
END = "<!-- end of linearity table -->"

# ramp past both end codes, 16 conversions a code
RAMP_START_V = -1.02
RAMP_STOP_V = 1.02
CONVERSIONS_PER_CODE = 16
RAMP_CONVERSIONS = round(CONVERSIONS_PER_CODE * (RAMP_STOP_V - RAMP_START_V) / LSB_V)

# coherent sine near Nyquist, 0.45 dB under full scale
SINE_CONVERSIONS = 8192
SINE_CYCLES = 4071
SINE_AMPLITUDE_V = 0.95

FIGURES_FILE = "figures.json"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
# a run folder: corner, a temperature of --at where one was set, and the sample
WHERE = re.compile(r"^([a-z][a-z0-9]*(?:_[a-z][a-z0-9]*)*?(?:_temp_-?[0-9.]+)?)(?:_sample_([0-9]+))?$")


class DatasheetError(RuntimeError):
    """A run, a parameter file or the datasheet is missing or cannot be read."""


def relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


# parameter files of the model bench

def read_parameters(path):
    """Read a model parameter file into a dict and check it as the model would."""
    try:
        return model.read_parameters(path)
    except ValueError as error:
        raise DatasheetError(str(error)) from None


def bench_folder(runs, corner):
    """The model bench's folder of one corner, after checking that the bench ran to its end."""
    folder = Path(runs) / "spec" / "model" / corner
    log = folder / "command.log"
    if not log.is_file():
        raise DatasheetError(f"{corner}: no model bench log {relative(log)}")
    if not any(FIGURE.match(line) and line.startswith("sndr_db ") for line in log.read_text().splitlines()):
        raise DatasheetError(f"{corner}: the model bench in {relative(folder)} did not finish")
    return folder


# linearity and spectrum of one corner

def run_corner(image, parameter_file, folder):
    """Ramp and long sine on the model with one corner's parameters; returns the figures."""
    started = time.monotonic()
    ramp = model.convert_ramp(image, parameter_file, RAMP_START_V, RAMP_STOP_V, RAMP_CONVERSIONS,
                              workdir=folder / "ramp")
    ramp_seconds = time.monotonic() - started

    started = time.monotonic()
    sine = model.convert_sine(image, parameter_file, SINE_AMPLITUDE_V, SINE_CYCLES, SINE_CONVERSIONS,
                              workdir=folder / "sine")
    sine_seconds = time.monotonic() - started
    return analyse(ramp, sine) | {"ramp_seconds": round(ramp_seconds, 1), "sine_seconds": round(sine_seconds, 1)}


def analyse(ramp, sine):
    """DNL, INL and missing codes of the ramp, SNDR, ENOB and SFDR of the sine."""
    density = code_density(RAMP_START_V, RAMP_STOP_V, codes=ramp)
    inner = slice(1, CODES - 1)
    noise = sndr(sine, cycles=SINE_CYCLES)
    spur = sfdr(sine, cycles=SINE_CYCLES)
    return {
        "dnl_min": float(density.dnl[inner].min()),
        "dnl_max": float(density.dnl[inner].max()),
        "inl_min": float(density.inl[inner].min()),
        "inl_max": float(density.inl[inner].max()),
        "missing_codes": list(density.missing_codes),
        "gain_error": density.gain_error,
        "sndr_db": noise.sndr_db,
        "enob": noise.enob,
        "sfdr_db": spur.sfdr_db,
        "spur_bin": spur.spur_bin,
    }


def settings():
    return {
        "ramp_start_v": RAMP_START_V,
        "ramp_stop_v": RAMP_STOP_V,
        "ramp_conversions": RAMP_CONVERSIONS,
        "sine_amplitude_v": SINE_AMPLITUDE_V,
        "sine_cycles": SINE_CYCLES,
        "sine_conversions": SINE_CONVERSIONS,
    }


# datasheet section

def section_bounds(datasheet):
    """Line indices of the two markers, which must each appear exactly once and in order."""
    try:
        lines = Path(datasheet).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"no datasheet: {error}") from None
    begins = [index for index, line in enumerate(lines) if line.strip() == BEGIN]
    ends = [index for index, line in enumerate(lines) if line.strip() == END]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise DatasheetError(f"{relative(datasheet)} must hold '{BEGIN}' once, followed by '{END}' once")
    return lines, begins[0], ends[0]


def replace_section(datasheet, body):
    lines, begin, end = section_bounds(datasheet)
    Path(datasheet).write_text("\n".join(lines[: begin + 1] + body + lines[end:]) + "\n")


def signed(value):
    return f"{value:+.2f}"


def table(results):
    frequency = model.coherent_frequency(SINE_CYCLES, SINE_CONVERSIONS)
    text = (
        "Every figure in this table comes from the real-number model, run with the parameters that the model bench "
        "measured on the blocks of the nominal circuit at each corner, so no mismatch draw is included. DNL and "
        f"end-point INL come from code density on a ramp from {RAMP_START_V:+.2f} V to {RAMP_STOP_V:+.2f} V in "
        f"{RAMP_CONVERSIONS} conversions ({CONVERSIONS_PER_CODE} a code), so they resolve 1/{CONVERSIONS_PER_CODE} "
        f"LSB. SNDR, ENOB and SFDR come from a coherent sine of {SINE_AMPLITUDE_V} V "
        f"({20 * math.log10(SINE_AMPLITUDE_V):.2f} dBFS) at {frequency:.1f} Hz in {SINE_CONVERSIONS} conversions. "
        f"The folders are those of the run that wrote the table. The plots below are drawn by `{SCRIPT} plots` "
        "from the model runs at tt.")
    lines = [""] + textwrap.wrap(text, 110, break_on_hyphens=False) + [
        "",
        "| Corner | DNL (LSB) | INL (LSB) | Missing codes | SNDR (dB) | ENOB (bit) | SFDR (dBc) | Parameters | "
        "Model run |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, result in results.items():
        figures = result["figures"]
        missing = ", ".join(map(str, figures["missing_codes"])) or "none"
        lines.append(
            f"| {corner} | {signed(figures['dnl_min'])} to {signed(figures['dnl_max'])} | "
            f"{signed(figures['inl_min'])} to {signed(figures['inl_max'])} | {missing} | {figures['sndr_db']:.2f} | "
            f"{figures['enob']:.2f} | {figures['sfdr_db']:.1f} | `{result['parameters']}` | `{result['folder']}` |")
    lines += [
        "",
        "![Transfer curve, DNL and INL of the model at tt](transfer_dnl_inl.png)",
        "",
        "![Output spectrum of the model at tt](spectrum.png)",
        "",
    ]
    return lines


def linearity(arguments):
    runs = Path(arguments.runs)
    work = Path(arguments.work)
    datasheet = Path(arguments.datasheet)
    section_bounds(datasheet)
    try:
        # clear the last run so that no plot can be made from it after a failure
        if work.exists():
            shutil.rmtree(work)

        # check every corner's bench and parameters before any model run
        sources = {}
        for corner in CORNERS:
            parameter_file = bench_folder(runs, corner) / "model" / "model.params"
            read_parameters(parameter_file)
            sources[corner] = parameter_file
            print(f"{corner}: parameters from {relative(parameter_file)}", flush=True)

        image = model.compile_model(work / "image")
        print(f"model compiled: {relative(image)}", flush=True)

        # run the corners, two at a time
        def one(corner):
            print(f"{corner}: ramp of {RAMP_CONVERSIONS} and sine of {SINE_CONVERSIONS} conversions", flush=True)
            figures = run_corner(image, sources[corner], work / corner)
            print(f"{corner}: DNL {figures['dnl_min']:+.3f} to {figures['dnl_max']:+.3f} LSB, "
                  f"INL {figures['inl_min']:+.3f} to {figures['inl_max']:+.3f} LSB, "
                  f"missing codes {len(figures['missing_codes'])}, SNDR {figures['sndr_db']:.2f} dB, "
                  f"ENOB {figures['enob']:.2f}, SFDR {figures['sfdr_db']:.1f} dBc "
                  f"(ramp {figures['ramp_seconds']} s, sine {figures['sine_seconds']} s)", flush=True)
            record = {
                "generator": f"{SCRIPT} linearity",
                "corner": corner,
                "parameters": relative(sources[corner]),
                "folder": relative(work / corner),
                "settings": settings(),
                "figures": figures,
            }
            (work / corner / FIGURES_FILE).write_text(json.dumps(record, indent=1) + "\n")
            return record

        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = {corner: pool.submit(one, corner) for corner in CORNERS}
            try:
                results = {corner: future.result() for corner, future in futures.items()}
            except BaseException:
                pool.shutdown(cancel_futures=True)
                raise
    except (DatasheetError, model.ModelError, ValueError, OSError) as error:
        replace_section(datasheet, ["", f"No figures: the last run of `{SCRIPT} linearity` failed.", ""])
        raise DatasheetError(f"linearity: {error}") from None

    replace_section(datasheet, table(results))
    print(f"table written to {relative(datasheet)}", flush=True)


# plots

def matplotlib_figure(width, height):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt, plt.figure(figsize=(width, height), dpi=100)


def save(plt, figure, path, source):
    """Stamp the figure and its PNG metadata with the script and run, and save it."""
    stamp = f"{SCRIPT}, {source}"
    figure.text(0.005, 0.005, stamp, fontsize=6, color="0.35", ha="left", va="bottom")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": SCRIPT, "Source": source,
                                   "Description": f"Generated by {SCRIPT} from {source}"})
    plt.close(figure)
    print(f"plot written: {relative(path)}", flush=True)


def read_record(folder):
    """The figures file of one corner's model run, with its ramp and sine codes."""
    folder = Path(folder)
    try:
        record = json.loads((folder / FIGURES_FILE).read_text())
    except (OSError, ValueError) as error:
        raise DatasheetError(f"no figures of a model run in {relative(folder)}: {error}") from None
    if record.get("settings") != settings():
        raise DatasheetError(f"{relative(folder)} was run with other settings than {SCRIPT} holds: rerun linearity")
    try:
        ramp = model.read_codes(folder / "ramp" / "codes.txt", RAMP_CONVERSIONS)
        sine = model.read_codes(folder / "sine" / "codes.txt", SINE_CONVERSIONS)
    except model.ModelError as error:
        raise DatasheetError(f"{relative(folder)}: {error}") from None
    return record, np.array(ramp), np.array(sine)


def transfer_plot(ramp, source, path):
    density = code_density(RAMP_START_V, RAMP_STOP_V, codes=ramp)
    inputs = RAMP_START_V + (RAMP_STOP_V - RAMP_START_V) * np.arange(ramp.size) / ramp.size
    codes = np.arange(CODES)
    plt, figure = matplotlib_figure(7.0, 6.0)
    transfer, dnl, inl = figure.subplots(3, 1, gridspec_kw={"height_ratios": (1.4, 1, 1)})

    transfer.plot(inputs, ramp, lw=0.8)
    transfer.set(xlabel="differential input (V)", ylabel="code", xlim=(RAMP_START_V, RAMP_STOP_V),
                 title="transfer curve, model at tt")
    dnl.plot(codes[1:-1], density.dnl[1:-1], lw=0.6)
    dnl.set(ylabel="DNL (LSB)", xlim=(0, CODES - 1),
            title=f"DNL {density.dnl[1:-1].min():+.2f} to {density.dnl[1:-1].max():+.2f} LSB, "
                  f"{len(density.missing_codes)} missing codes")
    inl.plot(codes[1:], density.inl[1:], lw=0.6)
    inl.set(xlabel="code", ylabel="INL (LSB)", xlim=(0, CODES - 1),
            title=f"end-point INL {density.inl[1:].min():+.2f} to {density.inl[1:].max():+.2f} LSB")
    for axes in (transfer, dnl, inl):
        axes.grid(alpha=0.3)
        axes.title.set_fontsize(9)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    save(plt, figure, path, source)


def spectrum_plot(sine, source, path):
    noise = sndr(sine, cycles=SINE_CYCLES)
    spur = sfdr(sine, cycles=SINE_CYCLES)

    # scale so that a full-scale sine of 512 codes reads 0 dBFS
    amplitude = np.abs(np.fft.rfft(sine - sine.mean())) * 2 / sine.size / (CODES / 2)
    level = 20 * np.log10(np.maximum(amplitude, 1e-12))
    frequency = np.arange(level.size) * model.SAMPLE_RATE_HZ / sine.size

    plt, figure = matplotlib_figure(7.0, 4.0)
    axes = figure.subplots()
    axes.plot(frequency[1:] / 1e3, level[1:], lw=0.5)
    if spur.spur_bin is not None:
        axes.plot(frequency[spur.spur_bin] / 1e3, level[spur.spur_bin], "v", color="C3", ms=5,
                  label=f"largest spur, bin {spur.spur_bin}")
        axes.legend(loc="lower left", fontsize=8)
    axes.set(xlabel="frequency (kHz)", ylabel="dBFS", xlim=(0, model.SAMPLE_RATE_HZ / 2e3), ylim=(-140, 5),
             title=f"model at tt, {SINE_CONVERSIONS} conversions, {frequency[SINE_CYCLES]:.1f} Hz input")
    axes.title.set_fontsize(9)
    axes.text(0.99, 0.97, f"SNDR {noise.sndr_db:.2f} dB\nENOB {noise.enob:.2f} bit\nSFDR {spur.sfdr_db:.1f} dBc",
              transform=axes.transAxes, ha="right", va="top", fontsize=9,
              bbox={"facecolor": "white", "edgecolor": "0.7"})
    axes.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(plt, figure, path, source)


def plots(arguments):
    folder = Path(arguments.work) / "tt"
    record, ramp, sine = read_record(folder)
    source = f"model run {relative(folder)}, parameters {record['parameters']}"
    transfer_plot(ramp, source, arguments.doc / "transfer_dnl_inl.png")
    spectrum_plot(sine, source, arguments.doc / "spectrum.png")


# comparator offset and noise over mismatch

def read_figures(log, names):
    """The named 'name = value' figures of one bench log, each exactly once and finite."""
    try:
        lines = Path(log).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"no bench log: {error}") from None
    values = {}
    for line in lines:
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in values:
                raise DatasheetError(f"{relative(log)}: {match.group(1)} printed twice")
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{relative(log)}: unreadable line {line!r}") from None
            if not math.isfinite(values[match.group(1)]):
                raise DatasheetError(f"{relative(log)}: {line!r} is not finite")
    missing = [name for name in names if name not in values]
    if missing:
        raise DatasheetError(f"{relative(log)}: no {', '.join(missing)}")
    return values


def bench_runs(runs, bench, names):
    """Figures of every corner and sample of one bench, keyed by (corner, sample), sample 0 nominal."""
    folder = Path(runs) / "spec" / bench
    wheres = sorted(path for path in folder.glob("*") if path.is_dir()) if folder.is_dir() else []
    if not wheres:
        raise DatasheetError(f"no {bench} runs in {relative(folder)}")
    figures = {}
    for where in wheres:
        match = WHERE.match(where.name)
        if not match:
            raise DatasheetError(f"{relative(where)} is no corner or sample folder")
        figures[(match.group(1), int(match.group(2) or 0))] = read_figures(where / "command.log", names)
    return figures


def corner_positions(*groups):
    corners = {corner for group in groups for corner, _ in group}
    ordered = [corner for corner in CORNERS if corner in corners] + sorted(corners - set(CORNERS))
    return {corner: index for index, corner in enumerate(ordered)}


def scatter(axes, positions, runs, name, marker, label, color):
    # spread the samples of a corner around it, nominal in the middle
    samples = max(sample for _, sample in runs) or 1
    points = [(positions[corner] + 0.6 * ((sample - 0.5) / samples - 0.5) if sample else positions[corner],
               runs[(corner, sample)][name], sample) for corner, sample in runs]
    sampled = [(x, y) for x, y, sample in points if sample]
    nominal = [(x, y) for x, y, sample in points if not sample]
    if sampled:
        axes.plot(*zip(*sampled), marker, color=color, ms=4, ls="none", label=f"{label}, samples")
    if nominal:
        axes.plot(*zip(*nominal), marker, color=color, ms=8, ls="none", mfc="none", label=f"{label}, nominal")


def mismatch(arguments):
    runs = Path(arguments.signoff)
    trims = bench_runs(runs, "trim", ("offset_after_mv", "offset_untrimmed_mv"))
    noises = bench_runs(runs, "model", ("noise_ha_mv", "noise_la_mv"))
    print(f"trim runs: {len(trims)}, model runs: {len(noises)} in {relative(runs)}", flush=True)
    positions = corner_positions(trims, noises)

    plt, figure = matplotlib_figure(8.0, 4.0)
    offset, noise = figure.subplots(1, 2)
    scatter(offset, positions, trims, "offset_untrimmed_mv", "o", "untrimmed", "C0")
    scatter(offset, positions, trims, "offset_after_mv", "s", "trimmed, magnitude", "C3")
    offset.axhline(0, color="0.5", lw=0.5)
    offset.set(ylabel="offset (mV)", title="comparator offset, HA at 1 mV common mode")
    scatter(noise, positions, noises, "noise_ha_mv", "o", "HA", "C2")
    scatter(noise, positions, noises, "noise_la_mv", "s", "LA", "C1")
    noise.set(ylabel="input-referred noise (mV rms)", ylim=(0, None), title="noise estimate from .noise")
    for axes in (offset, noise):
        axes.set_xticks(list(positions.values()), list(positions))
        axes.set_xlim(-0.5, len(positions) - 0.5)
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
        axes.title.set_fontsize(9)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    run = f"{arguments.run_name} ({relative(runs)})" if arguments.run_name else relative(runs)
    save(plt, figure, arguments.doc / "mismatch.png", f"sign-off run {run}, trim and model benches")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--doc", type=Path, default=ROOT / "doc", help="folder of the plots")
    steps = parser.add_subparsers(dest="step", required=True)
    step = steps.add_parser("linearity", help="model ramp and sine at every corner, table in doc/datasheet.md")
    step.add_argument("runs", help="signoff output folder of the model bench at tt, ss_cold and ff_hot")
    step.add_argument("--work", default=ROOT / "build" / "linearity" / "model", help="folder of the model runs")
    step.add_argument("--datasheet", default=DATASHEET, help="markdown file holding the table's markers")
    step = steps.add_parser("plots", help="transfer, DNL, INL and spectrum plots from the model runs at tt")
    step.add_argument("--work", default=ROOT / "build" / "linearity" / "model", help="folder of the model runs")
    step = steps.add_parser("mismatch", help="offset and noise plot from a signoff run folder")
    step.add_argument("signoff", help="signoff output folder holding trim and model bench runs")
    step.add_argument("--run-name", help="name of the run on the plot, for example 'CI 3987c93'")
    arguments = parser.parse_args()

    started = time.monotonic()
    try:
        {"linearity": linearity, "plots": plots, "mismatch": mismatch}[arguments.step](arguments)
    except DatasheetError as error:
        sys.exit(f"{SCRIPT} {arguments.step} failed: {error}")
    print(f"{arguments.step} done in {time.monotonic() - started:.0f} s", flush=True)


if __name__ == "__main__":
    main()
