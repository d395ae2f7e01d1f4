"""Model bench parameters from block runs"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from suiva_sar import spice
from suiva_sar.weights import CAPACITORS_CU, TOTAL_CU

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def load_model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", BENCHES / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_model_bench()


def block_figures(c_top=7.2e-12, gains=(1.0, 1.0)):
    """Figures of an ideal block run: plates falling from 1 V by Cu/512 of VREF a step on each side."""
    figures = {"charge": -c_top * (bench.SAMPLED_V - bench.START_V)}
    for side, gain in zip("pn", gains):
        level = 1.0
        for step, size in enumerate(CAPACITORS_CU + (0,), start=1):
            figures[f"top{side}_{step}"] = level
            level -= gain * size / TOTAL_CU
    for index, level in enumerate(bench.RON_LEVELS):
        figures[f"ron_{index + 1}"] = 700.0 + 100.0 * level
    return figures


# arrays and switches
def test_steps_and_capacitance_from_an_ideal_run():
    parameters = bench.array_parameters(block_figures())
    assert parameters["c_top"] == pytest.approx(7.2e-12)
    for step, size in enumerate(CAPACITORS_CU, start=1):
        assert parameters[f"step_p_{step}"] == pytest.approx(size / TOTAL_CU)
        assert parameters[f"step_n_{step}"] == pytest.approx(size / TOTAL_CU)
    assert [parameters[f"ron_{index + 1}"] for index in range(5)] == pytest.approx([700, 725, 750, 775, 800])
    assert [parameters[f"ron_v_{index + 1}"] for index in range(5)] == list(bench.RON_LEVELS)


def test_each_side_keeps_its_own_steps():
    parameters = bench.array_parameters(block_figures(gains=(1.02, 0.99)))
    assert parameters["step_p_1"] / parameters["step_n_1"] == pytest.approx(1.02 / 0.99)
    figures = block_figures()
    figures["topp_6"], figures["topp_7"] = figures["topp_6"] + 1e-3, figures["topp_7"]
    parameters = bench.array_parameters(figures)
    assert parameters["step_p_5"] == pytest.approx(20 / TOTAL_CU - 1e-3)
    assert parameters["step_p_6"] == pytest.approx(14 / TOTAL_CU + 1e-3)
    assert parameters["step_n_6"] == pytest.approx(14 / TOTAL_CU)


def test_missing_block_figure_fails():
    figures = block_figures()
    del figures["topn_11"]
    with pytest.raises(spice.SimulationError):
        bench.array_parameters(figures)


# hold leakage
def test_leak_lowers_the_plate_when_the_source_gives_charge():
    rates = bench.leak_rates({"leak0": -0.5e-9, "leak1": -2e-9}, c_top=5e-12)
    assert rates["leak_rate_1"] == pytest.approx(100.0)
    assert rates["leak_rate_2"] == pytest.approx(400.0)
    assert (rates["leak_v_1"], rates["leak_v_2"]) == bench.LEAK_LEVELS
    rates = bench.leak_rates({"leak0": 1e-10, "leak1": -1e-10}, c_top=1e-12)
    assert rates["leak_rate_1"] == pytest.approx(-100.0)
    with pytest.raises(spice.SimulationError):
        bench.leak_rates({"leak0": 1e-10}, c_top=1e-12)


# noise sweep files
def test_spectrum_file_is_read_and_checked(tmp_path):
    frequency = np.logspace(4, 8, 200)
    path = tmp_path / "first.txt"
    np.savetxt(path, np.column_stack([frequency, 1e-8 * np.ones_like(frequency)]))
    read_frequency, density = bench.read_spectrum(path)
    assert read_frequency == pytest.approx(frequency)
    assert density == pytest.approx(1e-8)
    path.write_text("1e4 1e-8\n2e4\n")
    with pytest.raises(spice.SimulationError):
        bench.read_spectrum(path)
    with pytest.raises(spice.SimulationError):
        bench.read_spectrum(tmp_path / "missing.txt")


# analog front end taken from the top level
def test_front_end_holds_the_blocks_without_the_logic():
    front = bench.analog_front().lower()
    assert "xlogic" not in front and "sar_logic_io" not in front
    for instance in ("xsp", "xsn", "xcp", "xcn", "xdp1", "xdn10", "xcmp", "cwtopp"):
        assert f"\n{instance} " in f"\n{front}"
    assert ".subckt" not in front and ".ends" not in front


def test_decks_take_the_step_limit_they_are_given():
    tran = [line for line in bench.blocks_deck("h", "n", 1.2, "5n").splitlines() if line.startswith("tran ")]
    assert tran == ["tran 5n 5.1e-06 0 5n uic"]
    tran = [line for line in bench.leak_deck("h", "n", 1.2, (0.05, 0.95), "1n").splitlines() if line.startswith("tran ")]
    assert tran == ["tran 5n 1u 0 1n uic"]
    tran = [line for line in bench.window_deck("h", "n", 1.2, 256, "0.5n").splitlines() if line.startswith("tran ")]
    assert len(tran) == 1 and tran[0].endswith(" 0 0.5n")
