#!/usr/bin/env python3
"""Comparator trim search and residual offset"""

import math
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from suiva_sar import comparator, spice, trim  # noqa: E402

VOTES = 7
FINE = 0.05e-3
SHIFT = 0.25e-3
COARSE = 0.5e-3
RESIDUAL = 3.2e-3
NARROW = 8e-3
WIDE = 90e-3
# Bit weights come from differences of offsets a fraction of a millivolt apart, so the words with a
# bit toggled, and the found code's word they are toggled from, are bisected finer: 0.0125 mV is
# about 0.04 unit at ss_cold, against the 0.125 unit budget.
BIT_FINE = 0.0125e-3

# Margins of the brackets taken from the end of the search, V. The search leaves the part's own
# offset within one shifted step; a word far from the found code adds the array model's error,
# taken as a share of the distance. LA and the 29 mV common mode add their own shift.
SEARCH_MARGIN = 0.4e-3
MODEL_SPREAD = 0.05
SHIFT_MARGIN = 3e-3
LA_SPREAD = 0.25

# Offsets forced onto the input at the edge of the reach that the trim must cover. An input
# offset adds to the comparator's own, so the search then ends near an end of the table.
FORCED = {"forced_pos": 30e-3, "forced_neg": -30e-3}

# The nominal run measures these codes finely, for the steps and for the fit of the array model,
# and these codes in LA for the fit of the LA array model.
FIT_CODES = (8, 24)
LA_FIT_CODES = (0, 8, 24, 31)

# forced offsets of the sweep outside CI (TRIM_SWEEP set), V
SWEEP = tuple(step * 5e-3 for step in range(-6, 7))

TIMESTEP = "2n"
# Step limits, each tried when the one before fails. Gear at 5 ns can damp the latch regeneration,
# so a 1 mV decision may hang midway; such a run is taken again at 2 ns, where every offset of the
# nominal trim bench at ff_hot matched the 1 ns run within 0.05 mV. At 5 ns the trim bench gave
# exactly the figures of the 2 ns bench on two samples at ff_hot and two at ss_cold. Gear still
# stops now and then with a timestep too small near a decision; a rerun at 0.7 ns has always passed.
# The 1 Tohm shunt on every node keeps the floating mode and trim nodes from stalling the step.
STEPS = ("5n", "2n", "0.7n")


# A step of the bisection is split over the workers only where each part keeps this many cycles.
MIN_PART_CYCLES = 6
# the nominal run's workers, side by side
NOMINAL_WORKERS = 2

# Each cycle's state is set in the reset phase before it, this long after the previous read.
CHANGE_AFTER_READ = 15e-9

# The evaluation keeps the converter's half period, so slow decisions are read as the logic reads
# them. The reset phase is shorter than the converter's: the inputs, driven through 1 kohm onto the
# array capacitance (7.7 ns), settle in it over 19 time constants. Nearly every step is taken at the
# 2 ns limit, so the shorter period saves steps in proportion. Against the converter's period, each
# offset at tt, ss_cold and ff_hot (nominal, and three samples at the last two) moved by at most one
# or two steps of its own bisection (0.05, 0.25 or 0.5 mV).
RESET = 150e-9
PERIOD = comparator.EVALUATE + RESET
INPUT_R = "1k"


def read_time(cycle):
    return comparator.INPUT_SETTLE + cycle * PERIOD + comparator.EVALUATE - comparator.READ_BEFORE_RESET


def held(levels):
    """Source value of levels[c] through cycle c, changing while the comparator is in reset."""
    return spice.held(levels, lambda cycle: read_time(cycle - 1) + CHANGE_AFTER_READ)


