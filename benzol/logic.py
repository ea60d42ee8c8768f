"""Failures of the logic bench and unknown outputs of the reset test, from their Icarus runs."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from benzol.model import child_cpu

CASES = (
    "normal_10k_n8",
    "normal_1m_n4",
    "normal_50m_n2",
    "n0_10k",
    "start_low_mid_window",
    "n_change_at_window_start",
    "n_change_after_done",
    "tm_sl_change",
    "ckm_stopped_10ms",
    "ckm_stopped_watchdog",
    "ckm_stopped_between_windows",
    "saturation_50m_n11",
    "settings_1m_n0",
    "settings_1m_n2",
    "settings_1m_n4",
    "settings_10k_n0",
    "settings_10k_n2",
    "settings_10k_n4",
    "sl_at_window_start_10k",
    "sl_at_window_start_21k",
    "stall_mid_window_n10",
    "stall_mid_window_n15",
    "stall_last_period_n9",
    "stall_last_period_n10",
    "steady_ref_4_meas_n14",
    "steady_ref_4_meas_n15",
    "steady_ref_2_meas_n14",
    "steady_ref_2_meas_n15",
    "steady_meas_4_ref_n14",
    "steady_meas_2_ref_n14",
    "steady_10k_n15",
    "steady_meas_943_ref_n10",
)
ORDERS = ("ckm_first", "ckr_first", "both", "neither")
OUTPUTS = ("EN", "COUNT", "PREV", "DIFF", "NC", "DONE", "OVF", "DVALID")
# Registers of benzol_ctrl that the reset test watches beside the outputs
REGISTERS = ("m_reset_q", "r_reset_q", "ready_q", "ack_q", "settings_q1", "settings_q2", "settings_q3",
             "window_settings", "state", "period_count", "start_toggle", "end_toggle", "void_end", "start_q",
             "end_q", "mismatch_q", "count_low", "count_high", "ready", "count_enable", "event_enable",
             "alive_q0", "alive_q1", "alive_last", "alive_seen", "stalled", "mode_sticky", "start_last",
             "end_last", "counting", "timed_out", "ack_toggle", "first_result", "count_settings")
RTL = "rtl/benzol_ctrl.sv"
BENCH = "benches/logic/benzol_logic_tb.sv"
RESET_BENCH = "benches/logic/benzol_reset_tb.sv"
# The bench takes about 80 s of CPU on the RTL and about 270 s on the routed netlist; a run past this is
# a hang
RUN_SECONDS = 1800

CASE_LINE = re.compile(r"^case (\S+): (\S+)$")
SUMMARY_LINE = re.compile(r"^(cases|failures) = (\S+)$")
ORDER_LINE = re.compile(r"^reset (\S+):(.*)$")
UNKNOWNS_LINE = re.compile(r"^reset_unknowns = (\S+)$")


def whole_number(text, what):
    if not re.fullmatch(r"\d+", text):
        raise ValueError(f"{what} is not a whole number: {text!r}")
    return int(text)


def parse_bench(text):
    """Case verdicts and the bench's own totals; every case exactly once, and the totals agree."""
    verdicts = {}
    totals = {}
    for line in text.splitlines():
        match = CASE_LINE.match(line)
        if match:
            name, verdict = match.groups()
            if name not in CASES:
                raise ValueError(f"unknown case {name!r}")
            if name in verdicts:
                raise ValueError(f"case {name} reported twice")
            if verdict not in ("pass", "FAIL"):
                raise ValueError(f"case {name}: verdict {verdict!r}")
            verdicts[name] = verdict
            continue
        match = SUMMARY_LINE.match(line)
        if match:
            key, value = match.groups()
            if key in totals:
                raise ValueError(f"{key} reported twice")
            totals[key] = whole_number(value, key)
    missing = [name for name in CASES if name not in verdicts]
    if missing:
        raise ValueError(f"cases missing from the log: {' '.join(missing)}")
    for key in ("cases", "failures"):
        if key not in totals:
            raise ValueError(f"no '{key} = N' line: the bench did not finish")
    failed = [name for name in CASES if verdicts[name] == "FAIL"]
    if totals["cases"] != len(verdicts) or totals["failures"] != len(failed):
        raise ValueError(f"the bench reports {totals['cases']} cases and {totals['failures']} failures, "
                         f"its case lines {len(verdicts)} and {len(failed)}")
    return {"cases": len(verdicts), "failures": len(failed), "failed": failed}


def parse_reset(text):
    """Outputs and registers unknown in any clock order; every order exactly once, and the bench's count agrees."""
    unknown = {}
    reported = None
    for line in text.splitlines():
        match = ORDER_LINE.match(line)
        if match:
            order, listed = match.groups()
            if order not in ORDERS:
                raise ValueError(f"unknown clock order {order!r}")
            if order in unknown:
                raise ValueError(f"clock order {order} reported twice")
            names = listed.split()
            if names == ["none"]:
                names = []
            if not names and listed.strip() != "none":
                raise ValueError(f"clock order {order}: nothing listed")
            for name in names:
                if name not in OUTPUTS + REGISTERS:
                    raise ValueError(f"clock order {order}: unknown output or register {name!r}")
            unknown[order] = set(names)
            continue
        match = UNKNOWNS_LINE.match(line)
        if match:
            if reported is not None:
                raise ValueError("reset_unknowns reported twice")
            reported = whole_number(match.group(1), "reset_unknowns")
    missing = [order for order in ORDERS if order not in unknown]
    if missing:
        raise ValueError(f"clock orders missing from the log: {' '.join(missing)}")
    if reported is None:
        raise ValueError("no 'reset_unknowns = N' line: the reset test did not finish")
    outputs = set().union(*unknown.values())
    if reported != len(outputs):
        raise ValueError(f"the reset test reports {reported} unknown outputs and registers, its order lines {len(outputs)}")
    return {"reset_unknowns": len(outputs), "orders": unknown}


def simulate(name, sources, includes, folder):
    """Compile and run one bench in Icarus, in folder, where its log is NAME.log."""
    for source in sources:
        if not Path(source).is_file():
            raise FileNotFoundError(f"{source} is missing")
    image = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image)]
    for include in includes:
        command += ["-I", str(include)]
    compiled = subprocess.run(command + [str(source) for source in sources], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"{name}: iverilog failed:\n{compiled.stderr}")
    try:
        run = subprocess.run(["vvp", "-n", str(image.resolve())], capture_output=True, text=True, timeout=RUN_SECONDS,
                             cwd=folder)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{name}: still running after {RUN_SECONDS} s") from None
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"{name}: vvp exited with {run.returncode}:\n{run.stdout[-2000:]}{run.stderr}")
    return run.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", default="model", help="folder of benzol_osc.sv and its parameters")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    model = Path(arguments.model)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        bench = parse_bench(simulate("logic_tb", [RTL, model / "benzol_osc.sv", BENCH], [model], folder))
        reset = parse_reset(simulate("reset_tb", [RTL, RESET_BENCH], [], folder))
    except (OSError, ValueError, RuntimeError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name in bench["failed"]:
        print(f"failed case {name}")
    for order in ORDERS:
        print(f"unknown after reset, {order}: {' '.join(sorted(reset['orders'][order])) or 'none'}")
    print(f"cases = {bench['cases']}")
    print(f"failures = {bench['failures']}")
    print(f"reset_unknowns = {reset['reset_unknowns']}")
    print(f"cpu_seconds = {child_cpu():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
