#!/usr/bin/env python3
"""Converter model from block runs"""

import functools
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from suiva_sar import comparator, model, spice, trim  # noqa: E402
from suiva_sar.noise import window_sigma  # noqa: E402
from suiva_sar.spectrum import sndr  # noqa: E402
from suiva_sar.weights import CAPACITORS_CU  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim as trim_bench  # noqa: E402
from trim import VOTES, WIDE, Bench  # noqa: E402

# comparator common modes of the LA decisions 1 to 5 and of the first and last HA decisions, V
LA_COMMON_MODES = (0.500, 0.287, 0.156, 0.086, 0.049)
HA_COMMON_MODES = (0.029, 0.001)

# Offset brackets and resolutions, V. The LA decisions carry at least 10 LSB of redundancy, so
# their offsets are taken to 2 mV. The HA offsets set the last six decisions, which carry 2 LSB
# or none, so they are taken to 0.125 mV at the trim common mode and 0.25 mV at 29 mV.
HA_LAST = (2e-3, 0.125e-3)
HA_FIRST = (4e-3, 0.25e-3)
LA = (4e-3, 2e-3)

# block run timing, s
# The first track frame charges the boost capacitors after power-up; the second is the measured one.
TRACK_FIRST = (0.1e-6, 0.6e-6)
TRACK = (1.2e-6, 2.87e-6)
INPUT_STEP_AT = 1.3e-6
RAMP = (1.35e-6, 2.65e-6)
SWITCH_FIRST = 3.1e-6
SWITCH_SPACING = 0.2e-6
EDGE = 5e-9

# Step limits of the block, leakage and window runs, each tried when gear stops on the one before.
# A mismatch sample at tt stopped the block run with a timestep too small as the measured track
# began, and passed at 5 ns. The window run at 2 ns gave windows and trip levels within 0.2% of
# the 1 ns run in both modes, in half the time; gear damps the latch regeneration only at a few
# times that limit.
BLOCK_STEPS = ("20n", "5n", "2n")
LEAK_STEPS = ("5n", "1n")
WINDOW_STEPS = ("2n", "1n", "0.5n")

# inputs: both plates charged from 0.5 V to 1.0 V for the top-plate capacitance, then every
# capacitor of both arrays switched in turn, so the plates fall from 1 V to about 2 mV
START_V = 0.5
SAMPLED_V = 1.0

# input levels of the on-resistance table, and plate levels of the hold leakage, V
RON_LEVELS = (0.0, 0.25, 0.5, 0.75, 1.0)
LEAK_LEVELS = (0.05, 0.95)
SOURCE_OHM = 10e3

# coherent sine near Nyquist, 509 periods in 1024 conversions, 0.45 dB under full scale
SINE_CONVERSIONS = 1024
SINE_CYCLES = 509
SINE_AMPLITUDE = 0.95


def analog_front():
    """Body of the top level without the logic: switches, arrays, drivers, comparator and wire loads."""
    lines, in_logic = [], False
    for line in (spice.ROOT / "spice" / "suiva_sar.sp").read_text().splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("xlogic"):
            in_logic = True
            continue
        if in_logic and lowered.startswith("+"):
            continue
        in_logic = False
        if lowered.startswith((".subckt", ".ends", "+ d0")):
            continue
        lines.append(line)
    body = "\n".join(lines)
    if "xcmp" not in body.lower() or "xdp1" not in body.lower():
        raise spice.SimulationError("spice/suiva_sar.sp no longer holds the comparator and drivers")
    return body


def stepped(start, changes):
    """Source value that starts at a level and moves to each (time, level) of changes over one edge."""
    points = [(0.0, start)]
    for time, level in changes:
        points += [(time, points[-1][1]), (time + EDGE, level)]
    return "pwl(" + " ".join(f"{time:.9g} {level:.9g}" for time, level in points) + ")"


def switch_time(step):
    return SWITCH_FIRST + (step - 1) * SWITCH_SPACING


