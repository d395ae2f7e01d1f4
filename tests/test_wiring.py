"""Wiring report tests"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "layout" / "wiring.py"
sys.path.insert(0, str(ROOT / "layout"))
from wiring import NetlistError, coupling, farads, read, totals  # noqa: E402

NETLIST = """* extracted
.subckt comparator INP INN DP DN VDDA VSS
X0 dp INP tail VDDA sg13_lv_pmos w=1u l=0.5u
Cw0 dp dn 2f
Cw1 DP VDDA 1.5e-15
Cw2 dp VSS 500a
Cw3 VDDA dp 0.25fF
Cw4 INP VDDA 3.0e-16
Cw5 dn dn 1f
.ends comparator
"""


def run(*args):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)], capture_output=True, text=True)


def test_totals_and_couplings_in_any_case_and_unit():
    print("reading a netlist of six capacitors")
    pairs = read(NETLIST)
    assert coupling(pairs, "DP", "DN") == pytest.approx(2.0)
    assert coupling(pairs, "vdda", "dp") == pytest.approx(1.75)
    net = totals(pairs)
    assert net["DP"] == pytest.approx(4.25)
    assert net["INP"] == pytest.approx(0.3)
    # a capacitor from a net to itself is no wiring
    assert net["DN"] == pytest.approx(2.0)


def test_units():
    assert farads("1.5e-15") == pytest.approx(1.5e-15)
    assert farads("500a") == pytest.approx(5e-16)
    assert farads("0.25fF") == pytest.approx(2.5e-16)
    with pytest.raises(NetlistError):
        farads("1.5q")


def test_report_of_a_file(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(NETLIST)
    result = run(netlist, "--net", "DP", "--net", "INP")
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "DP-DN         2.00 fF" in result.stdout
    assert any(line.split()[:2] == ["DP", "4.25"] for line in result.stdout.splitlines())


def test_missing_or_garbled_file_fails(tmp_path):
    print("checking that a missing, empty, garbled or cut file fails")
    assert run(tmp_path / "none.spice").returncode != 0
    cases = {
        "empty": "* nothing\n",
        "garbled": ".subckt core A B\nCw0 A B lots\n.ends core\n",
        "short": ".subckt core A B\nCw0 A 1f\n.ends core\n",
        "cut": ".subckt core A B\nCw0 A B 1f\n",
    }
    for name, text in cases.items():
        path = tmp_path / f"{name}.spice"
        path.write_text(text)
        result = run(path)
        print(f"{name}: exit {result.returncode}, {result.stderr.strip()}")
        assert result.returncode != 0
    binary = tmp_path / "binary.spice"
    binary.write_bytes(bytes(range(128, 256)))
    result = run(binary)
    print(f"binary: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0 and "Traceback" not in result.stderr
    nets = tmp_path / "nets.spice"
    nets.write_text(NETLIST)
    assert run(nets, "--net", "HP").returncode != 0
