"""Comparator bench helper tests"""

import math
import shutil
from pathlib import Path

import pytest

from suiva_sar import comparator, spice, trim

CASES = Path(__file__).parent / "cases"


def synthetic(offsets, calls=None):
    """A noiseless comparator per key that decides 1 when Vid + Vos > 0."""

    def decide_many(points):
        if calls is not None:
            calls.append(len(points))
        return {(key, vid): int(vid + offsets[key] > 0) for key, vid in points}

    return decide_many


# figure parsing
def test_parse_reads_measured_votes():
    figures = spice.parse_figures((CASES / "comparator_votes.log").read_text(),
                                       [f"vote{index}" for index in range(7)])
    assert figures["vote0"] == pytest.approx(1.199998)
    assert figures["vote2"] == pytest.approx(2.51487e-7)


def test_parse_rejects_missing_and_garbled():
    text = (CASES / "comparator_votes.log").read_text()
    with pytest.raises(comparator.SimulationError):
        spice.parse_figures(text, ["vote7"])
    with pytest.raises(comparator.SimulationError):
        spice.parse_figures(text, ["garbled"])
    with pytest.raises(comparator.SimulationError):
        spice.parse_figures(text, ["point0"])


def test_decision_levels():
    assert comparator.decision_bit(1.19, 1.2) == 1
    assert comparator.decision_bit(0.01, 1.2) == 0
    with pytest.raises(comparator.Undecided):
        comparator.decision_bit(0.62, 1.2)


# bisection
def test_bisection_finds_known_offsets_with_sign():
    offsets = {"small": 0.37e-3, "large": -23.4e-3, "zero": 0.0}
    calls = []
    found = comparator.bisect_offsets(synthetic(offsets, calls), {key: (-0.05, 0.05) for key in offsets}, 0.01e-3)
    for key, volts in offsets.items():
        assert found[key] == pytest.approx(volts, abs=0.01e-3)
    # 14 halvings of 100 mV down to 0.01 mV, each ending between two decided inputs, so no end is decided
    assert calls == [3] * 14


def test_bisection_takes_a_resolution_per_key():
    offsets = {"fine": 0.37e-3, "coarse": -23.4e-3}
    calls = []
    brackets = {key: (-0.05, 0.05) for key in offsets}
    found = comparator.bisect_offsets(synthetic(offsets, calls), brackets, {"fine": 0.01e-3, "coarse": 0.2e-3})
    assert found["fine"] == pytest.approx(0.37e-3, abs=0.01e-3)
    assert found["coarse"] == pytest.approx(-23.4e-3, abs=0.2e-3)
    assert calls[-1] == 1 and calls.count(2) == 9
    with pytest.raises(ValueError):
        comparator.bisect_offsets(synthetic(offsets), brackets, {"fine": 0.01e-3})


def test_bisection_takes_the_wide_bracket_only_where_needed():
    offsets = {"near": 1.2e-3, "far": -23.4e-3}
    calls = []
    found = comparator.bisect_offsets(synthetic(offsets, calls), {key: (-0.005, 0.005) for key in offsets}, 0.01e-3,
                                      wide={key: (-0.05, 0.05) for key in offsets})
    for key, volts in offsets.items():
        assert found[key] == pytest.approx(volts, abs=0.01e-3)
    # 10 halvings of 10 mV, the far key's high end decided after them, then 14 halvings of its wide bracket
    assert calls == [2] * 10 + [1] + [1] * 14
    with pytest.raises(comparator.OutsideBracket):
        comparator.bisect_offsets(synthetic({"far": 60e-3}), {"far": (-0.005, 0.005)}, 1e-5, wide={"far": (-0.05, 0.05)})
    with pytest.raises(comparator.OutsideBracket):
        comparator.bisect_offsets(synthetic({"far": 20e-3}), {"far": (-0.005, 0.005)}, 1e-5)


def test_bisection_decides_an_end_it_did_not_reach():
    # a threshold in the last interval at an end of the bracket: that end is decided once more
    calls = []
    found = comparator.bisect_offsets(synthetic({"edge": -9.995e-3}, calls), {"edge": (-0.01, 0.01)}, 0.01e-3)
    assert found["edge"] == pytest.approx(-9.995e-3, abs=0.01e-3)
    assert calls == [1] * 11 + [1]
    calls = []
    comparator.bisect_offsets(synthetic({"inside": 3e-3}, calls), {"inside": (-0.01, 0.01)}, 0.01e-3)
    assert calls == [1] * 11


