"""Reading measures from an ngspice log"""
import os
import re
from pathlib import Path

MEASURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


class LogError(Exception):
    pass


def read_measures(text):
    """Return name -> value for every 'name = number' line of an ngspice log."""
    values = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def run_log():
    """Text of run.log in the run folder that signoff names."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise LogError("SIGNOFF_DIR is not set")
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise LogError(f"{path} is missing")
    return path.read_text(errors="replace")
