#!/usr/bin/env python3
"""DC code bench"""

import csv
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from suiva_sar import model, spice  # noqa: E402
from suiva_sar.weights import ideal_code  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model import characterise, print_parameters  # noqa: E402

ROOT = spice.ROOT
CASES = ROOT / "tests" / "cases" / "dc_inputs.csv"
RESULT_AT = 23.4e-6
STOP = 23.6e-6
WORKERS = 4


def read_inputs(path=CASES):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path} holds no inputs")
    inputs = []
    for row in rows:
        vid = float(row["vid_mv"]) * 1e-3
        expected = int(row["ideal_code"])
        if ideal_code(vid) != expected:
            raise SystemExit(f"{path}: {row['vid_mv']} mV is code {ideal_code(vid)}, not {expected}")
        inputs.append((vid, expected))
    return inputs


def saved_vectors(measures):
    """The node voltages and branch currents that the measures read, in order of first use."""
    vectors = dict.fromkeys(match.lower() for match in re.findall(r"\b[vi]\([^()]+\)", measures))
    if not vectors:
        raise ValueError("the measures read no node voltage or branch current")
    return " ".join(vectors)


def converter_deck(header, netlist, cosim_path, title, stimulus, trim_code, stop, measures):
    """Whole-converter deck: the blocks, the logic through d_cosim, the frame include and the stimulus."""
    bits = " ".join(f"t{bit}={(trim_code >> bit) & 1}" for bit in range(5))
    stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    return f"""* {title}
.include {header}
.include {netlist}
.include {stdcells}
{spice.project_file("spice/sar_logic_io.sp", cosim_path)}
.include {ROOT}/spice/suiva_sar.sp
.param {bits}
.include {ROOT}/benches/converter_frame.inc
{stimulus}
.save {saved_vectors(measures)}
.tran 5n {stop:.9g} uic
{measures}
.control
set num_threads=1
.endc
.end
"""


def frame_deck(header, netlist, cosim_path, vid, trim_code):
    """One conversion of a DC input at 0.5 V common mode."""
    stimulus = f"""vsrcp srcp 0 {0.5 + vid / 2:.9g}
vsrcn srcn 0 {0.5 - vid / 2:.9g}
vsample samplesrc 0 pulse(0 {{vdd}} {{tclk}} {{tedge}} {{tedge}} {{tclk-tedge}} {{12*tclk}})"""
    measures = "\n".join(f".meas tran bit{bit} find v(d{bit}) at={RESULT_AT}" for bit in range(10))
    return converter_deck(header, netlist, cosim_path, f"converter at {vid * 1e3:.1f} mV", stimulus, trim_code,
                          STOP, measures)


def convert(header, netlist, folder, index, vid, trim_code, vdd):
    run_folder = folder / f"input{index}"
    run_folder.mkdir(parents=True, exist_ok=True)
    cosim_path = spice.link_cosim(run_folder)
    figures = spice.run(frame_deck(header, netlist, cosim_path, vid, trim_code), run_folder, "converter")
    bits = []
    for bit in range(10):
        level = figures.get(f"bit{bit}")
        if level is None:
            raise spice.SimulationError(f"{run_folder}: output D{bit} was not measured")
        if 0.1 * vdd < level < 0.9 * vdd:
            raise spice.SimulationError(f"{run_folder}: output D{bit} sits at {level:.3f} V, neither 0 nor 1")
        bits.append(int(level > vdd / 2))
    return sum(bit << index for index, bit in enumerate(bits))


def main():
    header, netlist, folder = spice.signoff_environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    inputs = read_inputs()

    # search the trim code on the comparator alone, as the tester does, and take the model's parameters
    parameters, trim_code, _ = characterise(header, netlist, folder, vdd, int(os.environ.get("SIGNOFF_SEED") or 0))
    print(f"trim search at {os.environ.get('SIGNOFF_CORNER', '?')}: code {trim_code}", flush=True)

    # convert the eight inputs
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(convert, header, netlist, folder, index, vid, trim_code, vdd)
                for index, (vid, _) in enumerate(inputs)]
        codes = [job.result() for job in jobs]

    # convert them on the model with this corner's parameters
    workdir = folder / "model"
    model_codes = model.convert_dc(model.compile_model(workdir), parameters, [vid for vid, _ in inputs],
                                   workdir=workdir)
    print_parameters(parameters, workdir / "model.params")

    # report each input and the worst errors
    print(f"{'input mV':>10} {'ideal':>6} {'code':>6} {'error':>6} {'model':>6}")
    errors = []
    for (vid, expected), code, modelled in zip(inputs, codes, model_codes):
        errors.append(code - expected)
        print(f"{vid * 1e3:10.1f} {expected:6d} {code:6d} {code - expected:+6d} {modelled:6d}")
    for index, (code, error) in enumerate(zip(codes, errors)):
        print(f"code_{index} = {code}")
        print(f"error_{index}_lsb = {error}")
    print(f"trim_code = {trim_code}")
    print(f"max_error_lsb = {max(abs(error) for error in errors)}")
    print(f"model_error_lsb = {max(abs(code - modelled) for code, modelled in zip(codes, model_codes))}")
    print(spice.cpu_summary(), flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, model.ModelError) as error:
        sys.exit(f"simulation failed: {error}")
