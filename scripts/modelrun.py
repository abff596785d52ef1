# ==============================================================================
# modelrun.py  --  build, run and read the real-number model
# ==============================================================================
import math
import re
import subprocess

import numpy as np

from spicerun import ROOT, BenchError

STATES = ("IDLE", "BIAS", "BAND", "ACQUIRE", "TRIM", "LOCKED", "NO_BAND", "TRIM_FAIL")
CYCLE_WORDS = ("cycle", "t_ns", "err_ps", "vctl", "band", "trim", "state", "lock", "edges", "skipped")
FINAL_WORDS = ("final", "state", "lock", "no_band", "loss_of_lock", "band", "trim", "count", "lock_cycle",
               "assertion_failures", "skipped")


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------
def compile_model(folder):
    """Compile the model and the logic against the parameter file in folder."""
    sources = sorted((ROOT / "model").glob("*.sv")) + sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.name == "mdll_run.sv" for path in sources) or not any(path.parent.name == "rtl" for path in sources):
        raise BenchError("model/mdll_run.sv or the logic in rtl/ is missing")
    program = folder.resolve() / "mdll_run.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(program), *map(str, sources)],
                          capture_output=True, text=True)
    (folder / "mdll_run.build.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed on the model; see {folder / 'mdll_run.build.log'}")
    return program


def run_model(program, label, timeout=120, **plusargs):
    """Run the compiled model with plusargs and return its cycles and final line."""
    arguments = [f"+{name}={value}" for name, value in plusargs.items()]
    try:
        done = subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True,
                              timeout=timeout, cwd=program.parent)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the model ran past {timeout} s on {label}")
    log = program.parent / f"model_{label}.log"
    log.write_text(" ".join(arguments) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"the model failed on {label} with exit code {done.returncode}; see {log}")
    try:
        return parse_run(done.stdout)
    except BenchError as error:
        raise BenchError(f"{label}: {error}; see {log}")


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
def _pairs(words, names, line):
    if len(words) != 2 * len(names) - (1 if names[0] == "final" else 0):
        raise BenchError(f"line '{line}' does not hold the expected fields")
    if names[0] == "final":
        keys, values = words[1::2], words[2::2]
        expected = names[1:]
    else:
        keys, values = words[0::2], words[1::2]
        expected = names
    if tuple(keys) != tuple(expected):
        raise BenchError(f"line '{line}' does not hold the fields {' '.join(expected)}")
    return dict(zip(keys, values))


def _number(text, line, whole=False):
    try:
        value = int(text) if whole else float(text)
    except ValueError:
        raise BenchError(f"'{text}' in line '{line}' is not a number")
    return value


def parse_run(text):
    """Per-cycle arrays and the final line of a model run. Other lines are ignored, among them the
    model's assertion messages, which the final line counts."""
    cycles, final = [], None
    for line in text.split("\n"):
        line = line.strip()
        words = line.split()
        if not words:
            continue
        if re.match(r"(?i)^fatal\b", line):
            raise BenchError(f"the model reported '{line}'")
        if words[0] == "cycle":
            if final is not None:
                raise BenchError("a cycle line follows the final line")
            fields = _pairs(words, CYCLE_WORDS, line)
            if fields["state"] not in STATES:
                raise BenchError(f"unknown state in line '{line}'")
            cycles.append({
                "cycle": _number(fields["cycle"], line, True),
                "t_ns": _number(fields["t_ns"], line),
                "err_ps": math.nan if fields["err_ps"].lower() == "nan" else _number(fields["err_ps"], line),
                "vctl": _number(fields["vctl"], line),
                "band": _number(fields["band"], line, True),
                "trim": _number(fields["trim"], line, True),
                "state": fields["state"],
                "lock": _number(fields["lock"], line, True),
                "edges": _number(fields["edges"], line, True),
                "skipped": _number(fields["skipped"], line, True),
            })
        elif words[0] == "final":
            if final is not None:
                raise BenchError("the run printed two final lines")
            fields = _pairs(words, FINAL_WORDS, line)
            if fields["state"] not in STATES:
                raise BenchError(f"unknown state in line '{line}'")
            final = {key: (value if key == "state" else _number(value, line, True)) for key, value in fields.items()}
    if final is None:
        raise BenchError("the run printed no final line")
    if not cycles:
        raise BenchError("the run printed no cycle lines")
    numbers = [row["cycle"] for row in cycles]
    if numbers != list(range(numbers[0], numbers[0] + len(numbers))):
        raise BenchError("the cycle lines are not consecutive")
    columns = {key: np.array([row[key] for row in cycles]) for key in CYCLE_WORDS}
    return columns, final


def lock_lost(columns, final, after):
    """True when the run lost lock at or after cycle after, or ended unlocked."""
    late = columns["cycle"] >= after
    if not late.any():
        raise BenchError(f"the run ended before cycle {after}")
    return bool(final["loss_of_lock"] or not final["lock"] or np.any(columns["lock"][late] == 0))
