"""Real-number converter model runner"""

import math
import numbers
import os
import re
import subprocess
import tempfile
from pathlib import Path

from suiva_sar.weights import CAPACITORS_CU, TOTAL_CU

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
# the analog part, which the logic testbench wraps around the logic by itself
ANALOG_SOURCES = ("model_params.sv", "lookup_table.sv", "top_plate.sv", "comparator_model.sv", "sar_analog.sv")
SOURCES = ANALOG_SOURCES + ("sar_model.sv", "sar_model_tb.sv")

CLOCK_HZ = 600e3
FRAME_PERIODS = 12
SAMPLE_RATE_HZ = CLOCK_HZ / FRAME_PERIODS

STEPS = len(CAPACITORS_CU)
LA_POINTS = 5
HA_POINTS = 2
LEAK_POINTS = 2

FIXED_NAMES = (
    ("vref", "r_source", "c_top", "temperature_k")
    + tuple(f"leak_{kind}_{k}" for k in range(1, LEAK_POINTS + 1) for kind in ("v", "rate"))
    + tuple(f"step_{side}_{k}" for side in "pn" for k in range(1, STEPS + 1))
    + tuple(f"offset_la{part}_{k}" for part in ("_cm", "") for k in range(1, LA_POINTS + 1))
    + tuple(f"offset_ha{part}_{k}" for part in ("_cm", "") for k in range(1, HA_POINTS + 1))
    + ("noise_la", "noise_ha", "seed")
)
RON_NAME = re.compile(r"^ron_(v_)?([1-9][0-9]*)$")

# unit capacitor of the arrays, for the ideal top-plate capacitance
UNIT_F = 14e-15
IDEAL_RON_OHM = 100.0
SOURCE_OHM = 10e3


class ModelError(RuntimeError):
    """The model did not run to the end or gave the wrong number of codes."""


def parameter_names(ron_points):
    """Return every name that a parameter file with ron_points on-resistance points must hold."""
    if ron_points < 2:
        raise ValueError(f"the on-resistance table needs at least 2 points, got {ron_points}")
    ron = tuple(f"ron_v_{k}" for k in range(1, ron_points + 1)) + tuple(f"ron_{k}" for k in range(1, ron_points + 1))
    return FIXED_NAMES + ron


def check_parameters(parameters):
    """Raise ValueError unless every name is present, none is unknown and every value is finite."""
    if not isinstance(parameters, dict):
        raise ValueError("parameters must be a dict of name and value")
    ron_points = sum(1 for name in parameters if (match := RON_NAME.match(name)) and match.group(1))
    expected = set(parameter_names(max(ron_points, 2)))
    missing = sorted(expected - set(parameters))
    unknown = sorted(set(parameters) - expected)
    if missing:
        raise ValueError(f"parameters missing: {', '.join(missing)}")
    if unknown:
        raise ValueError(f"unknown parameters: {', '.join(unknown)}")
    for name, value in parameters.items():
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise ValueError(f"{name} is not a number: {value!r}")
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite: {value}")
    seed = parameters["seed"]
    if int(seed) != seed or not 0 <= seed < 2**31:
        raise ValueError(f"seed must be a whole number from 0 to 2**31 - 1, got {seed}")


def write_parameters(path, parameters):
    """Write a parameter file, one 'name value' a line in SI units, after checking every value."""
    check_parameters(parameters)
    lines = ["# converter model parameters, SI units"]
    for name, value in parameters.items():
        text = str(int(value)) if name == "seed" else repr(float(value))
        lines.append(f"{name} {text}")
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def read_parameters(path):
    """Read a parameter file into a dict, with the checks that the model makes; ValueError if it fails them."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ValueError(f"no parameter file: {error}") from None
    parameters = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ValueError(f"{path} line {number} is not 'name value': {line!r}")
        name, value = fields
        if name in parameters:
            raise ValueError(f"{path} line {number}: {name} given twice")
        try:
            parameters[name] = int(value) if name == "seed" else float(value)
        except ValueError:
            raise ValueError(f"{path} line {number}: {name} value {value!r} is not a number") from None
    check_parameters(parameters)
    return parameters


def ideal_parameters(vref=1.0, seed=1):
    """Parameters with which the model converts as the ideal converter does."""
    parameters = {
        "vref": vref,
        "r_source": SOURCE_OHM,
        "c_top": TOTAL_CU * UNIT_F,
        "temperature_k": 0.0,
        "ron_v_1": 0.0,
        "ron_v_2": 1.0,
        "ron_1": IDEAL_RON_OHM,
        "ron_2": IDEAL_RON_OHM,
        "leak_v_1": 0.0,
        "leak_rate_1": 0.0,
        "leak_v_2": 1.0,
        "leak_rate_2": 0.0,
    }
    for side in "pn":
        for k, size in enumerate(CAPACITORS_CU, start=1):
            parameters[f"step_{side}_{k}"] = size * vref / 512
    for k, level in enumerate((0.0, 0.1, 0.2, 0.3, 0.5), start=1):
        parameters[f"offset_la_cm_{k}"] = level
        parameters[f"offset_la_{k}"] = 0.0
    for k, level in enumerate((0.0, 0.03), start=1):
        parameters[f"offset_ha_cm_{k}"] = level
        parameters[f"offset_ha_{k}"] = 0.0
    parameters.update(noise_la=0.0, noise_ha=0.0, seed=seed)
    return parameters


def gain_error_pct(parameters):
    """Gain error of the converter from the measured array steps, against the ideal 512-unit array, %.

    Each ideal step is its capacitor's share of VREF over the 512 units of one side, the top-plate
    parasitic's unit included. A plate that falls short of its ideal steps takes more codes for the
    same input, so a short array reads as a positive gain error.
    """
    names = ["vref"] + [f"step_{side}_{k}" for side in "pn" for k in range(1, STEPS + 1)]
    missing = [name for name in names if name not in parameters]
    if missing:
        raise ValueError(f"gain error needs {', '.join(missing)}")
    if any(isinstance(parameters[name], bool) or not isinstance(parameters[name], numbers.Real) for name in names):
        raise ValueError("gain error needs numbers for vref and every step")
    vref, *measured = (float(parameters[name]) for name in names)
    if not all(math.isfinite(value) for value in measured + [vref]) or vref <= 0:
        raise ValueError(f"gain error needs finite steps and a positive vref, got vref {vref}")
    if any(value <= 0 for value in measured):
        raise ValueError("every measured step must be positive")
    ideal = 2 * sum(CAPACITORS_CU) * vref / TOTAL_CU
    return (ideal / sum(measured) - 1) * 100


def stdcell_models():
    """Return the kit's Verilog models of the standard cells, which the logic places by name."""
    if not os.environ.get("PDK_ROOT"):
        raise ModelError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"
    if not path.is_file():
        raise ModelError(f"no cell models at {path}")
    return path


