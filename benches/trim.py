#!/usr/bin/env python3
"""Comparator trim search and residual offset"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from suiva_sar import comparator, spice, trim  # noqa: E402

VOTES = 7
FINE = 0.05e-3
COARSE = 0.5e-3
NARROW = 12e-3
WIDE = 90e-3

# Offsets forced onto the input at the edge of the reach that the trim must cover. An input
# offset adds to the comparator's own, so the search then runs where the table's steps are widest.
FORCED = {"forced_pos": 30e-3, "forced_neg": -30e-3}

TIMESTEP = "2n"
# A 5 ns step limit let gear damp the latch regeneration, so a 1 mV decision could hang midway;
# at 2 ns every offset of the nominal trim bench at ff_hot matched the 1 ns run within 0.05 mV.
# The 1 Tohm shunt on every node keeps the floating mode and trim nodes from stalling the step.
MAX_STEP = "2n"

# Gear still stops now and then with a timestep too small near a decision; one rerun at a
# shorter step limit has always passed.
RETRY_STEP = "0.7n"


# Each cycle's state is set in the reset phase before it, this long after the previous read.
CHANGE_AFTER_READ = 15e-9


def read_time(cycle):
    return comparator.INPUT_SETTLE + cycle * comparator.PERIOD + comparator.EVALUATE - comparator.READ_BEFORE_RESET


def held(levels):
    """Source value of levels[c] through cycle c, changing while the comparator is in reset."""
    return spice.held(levels, lambda cycle: read_time(cycle - 1) + CHANGE_AFTER_READ)


def bench_circuit(header, netlist, vdd, cycles):
    """Comparator on its array loads, clocked through a stdcell buffer, one state per clock cycle.

    cycles lists (code, vid, vcm, mode) for consecutive evaluations; the OP is solved once, at the
    first state, and the later states change while the comparator is in reset.
    """
    codes, vids, vcms, modes = zip(*cycles)
    words = [comparator.word_bits(code) for code in codes]
    sources = "\n".join(f"VT{bit} t{bit} 0 {held([vdd * word[bit] for word in words])}\nRT{bit} t{bit} tw{bit} 1k"
                        for bit in range(trim.ARRAY_BITS))
    names = " ".join(f"tw{bit}" for bit in range(trim.ARRAY_BITS))
    return f"""* comparator trim bench
.include "{header}"
.include "{comparator.STDCELL_SPICE}"
.include "{netlist}"

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}

* clock through a stdcell buffer
VCK ck 0 pulse(0 {vdd} {comparator.INPUT_SETTLE} 1n 1n {comparator.EVALUATE - 1e-9} {comparator.PERIOD})
XBC clkc ck vddd 0 sg13g2_buf_1

* mode and word through 1 kohm
* They are static in the converter, so its stdcell buffers are left out to save time.
VMD md 0 {held([vdd if mode == "ha" else 0.0 for mode in modes])}
RMD md mode 1k
{sources}

* inputs through 10 kohm onto the array capacitance, settled over ten time constants in reset
VIP sp 0 {held([vcm + vid / 2 for vid, vcm in zip(vids, vcms)])}
VIN sn 0 {held([vcm - vid / 2 for vid, vcm in zip(vids, vcms)])}
RSP sp inp 10k
RSN sn inn 10k
CAP inp 0 7.7p
CAN inn 0 7.7p