def blocks_deck(header, netlist, vdd, max_step="20n"):
    """Sampling switches, both arrays and their drivers, with the comparator held in reset as their load."""
    steps = len(CAPACITORS_CU)
    drivers = "\n".join(f"VG{side}{step} SW{side}{step} 0 {stepped(0, [(switch_time(step), vdd)])}"
                        for step in range(1, steps + 1) for side in "PN")
    source = stepped(START_V, [(INPUT_STEP_AT, SAMPLED_V)])
    track = stepped(0, [(TRACK_FIRST[0], vdd), (TRACK_FIRST[1], 0), (TRACK[0], vdd), (TRACK[1], 0)])
    track_n = stepped(vdd, [(TRACK_FIRST[0], 0), (TRACK_FIRST[1], vdd), (TRACK[0], 0), (TRACK[1], vdd)])
    ramp = f"pwl(0 0 {RAMP[0]:.9g} 0 {RAMP[1]:.9g} 1)"
    measures = []
    for step in range(1, steps + 2):
        for side in ("p", "n"):
            measures.append(f"meas tran top{side}_{step} find v(top{side}) at={switch_time(step) - 10e-9:.9g}")
    for index, level in enumerate(RON_LEVELS):
        at = RAMP[0] + level * (RAMP[1] - RAMP[0])
        measures.append(f"meas tran ron_{index + 1} find ron at={at:.9g}")
    measures.append(f"meas tran charge integ i(vsp) from={INPUT_STEP_AT:.9g} to={TRACK[1]:.9g}")
    measures.append("print charge")
    return f"""* converter blocks for the model
.include "{header}"
.include "{comparator.STDCELL_SPICE}"
.include "{netlist}"
{analog_front()}

* supplies from an unpowered start
VVSS VSS 0 0
VVDDA VDDA 0 pwl(0 0 50n {vdd})
VVDDD VDDD 0 pwl(0 0 50n {vdd})
VVREF VREF 0 pwl(0 0 50n {{vref}})

* track through stdcell buffers, a first frame after power-up, then the measured one
VTR tr 0 {track}
VTRN trn 0 {track_n}
XBT TRACK tr VDDD 0 sg13g2_buf_2
XBTN TRACKN trn VDDD 0 sg13g2_buf_2

* inputs through the 10 kohm source
VSP srcp 0 {source}
VSN srcn 0 {source}
RSP srcp VIP 10k
RSN srcn VIN 10k

* comparator held in reset in LA
VCK CLKC 0 0
VMD MODE 0 0
{chr(10).join(f"VTW{bit} TW{bit} 0 0" for bit in range(trim.ARRAY_BITS))}

* every capacitor switched in turn after the hold
{drivers}

* on-resistance of a switch alone, input ramped 0 to 1 V while tracking
XRON ina outa TRACK TRACKN VDDA VSS sample_switch
VINA ina 0 {ramp}
VDROP outa ina -1m

.control
set num_threads=1
option rshunt=1e12
save v(topp) v(topn) i(vsp) i(vdrop)
tran 5n {switch_time(steps + 1):.9g} 0 {max_step} uic
let ron = abs(1m / i(vdrop))
{chr(10).join(measures)}
.endc
.end
"""


def leak_deck(header, netlist, vdd, levels, max_step="5n"):
    """Switches held open with plate and input at each level, the comparator in reset on the first two."""
    probes = []
    for index, level in enumerate(levels):
        probes.append(f"""VIN{index} in{index} 0 {level}
RIN{index} in{index} sw{index} 10k
XSW{index} sw{index} plate{index} TRACK TRACKN VDDA 0 sample_switch
VPL{index} plate{index} 0 {level}""")
    measures = "\n".join(f"meas tran leak{index} avg i(vpl{index}) from=0.8u to=1u\nprint leak{index}"
                         for index in range(len(levels)))
    return f"""* hold leakage for the model
.include "{header}"
.include "{comparator.STDCELL_SPICE}"
.include "{netlist}"

VDDA VDDA 0 pwl(0 0 50n {vdd})
VVREF VREF 0 pwl(0 0 50n {{vref}})
VDDD VDDD 0 pwl(0 0 50n {vdd})
VTR tr 0 0
VTRN trn 0 pwl(0 0 50n {vdd})
XBT TRACK tr VDDD 0 sg13g2_buf_2
XBTN TRACKN trn VDDD 0 sg13g2_buf_2
{chr(10).join(probes)}
XCMP plate0 plate1 0 0 {" ".join(["0"] * trim.ARRAY_BITS)} cmpp cmpn VDDA VREF 0 comparator

.control
set num_threads=1
option rshunt=1e12
save {" ".join(f"i(vpl{index})" for index in range(len(levels)))}
tran 5n 1u 0 {max_step} uic
{measures}
.endc
.end
"""


