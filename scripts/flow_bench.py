"""Controller through the stock OpenROAD flow: slack at slow and fast, and routing violations"""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
RESET_BENCH = ROOT / "benches" / "logic_reset_tb.sv"
DESIGN = "tdsense_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
THREADS = 2
RESET_TIMEOUT_S = 120

# The stock 'make lvs' fails on this platform as installed, so the flow ends with its final report
TARGET = "finish"


class FlowError(Exception):
    pass


def parse_corner_slack(text):
    """{corner: {"setup": ns, "hold": ns}} from the flow's corner_slack report."""
    slack = {}
    corner = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        found = re.fullmatch(r"Corner: (\w+)", line)
        if found:
            corner = found.group(1)
            if corner in slack:
                raise FlowError(f"line {number}: corner {corner} appears twice")
            slack[corner] = {}
            continue
        found = re.fullmatch(r"worst (setup|hold) slack (\S+)", line)
        if not found or corner is None:
            raise FlowError(f"line {number} is not understood: {line!r}")
        kind, value = found.groups()
        try:
            value = float(value)
        except ValueError:
            raise FlowError(f"line {number}: {value!r} is not a number") from None
        if not abs(value) < 1e6:
            raise FlowError(f"line {number}: no path was timed ({value})")
        if kind in slack[corner]:
            raise FlowError(f"line {number}: {kind} slack of {corner} appears twice")
        slack[corner][kind] = value
    for corner in CORNERS:
        for kind in ("setup", "hold"):
            if kind not in slack.get(corner, {}):
                raise FlowError(f"the report has no {kind} slack at {corner}")
    return slack


def worst(slack, kind):
    """Worst (least) slack of one kind over the corners."""
    return min(slack[corner][kind] for corner in CORNERS)


def parse_route_violations(text):
    """Violations left after detailed routing, from the route stage's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the route metrics are not JSON: {error}") from None
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"the route metrics have no {key}")
    value = metrics[key]
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"{key} is not a count: {value!r}")
    return value


def parse_design(text):
    """Standard-cell count and area from the final report's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the final metrics are not JSON: {error}") from None
    figures = {}
    for name, key in (("cells", "finish__design__instance__count__stdcell"),
                      ("area_um2", "finish__design__instance__area__stdcell")):
        if not isinstance(metrics, dict) or not isinstance(metrics.get(key), (int, float)):
            raise FlowError(f"the final metrics have no {key}")
        figures[name] = metrics[key]
    return figures


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the flow's Makefile")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the PATH")

    # Start from an empty work folder, because make would keep stale stages
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={THREADS}", TARGET]
    print(" ".join(command), flush=True)

    # Run the flow and print each stage as it starts
    start_wall = time.monotonic()
    start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(work / "flow.log", "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            if line.startswith("Running ") or "DRT-0199" in line:
                print(line.rstrip(), flush=True)
        process.wait()
    wall_min = (time.monotonic() - start_wall) / 60
    end_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_min = (end_cpu.ru_utime - start_cpu.ru_utime + end_cpu.ru_stime - start_cpu.ru_stime) / 60
    if process.returncode != 0:
        raise FlowError(f"the flow stopped with code {process.returncode}, see {work / 'flow.log'}")
    return cpu_min, wall_min


def reset_on_netlist(netlist, work):
    """Unknown output bits after reset, on the final netlist with the kit's cell models."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), PLATFORM, "libs.ref", "sg13g2_stdcell", "verilog")
    sources = [RESET_BENCH, netlist, models / "sg13g2_udp.v", models / "sg13g2_stdcell.v"]
    for source in sources:
        if not source.is_file():
            raise FlowError(f"{source} is missing")
    image = work / "netlist_reset_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise FlowError(f"iverilog failed on the netlist:\n{done.stdout}{done.stderr}")
    try:
        done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                              timeout=RESET_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise FlowError(f"the netlist reset test ran past {RESET_TIMEOUT_S} s") from None
    if done.returncode != 0:
        raise FlowError(f"vvp stopped with code {done.returncode}:\n{done.stdout}{done.stderr}")
    found = re.findall(r"^unknown_outputs = (\d+)$", done.stdout, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"the netlist reset test printed no result:\n{done.stdout}")
    return int(found[0])


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")) / "orfs"
    subpath = Path(PLATFORM, DESIGN, "base")
    try:
        cpu_min, wall_min = run_flow(work)
        print(f"flow took {cpu_min:.1f} CPU minutes and {wall_min:.1f} minutes of wall time", flush=True)
        slack = parse_corner_slack(read(work / "reports" / subpath / "6_corner_slack.rpt"))
        violations = parse_route_violations(read(work / "logs" / subpath / "5_2_route.json"))
        design = parse_design(read(work / "logs" / subpath / "6_report.json"))
        print("running the reset test on the final netlist", flush=True)
        unknown = reset_on_netlist(work / "results" / subpath / "6_final.v", work)
    except (FlowError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slack[corner]['setup']:.3f}")
        print(f"hold_slack_{corner}_ns = {slack[corner]['hold']:.3f}")
    print(f"setup_slack_ns = {worst(slack, 'setup'):.3f}")
    print(f"hold_slack_ns = {worst(slack, 'hold'):.3f}")
    print(f"route_violations = {violations}")
    print(f"cells = {design['cells']}")
    print(f"area_um2 = {design['area_um2']:.1f}")
    print(f"netlist_unknown_outputs = {unknown}")
    print(f"flow_cpu_min = {cpu_min:.1f}")
    print(f"flow_wall_min = {wall_min:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
