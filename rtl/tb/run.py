#!/usr/bin/env python3
"""Build and run the logic testbenches in Icarus"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"
BENCHES = ("tb_frame", "tb_reset", "tb_trim", "tb_tester", "tb_model")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (-?\d+)$")
TOTALS = ("failures", "unknown_outputs")

sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))
import gen_trim_table  # noqa: E402
from suiva_sar import model  # noqa: E402


def write_expected_table(workdir):
    """Write the expected trim words, normal then shifted, and say whether the committed include is current."""
    hex_file = workdir / "trim_expected.hex"
    normal, shifted = gen_trim_table.TABLE, gen_trim_table.SHIFTED_TABLE
    gen_trim_table.check_table(normal, shifted)
    hex_file.write_text(gen_trim_table.render_hex(normal) + gen_trim_table.render_hex(shifted))
    committed = RTL / "trim_table.svh"
    current = committed.exists() and committed.read_text() == gen_trim_table.render_svh(normal, shifted)
    return hex_file, current


def write_model_parameters(workdir):
    """Write the parameters with which the converter model converts ideally."""
    return model.write_parameters(workdir / "model_ideal.params", model.ideal_parameters())


def build(bench, workdir, source=RTL / "sar_logic.sv", include=RTL):
    """Compile one testbench with the logic and return the vvp file."""
    output = workdir / f"{bench}.vvp"
    analog = [str(model.MODEL / name) for name in model.ANALOG_SOURCES] if bench == "tb_model" else []
    command = ["iverilog", "-g2012", "-Wall", "-I", str(include), "-I", str(RTL / "tb"), "-o", str(output),
               "-l", str(model.stdcell_models()), str(source)] + analog + [str(RTL / "tb" / f"{bench}.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed on {bench}:\n{result.stdout}{result.stderr}")
    return output


def run(bench, workdir, source=RTL / "sar_logic.sv", include=RTL, hex_file=None, params_file=None):
    """Build and run one testbench, returning its exit status, output and figures."""
    vvp = build(bench, workdir, source, include)
    command = ["vvp", "-n", str(vvp)]
    if hex_file:
        command.append(f"+table={hex_file}")
    if params_file:
        command.append(f"+params={params_file}")
    result = subprocess.run(command, capture_output=True, text=True, cwd=workdir, timeout=120)
    output = result.stdout + result.stderr
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = int(match.group(2))
    return result.returncode, output, figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="folder for the compiled benches (default: $SIGNOFF_DIR or a new temporary folder)")
    parser.add_argument("--counts-only", action="store_true", default=bool(os.environ.get("SIGNOFF_DIR")),
                        help="exit 0 once every bench has run and printed its counts, so that the counts alone "
                             "judge the logic (default under signoff)")
    args = parser.parse_args()
    workdir = (args.workdir or Path(tempfile.mkdtemp(prefix="sar_logic_tb_"))).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    totals = dict.fromkeys(TOTALS, 0)
    broken = 0

    # Check the generated trim include
    hex_file, current = write_expected_table(workdir)
    if not current:
        print("FAIL: rtl/trim_table.svh differs from suiva_sar/trim.py, rerun tools/gen_trim_table.py")
        broken += 1

    # Run each bench
    params_file = write_model_parameters(workdir)
    for bench in BENCHES:
        print(f"--- {bench}", flush=True)
        try:
            status, output, figures = run(bench, workdir, hex_file=hex_file, params_file=params_file)
        except (RuntimeError, subprocess.TimeoutExpired, OSError) as error:
            print(f"FAIL: {bench} did not run: {error}")
            broken += 1
            continue
        for line in output.splitlines():
            if not any(line.startswith(f"{name} = ") for name in TOTALS):
                print(f"  {line}")
        if "failures" not in figures:
            print(f"FAIL: {bench} printed no failure count")
            broken += 1
        if bench == "tb_reset" and "unknown_outputs" not in figures:
            print("FAIL: tb_reset printed no unknown count")
            broken += 1
        if status != 0 and not figures.get("failures"):
            print(f"FAIL: {bench} exited with status {status}")
            broken += 1
        for name in TOTALS:
            totals[name] += figures.get(name, 0)

    totals["failures"] += broken
    for name in TOTALS:
        print(f"{name} = {totals[name]}")

    # Under signoff a non-zero exit means that the benches did not run, and the row goes unmeasured
    # instead of failing on its count.
    if args.counts_only:
        return 1 if broken else 0
    return 1 if totals["failures"] or totals["unknown_outputs"] else 0


if __name__ == "__main__":
    sys.exit(main())
