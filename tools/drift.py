#!/usr/bin/env python3
"""Trimmed offset over temperature with the code found at 27 C"""

import argparse
import os
import re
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


FORCED_LINE = re.compile(r"^trim search with ([-+]\d+) mV forced: found pin code (\d+)$", re.M)
FORCED_OFFSET = re.compile(r"^offset at forced_(pos|neg): ([-+]?\d+\.\d+) mV$", re.M)


def forced_results(run):
    """{forced mV: (code, offset left at 27 C in mV)} from the nominal trim run of a signoff sim folder."""
    log = Path(run) / "spec" / "trim" / "tt" / "command.log"
    if not log.is_file():
        raise SystemExit(f"{log} is missing")
    text = log.read_text()
    codes = {int(mv): int(code) for mv, code in FORCED_LINE.findall(text)}
    left = {30 if sign == "pos" else -30: float(mv) for sign, mv in FORCED_OFFSET.findall(text)}
    if sorted(codes) != [-30, 30] or sorted(left) != [-30, 30]:
        raise SystemExit(f"{log} lacks the searches or offsets with +-30 mV forced")
    return {mv: (codes[mv], left[mv]) for mv in codes}


def simulate(out, samples, jobs, temperature=None, codes=None, forced_mv=None):
    command = ["signoff", "sim", CONFIG, "trim", "--corner", "tt", "--samples", str(samples), "-j", str(jobs),
               "--out", str(out)]
    if temperature is not None:
        command += ["--at", f"temp={temperature}"]
    environment = None
    if codes:
        environment = os.environ | {"TRIM_CODES": ",".join(f"{seed}:{code}" for seed, code in sorted(codes.items()))}
        if forced_mv is not None:
            environment["TRIM_FORCED_MV"] = str(forced_mv)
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
    parser.add_argument("--ends", action="store_true",
                        help="nominal part with +-30 mV forced onto the input, for the ends of the trim range")
    args = parser.parse_args()
    if args.ends:
        return ends(args)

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


def ends(args):
    """Offset left at 0 C and 70 C by the code found at 27 C for a part near each end of the trim range."""
    trimmed = args.out / "ends_27"
    if not args.report_only:
        simulate(trimmed, 0, args.jobs)
    found = forced_results(trimmed)
    temperatures = args.temperatures.split(",")
    print(f"{'forced':>7} {'code':>5} {'27 C':>8}" + "".join(f" {t + ' C':>8}" for t in temperatures))
    for mv, (code, left) in sorted(found.items()):
        drifted = []
        for temperature in temperatures:
            run = args.out / f"ends_{temperature}_{'pos' if mv > 0 else 'neg'}"
            if not args.report_only:
                simulate(run, 0, args.jobs, temperature, {0: code}, forced_mv=mv)
            drifted.append(figures(run, "drift_offset_mv")[0])
        print(f"{mv:+7d} {code:5d} {left:+8.3f}" + "".join(f" {value:+8.3f}" for value in drifted))


if __name__ == "__main__":
    sys.exit(main())
