# ==============================================================================
# logic_flow.py  --  mdll_ctrl through ORFS, timed at slow and fast
# ==============================================================================
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[1]
SCRIPT   = ROOT / "flow" / "run.sh"
SDC      = ROOT / "flow" / "mdll_ctrl.sdc"
STA      = ROOT / "benches" / "logic_flow.tcl"
DESIGN   = Path("sky130hd") / "mdll_ctrl" / "base"

FLOW_TIMEOUT   = 2400                             # s, the whole flow
CORNER_TIMEOUT = 300                              # s, each OpenROAD session

# Liberty and extraction rules of each corner, as the kit names them
CORNERS = {
    "slow":    ("sky130_fd_sc_hd__ss_100C_1v60.lib", "max"),
    "fast":    ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "min"),
    "typical": ("sky130_fd_sc_hd__tt_025C_1v80.lib", "nom"),
}

NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


class FlowError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------
def single(text, pattern, what):
    """The one match of pattern in text, as a tuple of its groups."""
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise FlowError(f"{what}: {len(found)} lines found, 1 expected")
    return found[0]


def worst_slack(text, check):
    """OpenSTA's 'worst slack max|min X', in ns."""
    return float(single(text, rf"^worst slack {check} {NUMBER}\s*$", f"worst slack {check}"))


def worst(values):
    """The smallest of the corners' slacks, with the corner it came from."""
    if not values:
        raise FlowError("no corner was timed")
    corner = min(values, key=values.get)
    return values[corner], corner


def route_violations(log):
    """Violations left by the detailed router, from its last iteration's count."""
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise FlowError("the detailed router did not complete")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", log, re.M)
    if not counts:
        raise FlowError("the detailed router printed no violation count")
    return int(counts[-1])


