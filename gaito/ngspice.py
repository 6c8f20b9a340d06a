"""ngspice in batch: a deck written into a folder, run there, and its log kept beside it."""

import re
import subprocess
from pathlib import Path

from gaito import measure

# a line of the log that starts with "error" voids the run, as in signoff's own runs
ERROR_LINE = re.compile(r"^\s*error", re.IGNORECASE | re.MULTILINE)


class SimulationError(measure.MeasurementError):
    """ngspice exited non-zero, or its log holds an error line."""


def run(folder, name, text):
    """Write text to folder/name.sp, run ngspice on it and keep folder/name.log.

    Returns ngspice's standard output.
    """
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text if text.endswith("\n") else text + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {result.returncode}, see {name}.log")
    if ERROR_LINE.search(log):
        raise SimulationError(f"{name}: ngspice reported an error, see {name}.log")
    return result.stdout