def array_parameters(figures):
    """Top-plate capacitance, array steps and on-resistance table from the figures of the block run.

    topP_k is a plate just before capacitor k switches (k = 11 after the last), charge the charge
    that the source gave the plate over the measured track, and ron_i the resistance at RON_LEVELS[i].
    """
    steps = len(CAPACITORS_CU)
    names = [f"top{side}_{step}" for step in range(1, steps + 2) for side in "pn"]
    names += [f"ron_{index + 1}" for index in range(len(RON_LEVELS))] + ["charge"]
    missing = [name for name in names if name not in figures]
    if missing:
        raise spice.SimulationError(f"block run figures not found: {', '.join(missing)}")
    parameters = {"c_top": abs(figures["charge"]) / (SAMPLED_V - START_V)}
    for side in "pn":
        for step in range(1, steps + 1):
            parameters[f"step_{side}_{step}"] = figures[f"top{side}_{step}"] - figures[f"top{side}_{step + 1}"]
    for index, level in enumerate(RON_LEVELS):
        parameters[f"ron_v_{index + 1}"] = level
        parameters[f"ron_{index + 1}"] = figures[f"ron_{index + 1}"]
    return parameters


def block_parameters(header, netlist, folder, vdd):
    """Array steps, top-plate capacitance and on-resistance table from one transient."""
    deck = functools.partial(blocks_deck, header, netlist, vdd)
    return array_parameters(spice.run_stepped(deck, folder, "blocks", BLOCK_STEPS))


# noise cases: HA at the last-step common mode, LA at the last LA common mode, V
NOISE_CASES = {"ha": (0.001, 0.49e-3), "la": (0.049, 1e-3)}
NOISE_SWEEP = "dec 50 10k 200meg"


def window_deck(header, netlist, vdd, word, max_step="2n"):
    """Clocked comparator deciding once in each noise case, for its integration window and trip level."""
    cycles = [(word, vid, common, mode) for mode, (common, vid) in NOISE_CASES.items()]
    measures = []
    for cycle, mode in enumerate(NOISE_CASES):
        start = comparator.INPUT_SETTLE + cycle * trim_bench.PERIOD - 5e-9
        measures += [
            f"meas tran tclk_{mode} when v(clkc)={vdd / 2} rise=1 from={start:.9g}",
            f"meas tran tdecided_{mode} when decided=0.6 rise=1 from={start:.9g}",
            f"meas tran vtrip_{mode} find v(xdut.dn) when decided=0.6 rise=1 from={start:.9g}",
            f"meas tran tleave_{mode} when latchmean={2 * (vdd - 0.02):.6g} fall=1 from={start + 20e-9:.9g}",
            f"let level90 = 0.9 * vtrip_{mode}",
            f"meas tran tend_{mode} when v(xdut.dn)=$&level90 rise=1 from={start:.9g}",
            f"print tclk_{mode} tdecided_{mode} vtrip_{mode} tleave_{mode} tend_{mode}",
        ]
    stop = comparator.INPUT_SETTLE + len(cycles) * trim_bench.PERIOD
    return f"""{trim_bench.bench_circuit(header, netlist, vdd, cycles)}
.control
set num_threads=1
option rshunt=1e12
save v(clkc) v(xdut.set) v(xdut.rst) v(xdut.dn) v(xdut.lp) v(xdut.ln)
tran 1n {stop:.9g} 0 {max_step}
let decided = v(xdut.set) + v(xdut.rst)
let latchmean = v(xdut.lp) + v(xdut.ln)
{chr(10).join(measures)}
.endc
.end
"""