def test_bisection_fails_outside_bracket():
    with pytest.raises(comparator.SimulationError):
        comparator.bisect_offsets(synthetic({"far": 40e-3}), {"far": (-0.01, 0.01)}, 1e-5)


def test_bisection_fails_on_reversed_sense():
    def reversed_sense(points):
        return {(key, vid): int(vid < 0) for key, vid in points}

    with pytest.raises(comparator.SimulationError):
        comparator.bisect_offsets(reversed_sense, {"any": (-0.01, 0.01)}, 1e-5)


def test_bisection_rejects_bad_arguments():
    with pytest.raises(ValueError):
        comparator.bisect_offsets(synthetic({"a": 0.0}), {"a": (0.01, -0.01)}, 1e-5)
    with pytest.raises(ValueError):
        comparator.bisect_offsets(synthetic({"a": 0.0}), {"a": (-0.01, 0.01)}, 0)


# trim figures
def offsets_mv(**changes):
    offsets = {"found": -0.3, "code16": 2.0, "code0": 40.0, "code31": -36.0, "ha_first": -0.9, "la": 1.7}
    offsets.update(changes)
    return {key: value * 1e-3 for key, value in offsets.items() if value is not None}


STEPS = {"code1": 37.5, "code15": 4.6, "code30": -33.4}


def test_trim_figures_known_values():
    figures = comparator.trim_figures(offsets_mv(**STEPS), 18, pairs=[(0, 1), (15, 16), (30, 31)])
    assert figures["offset_after_mv"] == pytest.approx(0.3)
    assert figures["offset_untrimmed_mv"] == pytest.approx(2.0)
    assert figures["ha_offset_shift_mv"] == pytest.approx(-0.6)
    assert figures["la_ha_offset_mv"] == pytest.approx(2.0)
    assert figures["step_max_mv"] == pytest.approx(2.6)
    assert figures["step_min_mv"] == pytest.approx(2.5)
    assert figures["trim_code"] == 18


def test_step_max_takes_the_largest_in_both_orders():
    pairs = [(0, 1), (15, 16), (30, 31)]
    wide_end = comparator.trim_figures(offsets_mv(**(STEPS | {"code1": 37.1})), 18, pairs=pairs)
    assert wide_end["step_max_mv"] == pytest.approx(2.9)
    wide_last = comparator.trim_figures(offsets_mv(**(STEPS | {"code30": -32.9})), 18, pairs=pairs)
    assert wide_last["step_max_mv"] == pytest.approx(3.1)
    assert wide_last["step_min_mv"] == pytest.approx(2.5)
    reversed_pairs = comparator.trim_figures(offsets_mv(**(STEPS | {"code30": -32.9})), 18, pairs=pairs[::-1])
    assert reversed_pairs["step_max_mv"] == pytest.approx(3.1)


def test_a_falling_step_reads_negative():
    figures = comparator.trim_figures(offsets_mv(**(STEPS | {"code15": 1.5})), 18, pairs=[(0, 1), (15, 16), (30, 31)])
    assert figures["step_min_mv"] == pytest.approx(-0.5)


def test_step_pairs_measured_in_part_fail():
    offsets = offsets_mv(**(STEPS | {"code30": None}))
    with pytest.raises(KeyError):
        comparator.trim_figures(offsets, 18, pairs=[(0, 1), (15, 16), (30, 31)])


def test_trim_figures_without_step_codes_leave_the_steps_out():
    figures = comparator.trim_figures(offsets_mv(), 18, pairs=[(0, 1), (15, 16), (30, 31)])
    assert "step_max_mv" not in figures and "step_min_mv" not in figures


def test_reach_takes_the_smaller_side_in_both_orders():
    assert comparator.trim_figures(offsets_mv(), 18)["reach_mv"] == pytest.approx(38.0)
    flipped = offsets_mv(code0=33.0, code31=-45.0)
    assert comparator.trim_figures(flipped, 18)["reach_mv"] == pytest.approx(31.0)


def test_trim_figures_need_the_row_offsets():
    for key in ("found", "code16", "code0", "code31", "ha_first", "la"):
        offsets = offsets_mv()
        del offsets[key]
        with pytest.raises(KeyError):
            comparator.trim_figures(offsets, 18)


