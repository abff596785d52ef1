# ==============================================================================
# spicerun.py  --  run one ngspice deck at a signoff corner
# ==============================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                    r"could not find a valid modelname|Unable to open|no such vector|Too (few|many) parameters", re.M)


class BenchError(RuntimeError):
    pass


def fail(message):
    print(f"bench error: {message}", file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------
def corner():
    """The corner that signoff set up for this run, from its environment."""
    needed = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: run this bench through 'signoff sim' or 'signoff run'")
    return {
        "name": os.environ.get("SIGNOFF_CORNER", ""),
        "process": os.environ.get("SIGNOFF_PROCESS", ""),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
    }


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------
def simulate(name, body, where=None, title=None, timeout=3600):
    """Write NAME.sp around BODY with the corner's header and netlist, run it and return the log."""
    where = where or corner()
    folder = where["dir"]
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    text = "\n".join([
        f"* {title or name} at {where['name']}",
        f".include {where['header']}",
        f".include {where['netlist']}",
        body.strip(),
        ".end",
        "",
    ])
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran past {timeout} s on {deck}")
    output = done.stdout + done.stderr
    log.write_text(output)
    found = ERRORS.search(output)
    if done.returncode != 0 or found:
        line = found.group(0) if found else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on {deck.name}: {line.strip()}; see {log}")
    return output


def table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} holds a line that is not numbers: {error}")
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise BenchError(f"{path} has {data.shape} values under {len(names)} names")
    return {name: data[:, index] for index, name in enumerate(names)}


def printed(log, name):
    """Values that a deck printed as 'name = number', in order."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log)
    if not found:
        raise BenchError(f"the log printed no value for {name}")
    return [float(value) for value in found]


def report(name, value, digits=5):
    if value is None or not np.isfinite(value):
        raise BenchError(f"{name} has no finite value")
    print(f"{name} = {value:.{digits}g}", flush=True)
