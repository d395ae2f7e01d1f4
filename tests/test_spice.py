"""Tests of the stepped sources of the command benches"""

import pytest

from suiva_sar import spice


def test_held_level_is_a_plain_value():
    assert spice.held([0.25, 0.25, 0.25], lambda cycle: cycle * 1e-6) == "0.25"


def test_held_levels_step_at_their_cycle_with_the_ramp():
    text = spice.held([0.1, 0.1, 0.3, 0.2], lambda cycle: cycle * 1e-6, ramp=5e-9)
    assert text == "pwl(0 0.1 2e-06 0.1 2.005e-06 0.3 3e-06 0.3 3.005e-06 0.2)"


def test_held_levels_in_the_other_order():
    text = spice.held([0.2, 0.3, 0.1, 0.1], lambda cycle: cycle * 1e-6, ramp=5e-9)
    assert text == "pwl(0 0.2 1e-06 0.2 1.005e-06 0.3 2e-06 0.3 2.005e-06 0.1)"


def test_held_rejects_no_levels():
    with pytest.raises(IndexError):
        spice.held([], lambda cycle: cycle * 1e-6)


def test_stalled_run_is_taken_again_at_the_next_step(tmp_path, capsys):
    def deck(step):
        stall = 'echo "doAnalyses: TRAN:  Timestep too small; time = 1e-06"\n' if step != "1n" else ""
        return f"* stepped\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n{stall}echo \"level = 1.5\"\n.endc\n.end\n"

    assert spice.run_stepped(deck, tmp_path, "stepped", ("20n", "5n", "1n"), ["level"]) == {"level": 1.5}
    assert "rerun at a step limit of 1n" in capsys.readouterr().out
    with pytest.raises(spice.TimestepTooSmall):
        spice.run_stepped(deck, tmp_path, "stepped", ("20n", "5n"))


def test_each_run_adds_its_processor_time(tmp_path):
    def counted():
        seconds, runs = spice.cpu_summary().removeprefix("ngspice CPU: ").split(" s in ")
        return float(seconds), int(runs.split()[0])

    before_seconds, before_runs = counted()
    deck = "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nlet middle = v(b)\nprint middle\n.endc\n.end\n"
    assert spice.run(deck, tmp_path, "divider", ["middle"])["middle"] == pytest.approx(0.5)
    after_seconds, after_runs = counted()
    assert after_runs == before_runs + 1
    assert after_seconds >= before_seconds
    assert "middle" in (tmp_path / "divider.log").read_text()
