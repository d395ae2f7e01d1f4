"""ngspice runs for the command benches"""

import os
import re
import subprocess
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({_NUMBER})\s*$")
# "timestep too small" is caught first, as TimestepTooSmall.
_FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|"
                      r"unable to open|no such vector|failed!|measure .* failed", re.I | re.M)


# processor time of the ngspice runs of this process, s
_cpu = {"seconds": 0.0, "runs": 0}
_cpu_lock = threading.Lock()


class SimulationError(RuntimeError):
    """An ngspice run that failed or left a figure unmeasured."""


class TimestepTooSmall(SimulationError):
    """A transient that gear could not continue."""


def signoff_environment():
    """Return the header, netlist and work folder that signoff hands a command bench."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set: run this bench through signoff") from None
    for path in (header, netlist):
        if not path.is_file():
            raise SystemExit(f"{path} does not exist")
    return header, netlist, folder


def parse_figures(text, names=None):
    """Read 'name = number' lines; every name in names must be found exactly as a number."""
    figures = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match:
            figures[match[1].lower()] = float(match[2])
    missing = [name for name in names or [] if name.lower() not in figures]
    if missing:
        raise SimulationError(f"figures not found: {', '.join(missing)}")
    return figures


def run_log(deck, folder, name):
    """Run a deck in batch mode in folder and return its log; any ngspice failure raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    # wait4 gives this one child's processor time, also with runs in threads
    log_path = folder / f"{name}.log"
    with open(log_path, "w+") as output:
        child = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                 env=os.environ | {"OMP_NUM_THREADS": "1"})
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
        output.seek(0)
        log = output.read()
    with _cpu_lock:
        _cpu["seconds"] += usage.ru_utime + usage.ru_stime
        _cpu["runs"] += 1
    if re.search(r"timestep too small", log, re.I):
        raise TimestepTooSmall(f"ngspice stopped on {path}: timestep too small")
    if child.returncode != 0:
        raise SimulationError(f"ngspice exit code {child.returncode} on {path}")
    failure = _FAILURE.search(log)
    if failure:
        raise SimulationError(f"ngspice failed on {path}: {failure[0].strip()}")
    return log


def cpu_summary():
    """Line with the processor time and count of the ngspice runs made so far."""
    with _cpu_lock:
        return f"ngspice CPU: {_cpu['seconds']:.1f} s in {_cpu['runs']} runs"


def run(deck, folder, name, names=None):
    """Run one deck in its own folder and return {figure: value}; names must all be measured."""
    return parse_figures(run_log(deck, folder, name), names)


def run_stepped(deck, folder, name, steps, names=None, read=None, retry=(TimestepTooSmall,)):
    """Run deck(step) at each step limit of steps in turn until a run gets through; the last failure raises.

    read, where given, turns the run's figures into the result, and an error of a class in retry that
    it raises also sends the run to the next step limit.
    """
    for attempt, step in enumerate(steps):
        try:
            figures = run(deck(step), folder, name + f"_retry{attempt}" * bool(attempt), names)
            return read(figures) if read else figures
        except retry as error:
            if attempt == len(steps) - 1:
                raise
            print(f"{name}: {error}, rerun at a step limit of {steps[attempt + 1]}", flush=True)


def held(levels, change_at, ramp=5e-9):
    """Source value that holds levels[c] through clock cycle c; change_at(c) is when cycle c's level starts."""
    if len(set(levels)) == 1:
        return f"{levels[0]:.9g}"
    points = [(0.0, levels[0])]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            start = change_at(cycle)
            points += [(start, levels[cycle - 1]), (start + ramp, levels[cycle])]
    return "pwl(" + " ".join(f"{time:.9g} {level:.9g}" for time, level in points) + ")"


def link_cosim(folder):
    """Link the logic's compiled Icarus image into the run folder under a lower-case name."""
    image = ROOT / "build" / "rtl" / "sar_logic.vvp"
    if not image.is_file():
        raise SimulationError(f"{image} is missing: run 'make rtl' first")
    place = Path(folder) / "sar_logic.vvp"
    place.unlink(missing_ok=True)
    place.symlink_to(image)
    return "./sar_logic.vvp"


def project_file(relative, cosim_path=None):
    """Return a project SPICE file's text with $ROOT and the cosim image path filled in."""
    text = (ROOT / relative).read_text()
    if cosim_path is not None:
        text = text.replace("$ROOT/build/rtl/sar_logic.vvp", cosim_path)
    return text.replace("$ROOT", str(ROOT))
