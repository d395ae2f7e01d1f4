# Tests of the layout rule script

import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0)


def write(path, shapes):
    """shapes: (layer, x0, y0, x1, y1) in um, all in one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for spec, *box in shapes:
        top.shapes(layout.layer(*spec)).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def run(path):
    result = subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result.returncode, result.stdout + result.stderr


def n_plus(x0, y0, x1, y1):
    return (ACTIV, x0, y0, x1, y1)


def tie(x0, y0, x1, y1):
    return [(ACTIV, x0, y0, x1, y1), (PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)]


# latch-up
def test_tie_within_reach_passes(tmp_path):
    code, text = run(write(tmp_path / "a.gds", [n_plus(0, 0, 1, 1)] + tie(15, 0, 16, 1)))
    assert code == 0 and "0 parts farther" in text


def test_tie_out_of_reach_fails(tmp_path):
    code, text = run(write(tmp_path / "a.gds", [n_plus(0, 0, 1, 1)] + tie(22, 0, 23, 1)))
    assert code == 1 and "1 parts farther" in text


def test_every_part_of_a_long_area_counts(tmp_path):
    # the left end is 5 um from the tie, the right end 35 um
    code, text = run(write(tmp_path / "a.gds", [n_plus(0, 0, 30, 1)] + tie(-6, 0, -5, 1)))
    assert code == 1 and "1 parts farther" in text


def test_diagonal_distance_is_euclidean(tmp_path):
    # 15 um each way is 21.2 um apart, though each projection is within 20
    code, _ = run(write(tmp_path / "a.gds", [n_plus(0, 0, 1, 1)] + tie(16, 16, 17, 17)))
    assert code == 1
    code, _ = run(write(tmp_path / "b.gds", [n_plus(0, 0, 1, 1)] + tie(13, 13, 14, 14)))
    assert code == 0


def test_n_plus_inside_a_well_needs_no_tie(tmp_path):
    shapes = [n_plus(0, 0, 1, 1), (NWELL, -1, -1, 2, 2)] + tie(40, 0, 41, 1)
    code, _ = run(write(tmp_path / "a.gds", shapes))
    assert code == 0


# wide metal
def test_metal1_beside_wide_line(tmp_path):
    wide = (METAL1, 0, 0, 0.5, 3)
    code, text = run(write(tmp_path / "a.gds", [wide, (METAL1, 0.7, 0.5, 0.86, 2.5)]))
    assert code == 1 and "M1.e" in text
    code, _ = run(write(tmp_path / "b.gds", [wide, (METAL1, -0.36, 0.5, -0.2, 2.5)]))
    assert code == 1
    code, _ = run(write(tmp_path / "c.gds", [wide, (METAL1, 0.73, 0.5, 0.89, 2.5)]))
    assert code == 0


def test_metal1_short_run_or_narrow_line_passes(tmp_path):
    code, _ = run(write(tmp_path / "a.gds", [(METAL1, 0, 0, 0.5, 3), (METAL1, 0.7, 1, 0.86, 1.9)]))
    assert code == 0
    code, _ = run(write(tmp_path / "b.gds", [(METAL1, 0, 0, 0.3, 3), (METAL1, 0.5, 0, 0.66, 3)]))
    assert code == 0


@pytest.mark.parametrize("layer, name", [(METAL2, "M2.e"), (METAL3, "M3.e"), (METAL4, "M4.e"), (METAL5, "M5.e")])
def test_upper_metal_beside_wide_line(tmp_path, layer, name):
    wide = (layer, 0, 0, 0.4, 3)
    code, text = run(write(tmp_path / "a.gds", [wide, (layer, 0.63, 0, 0.83, 3)]))
    assert code == 1 and f"{name}: " in text and "1 violations" in text.split(f"{name}: ")[1].split("\n")[0]
    code, _ = run(write(tmp_path / "b.gds", [wide, (layer, 0.65, 0, 0.85, 3)]))
    assert code == 0
    code, _ = run(write(tmp_path / "c.gds", [(layer, 0, 0, 0.38, 3), (layer, 0.61, 0, 0.81, 3)]))
    assert code == 0


@pytest.mark.parametrize("layer, name", [(METAL1, "M1.f"), (METAL2, "M2.f"), (METAL3, "M3.f"), (METAL4, "M4.f"),
                                         (METAL5, "M5.f")])
def test_metal_beside_very_wide_line(tmp_path, layer, name):
    wide = (layer, 0, 0, 11, 12)
    code, text = run(write(tmp_path / "a.gds", [wide, (layer, 11.5, 0, 11.8, 12)]))
    assert code == 1 and "1 violations" in text.split(f"{name}: ")[1].split("\n")[0]
    code, _ = run(write(tmp_path / "b.gds", [wide, (layer, 11.65, 0, 11.95, 12)]))
    assert code == 0
    code, _ = run(write(tmp_path / "c.gds", [(layer, 0, 0, 9.9, 12), (layer, 10.4, 0, 10.7, 12)]))
    assert code == 0


def test_topmetal2_beside_wide_line(tmp_path):
    wide = (TOPMETAL2, 0, 0, 6, 60)
    code, text = run(write(tmp_path / "a.gds", [wide, (TOPMETAL2, 10, 0, 12, 60)]))
    assert code == 1 and "TM2.bR" in text
    code, _ = run(write(tmp_path / "b.gds", [wide, (TOPMETAL2, 10, 0, 12, 40)]))
    assert code == 0
    code, _ = run(write(tmp_path / "c.gds", [wide, (TOPMETAL2, 11.1, 0, 13.1, 60)]))
    assert code == 0


# unusable input
def test_missing_layout_fails(tmp_path):
    code, text = run(tmp_path / "none.gds")
    assert code == 2 and "does not exist" in text


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    code, text = run(path)
    assert code == 2 and "error" in text


def test_empty_layout_fails(tmp_path):
    code, text = run(write(tmp_path / "empty.gds", []))
    assert code == 2 and "holds no shape" in text
