"""ngspice runs for the command benches"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")
FAILURE = re.compile(r"(?im)^\s*(error\b|.*timestep too small|.*simulation\(s\) aborted|.*measure .* failed)")


class SimulationError(RuntimeError):
    pass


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


def run(deck_text, folder, name, timeout_runs=None):
    """Run one deck in its own folder and return {figure: value}; any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    failed = FAILURE.search(log)
    if done.returncode != 0 or failed:
        cause = failed.group(0).strip() if failed else f"exit code {done.returncode}"
        raise SimulationError(f"{deck}: {cause}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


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