def bench_circuit(header, netlist, vdd, cycles):
    """Comparator on its array loads, clocked through a stdcell buffer, one state per clock cycle.

    cycles lists (word, vid, vcm, mode) for consecutive evaluations, with the array word itself; the
    OP is solved once, at the first state, and the later states change while the comparator is in reset.
    """
    words, vids, vcms, modes = zip(*cycles)
    words = [comparator.word_bits(word) for word in words]
    sources = "\n".join(f"VT{bit} t{bit} 0 {held([vdd * word[bit] for word in words])}\nRT{bit} t{bit} tw{bit} 1k"
                        for bit in range(trim.ARRAY_BITS))
    names = " ".join(f"tw{bit}" for bit in range(trim.ARRAY_BITS))
    return f"""* comparator trim bench
.include "{header}"
.include "{comparator.STDCELL_SPICE}"
.include "{netlist}"

* supplies
VDDA vdda 0 {vdd}
VREF vref 0 {{vref}}
VDDD vddd 0 {vdd}

* clock through a stdcell buffer
VCK ck 0 pulse(0 {vdd} {comparator.INPUT_SETTLE} 1n 1n {comparator.EVALUATE - 1e-9} {PERIOD})
XBC clkc ck vddd 0 sg13g2_buf_1

* mode and word through 1 kohm
* They are static in the converter, so its stdcell buffers are left out to save time.
VMD md 0 {held([vdd if mode == "ha" else 0.0 for mode in modes])}
RMD md mode 1k
{sources}

* inputs through a small resistance onto the array capacitance, settled in reset
VIP sp 0 {held([vcm + vid / 2 for vid, vcm in zip(vids, vcms)])}
VIN sn 0 {held([vcm - vid / 2 for vid, vcm in zip(vids, vcms)])}
RSP sp inp {INPUT_R}
RSN sn inn {INPUT_R}
CAP inp 0 7.7p
CAN inn 0 7.7p

XDUT inp inn clkc mode {names} outp outn vdda vref 0 comparator
XLOAD load outp vddd 0 sg13g2_inv_1
"""


