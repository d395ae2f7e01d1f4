#!/usr/bin/env python3
"""SAR logic through the stock OpenROAD flow"""

import json
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "sar_logic"
CLOCK_GATE = "comparator_clock_gate"
SEED = 7
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# Routing tracks on the cells' pin grid
MAKE_TRACKS = """\
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
"""

FASTROUTE = """\
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
"""

# Repair once the tree exists, so the constraints are read with propagated clocks.
# SDC_FILE is no longer set in this stage, hence the project's own variable.
POST_CTS = """\
set ::clock_tree_built 1
log_cmd read_sdc $::env(SAR_LOGIC_SDC)
log_cmd estimate_parasitics -placement
repair_timing_helper
log_cmd detailed_placement
log_cmd check_placement -verbose
"""

# Time one corner per session, because a shared session mixes the corners in a generated clock's latency
FINAL_TIMING = """\
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
set ::clock_tree_built 1
read_sdc $::env(SAR_LOGIC_SDC)
read_spef $::env(TIMING_SPEF)
report_parasitic_annotation
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > $::env(TIMING_REPORT)
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded >> $::env(TIMING_REPORT)
report_checks -through [get_pins $::env(CLOCK_GATE)/B_N] -path_delay min_max -format full_clock_expanded \
  -digits 4 > $::env(GATE_REPORT)
write_sdc -no_timestamp $::env(TIMING_SDC)
puts "check_setup: [check_setup -verbose]"
puts "clk period: [format %.4f [get_property [get_clocks clk] period]]"
puts "worst setup slack: [format %.4f [worst_slack -max]]"
puts "worst hold slack: [format %.4f [worst_slack -min]]"
"""

