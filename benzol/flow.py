"""Routing violations, worst slacks, the logic bench on the routed netlist and the power of the conversion logic
through the stock OpenROAD flow."""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from benzol.logic import BENCH as LOGIC_BENCH, parse_bench, simulate
from benzol.model import ModelError, child_cpu, read_figures

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "benzol_ctrl.sdc"
REPORT = ROOT / "flow" / "report.tcl"
POWER_BENCH = ROOT / "benches" / "logic" / "benzol_power_tb.sv"
MODEL = ROOT / "model"
DESIGN = "ihp-sg13g2/benzol_ctrl/base"
VDD = 1.2

# The whole flow takes about five CPU minutes on one core; far past that it hangs
FLOW_SECONDS = 3600
REPORT_SECONDS = 600

TIMING_KEYS = ("setup_slack_s", "hold_slack_s", "max_slew_violations", "max_capacitance_violations",
               "max_fanout_violations", "unclocked_endpoints", "unconstrained_endpoints")
ELECTRICAL_KEYS = TIMING_KEYS[2:5]
ENDPOINT_KEYS = TIMING_KEYS[5:]
POWER_KEYS = ("power_w", "power_internal_w", "power_switching_w", "power_leakage_w")
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets",
              "detailedroute__antenna__violating__pins")
FINISH_KEYS = ("finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell")
SIGNAL_CORNERS = ("slow", "fast")
SETUP_WARNING = re.compile(r"^Warning: There (is|are) \d+ .*$", re.M)
# check_setup's lists that the report counts as figures of their own instead of failing on them
COUNTED_WARNING = re.compile(r"unclocked register/latch pin|unconstrained endpoint")


class FlowError(Exception):
    pass


def metrics(path, keys):
    """The named numbers of one of the flow's metrics files."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"{path}: {error}") from None
    values = {}
    for key in keys:
        value = data.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FlowError(f"{path}: {key} missing or not a number")
        values[key] = value
    return values


def worst(values, pick):
    """The worst of the corners' values and its corner: pick is min for slacks, max for counts."""
    corner = pick(values, key=lambda name: values[name])
    return values[corner], corner


def timing_figures(corners):
    """Figures of the slow and fast sessions of the report script: slacks in seconds."""
    figures = {}
    for name in SIGNAL_CORNERS:
        if name not in corners:
            raise FlowError(f"no timing report at the {name} corner")
    setup = {name: corners[name]["setup_slack_s"] * 1e9 for name in SIGNAL_CORNERS}
    hold = {name: corners[name]["hold_slack_s"] * 1e9 for name in SIGNAL_CORNERS}
    for name in SIGNAL_CORNERS:
        figures[f"setup_slack_{name}_ns"] = setup[name]
        figures[f"hold_slack_{name}_ns"] = hold[name]
    figures["setup_slack_ns"], figures["setup_corner"] = worst(setup, min)
    figures["hold_slack_ns"], figures["hold_corner"] = worst(hold, min)
    electrical = {name: sum(int(corners[name][key]) for key in ELECTRICAL_KEYS) for name in SIGNAL_CORNERS}
    figures["electrical_violations"], _ = worst(electrical, max)
    for key in ENDPOINT_KEYS:
        figures[key], _ = worst({name: int(corners[name][key]) for name in SIGNAL_CORNERS}, max)
    return figures


def constraint_warnings(text):
    """check_setup's warnings (ports without delays, loops, clocks missing), but for the unclocked pins and
    unconstrained endpoints, which the report counts."""
    return [match.group(0) for match in SETUP_WARNING.finditer(text) if not COUNTED_WARNING.search(match.group(0))]


# Sequential cells of the kit's Verilog models; their outputs get a clock-to-Q delay
SEQUENTIAL_CELL = re.compile(r"^module (sg13g2_(?:dfrbp|dfrbpq|sdfbbp|sdfrbp|sdfrbpq|dlh|dll|lgcp|slgcp)\w*) \(.*?^endmodule",
                             re.M | re.S)
OUTPUT_BUFFER = re.compile(r"^(\s*)buf \((Q|Q_N|GCLK), ", re.M)
CLOCK_TO_Q_NS = 0.1


def with_clock_to_q(library):
    """The kit's cell models with 0.1 ns from clock to output on every flip-flop, latch and clock gate.

    With zero delay everywhere, a flip-flop on CKR's own tree can change its output before the clock
    of a flip-flop behind a clock gate arrives, a few zero-delay events later, which then takes the
    new value: a race of the simulation that the routed block does not have (its hold is timed).
    """
    def delayed(match):
        return OUTPUT_BUFFER.sub(rf"\1buf #{CLOCK_TO_Q_NS} (\2, ", match.group(0))

    text, cells = SEQUENTIAL_CELL.subn(delayed, library)
    if cells == 0 or len(re.findall(rf"buf #{CLOCK_TO_Q_NS} \(", text)) < cells:
        raise FlowError("cell models: no flip-flop output to delay")
    return text


def route_figures(route):
    drc = int(route["detailedroute__route__drc_errors"])
    antenna = int(route["detailedroute__antenna__violating__nets"]) + int(
        route["detailedroute__antenna__violating__pins"])
    return {"drc_errors": drc, "antenna_violations": antenna}