class Bench:
    """ngspice runs of one mismatch sample at one corner."""

    def __init__(self, steps=STEPS, workers=1):
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.steps = steps
        self.workers = workers
        self.runs = 0
        self._count = threading.Lock()

    def decisions(self, cycles):
        """Raw decisions of consecutive evaluations, one transient for all of cycles.

        A run that gear cannot continue, or that leaves an output undecided, is rerun at the next
        step limit of self.steps.
        """
        with self._count:
            self.runs += 1
            run = self.runs
        circuit = bench_circuit(self.header, self.netlist, self.vdd, cycles)
        names = [f"cycle{cycle}" for cycle in range(len(cycles))]
        measures = "\n".join(f"meas tran {name} find v(outp) at={read_time(cycle):.9g}"
                             for cycle, name in enumerate(names))

        def deck(step):
            return (f"{circuit}\n.control\nset num_threads=1\noption rshunt=1e12\nsave v(outp)\n"
                    f"tran {TIMESTEP} {read_time(len(cycles) - 1) + 20e-9:.9g} 0 {step}\n{measures}\n.endc\n.end\n")

        def read(figures):
            return [comparator.decision_bit(figures[name], self.vdd) for name in names]

        return spice.run_stepped(deck, self.folder, f"trim{run:02d}", self.steps, names, read=read,
                                 retry=(spice.TimestepTooSmall, comparator.Undecided))

    def votes(self, code, votes, forced=0.0):
        """Decisions at zero input (plus a forced offset) with the code's shifted word, trim common mode, HA."""
        state = (trim.array_word(code, shifted=True), forced, comparator.TRIM_CM, "ha")
        bits = trim.settled_votes(lambda count: self.decisions([state] * count), votes)
        print(f"trim search: pin code {code}, votes {' '.join(map(str, bits))}", flush=True)
        return bits

    def search_many(self, forced):
        """The tester's search once for each forced offset, all searches in one transient per step."""

        def decisions(requests):
            cycles, spans = [], {}
            for key, (code, count) in requests.items():
                state = (trim.array_word(code, shifted=True), forced[key], comparator.TRIM_CM, "ha")
                spans[key] = (len(cycles), len(cycles) + count)
                cycles += [state] * count
            bits = self.decisions(cycles)
            for key, (code, _) in requests.items():
                first, last = spans[key]
                print(f"trim search {key}: pin code {code}, votes {' '.join(map(str, bits[first:last]))}", flush=True)
            return {key: bits[first:last] for key, (first, last) in spans.items()}

        return trim.search_trim_many(decisions, list(forced), votes=VOTES)

    def decide_many(self, settings):
        """One evaluation per (key, vid); settings maps key to (word, vcm, mode) or (word, vcm, mode, forced)."""

        def decide(points):
            cycles = []
            for key, vid in points:
                word, vcm, mode, forced = (settings[key] + (0.0,))[:4]
                cycles.append((word, vid + forced, vcm, mode))
            return dict(zip(points, self.parallel(cycles)))

        return decide

    def parallel(self, cycles):
        """Decisions of cycles, split into one transient for each worker where there are enough of them.

        The nominal run bisects twenty and more keys at once and ends the sign-off, so its steps are
        split over two runs side by side; a sample, which shares the cores with the other samples,
        keeps one run a step.
        """
        parts = min(self.workers, len(cycles) // MIN_PART_CYCLES)
        if parts < 2:
            return self.decisions(cycles)
        size = -(-len(cycles) // parts)
        chunks = [cycles[start:start + size] for start in range(0, len(cycles), size)]
        with ThreadPoolExecutor(len(chunks)) as pool:
            results = list(pool.map(self.decisions, chunks))
        return [bit for result in results for bit in result]


def normal_word(code):
    return trim.array_word(code)


def predicted(word, forced=0.0, found=None):
    """Bracket of input voltages around the threshold that the array model expects at a word.

    The part's own offset is taken as cancelled at the found code. Without a model of the corner
    the bracket is the wide one.
    """
    model = trim.ARRAY_MODEL.get(os.environ.get("SIGNOFF_CORNER"))
    if model is None:
        return (-WIDE, WIDE)
    base = -trim.trim_offset(normal_word(found), model) if found is not None else 0.0
    centre = -(forced + trim.trim_offset(word, model) + base)
    return (centre - NARROW, centre + NARROW)


def searched(word, code, resolution, forced=0.0, found=None, margin=SEARCH_MARGIN, spread=MODEL_SPREAD):
    """Bracket of input voltages around the threshold at a word, from where the search ended.

    The search ends on code c when the shifted word of c decides 0 at zero input and that of c - 1
    decides 1, so the part's own offset, forced offset included, lies between -T(shifted c - 1) and
    -T(shifted c). The bracket holds that interval moved to the word, with margin and a share spread
    of the distance either side, and is widened to a power of two times the resolution, because the
    bisection takes as many steps either way. A search that ended on an end code bounds one side
    only, so the bracket is then the one that predicted gives around the part's found code (found,
    where it is not code).
    """
    model = trim.ARRAY_MODEL.get(os.environ.get("SIGNOFF_CORNER"))
    if model is None:
        return (-WIDE, WIDE)
    if not 0 < code < trim.PIN_CODES - 1:
        return predicted(word, forced, found=code if found is None else found)
    here = trim.trim_offset(word, model)
    low = trim.trim_offset(trim.array_word(code, shifted=True), model) - here
    high = trim.trim_offset(trim.array_word(code - 1, shifted=True), model) - here
    distance = abs(here - trim.trim_offset(normal_word(code), model))
    pad = margin + spread * distance
    width = resolution * 2 ** math.ceil(math.log2((high - low + 2 * pad) / resolution))
    centre = (low + high) / 2
    return (centre - width / 2, centre + width / 2)


def sweep(bench):
    """Residual after the search for each forced offset of SWEEP, the worst printed as a figure."""
    forced = {f"forced{index}": volts for index, volts in enumerate(SWEEP)}
    codes = bench.search_many(forced)
    settings = {key: (normal_word(codes[key]), comparator.TRIM_CM, "ha", volts) for key, volts in forced.items()}
    brackets = {key: predicted(normal_word(codes[key]), volts) for key, volts in forced.items()}
    offsets = comparator.bisect_offsets(bench.decide_many(settings), brackets, FINE,
                                        wide=dict.fromkeys(settings, (-WIDE, WIDE)))
    for key, volts in forced.items():
        print(f"sweep {volts * 1e3:+.0f} mV forced: pin code {codes[key]}, residual {offsets[key] * 1e3:+.3f} mV",
              flush=True)
    print(f"sweep_residual_mv = {max(abs(value) for value in offsets.values()) * 1e3:.6g}")
    print(f"ngspice runs: {bench.runs}", flush=True)


def drift(bench, codes_text):
    """Offset with the code that the search found for this sample at another temperature (TRIM_CODES set).

    codes_text maps each seed to its code, as "0:16,1:15", where seed 0 is the nominal circuit.
    """
    try:
        codes = {int(seed): int(code) for seed, code in (item.split(":") for item in codes_text.split(","))}
    except ValueError:
        raise SystemExit(f"TRIM_CODES must read seed:code,seed:code, got {codes_text!r}") from None
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    if seed not in codes:
        raise SystemExit(f"TRIM_CODES holds no code for seed {seed}")
    code = codes[seed]

    # A forced offset (TRIM_FORCED_MV) stands for a part near an end of the trim range.
    try:
        forced = float(os.environ.get("TRIM_FORCED_MV") or 0.0) * 1e-3
    except ValueError:
        raise SystemExit(f"TRIM_FORCED_MV must be a number, got {os.environ['TRIM_FORCED_MV']!r}") from None
    settings = {"found": (normal_word(code), comparator.TRIM_CM, "ha", forced)}
    offsets = comparator.bisect_offsets(bench.decide_many(settings), {"found": (-RESIDUAL, RESIDUAL)}, FINE,
                                        wide={"found": (-WIDE, WIDE)})
    print(f"offset with pin code {code} and {forced * 1e3:+.1f} mV forced: {offsets['found'] * 1e3:.3f} mV",
          flush=True)
    print(f"drift_offset_mv = {offsets['found'] * 1e3:.6g}")
    print(f"ngspice runs: {bench.runs}", flush=True)


def main():
    nominal = not os.environ.get("SIGNOFF_SEED")
    bench = Bench(workers=NOMINAL_WORKERS if nominal else 1)
    print(f"trim bench at {os.environ.get('SIGNOFF_CORNER', '?')}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}",
          flush=True)
    if os.environ.get("TRIM_SWEEP"):
        sweep(bench)
        return
    if os.environ.get("TRIM_CODES"):
        drift(bench, os.environ["TRIM_CODES"])
        return

    # tester's search, and on the nominal circuit the searches with an offset forced
    forced = {"found": 0.0}
    if nominal:
        forced.update(FORCED)
    codes = bench.search_many(forced)
    code = codes["found"]
    print(f"trim search: found pin code {code}", flush=True)
    for key in FORCED:
        if key in codes:
            print(f"trim search with {FORCED[key] * 1e3:+.0f} mV forced: found pin code {codes[key]}", flush=True)

    # offsets by bisection of the input, every key in one transient per step
    # The mode and common-mode shifts are taken at the found code on every sample; the end and
    # middle codes need only the coarse step, except on the nominal circuit, which also measures
    # the steps and the codes of the fits finely, the found code's word with each bit toggled, and
    # a few codes in LA.
    found_resolution = BIT_FINE if nominal else FINE
    code_resolution = FINE if nominal else COARSE
    word = normal_word(code)
    settings = {
        "found": (word, comparator.TRIM_CM, "ha"),
        "ha_first": (word, comparator.HA_FIRST_CM, "ha"),
        "la": (word, comparator.TRIM_CM, "la"),
    }
    brackets = {
        "found": searched(word, code, found_resolution),
        "ha_first": searched(word, code, SHIFT, margin=SHIFT_MARGIN),
        "la": searched(word, code, SHIFT, margin=SHIFT_MARGIN),
    }
    resolution = {"found": found_resolution, "ha_first": SHIFT, "la": SHIFT}
    measured = {0, trim.MID_CODE, trim.PIN_CODES - 1}
    if nominal:
        measured |= {pin for pair in comparator.step_pairs() for pin in pair} | set(FIT_CODES)
    for pin in sorted(measured):
        settings[f"code{pin}"] = (normal_word(pin), comparator.TRIM_CM, "ha")
        brackets[f"code{pin}"] = searched(normal_word(pin), code, code_resolution)
        resolution[f"code{pin}"] = code_resolution
    for key in FORCED:
        if key in codes:
            settings[key] = (normal_word(codes[key]), comparator.TRIM_CM, "ha", FORCED[key])
            brackets[key] = searched(normal_word(codes[key]), codes[key], FINE, forced=FORCED[key], found=code)
            resolution[key] = FINE
    if nominal:
        for bit, toggled in trim.toggled_words(word).items():
            settings[f"bit{bit}"] = (toggled, comparator.TRIM_CM, "ha")
            brackets[f"bit{bit}"] = searched(toggled, code, BIT_FINE)
            resolution[f"bit{bit}"] = BIT_FINE
        for pin in LA_FIT_CODES:
            settings[f"la_code{pin}"] = (normal_word(pin), comparator.TRIM_CM, "la")
            brackets[f"la_code{pin}"] = searched(normal_word(pin), code, SHIFT, margin=SHIFT_MARGIN, spread=LA_SPREAD)
            resolution[f"la_code{pin}"] = SHIFT
    offsets = measure(bench, settings, brackets, resolution)
    for key, volts in offsets.items():
        print(f"{offset_label(key, settings[key][0])}: {volts * 1e3:.3f} mV", flush=True)

    figures = comparator.trim_figures(offsets, code)

    # fit the array models and the bit weights to the nominal offsets, for suiva_sar/trim.py
    if nominal:
        figures.update(fit_figures(offsets, settings))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"ngspice runs: {bench.runs}", flush=True)
    print(spice.cpu_summary(), flush=True)


def offset_label(key, word):
    """Line label of a measured offset, in the forms that trim.read_offsets reads."""
    if key.startswith("code"):
        return f"offset at code {key[4:]} (word {word})"
    if key.startswith("la_code"):
        return f"offset in LA at code {key[7:]} (word {word})"
    if key.startswith("bit"):
        return f"offset at bit {key[3:]} toggled (word {word})"
    return f"offset at {key}"


def measure(bench, settings, brackets, resolution):
    """Bisect every key's offset, each distinct state once, at the finest resolution asked of it.

    Keys whose states coincide (a code that the search found, a toggled bit that gives a table word)
    share the run of the key with the finest resolution. Each bracket is narrow around what the
    search and the array model expect; a threshold outside it, from a large mismatch or a model not
    yet fitted to the circuit, is taken again in the wide bracket.
    """
    first = {}
    for key in sorted(settings, key=lambda key: resolution[key]):
        first.setdefault(settings[key], key)

    # order the cycles by word, HA before LA, so that no LA evaluation follows a change of the word
    # In LA the threshold at word 388 moved from about 11 mV to under 4 mV when the cycle before it
    # was at word 0, while the HA thresholds repeat whatever the order.
    order = list(settings)
    runs = sorted(set(first.values()), key=lambda key: (settings[key][0], settings[key][2] == "la", order.index(key)))
    offsets = comparator.bisect_offsets(bench.decide_many({key: settings[key] for key in runs}),
                                        {key: brackets[key] for key in runs}, {key: resolution[key] for key in runs},
                                        dict.fromkeys(runs, (-WIDE, WIDE)))
    # Brackets no longer sit on one grid, so round off the last bits that would make equal offsets differ.
    return {key: round(offsets[first[settings[key]]], 9) for key in settings}


def fit_figures(offsets, settings):
    """A and K in HA and LA, and each bit's weight, from the offsets of the nominal circuit."""
    ha = [(settings[key][0], volts) for key, volts in offsets.items() if key.startswith("code")]
    la = [(settings[key][0], volts) for key, volts in offsets.items() if key.startswith("la_code")]
    la.append((settings["la"][0], offsets["la"]))
    toggles = [(settings[key][0], volts) for key, volts in offsets.items() if key.startswith("bit")]
    figures = {}
    for mode, points in (("ha", ha), ("la", la)):
        fit = trim.fit_model(sorted(set(points)))
        label = "array model" if mode == "ha" else "LA array model"
        print(f"{label}: A = {fit['fixed']:.2f} units, K = {fit['slope'] * 1e3:.3f} mV, "
              f"rms error {fit['rms'] * 1e3:.3f} mV", flush=True)
        figures[f"k_{mode}_mv"] = fit["slope"] * 1e3
        figures[f"a_{mode}_units"] = fit["fixed"]

    # fit every weight from the codes, the found word and its toggles
    points = sorted(set(ha + toggles + [(settings["found"][0], offsets["found"])]))
    fit = trim.fit_bit_weights(points)
    print(f"array model with fitted weights: A = {fit['fixed']:.2f} units, K = {fit['slope'] * 1e3:.3f} mV, "
          f"rms error {fit['rms'] * 1e3:.3f} mV", flush=True)
    for bit, (weight, error) in enumerate(zip(fit["bits"], trim.bit_errors(fit["bits"]))):
        print(f"bit {bit} weight: {weight:.3f} units, nominal {trim.BIT_UNITS[bit]:g}, error {error:+.3f}",
              flush=True)
        figures[f"bit{bit}_units"] = weight
    figures["bit_error_units"] = trim.bit_error(fit["bits"])
    return figures


if __name__ == "__main__":
    main()