SLACK_LINE = re.compile(r"^worst (setup|hold) slack: (\S+)$")
ANNOTATION_LINE = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")
DERATE_LINE = re.compile(r"^set_timing_derate\b(.*)$")
DERATE_FLAGS = {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check", "-clock", "-data", "-rise", "-fall"}
CHECK_SETUP_LINE = re.compile(r"^check_setup: (\S*)$")
PERIOD_LINE = re.compile(r"^clk period: (\S+)$")
ENDPOINT = re.compile(r"Endpoint: (\S+) \((rising|falling) edge-triggered data to data check clocked by (\S+)\)")
PATH_TYPE = re.compile(r"Path Type: (min|max)\b")
CLOCK_EDGE_LINE = re.compile(r"^(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+clock (\S+) \((rise|fall) edge\)$")
DATA_CHECK_LINE = re.compile(r"^(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+data check (setup|hold) time$")
PATH_SLACK_LINE = re.compile(r"^(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)$")

# Data checks at the clock gate: the path type, the CLK edge at A that closes the check, and the
# time from the launching rising edge to that edge, in periods
GATE_CHECKS = {"hold": ("min", "rise", 0.0), "setup": ("max", "fall", 0.5)}
EDGE_TIME_TOLERANCE_NS = 0.01


def read_slacks(text):
    """Return the setup and hold slack (ns) that one timing session printed, after checking its parasitics."""
    slacks = {}
    unannotated = {}
    for line in text.splitlines():
        line = line.strip()
        match = ANNOTATION_LINE.match(line)
        if match:
            unannotated[match.group(2)] = int(match.group(1))
            continue
        match = SLACK_LINE.match(line)
        if not match:
            continue
        kind, value = match.groups()
        if kind in slacks:
            raise ValueError(f"{kind} slack printed twice")
        number = float(value)
        if not math.isfinite(number) or abs(number) > 1e6:
            raise ValueError(f"{kind} slack {value} ns: no constrained path")
        slacks[kind] = number
    if set(unannotated) != {"unannotated", "partially unannotated"}:
        raise ValueError("no parasitic annotation report in the timing output")
    if any(unannotated.values()):
        raise ValueError(f"drivers without extracted parasitics: {unannotated}")
    missing = {"setup", "hold"} - slacks.keys()
    if missing:
        raise ValueError(f"no {' or '.join(sorted(missing))} slack in the timing output")
    return slacks


def check_constraints(text):
    """Fail unless the timer's check_setup found nothing wrong with the constraints."""
    results = [match.group(1) for match in map(CHECK_SETUP_LINE.match, map(str.strip, text.splitlines())) if match]
    if len(results) != 1:
        raise ValueError(f"the timing output holds {len(results)} check_setup results instead of one")
    if results[0] != "1":
        listed, keep = [], False
        for line in text.splitlines():
            keep = line.startswith("Warning") or (keep and line.startswith(" "))
            if keep:
                listed.append(line.strip())
        raise ValueError(f"check_setup found problems in the constraints: {' '.join(listed) or results[0]}")


def read_period(text):
    """Return the period (ns) of clk that the timing session printed."""
    values = [match.group(1) for match in map(PERIOD_LINE.match, map(str.strip, text.splitlines())) if match]
    if len(values) != 1:
        raise ValueError(f"the timing output holds {len(values)} clk periods instead of one")
    period = float(values[0])
    if not math.isfinite(period) or period <= 0:
        raise ValueError(f"clk period of {values[0]} ns")
    return period


def gate_checks(report_text, period):
    """Return the slack (ns) of the hold and setup data checks at the clock gate, after checking their edges."""
    slacks = {}
    for block in report_text.split("Startpoint:")[1:]:
        lines = [line.strip() for line in block.splitlines()]
        text = " ".join(lines)
        endpoint, path_type = ENDPOINT.search(text), PATH_TYPE.search(text)
        edges = [match.groups()[1:] for match in map(CLOCK_EDGE_LINE.match, lines) if match]
        checks = [match.group(3) for match in map(DATA_CHECK_LINE.match, lines) if match]
        path_slacks = [float(match.group(1)) for match in map(PATH_SLACK_LINE.match, lines) if match]
        if not endpoint or not path_type or len(edges) != 2 or len(checks) != 1 or len(path_slacks) != 1:
            raise ValueError(f"a path through {CLOCK_GATE}/B_N is no readable data check: {text[:200]}")

        # Compare the edges with the ones that keep the gated clock clean
        kind = checks[0]
        expected_type, expected_edge, expected_offset = GATE_CHECKS[kind]
        name, endpoint_edge, endpoint_clock = endpoint.groups()
        (launch_time, launch_clock, launch_edge), (capture_time, capture_clock, capture_edge) = edges
        offset = (float(capture_time) - float(launch_time)) / period
        problems = []
        if name != CLOCK_GATE:
            problems.append(f"ends at {name}")
        if path_type.group(1) != expected_type:
            problems.append(f"is timed on the {path_type.group(1)} path")
        if (launch_clock, launch_edge) != ("clk", "rise"):
            problems.append(f"is launched by {launch_clock} {launch_edge}")
        if (endpoint_clock, capture_clock, capture_edge) != ("clk", "clk", expected_edge) or \
                endpoint_edge != {"rise": "rising", "fall": "falling"}[expected_edge]:
            problems.append(f"is closed by {capture_clock} {capture_edge} ({endpoint_edge} at the gate)")
        if abs(offset - expected_offset) * period > EDGE_TIME_TOLERANCE_NS:
            problems.append(f"is closed {offset:g} periods after its launch")
        if problems:
            raise ValueError(f"the {kind} data check at {CLOCK_GATE} {', '.join(problems)}")
        if kind in slacks:
            raise ValueError(f"the report holds two {kind} data checks at {CLOCK_GATE}")
        slacks[kind] = path_slacks[0]

    missing = set(GATE_CHECKS) - slacks.keys()
    if missing:
        raise ValueError(f"no {' or '.join(sorted(missing))} data check at {CLOCK_GATE} in the report")
    return slacks


def check_worst_counts_gate(gate, worst):
    """Fail if a data check at the gate has less slack than the worst slack of its kind, which then left it out."""
    # Both are printed to 0.1 ps, so they may differ by rounding alone
    for kind, slack in gate.items():
        if slack < worst[kind] - 5e-4:
            raise ValueError(f"the worst {kind} slack of {worst[kind]:.4f} ns leaves out the data check at "
                             f"{CLOCK_GATE} ({slack:.4f} ns)")


def worst_slacks(by_corner):
    """Return the worst setup and hold slack over the corners, each with its corner."""
    if not by_corner:
        raise ValueError("no corner was timed")
    worst = {}
    for kind in ("setup", "hold"):
        corner = min(sorted(by_corner), key=lambda name: by_corner[name][kind])
        worst[kind] = (by_corner[corner][kind], corner)
    return worst


def derate_pct(sdc_text):
    """Return the smallest global derate (%) in the timer's SDC, early and late, on cells and nets."""
    factors = {}
    found = False
    for line in sdc_text.splitlines():
        match = DERATE_LINE.match(line.strip())
        if not match:
            continue
        found = True
        words = match.group(1).split()
        if not words or words[-1].startswith("-"):
            raise ValueError(f"no factor in: {line.strip()}")
        flags, factor = words[:-1], float(words[-1])
        if set(flags) - DERATE_FLAGS:
            raise ValueError(f"not a global derate: {line.strip()}")

        # Expand the line over what its flags leave open
        sides = [side for side in ("early", "late") if f"-{side}" in flags] or ["early", "late"]
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in flags]
        if not kinds and "-cell_check" not in flags:
            kinds = ["cell_delay", "net_delay"]
        paths = [path for path in ("clock", "data") if f"-{path}" in flags] or ["clock", "data"]
        edges = [edge for edge in ("rise", "fall") if f"-{edge}" in flags] or ["rise", "fall"]
        for side in sides:
            for kind in kinds:
                for path in paths:
                    for edge in edges:
                        factors[side, kind, path, edge] = factor
    if not found:
        raise ValueError("the timer's SDC holds no set_timing_derate")

    # An arc that no line derates keeps the timer's factor of 1
    margins = []
    for side in ("early", "late"):
        for kind in ("cell_delay", "net_delay"):
            for path in ("clock", "data"):
                for edge in ("rise", "fall"):
                    factor = factors.get((side, kind, path, edge), 1.0)
                    margins.append(1.0 - factor if side == "early" else factor - 1.0)
    return round(100 * min(margins), 4)