XDUT inp inn clkc mode {names} outp outn vdda 0 comparator
XLOAD load outp vddd 0 sg13g2_inv_1
"""


class Bench:
    """ngspice runs of one mismatch sample at one corner."""

    def __init__(self):
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.runs = 0

    def decisions(self, cycles):
        """Raw decisions of consecutive evaluations, one transient for all of cycles."""
        self.runs += 1
        circuit = bench_circuit(self.header, self.netlist, self.vdd, cycles)
        names = [f"cycle{cycle}" for cycle in range(len(cycles))]
        measures = "\n".join(f"meas tran {name} find v(outp) at={read_time(cycle):.9g}"
                             for cycle, name in enumerate(names))
        for attempt, step in enumerate((MAX_STEP, RETRY_STEP)):
            deck = (f"{circuit}\n.control\nset num_threads=1\noption rshunt=1e12\n"
                    f"tran {TIMESTEP} {read_time(len(cycles) - 1) + 20e-9:.9g} 0 {step}\n{measures}\n.endc\n.end\n")
            try:
                log = spice.run_log(deck, self.folder, f"trim{self.runs:02d}" + "_retry" * attempt)
                break
            except spice.TimestepTooSmall:
                if attempt:
                    raise
                print(f"ngspice run {self.runs}: timestep too small, rerun at a step limit of {RETRY_STEP}", flush=True)
        figures = spice.parse_figures(log, names)
        return [comparator.decision_bit(figures[name], self.vdd) for name in names]

    def votes(self, code, votes, forced=0.0):
        """Decisions at zero input (plus a forced offset), trim common mode, HA, one transient a try."""
        state = (code, forced, comparator.TRIM_CM, "ha")
        bits = trim.settled_votes(lambda count: self.decisions([state] * count), votes)
        print(f"trim search: pin code {code}, votes {' '.join(map(str, bits))}", flush=True)
        return bits

    def decide_many(self, settings):
        """One evaluation per (key, vid); settings maps key to (code, vcm, mode) or (code, vcm, mode, forced)."""

        def decide(points):
            cycles = []
            for key, vid in points:
                code, vcm, mode, forced = (settings[key] + (0.0,))[:4]
                cycles.append((code, vid + forced, vcm, mode))
            return dict(zip(points, self.decisions(cycles)))

        return decide


def main():
    bench = Bench()
    print(f"trim bench at {os.environ.get('SIGNOFF_CORNER', '?')}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}",
          flush=True)

    # tester's search
    code = trim.search_trim(bench.votes, votes=VOTES)
    print(f"trim search: found pin code {code}", flush=True)

    # offsets by bisection of the input
    # Mismatch samples measure only what the rows need; the mode and common-mode shifts and
    # the step near zero are measured on the nominal circuit at each corner.
    settings = {
        "found": (code, comparator.TRIM_CM, "ha"),
        "middle": (trim.MID_CODE, comparator.TRIM_CM, "ha"),
        "lowest": (0, comparator.TRIM_CM, "ha"),
        "highest": (trim.PIN_CODES - 1, comparator.TRIM_CM, "ha"),
    }
    if not os.environ.get("SIGNOFF_SEED"):
        settings["ha_first"] = (code, comparator.HA_FIRST_CM, "ha")
        settings["la"] = (code, comparator.TRIM_CM, "la")
        if code > 0:
            settings["below"] = (code - 1, comparator.TRIM_CM, "ha")
        for key, forced in FORCED.items():
            forced_code = trim.search_trim(lambda pin, votes: bench.votes(pin, votes, forced), votes=VOTES)
            print(f"trim search with {forced * 1e3:+.0f} mV forced: found pin code {forced_code}", flush=True)
            settings[key] = (forced_code, comparator.TRIM_CM, "ha", forced)
    brackets = {key: (-NARROW, NARROW) for key in settings}
    resolution = dict.fromkeys(settings, FINE)
    # The untrimmed and end-code offsets need only the coarse step; a search with a forced offset
    # can leave up to one wide table step, so its bracket is wide but its resolution fine.
    for key in ("middle", "lowest", "highest"):
        brackets[key] = (-WIDE, WIDE)
        resolution[key] = COARSE
    for key in FORCED:
        if key in settings:
            brackets[key] = (-WIDE, WIDE)
    offsets = comparator.bisect_offsets(bench.decide_many(settings), brackets, resolution)
    for key, volts in offsets.items():
        print(f"offset at {key}: {volts * 1e3:.3f} mV", flush=True)

    figures = comparator.trim_figures(offsets, code)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"ngspice runs: {bench.runs}", flush=True)


if __name__ == "__main__":
    main()
