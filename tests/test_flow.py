"""Readers of the logic flow's reports"""

import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("logic_flow", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

ANNOTATED = "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n"

# derates as the timer's write_sdc prints them
TIMER_DERATES = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"

# two violations in the detailed router's format
ROUTE_REPORT = """\
violation type: Metal Spacing
	srcs: net:_046_
	bbox = (116.0550, 88.7200) - (116.2600, 88.8950) on Layer Metal2
violation type: Short
	srcs: net:_231_ net:_275_
	bbox = (109.3400, 96.3250) - (109.5450, 96.5000) on Layer Metal3
"""


# the gate's two data checks as report_checks -format full_clock_expanded -digits 4 prints them, clock
# trees shortened
GATE_HOLD = """\
Startpoint: enable$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: comparator_clock_gate
          (rising edge-triggered data to data check clocked by clk)
Path Group: clk
Path Type: min

    Delay      Time   Description
-------------------------------------------------------------
1666.7001 1666.7001   clock clk (rise edge)
   0.0000 1666.7001   clock source latency
   0.0153 1666.7153 ^ clk (in)
   0.2034 1666.9187 ^ enable$_DFF_PN0_/CLK (sg13g2_dfrbpq_1)
   0.1532 1667.0720 v enable$_DFF_PN0_/Q (sg13g2_dfrbpq_1)
   0.0016 1667.0736 v comparator_clock_gate/B_N (sg13g2_nor2b_1)
          1667.0736   data arrival time

1666.7001 1666.7001   clock clk (rise edge)
   0.0000 1666.7001   clock source latency
   0.0182 1666.7183 ^ clk (in)
   0.1162 1666.8345 ^ comparator_clock_gate/A (sg13g2_nor2b_1)
   0.0000 1666.8345   clock reconvergence pessimism
   0.0000 1666.8345   data check hold time
          1666.8345   data required time
-------------------------------------------------------------
          1666.8345   data required time
          -1667.0736   data arrival time
-------------------------------------------------------------
             0.2391   slack (MET)


"""

GATE_SETUP = """\
Startpoint: enable$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: comparator_clock_gate
          (falling edge-triggered data to data check clocked by clk)
Path Group: clk
Path Type: max

    Delay      Time   Description
-------------------------------------------------------------
1666.7001 1666.7001   clock clk (rise edge)
   0.0000 1666.7001   clock source latency
   0.0169 1666.7169 ^ clk (in)
   0.2249 1666.9418 ^ enable$_DFF_PN0_/CLK (sg13g2_dfrbpq_1)
   0.1784 1667.1202 ^ enable$_DFF_PN0_/Q (sg13g2_dfrbpq_1)
   0.0017 1667.1219 ^ comparator_clock_gate/B_N (sg13g2_nor2b_1)
          1667.1219   data arrival time

2500.0500 2500.0500   clock clk (fall edge)
   0.0000 2500.0500   clock source latency
   0.0141 2500.0642 v clk (in)
   0.0877 2500.1519 v comparator_clock_gate/A (sg13g2_nor2b_1)
   0.0000 2500.1519   clock reconvergence pessimism
   0.0000 2500.1519   data check setup time
          2500.1519   data required time
-------------------------------------------------------------
          2500.1519   data required time
          -1667.1219   data arrival time
-------------------------------------------------------------
           833.0300   slack (MET)


"""

PERIOD_NS = 1666.7


# Timing session output

def test_slacks_are_read_from_the_session():
    text = "read_spef done\n" + ANNOTATED + "worst setup slack: 8.3079\nworst hold slack: -0.0421\n"
    assert flow.read_slacks(text) == {"setup": 8.3079, "hold": -0.0421}


def test_slacks_keep_their_kind_in_either_order():
    text = ANNOTATED + "worst hold slack: 0.1123\nworst setup slack: 9.2866\n"
    assert flow.read_slacks(text) == {"setup": 9.2866, "hold": 0.1123}


@pytest.mark.parametrize("text", [
    ANNOTATED + "worst setup slack: 8.3\n",
    ANNOTATED + "worst hold slack: 0.1\n",
    ANNOTATED,
    "",
    ANNOTATED + "worst setup slack: 8.3\nworst hold slack: n/a\n",
    ANNOTATED + "worst setup slack: 1e+30\nworst hold slack: 0.1\n",
    ANNOTATED + "worst setup slack: 8.3\nworst setup slack: 7.0\nworst hold slack: 0.1\n",
])
def test_missing_or_garbled_slacks_fail(text):
    with pytest.raises(ValueError):
        flow.read_slacks(text)


@pytest.mark.parametrize("annotation", [
    "",
    "Found 0 unannotated drivers.\n",
    "Found 3 unannotated drivers.\nFound 0 partially unannotated drivers.\n",
    "Found 0 unannotated drivers.\nFound 2 partially unannotated drivers.\n",
])
def test_slacks_without_full_parasitics_fail(annotation):
    with pytest.raises(ValueError):
        flow.read_slacks(annotation + "worst setup slack: 8.3\nworst hold slack: 0.1\n")


# Constraint check and clock period

def test_clean_check_setup_passes():
    flow.check_constraints(ANNOTATED + "check_setup: 1\nworst setup slack: 8.3\n")


def test_check_setup_problems_fail_and_name_the_port():
    text = ("Warning: There is 1 output port missing set_output_delay.\n  clkc\n"
            "Warning: There is 1 unconstrained endpoint.\n  clkc\ncheck_setup: 0\n")
    with pytest.raises(ValueError, match="unconstrained endpoint. clkc"):
        flow.check_constraints(text)


@pytest.mark.parametrize("text", ["", ANNOTATED, "check_setup: \n", "check_setup: 1\ncheck_setup: 1\n",
                                  "check_setup: yes\n"])
def test_missing_or_garbled_check_setup_fails(text):
    with pytest.raises(ValueError):
        flow.check_constraints(text)


def test_period_is_read():
    assert flow.read_period("check_setup: 1\nclk period: 1666.7000\n") == 1666.7


@pytest.mark.parametrize("text", ["", "clk period: \n", "clk period: n/a\n", "clk period: 0.0000\n",
                                  "clk period: -1666.7000\n", "clk period: 1666.7\nclk period: 1666.7\n"])
def test_missing_or_garbled_period_fails(text):
    with pytest.raises(ValueError):
        flow.read_period(text)


# Data checks at the clock gate

def test_gate_checks_are_read_in_either_order():
    expected = {"hold": 0.2391, "setup": 833.03}
    assert flow.gate_checks(GATE_HOLD + GATE_SETUP, PERIOD_NS) == expected
    assert flow.gate_checks(GATE_SETUP + GATE_HOLD, PERIOD_NS) == expected


def test_violated_gate_check_keeps_its_sign():
    late = GATE_HOLD.replace("0.2391   slack (MET)", "-0.7563   slack (VIOLATED)")
    assert flow.gate_checks(late + GATE_SETUP, PERIOD_NS)["hold"] == -0.7563


@pytest.mark.parametrize("hold, setup, problem", [
    # zero-cycle checks without the multicycle paths
    (GATE_HOLD.replace("1666.7001 1666.7001   clock clk (rise edge)\n   0.0000 1666.7001   clock source latency\n"
                       "   0.0182", "0.0000 0.0000   clock clk (rise edge)\n   0.0000 0.0000   clock source latency\n"
                       "   0.0182"), GATE_SETUP, "hold data check .* closed -1 periods"),
    (GATE_HOLD, GATE_SETUP.replace("2500.0500 2500.0500   clock clk (fall", "833.3500 833.3500   clock clk (fall"),
     "setup data check .* closed -0.5 periods"),
    # rising and falling edges at A swapped
    (GATE_HOLD.replace("(rising edge-triggered data", "(falling edge-triggered data"), GATE_SETUP,
     "hold data check .* closed by clk rise \\(falling"),
    (GATE_HOLD, GATE_SETUP.replace("2500.0500 2500.0500   clock clk (fall edge)",
                                   "2500.0500 2500.0500   clock clk (rise edge)"),
     "setup data check .* closed by clk rise"),
    # hold timed on the max path, launch on the falling edge, another gate
    (GATE_HOLD.replace("Path Type: min", "Path Type: max"), GATE_SETUP, "hold data check .* max path"),
    (GATE_HOLD, GATE_SETUP.replace("1666.7001 1666.7001   clock clk (rise edge)",
                                   "1666.7001 1666.7001   clock clk (fall edge)"), "launched by clk fall"),
    (GATE_HOLD.replace("Endpoint: comparator_clock_gate", "Endpoint: _442_"), GATE_SETUP, "ends at _442_"),
])
def test_gate_check_on_the_wrong_edges_fails(hold, setup, problem):
    flow.gate_checks(GATE_HOLD + GATE_SETUP, PERIOD_NS)
    with pytest.raises(ValueError, match=problem):
        flow.gate_checks(hold + setup, PERIOD_NS)


@pytest.mark.parametrize("report", [
    "",
    "No paths found.\n",
    GATE_HOLD,
    GATE_SETUP,
    GATE_HOLD + GATE_HOLD + GATE_SETUP,
    GATE_HOLD.replace("             0.2391   slack (MET)\n", "") + GATE_SETUP,
    GATE_HOLD.replace("data check hold time", "library hold time") + GATE_SETUP,
    GATE_HOLD.replace("data to data check", "flip-flop") + GATE_SETUP,
    GATE_HOLD + GATE_SETUP.replace("833.0300   slack", "833.03x   slack"),
])
def test_missing_or_garbled_gate_checks_fail(report):
    with pytest.raises(ValueError):
        flow.gate_checks(report, PERIOD_NS)


def test_gate_check_with_the_half_period_of_another_clock_fails():
    with pytest.raises(ValueError, match="setup data check"):
        flow.gate_checks(GATE_HOLD + GATE_SETUP, 2 * PERIOD_NS)


def test_worst_slack_that_counts_the_gate_passes():
    flow.check_worst_counts_gate({"hold": 0.2391, "setup": 833.03}, {"hold": 0.1145, "setup": 9.4636})
    flow.check_worst_counts_gate({"hold": 0.1145, "setup": 9.4636}, {"hold": 0.1145, "setup": 9.4636})


@pytest.mark.parametrize("gate, worst", [
    ({"hold": 0.05, "setup": 833.03}, {"hold": 0.1145, "setup": 9.4636}),
    ({"hold": 0.2391, "setup": 5.0}, {"hold": 0.1145, "setup": 9.4636}),
    ({"hold": -0.7563, "setup": 833.03}, {"hold": 0.1145, "setup": 9.4636}),
])
def test_worst_slack_that_leaves_out_the_gate_fails(gate, worst):
    with pytest.raises(ValueError, match="leaves out the data check"):
        flow.check_worst_counts_gate(gate, worst)


# Worst over the corners

def test_worst_slack_is_taken_per_kind_in_both_orders():
    by_corner = {"slow": {"setup": 8.31, "hold": 0.28}, "fast": {"setup": 9.29, "hold": 0.11}}
    assert flow.worst_slacks(by_corner) == {"setup": (8.31, "slow"), "hold": (0.11, "fast")}
    swapped = {"slow": {"setup": 9.29, "hold": 0.11}, "fast": {"setup": 8.31, "hold": 0.28}}
    assert flow.worst_slacks(swapped) == {"setup": (8.31, "fast"), "hold": (0.11, "slow")}


def test_negative_slack_is_the_worst():
    by_corner = {"slow": {"setup": -0.5, "hold": 0.2}, "fast": {"setup": 0.3, "hold": -0.02}}
    assert flow.worst_slacks(by_corner) == {"setup": (-0.5, "slow"), "hold": (-0.02, "fast")}


def test_no_corner_fails():
    with pytest.raises(ValueError):
        flow.worst_slacks({})


# Derate read back from the timer

def test_derate_of_the_timer_format():
    assert flow.derate_pct(TIMER_DERATES) == 5.0


def test_derate_scales_with_the_factor():
    assert flow.derate_pct("set_timing_derate -early 0.9000\nset_timing_derate -late 1.1000\n") == 10.0


def test_derate_is_the_smaller_side_in_both_orders():
    assert flow.derate_pct("set_timing_derate -early 0.9700\nset_timing_derate -late 1.0500\n") == 3.0
    assert flow.derate_pct("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0300\n") == 3.0


def test_swapped_derate_is_negative():
    assert flow.derate_pct("set_timing_derate -early 1.0500\nset_timing_derate -late 0.9500\n") == -5.0


def test_derate_by_type_covers_cells_and_nets():
    text = ("set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -net_delay -early 0.9400\n"
            "set_timing_derate -cell_delay -late 1.0600\nset_timing_derate -net_delay -late 1.0500\n")
    assert flow.derate_pct(text) == 5.0


@pytest.mark.parametrize("text", [
    "set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -cell_delay -late 1.0500\n",
    "set_timing_derate -early -clock 0.9500\nset_timing_derate -late -clock 1.0500\n",
    "set_timing_derate -early 0.9500\n",
    "set_timing_derate -early 0.9500\nset_timing_derate -late -rise 1.0500\n",
    "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\nset_timing_derate -cell_check -late 1.1000\n"
    "set_timing_derate -net_delay -late -data 1.0000\n",
])
def test_an_arc_left_underated_gives_zero(text):
    assert flow.derate_pct(text) == 0.0


@pytest.mark.parametrize("text", [
    "",
    "create_clock -name clk -period 1666.7 [get_ports clk]\n",
    "set_timing_derate -early\n",
    "set_timing_derate -early 0.9500x\nset_timing_derate -late 1.0500\n",
    "set_timing_derate -early 0.9500 [get_cells u1]\nset_timing_derate -late 1.0500\n",
    "set_timing_derate -early -sometimes 0.9500\nset_timing_derate -late 1.0500\n",
])
def test_missing_or_garbled_derate_fails(text):
    with pytest.raises(ValueError):
        flow.derate_pct(text)


# Router's violations

def test_route_violations_agree_with_the_report():
    metrics = json.dumps({"detailedroute__route__drc_errors__iter:0": 121, "detailedroute__route__drc_errors": 2})
    assert flow.route_violations(metrics, ROUTE_REPORT) == 2


def test_clean_route_has_an_empty_report():
    assert flow.route_violations(json.dumps({"detailedroute__route__drc_errors": 0}), "") == 0


@pytest.mark.parametrize("metrics, report", [
    (json.dumps({"detailedroute__route__drc_errors": 0}), ROUTE_REPORT),
    (json.dumps({"detailedroute__route__drc_errors": 3}), ROUTE_REPORT),
    (json.dumps({"detailedroute__route__drc_errors__iter:0": 0}), ""),
    (json.dumps({"detailedroute__route__drc_errors": "0"}), ""),
    (json.dumps({"detailedroute__route__drc_errors": -1}), ""),
    (json.dumps({"detailedroute__route__drc_errors": None}), ""),
    ('{"detailedroute__route__drc_errors": 0', ""),
    ("", ""),
])
def test_missing_garbled_or_disagreeing_violations_fail(metrics, report):
    with pytest.raises(ValueError):
        flow.route_violations(metrics, report)


# Script without its flow

def test_script_fails_without_the_flow(tmp_path):
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py")], capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert " = " not in result.stdout


@pytest.mark.parametrize("status, message", [(0, "5_2_route.json"), (2, "make exited with 2")])
def test_script_fails_when_the_flow_fails_or_leaves_no_reports(tmp_path, status, message):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake_make = tools / "make"
    fake_make.write_text(f"#!/bin/sh\nexit {status}\n")
    fake_make.chmod(0o755)
    env = {"PATH": f"{tools}:/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path / "run"), "FLOW_HOME": str(tmp_path)}
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py")], capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout
