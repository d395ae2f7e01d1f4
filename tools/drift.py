#!/usr/bin/env python3
"""Trimmed offset over temperature with the code found at 27 C"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import datasheet

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/suiva_sar.toml"


def figures(run, name):
    """{seed: value} of one figure over the trim runs of a signoff sim folder, seed 0 nominal."""
    try:
        runs = datasheet.bench_runs(run, "trim", (name,))
    except datasheet.DatasheetError as error:
        raise SystemExit(str(error)) from None
    return {sample: values[name] for (_, sample), values in runs.items()}


def simulate(out, samples, jobs, temperature=None, codes=None):
    command = ["signoff", "sim", CONFIG, "trim", "--corner", "tt", "--samples", str(samples), "-j", str(jobs),
               "--out", str(out)]
    if temperature is not None:
        command += ["--at", f"temp={temperature}"]
    environment = None
    if codes:
        environment = os.environ | {"TRIM_CODES": ",".join(f"{seed}:{code}" for seed, code in sorted(codes.items()))}
    print(" ".join(command), flush=True)
    # signoff sim exits 1 because a drift run prints none of the trim rows' figures
    subprocess.run(command, cwd=ROOT, env=environment)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "drift")
    parser.add_argument("--temperatures", default="0,70")
    parser.add_argument("--report-only", action="store_true", help="read the runs already in --out")
    args = parser.parse_args()

    # search each sample's code at 27 C
    trimmed = args.out / "27"
    if not args.report_only:
        simulate(trimmed, args.samples, args.jobs)
    codes = {seed: int(code) for seed, code in figures(trimmed, "trim_code").items()}
    found = figures(trimmed, "offset_after_mv")

    # measure with those codes at the other temperatures
    print(f"{'seed':>5} {'code':>5} {'27 C':>8}" + "".join(f" {t + ' C':>8}" for t in args.temperatures.split(",")))
    drifted = {}
    for temperature in args.temperatures.split(","):
        run = args.out / temperature
        if not args.report_only:
            simulate(run, args.samples, args.jobs, temperature, codes)
        drifted[temperature] = figures(run, "drift_offset_mv")
    for seed in sorted(codes):
        print(f"{seed:5d} {codes[seed]:5d} {found[seed]:8.3f}"
              + "".join(f" {drifted[t][seed]:+8.3f}" for t in drifted))
    for temperature, values in drifted.items():
        print(f"worst trimmed offset at {temperature} C: {max(abs(value) for value in values.values()):.3f} mV")


if __name__ == "__main__":
    sys.exit(main())
