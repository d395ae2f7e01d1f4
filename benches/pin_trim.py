#!/usr/bin/env python3
"""Trim search and residual offset through the macro's pins, in the tester state

The whole converter runs as transistors with its logic. SAMPLE rises before r0 and stays high, so from r1
the switches stay closed with every bottom plate at VREF, the comparator is in HA and evaluates while CLK
is low in every period, and CMP gives its decision. Both inputs sit at 1 mV through the 10 kohm sources.
The tester's search sets TRIM[4:0] and reads CMP; the offset at the found code is then bisected by moving
VIP - VIN around the same common mode, still read from CMP.

The tester state applies each code's shifted word, so the offset read through the pins lies between minus
one step and zero. Conversions use the normal word, which sits half a step higher: the residual is the
offset read plus that shift, taken from the array model of suiva_sar/trim.py at the bench's corner.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from suiva_sar import comparator, spice, trim  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from dc_codes import converter_deck  # noqa: E402

VOTES = 7
# The search ends on a code whose shifted word decides 0 at zero input while the word below decides
# 1, so the offset at the shifted word lies within one step below zero. The bracket of the input
# threshold holds that step (2.8 mV at most, at ff_hot) with 0.6 mV over either end, 64 resolution
# steps, one converter run fewer than the old +-6 mV bracket, which stays as the fallback.
BRACKET = (-0.6e-3, 5.8e-3)
WIDE = (-6e-3, 6e-3)
RESOLUTION = 0.1e-3

TCLK = 1 / 600e3
R1 = 2.5e-6 + TCLK
# CMP is read this long before the rising CLK edge that ends an evaluation.
READ_BEFORE_EDGE = 20e-9
# Each cycle's input is set this long after the rising edge that starts the comparator's reset.
CHANGE_AFTER_EDGE = 15e-9


def read_time(cycle):
    """Evaluation `cycle` (from 0) runs while CLK is low after r(1 + cycle) and ends at r(2 + cycle)."""
    return R1 + (cycle + 1) * TCLK - READ_BEFORE_EDGE


def held(levels):
    """Source value of levels[c] through cycle c, changing while the comparator is in reset."""
    return spice.held(levels, lambda cycle: R1 + cycle * TCLK + CHANGE_AFTER_EDGE)


class PinBench:
    """Whole-converter runs in the tester state at one corner."""

    def __init__(self):
        self.header, self.netlist, self.folder = spice.signoff_environment()
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.runs = 0

    def decisions(self, code, vids):
        """CMP after each evaluation, with vids[c] across the inputs during evaluation c."""
        self.runs += 1
        run_folder = self.folder / f"run{self.runs:02d}"
        run_folder.mkdir(parents=True, exist_ok=True)
        cosim_path = spice.link_cosim(run_folder)
        cm = comparator.TRIM_CM
        stimulus = f"""vsrcp srcp 0 {held([cm + vid / 2 for vid in vids])}
vsrcn srcn 0 {held([cm - vid / 2 for vid in vids])}
* SAMPLE held high from before r0: the tester state from r1
vsample samplesrc 0 pwl(0 0 {{tclk}} 0 {{tclk+tedge}} {{vdd}})"""
        names = [f"cmp{cycle}" for cycle in range(len(vids))]
        measures = "\n".join(f".meas tran {name} find v(cmp) at={read_time(cycle):.9g}"
                             for cycle, name in enumerate(names))
        deck = converter_deck(self.header, self.netlist, cosim_path, f"tester state, TRIM {code}", stimulus,
                              code, read_time(len(vids) - 1) + READ_BEFORE_EDGE / 2, measures)
        figures = spice.run(deck, run_folder, "tester", names)
        return [comparator.decision_bit(figures[name], self.vdd) for name in names]

    def votes(self, code, votes):
        """The tester's decisions at zero input, one converter run a try."""
        bits = trim.settled_votes(lambda count: self.decisions(code, [0.0] * count), votes)
        print(f"pin search: TRIM {code}, CMP {' '.join(map(str, bits))}", flush=True)
        return bits

    def decide_many(self, code):
        """One evaluation per (key, vid), all in one run, for comparator.bisect_offsets."""

        def decide(points):
            return dict(zip(points, self.decisions(code, [vid for _, vid in points])))

        return decide


def main():
    bench = PinBench()
    print(f"pin trim bench at {os.environ.get('SIGNOFF_CORNER', '?')}", flush=True)
    code = trim.search_trim(bench.votes, votes=VOTES)
    print(f"pin search: found TRIM {code}", flush=True)
    offset = comparator.bisect_offsets(bench.decide_many(code), {"found": BRACKET}, RESOLUTION,
                                       wide={"found": WIDE})["found"]
    shift = trim.shift_v(code, os.environ["SIGNOFF_CORNER"])
    print(f"offset through the pins at TRIM {code}, shifted word: {offset * 1e3:.3f} mV", flush=True)
    print(f"shift of TRIM {code} from the array model: {shift * 1e3:.3f} mV", flush=True)
    print(f"trim_code = {code}")
    print(f"offset_tester_mv = {offset * 1e3:.6g}")
    print(f"offset_after_mv = {abs(offset + shift) * 1e3:.6g}")
    print(f"converter runs: {bench.runs}", flush=True)
    print(spice.cpu_summary(), flush=True)


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        sys.exit(f"simulation failed: {error}")
