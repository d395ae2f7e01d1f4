#!/usr/bin/env python3
"""Comparator trim search and residual offset"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from suiva_sar import comparator, trim  # noqa: E402

VOTES = 7
FINE = 0.05e-3
COARSE = 0.2e-3
NARROW = 12e-3
WIDE = 90e-3

# Offsets forced onto the input at the edge of the reach that the trim must cover. An input
# offset adds to the comparator's own, so the search then runs where the table's steps are widest.
FORCED = {"forced_pos": 30e-3, "forced_neg": -30e-3}

TIMESTEP = "2n"
# A longer step limit lets gear damp the latch regeneration, so a 1 mV decision can hang midway.
# The 1 Tohm shunt on every node keeps the floating mode and trim nodes from stalling the step.
MAX_STEP = "1n"

# Gear still stops now and then with a timestep too small near a decision; one rerun at a
# slightly shorter step limit has always passed.
RETRY_STEP = "0.7n"


def bench_circuit(header, netlist, vdd):
    """Comparator on its array loads, clocked through a stdcell buffer."""
    sources = "\n".join(f"VT{bit} t{bit} 0 0\nRT{bit} t{bit} tw{bit} 1k" for bit in range(trim.ARRAY_BITS))
    words = " ".join(f"tw{bit}" for bit in range(trim.ARRAY_BITS))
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

* static mode and word through 1 kohm
* They only change between runs, so the stdcell buffers of the converter are left out to save time.
VMD md 0 {vdd}
RMD md mode 1k
{sources}

* inputs through 10 kohm onto the array capacitance
VIP sp 0 pulse(0 0 10n 5n 5n 1 2)
VIN sn 0 pulse(0 0 10n 5n 5n 1 2)
RSP sp inp 10k
RSN sn inn 10k
CAP inp 0 7.7p
CAN inn 0 7.7p

XDUT inp inn clkc mode {words} outp outn vdda 0 comparator
XLOAD load outp vddd 0 sg13g2_inv_1
"""


def point_commands(vdd, code, vid, vcm, mode):
    """Control lines that set one bench state."""
    lines = [f"alter @vip[pulse] = [ {vcm:.9g} {vcm + vid / 2:.9g} 10n 5n 5n 1 2 ]",
             f"alter @vin[pulse] = [ {vcm:.9g} {vcm - vid / 2:.9g} 10n 5n 5n 1 2 ]",
             f"alter @vmd[dc] = {vdd if mode == 'ha' else 0}"]
    lines += [f"alter @vt{bit}[dc] = {vdd * level}" for bit, level in enumerate(comparator.word_bits(code))]
    return lines


def read_time(cycle):
    return comparator.INPUT_SETTLE + cycle * comparator.PERIOD + comparator.EVALUATE - comparator.READ_BEFORE_RESET


class Bench:
    """ngspice runs of one mismatch sample at one corner."""

    def __init__(self):
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.circuit = bench_circuit(self.header, self.netlist, self.vdd)
        self.runs = 0

    def simulate(self, control, names):
        self.runs += 1
        for attempt, step in enumerate((MAX_STEP, RETRY_STEP)):
            deck = (f"{self.circuit}\n.control\nset num_threads=1\noption rshunt=1e12\n"
                    f"{control.replace('MAX_STEP', step)}\n.endc\n.end\n")
            try:
                log = comparator.run_ngspice(deck, self.folder, f"trim{self.runs:02d}" + "_retry" * attempt)
                break
            except comparator.TimestepTooSmall:
                if attempt:
                    raise
                print(f"ngspice run {self.runs}: timestep too small, rerun at a step limit of {RETRY_STEP}", flush=True)
        return comparator.parse_figures(log, names)

    def votes(self, code, votes, forced=0.0):
        """Raw decisions of consecutive evaluations at zero input (plus a forced offset), trim common mode, HA."""
        control = point_commands(self.vdd, code, forced, comparator.TRIM_CM, "ha")
        control.append(f"tran {TIMESTEP} {read_time(votes - 1) + 20e-9:.9g} 0 MAX_STEP")
        names = [f"vote{cycle}" for cycle in range(votes)]
        control += [f"meas tran {name} find v(outp) at={read_time(cycle):.9g}" for cycle, name in enumerate(names)]
        figures = self.simulate("\n".join(control), names)
        bits = [comparator.decision_bit(figures[name], self.vdd) for name in names]
        print(f"trim search: pin code {code}, votes {' '.join(map(str, bits))}", flush=True)
        return bits

    def decide_many(self, settings):
        """One evaluation per (key, vid); settings maps key to (code, vcm, mode) or (code, vcm, mode, forced)."""

        def decide(points):
            control, names = [], []
            for index, (key, vid) in enumerate(points):
                code, vcm, mode, forced = (settings[key] + (0.0,))[:4]
                name = f"point{index}"
                control += point_commands(self.vdd, code, vid + forced, vcm, mode)
                control += [f"tran {TIMESTEP} {read_time(0) + 20e-9:.9g} 0 MAX_STEP",
                            f"meas tran {name} find v(outp) at={read_time(0):.9g}"]
                names.append(name)
            figures = self.simulate("\n".join(control), names)
            return {point: comparator.decision_bit(figures[name], self.vdd) for point, name in zip(points, names)}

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