def test_forced_residual_takes_the_larger_magnitude_in_both_orders():
    figures = comparator.trim_figures(offsets_mv(forced_pos=-2.5, forced_neg=0.4), 18)
    assert figures["forced_residual_mv"] == pytest.approx(2.5)
    figures = comparator.trim_figures(offsets_mv(forced_pos=0.4, forced_neg=-2.5), 18)
    assert figures["forced_residual_mv"] == pytest.approx(2.5)
    assert "forced_residual_mv" not in comparator.trim_figures(offsets_mv(), 18)


def test_step_pairs_straddle_the_largest_carry():
    pairs = comparator.step_pairs()
    assert pairs[0] == (0, 1) and pairs[-1] == (30, 31)
    low, high = pairs[1]
    assert high == low + 1
    assert trim.TABLE[low] < 256 <= trim.TABLE[high]
    table = tuple(range(100, 420, 10))
    assert comparator.step_pairs(table)[1] == (15, 16)


# word bits
def test_word_bits_follow_the_word():
    middle = comparator.word_bits(trim.TABLE[trim.MID_CODE])
    assert sum(bit << index for index, bit in enumerate(middle)) == trim.TABLE[trim.MID_CODE]
    assert comparator.word_bits(256) == [0] * 8 + [1]
    assert comparator.word_bits(255) == [1] * 8 + [0]
    assert comparator.word_bits(0) == [0] * 9
    assert comparator.word_bits(511) == [1] * 9
    with pytest.raises(ValueError):
        comparator.word_bits(512)
    with pytest.raises(ValueError):
        comparator.word_bits(-1)


def test_search_on_synthetic_comparator_lands_beside_zero():
    offsets = [3.1e-3 - 0.4e-3 * code for code in range(trim.PIN_CODES)]
    code = trim.search_trim(lambda pin, votes: [int(offsets[pin] > 0)] * votes)
    assert offsets[code] < 0 < offsets[code - 1]


# ngspice runs
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


@needs_ngspice
def test_run_reads_a_divider(tmp_path):
    deck = "* divider\nV1 a 0 1.2\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nlet out = v(b)\necho \"out = $&out\"\n.endc\n.end\n"
    log = spice.run_log(deck, tmp_path, "divider")
    assert spice.parse_figures(log, ["out"])["out"] == pytest.approx(0.9)


@needs_ngspice
def test_run_fails_on_a_broken_deck(tmp_path):
    deck = "* broken\nV1 a 0 1.2\nR1 a b nokit\n.control\nop\n.endc\n.end\n"
    with pytest.raises(comparator.SimulationError):
        spice.run_log(deck, tmp_path, "broken")


@needs_ngspice
def test_run_reports_a_stalled_transient(tmp_path):
    deck = "* stalled\nV1 a 0 1\nR1 a 0 1k\n.control\necho \"doAnalyses: TRAN:  Timestep too small; time = 1e-06\"\n.endc\n.end\n"
    with pytest.raises(spice.TimestepTooSmall):
        spice.run_log(deck, tmp_path, "stalled")


