# ==============================================================================
# spice.py   ngspice runs and kit mismatch data for the benches
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^\s*(Error|error)\b|simulation\(s\) aborted|Timestep too small", re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def parse_figures(text, names):
    """Values printed as 'name = number' for each wanted name; every one must be there."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise SimulationError(f"figure {match.group(1)} is not a number: {match.group(2)!r}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"ngspice printed no value for {', '.join(missing)}")
    return found


def run_deck(text, folder, name, figures, timeout=1200):
    """Runs one batch deck in folder and returns the named figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (folder / ".spiceinit").write_text(spiceinit.read_text())
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=timeout, env=environment)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {deck}")
    if FAILURE.search(log):
        raise SimulationError(f"ngspice reported an error on {deck}, see {name}.log")
    return parse_figures(log, figures)


# ------------------------------------------------------------------------------
# kit mismatch
# ------------------------------------------------------------------------------
MISMATCH_FILE = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"


def kit_mismatch(path=None):
    """The kit's Pelgrom coefficients of sg13_lv MOS, keyed by (kind, parameter)."""
    if path is None:
        path = Path(os.environ["PDK_ROOT"]) / MISMATCH_FILE
    text = Path(path).read_text()
    table = {}
    pattern = re.compile(r"^\.param\s+sg13g2_lv_(nmos|pmos)_(delvto|factuo|dw|dl)_mm\s*=\s*(\S+)", re.MULTILINE)
    for kind, parameter, value in pattern.findall(text):
        table[(kind, parameter)] = float(value)
    needed = [(kind, parameter) for kind in ("nmos", "pmos") for parameter in ("delvto", "factuo", "dw", "dl")]
    missing = [key for key in needed if key not in table]
    if missing:
        raise ValueError(f"kit mismatch file {path} lacks {missing}")
    return table


def device_sigmas(table, kind, width, length):
    """Threshold sigma in V, and current-factor sigma as a fraction (factuo, W and L together)."""
    if width <= 0 or length <= 0:
        raise ValueError("device width and length must be positive")
    area = width * length * 1e12
    threshold = table[(kind, "delvto")] / area ** 0.5
    factor = ((table[(kind, "factuo")] / area ** 0.5) ** 2
              + (table[(kind, "dw")] / width) ** 2
              + (table[(kind, "dl")] / length) ** 2) ** 0.5
    return threshold, factor
