# ==============================================================================
# logic.py  --  logic bench and reset test in Icarus
# ==============================================================================
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
PARAMS  = ROOT / "tests" / "cases" / "model_params_tt.svh"
TIMEOUT = 900                                     # s, for each vvp run

CASE    = re.compile(r"^case\s+(\S+)\s+(PASS|MISS)\b.*$", re.M)
FIGURE  = re.compile(r"^(\w+) = (-?\d+)\s*$", re.M)


class LogicError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Output parsing
# ------------------------------------------------------------------------------
def figure(text, name):
    """The one integer printed as 'name = N'."""
    values = [int(value) for key, value in FIGURE.findall(text) if key == name]
    if len(values) != 1:
        raise LogicError(f"{name}: {len(values)} values printed, 1 expected")
    return values[0]


def bench_failures(text):
    """failures = N of the logic bench, its listed cases checked against the cases it holds."""
    matches = list(CASE.finditer(text))
    if not matches:
        raise LogicError("the logic bench listed no case")
    held = figure(text, "cases")
    names = [match.group(1) for match in matches]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise LogicError(f"cases listed more than once: {', '.join(repeated)}")
    if len(names) != held:
        raise LogicError(f"the testbench holds {held} cases and listed {len(names)}")

    failures = figure(text, "failures")
    last = [line for line in text.splitlines() if line.strip()][-1]
    if not last.startswith("failures = "):
        raise LogicError("failures is not the last figure of the logic bench")
    misses = sum(match.group(2) == "MISS" for match in matches)
    if failures < misses:
        raise LogicError(f"failures = {failures} while {misses} cases are listed as MISS")
    return [match.group(0) for match in matches], failures


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------
def sources(*folders):
    return [str(path) for folder in folders for path in sorted((ROOT / folder).glob("*.sv"))]


def compile_top(top, output, files, include=None):
    command = ["iverilog", "-g2012", "-s", top, "-o", str(output)]
    if include:
        command += ["-I", str(include)]
    result = subprocess.run(command + files, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise LogicError(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")


def simulate(compiled, log):
    try:
        result = subprocess.run(["vvp", "-n", str(compiled)], cwd=ROOT, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"vvp {compiled.name} ran past {TIMEOUT} s") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"vvp {compiled.name} exited with {result.returncode}, see {log}")
    return result.stdout


def main():
    where = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    where.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(PARAMS, where / "model_params.svh")

    bench = where / "mdll_tb.vvp"
    compile_top("mdll_tb", bench, sources("model", "rtl") + [str(ROOT / "tb" / "mdll_tb_case.sv"),
                                                              str(ROOT / "tb" / "mdll_tb.sv")], where)
    reset = where / "mdll_reset_tb.vvp"
    compile_top("mdll_reset_tb", reset, sources("rtl") + [str(ROOT / "tb" / "mdll_reset_tb.sv")])

    cases, failures = bench_failures(simulate(bench, where / "mdll_tb.log"))
    unknown = figure(simulate(reset, where / "mdll_reset_tb.log"), "unknown_outputs")

    for line in cases:
        print(line)
    print(f"cases = {len(cases)}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        print(f"bench error: {error}", file=sys.stderr)
        sys.exit(1)