# brackets of the trim bench
def load_trim_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("trim_bench", Path(__file__).parent.parent / "benches" / "trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_predicted_bracket_centres_on_the_model(monkeypatch):
    bench = load_trim_bench()
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_hot")
    model = trim.ARRAY_MODEL["ff_hot"]
    low, high = bench.predicted(trim.TABLE[0], found=16)
    expected = trim.trim_offset(trim.TABLE[0], model) - trim.trim_offset(trim.TABLE[16], model)
    assert (low + high) / 2 == pytest.approx(-expected)
    assert expected > 30e-3
    assert high - low == pytest.approx(2 * bench.NARROW)
    low, high = bench.predicted(trim.TABLE[20], forced=-30e-3, found=16)
    assert (low + high) / 2 == pytest.approx(30e-3 - trim.trim_offset(trim.TABLE[20], model)
                                             + trim.trim_offset(trim.TABLE[16], model))


def test_predicted_bracket_is_wide_without_a_model(monkeypatch):
    bench = load_trim_bench()
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit_corner")
    assert bench.predicted(trim.TABLE[0], found=16) == (-bench.WIDE, bench.WIDE)


# step limits of the trim bench
def ladder_bench(monkeypatch, tmp_path, levels):
    """A trim bench whose ngspice runs read one output level per step limit, recording the limits tried."""
    bench_module = load_trim_bench()
    for name, value in (("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", "n.spice"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "1.2")):
        monkeypatch.setenv(name, value)
    tried = []

    def fake_run_log(deck, folder, name):
        step = deck.split("\ntran ")[1].split()[3]
        tried.append(step)
        level = levels[len(tried) - 1]
        if level is None:
            raise spice.TimestepTooSmall("timestep too small")
        return "\n".join(f"cycle{cycle} = {level}" for cycle in range(2))

    monkeypatch.setattr(bench_module.spice, "run_log", fake_run_log)
    return bench_module.Bench(), tried


def test_undecided_run_is_taken_again_at_the_next_step(monkeypatch, tmp_path):
    bench, tried = ladder_bench(monkeypatch, tmp_path, [0.6, 1.19])
    state = (trim.array_word(16), 0.0, comparator.TRIM_CM, "ha")
    assert bench.decisions([state, state]) == [1, 1]
    assert tried == ["5n", "2n"]


def test_stalled_runs_climb_the_whole_ladder_then_fail(monkeypatch, tmp_path):
    bench, tried = ladder_bench(monkeypatch, tmp_path, [None, 0.6, 0.01])
    state = (trim.array_word(16), 0.0, comparator.TRIM_CM, "ha")
    assert bench.decisions([state, state]) == [0, 0]
    assert tried == ["5n", "2n", "0.7n"]
    bench, tried = ladder_bench(monkeypatch, tmp_path, [0.6, 0.6, 0.6])
    with pytest.raises(comparator.Undecided):
        bench.decisions([state, state])
    assert tried == ["5n", "2n", "0.7n"]


# brackets from the end of the search, and keys that share a state
def test_searched_bracket_holds_the_interval_the_search_leaves(monkeypatch):
    bench = load_trim_bench()
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    model = trim.ARRAY_MODEL["tt"]
    for code in (9, 15, 16, 23):
        for word in (trim.TABLE[code], trim.TABLE[0], trim.TABLE[31]):
            low, high = bench.searched(word, code, bench.FINE)
            inner = (trim.trim_offset(trim.SHIFTED_TABLE[code], model) - trim.trim_offset(word, model),
                     trim.trim_offset(trim.SHIFTED_TABLE[code - 1], model) - trim.trim_offset(word, model))
            distance = abs(trim.trim_offset(word, model) - trim.trim_offset(trim.TABLE[code], model))
            pad = bench.SEARCH_MARGIN + bench.MODEL_SPREAD * distance
            assert low + pad <= inner[0] + 1e-12 and inner[1] <= high - pad + 1e-12
            assert (low + high) / 2 == pytest.approx(sum(inner) / 2)
            steps = math.log2((high - low) / bench.FINE)
            assert steps == pytest.approx(round(steps))
            assert 2 ** (round(steps) - 1) * bench.FINE < inner[1] - inner[0] + 2 * pad
    # the found code's own word: threshold between minus the shift and the step below, about zero
    low, high = bench.searched(trim.TABLE[16], 16, bench.FINE)
    assert low < -trim.shift_v(16, "tt") and high > 0 and high - low <= 6.4e-3


def test_searched_bracket_after_an_end_code_is_the_predicted_one(monkeypatch):
    bench = load_trim_bench()
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_hot")
    word = trim.TABLE[trim.PIN_CODES - 1]
    assert bench.searched(word, trim.PIN_CODES - 1, bench.FINE, forced=30e-3, found=16) == \
        bench.predicted(word, 30e-3, found=16)
    assert bench.searched(trim.TABLE[0], 0, bench.FINE, found=16) == bench.predicted(trim.TABLE[0], found=16)
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit_corner")
    assert bench.searched(trim.TABLE[3], 3, bench.FINE) == (-bench.WIDE, bench.WIDE)


def test_keys_of_one_state_share_one_bisection_at_the_finer_resolution():
    bench_module = load_trim_bench()
    calls = []

    class Fake:
        def decide_many(self, settings):
            def decide(points):
                calls.append(sorted(key for key, _ in points))
                return {(key, vid): int(vid + {256: 0.4e-3, 0: 29.8e-3}[settings[key][0]] > 0) for key, vid in points}
            return decide

    settings = {"found": (256, 1e-3, "ha"), "code16": (256, 1e-3, "ha"), "code0": (0, 1e-3, "ha"),
                "bit8": (0, 1e-3, "ha")}
    brackets = {"found": (-3.2e-3, 3.2e-3), "code16": (-8e-3, 8e-3), "code0": (-38e-3, -22e-3),
                "bit8": (-33.6e-3, -27.2e-3)}
    resolution = {"found": 0.05e-3, "code16": 0.5e-3, "code0": 0.5e-3, "bit8": 0.0125e-3}
    offsets = bench_module.measure(Fake(), settings, brackets, resolution)
    assert offsets["found"] == offsets["code16"] == pytest.approx(0.4e-3, abs=0.026e-3)
    assert offsets["code0"] == offsets["bit8"] == pytest.approx(29.8e-3, abs=0.0063e-3)
    assert all("code16" not in keys and "code0" not in keys for keys in calls)
    assert len(calls) == 9


def test_pin_bracket_holds_every_shifted_step_at_every_corner():
    import importlib.util
    import sys
    sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
    spec = importlib.util.spec_from_file_location("pin_trim", Path(__file__).parent.parent / "benches" / "pin_trim.py")
    pin = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(pin)
    low, high = pin.BRACKET
    assert round((high - low) / pin.RESOLUTION) == 64
    for corner, model in trim.ARRAY_MODEL.items():
        for code in range(1, trim.PIN_CODES - 1):
            # threshold at the shifted word of the found code, between zero and one shifted step
            step = (trim.trim_offset(trim.SHIFTED_TABLE[code - 1], model)
                    - trim.trim_offset(trim.SHIFTED_TABLE[code], model))
            assert low <= -0.2e-3 and step + 0.2e-3 <= high, (corner, code, step)
    assert pin.WIDE[0] < low and pin.WIDE[1] > high


def test_split_steps_keep_the_order_of_their_cycles(monkeypatch, tmp_path):
    bench_module = load_trim_bench()
    for name, value in (("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", "n.spice"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "1.2")):
        monkeypatch.setenv(name, value)
    sizes = []

    def fake_decisions(cycles):
        sizes.append(len(cycles))
        return [int(vid > 0) for _, vid, _, _ in cycles]

    cycles = [(256, vid * 1e-4, comparator.TRIM_CM, "ha") for vid in (3, -1, 2, -5, 4, -2, 1, -3, 5, -4, 6, -6, 7)]
    expected = [int(vid > 0) for _, vid, _, _ in cycles]
    bench = bench_module.Bench(workers=2)
    monkeypatch.setattr(bench, "decisions", fake_decisions)
    assert bench.parallel(cycles) == expected
    assert sorted(sizes) == [6, 7]
    sizes.clear()
    assert bench.parallel(cycles[:11]) == expected[:11]
    assert sizes == [11]
    single = bench_module.Bench()
    monkeypatch.setattr(single, "decisions", fake_decisions)
    sizes.clear()
    assert single.parallel(cycles) == expected and sizes == [13]


def test_bracket_of_a_power_of_two_resolutions_takes_exactly_that_many_halvings():
    calls = []
    found = comparator.bisect_offsets(synthetic({"found": -0.925e-3}, calls), {"found": (-0.2e-3, 3.0e-3)}, 0.1e-3)
    assert found["found"] == pytest.approx(-0.925e-3, abs=0.05e-3)
    assert len(calls) == 5


def test_cycles_go_word_by_word_with_ha_before_la():
    bench_module = load_trim_bench()
    calls = []

    class Fake:
        def decide_many(self, settings):
            def decide(points):
                calls.append([settings[key][:3] for key, _ in points])
                return {(key, vid): int(vid > 0) for key, vid in points}
            return decide

    settings = {"la_code24": (388, 1e-3, "la"), "found": (256, 1e-3, "ha"), "la": (256, 1e-3, "la"),
                "code24": (388, 1e-3, "ha"), "code0": (0, 1e-3, "ha"), "ha_first": (256, 29e-3, "ha")}
    brackets = dict.fromkeys(settings, (-1e-3, 1e-3))
    offsets = bench_module.measure(Fake(), settings, brackets, dict.fromkeys(settings, 0.25e-3))
    assert set(offsets) == set(settings)
    for states in calls:
        assert states == sorted(states, key=lambda state: (state[0], state[2] == "la"))
    assert calls[0] == [(0, 1e-3, "ha"), (256, 1e-3, "ha"), (256, 29e-3, "ha"), (256, 1e-3, "la"),
                        (388, 1e-3, "ha"), (388, 1e-3, "la")]
