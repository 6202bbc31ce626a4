"""Shared testbench plumbing"""

import math
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                    r"no such command|Unable to open|Undefined parameter|Too (few|many) parameters")


class BenchError(Exception):
    """A simulation or measurement that gave no valid figure."""


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value in (None, ""):
        raise BenchError(f"SIGNOFF_{name} is not set; run the bench through signoff")
    return value


def corner():
    """The corner that signoff asked for."""
    return {
        "name": setting("CORNER"),
        "process": setting("PROCESS"),
        "vdd": float(setting("VDD")),
        "vddd": float(setting("VDDD")),
        "temp": float(setting("TEMP")),
    }


def folder():
    path = Path(setting("DIR"))
    path.mkdir(parents=True, exist_ok=True)
    return path


def deck_text(title, body):
    """A whole deck: the corner's models and parameters, the cells, then the bench."""
    header, netlist = setting("HEADER"), setting("NETLIST")
    return "\n".join([f"* {title}", f'.include "{header}"', f'.include "{netlist}"', body.strip(), ".end", ""])


def run(name, body, minutes=20):
    """Run one deck in the bench folder and return its log.

    Lines of the deck's own that begin with 'progress' are printed as they come.
    """
    where = folder()
    deck = where / f"{name}.sp"
    log = where / f"{name}.log"
    deck.write_text(deck_text(name, body))
    print(f"running {name} at {os.environ.get('SIGNOFF_CORNER')}", flush=True)
    lines = []
    with subprocess.Popen(["ngspice", "-b", deck.name], cwd=where, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        expired = threading.Event()
        timer = threading.Timer(minutes * 60, lambda: (expired.set(), process.kill()))
        timer.start()
        try:
            for line in process.stdout:
                lines.append(line)
                if line.startswith("progress"):
                    print(f"{name}: {line.strip()}", flush=True)
        finally:
            timer.cancel()
        process.wait()
    text = "".join(lines)
    log.write_text(text)
    if expired.is_set():
        raise BenchError(f"{name}: ngspice ran past {minutes} minutes; see {log}")
    bad = [line.strip() for line in text.splitlines() if ERRORS.search(line)]
    if bad or process.returncode != 0:
        raise BenchError(f"{name}: ngspice failed ({bad[:2] or process.returncode}); see {log}")
    return text


def measures(text, names):
    """The named .meas results of a log. A missing or failed measure raises."""
    found = {}
    for name in names:
        hits = re.findall(rf"(?im)^{re.escape(name)}\s*=\s*({NUMBER})", text)
        if not hits or re.search(rf"(?im)^\s*\.?meas\w*\s+\w+\s+{re.escape(name)}\b.*failed", text):
            raise BenchError(f"measure {name} found nothing")
        value = float(hits[-1])
        if not math.isfinite(value):
            raise BenchError(f"measure {name} is not finite")
        found[name] = value
    return found


def report(figures):
    """Print figures as 'name = number' for signoff."""
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise BenchError(f"figure {name} has no value")
        print(f"{name} = {value:.6g}", flush=True)


def main(function):
    """Run a bench function and turn a BenchError into a non-zero exit."""
    try:
        function()
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
