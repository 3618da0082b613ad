import json
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "layout" / "logic"
CONFIG = LAYOUT / "config.mk"
TIMING_SCRIPT = LAYOUT / "final_timing.tcl"
SDC = LAYOUT / "constraint.sdc"

NUM_CORES = 2
FLOW_TIMEOUT_S = 1800
STA_TIMEOUT_S = 300
LARGEST_SLACK_NS = 1.0e4  # beyond a period and more: no constrained path
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
FLOW_VARIABLES = ("CORNERS", "RESULTS_DIR", "LOG_DIR")

# OpenROAD's netlist reader stops with "stoi" on a string-valued dont_touch.
DONT_TOUCH = re.compile(r'^\s*\(\*\s*dont_touch\s*=\s*"true"\s*\*\)\s*\n', re.M)


class FlowError(Exception):
    pass


# PARSERS
def number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{name} is not finite: {text!r}")
    return value


def labelled_lines(text):
    """Lines 'name value' of a report, each name once."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^([a-z_]+_ns|corner) (\S+)\s*$", line)
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise FlowError(f"{name} is given twice")
        found[name] = value
    return found


def corner_timing(text, corner):
    """Worst setup and hold slack (ns) in the timing report of one corner."""
    if re.search(r"^Error\b", text, re.M):
        raise FlowError(f"the {corner} timing report has an error")
    found = labelled_lines(text)
    if found.get("corner") != corner:
        raise FlowError(f"the report is not of corner {corner}")
    result = {}
    for name in ("setup_slack_ns", "hold_slack_ns", "fall_setup_slack_ns"):
        if name not in found:
            raise FlowError(f"the {corner} report has no {name}")
        value = number(found[name], name)
        if abs(value) >= LARGEST_SLACK_NS:
            raise FlowError(f"{name} at {corner} is {value:g}: no constrained path")
        result[name] = value
    return result


def worst_timing(corners):
    """Worst of each slack over the corners' results ({corner: {name: ns}})."""
    if not corners:
        raise FlowError("no corner was timed")
    names = next(iter(corners.values())).keys()
    return {name: min(result[name] for result in corners.values()) for name in names}


def metric(text, key, source):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{source} is not JSON: {error}") from None
    if key not in metrics:
        raise FlowError(f"{source} has no {key}")
    return metrics[key]


def route_violations(text):
    """Violations left after detailed routing, from the route step's metrics."""
    value = metric(text, "detailedroute__route__drc_errors", "route metrics")
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"route violations are not a count: {value!r}")
    return value


def design_size(text):
    """Standard cells without taps and fill, and the die area (um2), from the final metrics."""
    cells = metric(text, "finish__design__instance__count__stdcell", "final metrics")
    taps = metric(text, "finish__design__instance__count__class:tap_cell", "final metrics")
    die = metric(text, "finish__design__die__area", "final metrics")
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in (cells, taps, die)):
        raise FlowError("the cell count or die area is not a number")
    return cells - taps, float(die)


# FLOW
def run(command, log, timeout_s, env=None):
    """Runs a command with its output appended to log; its exit status, or a FlowError on time-out."""
    with open(log, "a") as stream:
        stream.write(f"$ {' '.join(map(str, command))}\n")
        stream.flush()
        process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT, env=env,
                                   start_new_session=True)
        try:
            return process.wait(timeout=timeout_s)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} ran over {timeout_s} s") from None


def tail(path, lines=20):
    return "\n".join(Path(path).read_text(errors="replace").splitlines()[-lines:])


def flow_variables(make):
    """Values that the flow derives from the design configuration."""
    output = subprocess.run([*make, *(f"print-{name}" for name in FLOW_VARIABLES)],
                            capture_output=True, text=True, timeout=120)
    if output.returncode != 0:
        raise FlowError(f"the flow gave no variables: {output.stderr.strip()}")
    found = dict(re.findall(r"^([A-Z_]+): ?(.*)$", output.stdout, re.M))
    for name in FLOW_VARIABLES:
        if not found.get(name, "").strip():
            raise FlowError(f"the flow has no {name}")
    for corner in found["CORNERS"].split():
        key = f"{corner.upper()}_LIB_FILES"
        more = subprocess.run([*make, f"print-{key}"], capture_output=True, text=True, timeout=120)
        value = re.search(rf"^{key}: ?(.*)$", more.stdout, re.M)
        if more.returncode != 0 or not value or not value.group(1).split():
            raise FlowError(f"the flow has no {key}")
        found[key] = value.group(1)
    return found


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME names no OpenROAD flow")
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}"]
    variables = flow_variables(make)
    results = Path(variables["RESULTS_DIR"])
    log = work / "flow.log"

    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    log.unlink(missing_ok=True)

    netlist = results / "1_2_yosys.v"
    if run([*make, str(netlist)], log, FLOW_TIMEOUT_S) != 0 or not netlist.is_file():
        raise FlowError(f"synthesis failed:\n{tail(log)}")
    netlist.write_text(DONT_TOUCH.sub("", netlist.read_text()))

    if run([*make, "finish"], log, FLOW_TIMEOUT_S) != 0:
        raise FlowError(f"the flow failed:\n{tail(log)}")
    for name in ("6_final.v", "6_final.spef", "6_final.odb"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")
    return variables


def time_corner(work, variables, corner):
    libraries = variables[f"{corner.upper()}_LIB_FILES"].split()
    if len(libraries) != 1:
        raise FlowError(f"corner {corner} needs exactly one Liberty file, not {len(libraries)}")
    report = work / f"timing_{corner}.rpt"
    report.unlink(missing_ok=True)
    env = dict(os.environ, FLOW_RESULTS=variables["RESULTS_DIR"], CORNER=corner,
               CORNER_LIB=libraries[0], LOGIC_SDC=str(SDC))
    status = run(["sta", "-no_init", "-no_splash", "-exit", str(TIMING_SCRIPT)], report, STA_TIMEOUT_S, env)
    if status != 0:
        raise FlowError(f"timing at {corner} failed:\n{tail(report)}")
    return corner_timing(report.read_text(), corner)


def main():
    start = time.monotonic()
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work.mkdir(parents=True, exist_ok=True)

    variables = run_flow(work)
    corners = {corner: time_corner(work, variables, corner) for corner in variables["CORNERS"].split()}
    worst = worst_timing(corners)
    logs = Path(variables["LOG_DIR"])
    violations = route_violations((logs / "5_2_route.json").read_text())
    cells, die_um2 = design_size((logs / "6_report.json").read_text())

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"setup_slack_ns = {worst['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {worst['hold_slack_ns']:.4f}")
    print(f"route_violations = {violations}")
    for corner, result in corners.items():
        print(f"setup_slack_{corner}_ns = {result['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {result['hold_slack_ns']:.4f}")
    print(f"fall_setup_slack_ns = {worst['fall_setup_slack_ns']:.4f}")
    print(f"cells = {cells}")
    print(f"die_um2 = {die_um2:.1f}")
    print(f"wall_s = {time.monotonic() - start:.1f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError, KeyError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
