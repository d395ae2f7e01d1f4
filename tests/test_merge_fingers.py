"""Finger merge tests"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
from merge_fingers import merge, parse_mos, value  # noqa: E402

NETLIST = """* extracted
.subckt cell A B G VDD
X0 a g b VDD sg13_lv_pmos ad=1f pd=0.5u as=3f ps=0.7u w=0.15u l=0.5u pre_layout=0
X1 b g a VDD sg13_lv_pmos ad=2f pd=0.6u as=4f ps=0.8u w=0.15u l=0.5u pre_layout=0
X2 a g b VDD sg13_lv_pmos ad=1f pd=0.5u as=1f ps=0.5u w=0.15u l=0.18u pre_layout=0
X3 a b a VDD sg13_lv_pmos ad=1f pd=0.5u as=1f ps=0.5u w=0.15u l=0.5u pre_layout=0
C1 a b 1f
.ends cell
"""


def devices(text):
    return [card for card in map(parse_mos, text.splitlines()) if card]


def test_parallel_fingers_merge_with_their_junctions():
    merged, count = merge(NETLIST)
    assert count == 3
    first = devices(merged)[0][6]
    assert value(first["w"]) == pytest.approx(0.3e-6)
    assert first["ng"] == "2"
    # the second finger is the other way round, so its source is the first one's drain
    assert value(first["ad"]) == pytest.approx(5e-15)
    assert value(first["as"]) == pytest.approx(5e-15)
    assert value(first["pd"]) == pytest.approx(1.3e-6)
    assert value(first["ps"]) == pytest.approx(1.3e-6)


def test_other_lengths_and_connections_stay_apart():
    merged, _ = merge(NETLIST)
    lengths = sorted(card[6]["l"] for card in devices(merged))
    assert lengths == ["0.18u", "0.5u", "0.5u"]
    assert "C1 a b 1f" in merged
    assert merged.index("XE0") < merged.index(".ends cell")


def test_garbled_input_fails(tmp_path):
    with pytest.raises(ValueError):
        merge("X0 a g b VDD sg13_lv_pmos w=0.15u\n.ends\n")
    with pytest.raises(ValueError):
        value("1.5q")
    missing = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(tmp_path / "none.spice"),
                              str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert missing.returncode != 0


SCHEMATIC = """* schematic
.subckt cell A B G VDD
XPAIR A G B VDD sg13_lv_pmos w=0.3u l=0.5u ng=2
XSHORT A G B VDD sg13_lv_pmos w=0.15u l=0.18u ng=1
XCAP1 A B A VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
XCAP2 A B A VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
.ends cell
"""


def test_merged_devices_take_the_schematic_names():
    from merge_fingers import schematic_names
    merged, _ = merge(NETLIST, schematic_names(SCHEMATIC))
    names = {card[0]: card for card in devices(merged)}
    # nets match in any case and either way round
    assert names["XPAIR"][6]["ng"] == "2"
    assert value(names["XSHORT"][6]["l"]) == pytest.approx(0.18e-6)
    # two schematic devices share that connection, so the merged one keeps a number
    assert [name for name in names if name.startswith("XE")] == ["XE2"]