def compile_model(folder):
    """Compile the model and its testbench with the project's logic, and return the image."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "sar_model.vvp"

    # Read the kit's cell models as a library, for the cells that the logic places by name
    command = ["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-s", "sar_model_tb", "-o", str(image),
               "-l", str(stdcell_models()), str(ROOT / "rtl" / "sar_logic.sv")]
    command += [str(MODEL / name) for name in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise ModelError(f"iverilog failed on the model:\n{result.stdout}{result.stderr}")
    return image


def coherent_frequency(cycles, conversions):
    """Return the input frequency that puts cycles whole periods into conversions samples."""
    if int(cycles) != cycles or int(conversions) != conversions or not 0 < cycles < conversions / 2:
        raise ValueError(f"cycles must be a whole number between 0 and half of {conversions}, got {cycles}")
    return cycles * SAMPLE_RATE_HZ / conversions


def read_codes(path, count):
    """Read one code a line, raising ModelError on a wrong count or a line that is not a code."""
    try:
        lines = Path(path).read_text().split()
    except OSError as error:
        raise ModelError(f"no codes: {error}") from error
    if len(lines) != count:
        raise ModelError(f"expected {count} codes, got {len(lines)}")
    codes = []
    for line in lines:
        if not re.fullmatch(r"\d+", line) or int(line) > 1023:
            raise ModelError(f"not a code: {line!r}")
        codes.append(int(line))
    return codes


def run(image, parameters, arguments, count, workdir=None):
    """Run the model bench with these plusargs and return its codes.

    parameters is a dict, written and checked here, or the path of a parameter file that the
    model reads as it is.
    """
    with tempfile.TemporaryDirectory(prefix="sar_model_") as scratch:
        folder = Path(workdir or scratch)
        folder.mkdir(parents=True, exist_ok=True)
        if isinstance(parameters, dict):
            parameter_file = write_parameters(folder / "model.params", parameters)
        else:
            parameter_file = Path(parameters).resolve()
        codes_file = folder / "codes.txt"
        codes_file.unlink(missing_ok=True)
        command = ["vvp", "-n", str(Path(image).resolve()), f"+params={parameter_file}", f"+codes={codes_file}"]
        result = subprocess.run(command + arguments, capture_output=True, text=True, cwd=folder)
        output = result.stdout + result.stderr
        (folder / "model.log").write_text(output)
        if result.returncode != 0 or re.search(r"\b(error|fatal)\b", output, re.IGNORECASE):
            raise ModelError(f"model run failed with status {result.returncode}:\n{output[-2000:]}")
        if f"conversions = {count}" not in output:
            raise ModelError(f"model run did not finish its {count} conversions:\n{output[-2000:]}")
        return read_codes(codes_file, count)


def convert_dc(image, parameters, vids, workdir=None):
    """Convert each differential input Vid (V) in its own frame and return the codes."""
    values = [float(value) for value in vids]
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError("DC inputs must be a non-empty list of finite voltages")
    with tempfile.TemporaryDirectory(prefix="sar_model_dc_") as scratch:
        inputs = Path(scratch) / "inputs.txt"
        inputs.write_text("".join(f"{value!r}\n" for value in values))
        return run(image, parameters, [f"+dc={inputs}"], len(values), workdir)


def convert_sine(image, parameters, amplitude, cycles, conversions, workdir=None):
    """Convert a coherent sine of amplitude (V, differential) with cycles periods in the record."""
    frequency = coherent_frequency(cycles, conversions)
    if not math.isfinite(amplitude) or amplitude <= 0:
        raise ValueError(f"amplitude must be positive, got {amplitude}")
    arguments = ["+sine", f"+amplitude={amplitude!r}", f"+frequency={frequency!r}", f"+conversions={conversions}"]
    return run(image, parameters, arguments, conversions, workdir)


def convert_ramp(image, parameters, start, stop, conversions, workdir=None):
    """Convert a slow ramp of Vid from start to stop (V), sample n taken at start + (stop - start) n / conversions."""
    if not (math.isfinite(start) and math.isfinite(stop)) or int(conversions) != conversions or conversions < 1:
        raise ValueError(f"ramp from {start} to {stop} over {conversions} conversions")
    arguments = ["+ramp", f"+start={start!r}", f"+stop={stop!r}", f"+conversions={conversions}"]
    return run(image, parameters, arguments, conversions, workdir)