def run(command, log, seconds, **options):
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, timeout=seconds, **options)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{command[0]} ran past {seconds} s (log {log})") from None
    except OSError as error:
        raise FlowError(f"{command[0]}: {error}") from None
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed with {result.returncode} (log {log})")
    return Path(log).read_text(errors="replace")


def main(argv=None):
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/flow")).resolve()
    flow_home = os.environ.get("FLOW_HOME", "")
    try:
        if not flow_home or not Path(flow_home, "Makefile").is_file():
            raise FlowError(f"no OpenROAD-flow-scripts at FLOW_HOME={flow_home!r}")
        for tool in ("make", "openroad", "yosys", "iverilog", "vvp"):
            if not shutil.which(tool):
                raise FlowError(f"{tool} is not on PATH")
        folder.mkdir(parents=True, exist_ok=True)
        work = folder / "orfs"
        if work.exists():
            shutil.rmtree(work)

        # Stock flow, one thread so that every run routes alike; abc hangs on a long TMPDIR
        environment = dict(os.environ, TMPDIR="/tmp")
        run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1"],
            folder / "flow.log", FLOW_SECONDS, env=environment)
        results = work / "results" / DESIGN
        logs = work / "logs" / DESIGN
        figures = route_figures(metrics(logs / "5_2_route.json", ROUTE_KEYS))
        finish = metrics(logs / "6_report.json", FINISH_KEYS)

        # The logic bench's cases on the routed netlist, 0.1 ns from clock to output, every other cell at zero delay
        cells = folder / "sg13g2_stdcell_clock_to_q.v"
        cells.write_text(with_clock_to_q((Path(flow_home) / "platforms" / "ihp-sg13g2" / "verilog" /
                                          "sg13g2_stdcell.v").read_text()))
        netlist_sources = [results / "6_final.v", cells]
        try:
            netlist = parse_bench(simulate("netlist", [ROOT / LOGIC_BENCH, MODEL / "benzol_osc.sv", *netlist_sources],
                                           [MODEL], folder))
        except (OSError, ValueError, RuntimeError) as error:
            raise FlowError(f"logic bench on the routed netlist: {error}") from None
        if netlist["failures"]:
            raise FlowError(f"logic bench on the routed netlist fails {' '.join(netlist['failed'])}")

        # Gate-level activity at the 1 MOhm clock rates, on the same cell models
        try:
            text = simulate("power", [POWER_BENCH, *netlist_sources], [], folder)
        except (OSError, RuntimeError) as error:
            raise FlowError(f"gate-level run: {error}") from None
        activity = read_figures(text, ("results", "count"), "gate-level run")
        if activity["results"] < 5:
            raise FlowError(f"gate-level run: {activity['results']:.0f} results in the recording, 5 expected")

        # One corner a session: slow and fast for timing, typical for power
        corners = {}
        for corner in (*SIGNAL_CORNERS, "typ"):
            environment = dict(os.environ, BENZOL_RESULTS=str(results), BENZOL_CORNER=corner, BENZOL_SDC=str(SDC),
                               BENZOL_VCD=str(folder / "power.vcd"))
            text = run(["openroad", "-exit", "-no_init", str(REPORT)], folder / f"report_{corner}.log",
                       REPORT_SECONDS, env=environment)
            corners[corner] = read_figures(text, POWER_KEYS if corner == "typ" else TIMING_KEYS,
                                           f"report at {corner}")
            if corner != "typ" and (warnings := constraint_warnings(text)):
                raise FlowError(f"check_setup at {corner}: {'; '.join(warnings)} (report_{corner}.log)")
        figures.update(timing_figures(corners))
    except (FlowError, ModelError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    power = corners["typ"]
    figures["violations"] = figures["drc_errors"] + figures["antenna_violations"] + figures["electrical_violations"]
    print(f"drc_errors = {figures['drc_errors']}")
    print(f"antenna_violations = {figures['antenna_violations']}")
    print(f"electrical_violations = {figures['electrical_violations']}")
    print(f"violations = {figures['violations']}")
    for name in SIGNAL_CORNERS:
        print(f"setup_slack_{name}_ns = {figures[f'setup_slack_{name}_ns']:.4f}")
        print(f"hold_slack_{name}_ns = {figures[f'hold_slack_{name}_ns']:.4f}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"worst setup at {figures['setup_corner']}, worst hold at {figures['hold_corner']}")
    print(f"unclocked_endpoints = {figures['unclocked_endpoints']}")
    print(f"unconstrained_endpoints = {figures['unconstrained_endpoints']}")
    print(f"netlist_cases = {netlist['cases']}")
    print(f"netlist_failures = {netlist['failures']}")
    print(f"cells = {finish['finish__design__instance__count__stdcell']:.0f}")
    print(f"area_um2 = {finish['finish__design__instance__area__stdcell']:.1f}")
    print(f"logic_power_uw = {power['power_w'] * 1e6:.4f}")
    print(f"logic_internal_uw = {power['power_internal_w'] * 1e6:.4f}")
    print(f"logic_switching_uw = {power['power_switching_w'] * 1e6:.4f}")
    print(f"logic_leakage_uw = {power['power_leakage_w'] * 1e6:.4f}")
    print(f"logic_current_ua = {power['power_w'] / VDD * 1e6:.4f}")
    print(f"cpu_seconds = {child_cpu():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