def held_deck(header, netlist, vdd, word, mode, common, middle, trip):
    """Comparator copies held in evaluation for .noise: Di at mid-window, and Di at the trip level."""
    words = " ".join(f"tw{bit}" for bit in range(trim.ARRAY_BITS))
    sources = "\n".join(f"VTW{bit} tw{bit} 0 {bit_value * vdd}"
                         for bit, bit_value in enumerate(comparator.word_bits(word)))
    return f"""* comparator noise for the model
.include "{header}"
.include "{comparator.STDCELL_SPICE}"
.include "{netlist}"
* KLU gives wrong .noise results, so the sparse solver is used here.
.options sparse
VDDA vdda 0 {vdd}
VREF vref 0 {{vref}}
VDDD vddd 0 {vdd}
VMD mode 0 {vdd if mode == "ha" else 0.0}
{sources}

* first stage with Di at mid-window and the latch undecided
VHIP hsp 0 {common} ac 1
VHIN hsn 0 {common}
RHP hsp hinp 10
RHN hsn hinn 10
CHP hinp 0 7.7p
CHN hinn 0 7.7p
XHOLD hinp hinn vddd mode {words} houtp houtn vdda vref 0 comparator
VDP xhold.dp 0 {middle:.6g}
VDN xhold.dn 0 {middle:.6g}
VLP xhold.lp 0 {vdd}
VLN xhold.ln 0 {vdd}
HDP dout dx VDP 1e6
HDN dx 0 VDN -1e6

* latch with Di at the trip level and its nodes where they leave VDDA
VLAIP lsp 0 {common}
RLAP lsp linp 10
RLAN lsp linn 10
CLAP linp 0 7.7p
CLAN linn 0 7.7p
XLATCH linp linn vddd mode {words} loutp loutn vdda vref 0 comparator
VLDP xlatch.dp 0 {trip:.6g} ac 1
VLDN xlatch.dn 0 {trip:.6g}
VLLP xlatch.lp 0 {vdd - 0.02:.6g}
VLLN xlatch.ln 0 {vdd - 0.02:.6g}
HLP lout lx VLLP 1e6
HLN lx 0 VLLN -1e6

.control
set num_threads=1
option rshunt=1e12
noise v(dout) vhip {NOISE_SWEEP}
setplot previous
wrdata first.txt inoise_spectrum
noise v(lout) vldp {NOISE_SWEEP}
setplot previous
wrdata latch.txt inoise_spectrum

* first-stage gain (gm/I) x V_Di with Di at the trip level
alter @vdp[dc] = {trip:.6g}
alter @vdn[dc] = {trip:.6g}
op
let ihalf = abs(i(vdp))
set ihalf = $&ihalf
ac lin 1 1k 1k
let gain = abs(v(dout)) * 1e-6 / $ihalf * {trip:.6g}
print gain
.endc
.end
"""


def read_spectrum(path):
    """Frequency and density columns that wrdata wrote."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"{path}: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 100:
        raise spice.SimulationError(f"{path}: expected two columns of a noise sweep, got shape {data.shape}")
    return data[:, 0], data[:, 1]


def comparator_noise(header, netlist, folder, vdd, word):
    """Input-referred noise estimate of each mode, sigma = sqrt(S_vin / (2 T_int)), first stage and latch."""
    names = [f"{quantity}_{mode}" for mode in NOISE_CASES
             for quantity in ("tclk", "tdecided", "vtrip", "tleave", "tend")]
    deck = functools.partial(window_deck, header, netlist, vdd, word)
    window = spice.run_stepped(deck, folder, "window", WINDOW_STEPS, names)
    sigmas = {}
    for mode, (common, _) in NOISE_CASES.items():
        trip = window[f"vtrip_{mode}"]
        first_window = window[f"tend_{mode}"] - window[f"tclk_{mode}"]
        latch_window = window[f"tdecided_{mode}"] - window[f"tleave_{mode}"]
        if not (trip > 0 and first_window > 0 and latch_window > 0):
            raise spice.SimulationError(f"{mode}: window {first_window:.3g} s, latch window {latch_window:.3g} s, "
                                        f"trip {trip:.3g} V")
        case_folder = Path(folder) / f"noise_{mode}"
        figures = spice.run(held_deck(header, netlist, vdd, word, mode, common, trip / 2, trip), case_folder,
                            "held", ["gain"])
        first = window_sigma(*read_spectrum(case_folder / "first.txt"), first_window)
        latch = window_sigma(*read_spectrum(case_folder / "latch.txt"), latch_window) / figures["gain"]
        sigmas[mode] = math.hypot(first, latch)
        print(f"noise {mode}: window {first_window * 1e9:.1f} ns, first stage {first * 1e3:.4f} mV, "
              f"latch {latch * 1e3:.4f} mV, gain {figures['gain']:.2f}", flush=True)
    return sigmas


def offset_key(mode, common):
    return f"{mode}_{common * 1e3:.0f}mv"


def comparator_offsets(bench):
    """The tester's search, then the offsets of both modes at their common modes, one transient per step."""
    code = trim.search_trim(bench.votes, votes=VOTES)
    word = trim.array_word(code)
    print(f"trim search: pin code {code}", flush=True)

    # bisect every offset at the found code
    settings, brackets, resolution = {}, {}, {}
    cases = [("ha", common, HA_FIRST if common > HA_COMMON_MODES[-1] else HA_LAST) for common in HA_COMMON_MODES]
    cases += [("la", common, LA) for common in LA_COMMON_MODES]
    for mode, common, (half_width, step) in cases:
        key = offset_key(mode, common)
        settings[key] = (word, common, mode)
        brackets[key] = (-half_width, half_width)
        resolution[key] = step
    offsets = comparator.bisect_offsets(bench.decide_many(settings), brackets, resolution,
                                        wide=dict.fromkeys(settings, (-WIDE, WIDE)))
    for key, volts in offsets.items():
        print(f"offset {key}: {volts * 1e3:+.3f} mV", flush=True)
    return code, offsets