def route_violations(metrics_text, report_text):
    """Return the detailed router's final violation count, which its metrics and its report must agree on."""
    metrics = json.loads(metrics_text)
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise ValueError(f"no {key} in the routing metrics")
    count = metrics[key]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ValueError(f"{key} is {count!r}")
    listed = sum(1 for line in report_text.splitlines() if line.startswith("violation type:"))
    if listed != count:
        raise ValueError(f"the routing metrics count {count} violations and the report lists {listed}")
    return count


def run_logged(command, log, env):
    """Run a command with its output in a log, and show the log's end if it fails."""
    with open(log, "w") as handle:
        handle.write(" ".join(shlex.quote(word) for word in command) + "\n")
        handle.flush()
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        print("\n".join(log.read_text().splitlines()[-40:]), file=sys.stderr)
        raise RuntimeError(f"{command[0]} exited with {result.returncode}, see {log}")
    return log.read_text()


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    orfs = work / "orfs"
    if not os.environ.get("FLOW_HOME"):
        raise RuntimeError("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"])

    # Start from an empty flow folder, so no stale step is reused
    if orfs.exists():
        shutil.rmtree(orfs)
    orfs.mkdir(parents=True)

    # Write the flow's hooks
    hooks = {"MAKE_TRACKS": ("make_tracks.tcl", MAKE_TRACKS), "FASTROUTE_TCL": ("fastroute.tcl", FASTROUTE),
             "POST_CTS_TCL": ("post_cts.tcl", POST_CTS)}
    for name, text in hooks.values():
        (work / name).write_text(text)

    # Run the flow to its final report
    # The flow's make must run on its own: under an outer make -j it inherits the jobserver and
    # runs its stages side by side, which its rules do not allow (a missing 2_1_floorplan.sdc).
    env = dict(os.environ, PLATFORM=PLATFORM, PDK=PLATFORM)
    for variable in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        env.pop(variable, None)
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={orfs}",
               "NUM_CORES=2", f"OR_SEED={SEED}"]
    command += [f"{variable}={work / name}" for variable, (name, _) in hooks.items()]
    print(f"flow: running ORFS on {DESIGN} in {orfs}", flush=True)
    run_logged(command + ["finish"], work / "orfs.log", env)
    results = orfs / "results" / PLATFORM / DESIGN / "base"
    logs = orfs / "logs" / PLATFORM / DESIGN / "base"
    reports = orfs / "reports" / PLATFORM / DESIGN / "base"

    # Read the router's violations
    violations = route_violations((logs / "5_2_route.json").read_text(), (reports / "5_route_drc.rpt").read_text())
    print(f"flow: detailed routing left {violations} violations", flush=True)

    # Time the final layout one corner at a time
    script = work / "final_timing.tcl"
    script.write_text(FINAL_TIMING)
    by_corner = {}
    derates = []
    for corner, lib in CORNER_LIBS.items():
        timing_env = dict(env, SAR_LOGIC_SDC=str(FLOW / "sar_logic.sdc"),
                          TIMING_LIB=str(flow_home / "platforms" / PLATFORM / "lib" / lib),
                          TIMING_ODB=str(results / "6_final.odb"), TIMING_SPEF=str(results / "6_final.spef"),
                          TIMING_REPORT=str(work / f"timing_{corner}.rpt"),
                          GATE_REPORT=str(work / f"gate_{corner}.rpt"), CLOCK_GATE=CLOCK_GATE,
                          TIMING_SDC=str(work / f"timer_{corner}.sdc"))
        output = run_logged(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(script)],
                            work / f"timing_{corner}.log", timing_env)
        check_constraints(output)
        by_corner[corner] = read_slacks(output)
        derates.append(derate_pct((work / f"timer_{corner}.sdc").read_text()))
        print(f"flow: {corner} corner, setup slack {by_corner[corner]['setup']:.4f} ns, "
              f"hold slack {by_corner[corner]['hold']:.4f} ns, derate {derates[-1]:g}%", flush=True)

        # Check the gate's data checks and that the worst slacks count them
        gate = gate_checks((work / f"gate_{corner}.rpt").read_text(), read_period(output))
        check_worst_counts_gate(gate, by_corner[corner])
        print(f"flow: {corner} corner, {CLOCK_GATE} hold check slack {gate['hold']:.4f} ns, "
              f"setup check slack {gate['setup']:.4f} ns", flush=True)
    worst = worst_slacks(by_corner)
    print(f"flow: worst setup at {worst['setup'][1]}, worst hold at {worst['hold'][1]}", flush=True)

    print(f"route_drc_violations = {violations}")
    print(f"setup_slack_ns = {worst['setup'][0]:.4f}")
    print(f"hold_slack_ns = {worst['hold'][0]:.4f}")
    print(f"derate_pct = {min(derates):g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
