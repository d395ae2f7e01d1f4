#!/usr/bin/env python3
"""Results table from a sign-off run"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("signoff/suiva_sar.limits.toml", "signoff/suiva_sar.toml")
BEGIN = "<!-- results table: written by tools/results_table.py -->"
END = "<!-- end of results table -->"

# what each bench simulates
NETLISTS = {
    "noise": "comparator extracted",
    "energy": "comparator extracted",
    "trim": "comparator extracted",
    "trip": "comparator extracted",
    "trim_unit": "one trim cell, at the trip level of the extracted comparator",
    "dc_codes": "converter, comparator extracted",
    "pin_trim": "converter, comparator extracted",
    "power": "converter, comparator extracted",
    "sampling": "schematic",
    "logic": "Icarus",
    "model": "model, from runs of the extracted comparator and the schematic switches and arrays",
    "flow": "OpenROAD",
}


# rows whose figure compares two netlists
ROW_NETLISTS = {"model_agrees": "converter, comparator extracted, against the model"}


def rows_by_about():
    rows = {}
    for path in CONFIGS:
        for row in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            rows[row["about"]] = (row["name"], row["figure"].split(".")[0])
    return rows


def table(run_folder, run_name):
    """Markdown table of every row of the run's spec/table.md, with its netlist and the run's name."""
    source = Path(run_folder) / "spec" / "table.md"
    lines = [line for line in source.read_text().splitlines()[2:] if line.startswith("|")]
    if not lines:
        raise SystemExit(f"{source} holds no rows")
    rows = rows_by_about()
    out = ["| Row | What | Limit | Worst | Unit | Where | Status | Netlist | Run |",
           "|---|---|---|---|---|---|---|---|---|"]
    for line in lines:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise SystemExit(f"{source}: cannot read {line!r}")
        about, limit, worst, unit, where, _, _, status = cells
        if about not in rows:
            raise SystemExit(f"{source}: no row of the configuration is about {about!r}")
        name, bench = rows[about]
        status = status.replace(" on the schematic", "")
        out.append(f"| `{name}` | {about} | {limit} | {worst or '-'} | {unit} | {where or '-'} | {status} "
                   f"| {ROW_NETLISTS.get(name, NETLISTS[bench])} | {run_name} |")
    return "\n".join(out)


def write_between_markers(path, text):
    content = Path(path).read_text()
    pattern = re.compile(re.escape(BEGIN) + r".*?" + re.escape(END), re.S)
    if len(pattern.findall(content)) != 1:
        raise SystemExit(f"{path} needs exactly one pair of results table markers")
    Path(path).write_text(pattern.sub(lambda _: f"{BEGIN}\n{text}\n{END}", content))
    print(f"wrote the results table into {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", help="sign-off output folder, for example build/signoff/suiva_sar")
    parser.add_argument("run_name", help="name of the run in the table, for example 'CI 3987c93'")
    parser.add_argument("files", nargs="+", help="documents that hold the table markers")
    args = parser.parse_args()
    text = table(args.run_folder, args.run_name)
    for path in args.files:
        write_between_markers(path, text)


if __name__ == "__main__":
    sys.exit(main())