def leak_rates(figures, c_top):
    """Rate at which each leakage probe lowers a plate, from the current that its source gives it.

    leak_i is the current into the source that holds the plate at LEAK_LEVELS[i]; it is negative
    when the plate loses charge.
    """
    parameters = {}
    for index, level in enumerate(LEAK_LEVELS):
        if f"leak{index}" not in figures:
            raise spice.SimulationError(f"leakage figure leak{index} not found")
        parameters[f"leak_v_{index + 1}"] = level
        parameters[f"leak_rate_{index + 1}"] = -figures[f"leak{index}"] / c_top
    return parameters


def leak_parameters(header, netlist, folder, vdd, c_top):
    """Hold leakage of a plate at two levels, as the rate at which it lowers the plate."""
    deck = functools.partial(leak_deck, header, netlist, vdd, LEAK_LEVELS)
    return leak_rates(spice.run_stepped(deck, folder, "leak", LEAK_STEPS), c_top)


def characterise(header, netlist, folder, vdd, seed):
    """Model parameters from the block runs of one corner and sample, with the trim code and the raw figures."""
    parameters = block_parameters(header, netlist, folder, vdd)
    parameters.update(leak_parameters(header, netlist, folder, vdd, parameters["c_top"]))
    parameters.update(vref=float(os.environ["SIGNOFF_VREF"]), r_source=SOURCE_OHM,
                      temperature_k=float(os.environ["SIGNOFF_TEMP"]) + 273.15, seed=seed + 1)

    # comparator offsets after the tester's search, and its noise at the found code
    bench = Bench()
    code, offsets = comparator_offsets(bench)
    for mode, commons in (("la", LA_COMMON_MODES), ("ha", HA_COMMON_MODES)):
        for index, common in enumerate(sorted(commons)):
            parameters[f"offset_{mode}_cm_{index + 1}"] = common
            parameters[f"offset_{mode}_{index + 1}"] = offsets[offset_key(mode, common)]
    sigmas = comparator_noise(header, netlist, folder, vdd, trim.array_word(code))
    parameters.update(noise_la=sigmas["la"], noise_ha=sigmas["ha"])
    print(f"ngspice runs of the comparator: {bench.runs}", flush=True)
    return parameters, code, offsets


def print_parameters(parameters, where):
    print(f"model parameters, also in {where}:")
    for name, value in parameters.items():
        print(f"  {name} {value:.6g}")


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    print(f"model bench at {corner}, seed {seed or 'none'}", flush=True)
    header, netlist, folder = spice.signoff_environment()
    parameters, code, offsets = characterise(header, netlist, folder, float(os.environ["SIGNOFF_VDD"]), seed)

    # model on a coherent sine near Nyquist
    workdir = Path(folder) / "model"
    image = model.compile_model(workdir)
    codes = model.convert_sine(image, parameters, SINE_AMPLITUDE, SINE_CYCLES, SINE_CONVERSIONS, workdir=workdir)
    result = sndr(codes, cycles=SINE_CYCLES)
    print_parameters(parameters, workdir / "model.params")
    print(f"sine of {SINE_AMPLITUDE} V at {model.coherent_frequency(SINE_CYCLES, SINE_CONVERSIONS):.1f} Hz, "
          f"{SINE_CONVERSIONS} conversions", flush=True)
    gain_error = model.gain_error_pct(parameters)
    print(f"array steps against the ideal 512-unit array: gain error {gain_error:+.4f} %", flush=True)
    print(f"trim_code = {code}")
    print(f"gain_error_pct = {gain_error:.4g}")
    print(f"ha_shift_mv = {(offsets[offset_key('ha', 0.029)] - offsets[offset_key('ha', 0.001)]) * 1e3:.4g}")
    print(f"noise_ha_mv = {parameters['noise_ha'] * 1e3:.4g}")
    print(f"noise_la_mv = {parameters['noise_la'] * 1e3:.4g}")
    print(f"enob = {result.enob:.4g}")
    print(f"sndr_db = {result.sndr_db:.4g}")
    print(spice.cpu_summary(), flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, model.ModelError) as error:
        sys.exit(f"model bench failed: {error}")