def antenna_violations(text):
    return int(single(text, r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", "antenna net violations"))


def unrouted_nets(text):
    """Nets that design_is_routed lists as not routed, checked against its verdict."""
    verdict = int(single(text, r"^design_is_routed ([01])\s*$", "design_is_routed"))
    unrouted = len(re.findall(r"^\[WARNING ODB-0232\] Net \S+ is not routed\.", text, re.M))
    if verdict == 1 and unrouted:
        raise FlowError(f"design_is_routed says routed and lists {unrouted} unrouted nets")
    if verdict == 0 and not unrouted:
        raise FlowError("design_is_routed says not routed and lists no net")
    return unrouted


def cell_usage(text):
    """report_cell_usage as {type: count}, its Total checked against the sum."""
    table = text.split("Cell type report:", 1)
    if len(table) != 2:
        raise FlowError("no cell type report")
    counts = {}
    for line in table[1].splitlines()[1:]:
        match = re.match(r"^\s{2}(\S.*?)\s{2,}(\d+)\s+" + NUMBER + r"\s*$", line)
        if not match:
            break
        counts[match.group(1)] = int(match.group(2))
    total = counts.pop("Total", None)
    if total is None or not counts:
        raise FlowError("the cell type report has no Total")
    if sum(counts.values()) != total:
        raise FlowError(f"cell types add up to {sum(counts.values())}, Total is {total}")
    return counts


def standard_cells(counts):
    """Cells of the design, fill and tap cells excluded."""
    return sum(count for kind, count in counts.items() if kind not in ("Fill cell", "Tap cell"))


def cell_area(text):
    return float(single(text, rf"^Design area {NUMBER} um\^2 {NUMBER}% utilization\.\s*$", "design area")[0])


def die_area(text):
    width, height = single(text, rf"^die {NUMBER} x {NUMBER} um\s*$", "die size")
    return float(width) * float(height)


def total_power_mw(text):
    """The Total row of report_power, the last column before the share, in mW."""
    row = single(text, rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+100\.0%\s*$", "total power")
    return float(row[3]) * 1e3


def stage_seconds(text):
    """(step, elapsed s) from ORFS's elapsed table, Total last."""
    rows = re.findall(r"^(\d_\w+|Total)\s+(\d+)\s", text, re.M)
    if not rows or rows[-1][0] != "Total":
        raise FlowError("the flow's elapsed table has no Total")
    return [(name, int(seconds)) for name, seconds in rows]


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------
def run(command, log, timeout, what, env=None):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout, env=env)
    except subprocess.TimeoutExpired as error:
        raise FlowError(f"{what} ran past {timeout} s") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"{what} exited with {result.returncode}, see {log}")
    return result.stdout + result.stderr


def corner_session(where, odb, role):
    liberty, rules = CORNERS[role]
    env = dict(os.environ,
               LOGIC_FLOW_LIB=str(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / liberty),
               LOGIC_FLOW_RCX=str(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/openlane"
                                  / f"rules.openrcx.sky130A.{rules}.calibre"),
               LOGIC_FLOW_ODB=str(odb), LOGIC_FLOW_SDC=str(SDC), LOGIC_FLOW_ROLE=role)
    text = run(["openroad", "-no_init", "-no_splash", "-exit", str(STA)], where / f"sta_{role}.log",
               CORNER_TIMEOUT, f"OpenROAD at {role}", env)
    if "[ERROR" in text:
        raise FlowError(f"OpenROAD reported an error at {role}, see {where / f'sta_{role}.log'}")
    return text


def main():
    where = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_flow"))
    where.mkdir(parents=True, exist_ok=True)
    work = where / "flow"
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(variable):
            raise FlowError(f"{variable} is not set")

    # flow
    start = time.time()
    run([str(SCRIPT), str(work)], where / "flow.log", FLOW_TIMEOUT, "flow/run.sh")
    flow_wall = time.time() - start
    odb = work / "results" / DESIGN / "5_route.odb"
    if not odb.is_file() or odb.stat().st_mtime < start:
        raise FlowError(f"{odb} was not written by this run")
    route_log = work / "logs" / DESIGN / "5_2_route.log"
    elapsed = work / "elapsed.txt"
    for path in (route_log, elapsed):
        if not path.is_file():
            raise FlowError(f"{path} is missing")

    # corners, one session each
    reports = {role: corner_session(where, odb, role) for role in CORNERS}
    setup = {role: worst_slack(reports[role], "max") for role in ("slow", "fast")}
    hold = {role: worst_slack(reports[role], "min") for role in ("slow", "fast")}
    setup_worst, setup_corner = worst(setup)
    hold_worst, hold_corner = worst(hold)

    # routing
    typical = reports["typical"]
    drc = route_violations(route_log.read_text())
    antennas = antenna_violations(typical)
    unrouted = unrouted_nets(typical)

    # datasheet
    counts = cell_usage(typical)

    for name, seconds in stage_seconds(elapsed.read_text()):
        print(f"stage {name} {seconds} s")
    for role in ("slow", "fast"):
        print(f"setup_slack_{role}_ns = {setup[role]:.4f}")
        print(f"hold_slack_{role}_ns = {hold[role]:.4f}")
    print(f"setup_slack_ns = {setup_worst:.4f}")
    print(f"hold_slack_ns = {hold_worst:.4f}")
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"route_drc_violations = {drc}")
    print(f"antenna_violations = {antennas}")
    print(f"unrouted_nets = {unrouted}")
    print(f"violations = {drc + antennas + unrouted}")
    print(f"area_um2 = {die_area(typical):.1f}")
    print(f"cell_area_um2 = {cell_area(typical):.1f}")
    print(f"cells = {standard_cells(counts)}")
    print("cells: every standard cell but fill and tap cells")
    print(f"power_mw = {total_power_mw(typical):.3f}")
    print("power: tt_025C_1v80, ref_clk and div at 80 MHz, other inputs 0.1 transitions a reference cycle")
    print(f"flow_wall_s = {flow_wall:.0f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"bench error: {error}", file=sys.stderr)
        sys.exit(1)
