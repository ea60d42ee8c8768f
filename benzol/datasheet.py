"""The datasheet, doc/datasheet.rst, and its plots from the last whole sign-off run.

From the run folder it reads report.json (verdict, goals), spec/values.csv and spec/table.md, the
model bench's command.log, periods.log, icarus.log and icarus_one.log at each corner, the test-mode
runs' run.log, and the flow and logic benches' command.log; doc/datasheet_recorded.toml holds the
figures that no sign-off bench makes. A missing or garbled input fails the command.
"""
import argparse
import csv
import fnmatch
import json
import math
import os
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from benzol import model
from benzol.model import ModelError

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "python3 -m benzol.datasheet"

# Views of the rows whose bench is no transistor deck
BENCH_VIEWS = {"model": "model", "logic": "RTL in Icarus", "flow": "stock OpenROAD flow, routed"}
ROW_VIEWS = {"model_period": "model against transistor block runs",
             "logic_bench": "RTL and model in Icarus",
             "logic_current": "stock OpenROAD flow, routed, with the activity of a gate-level run"}
RECORDED_VIEWS = ("schematic", "extracted", "model", "estimate", "RTL", "layout")
STATUSES = ("met", "missed", "not measured", "measured")

MODEL_KEYS = ("r_ref_kohm", "lin_n", "lin_err_pct", "n_50m", "err_50m_pct", "t_meas_1m_us",
              "t_model_1m_us", "ctot_meas_pf", "td_10k_ns", "td_10k_one_ns", "lin_err_one_pct",
              "lin_worst_one_kohm", "lin_low_one_kohm", "n_50m_one", "err_50m_one_pct")
PERIOD_KEYS = ("t_10k", "t_20k", "t_1m", "t_2m", "t_ref", "x_min_2m", "x_max_2m")
PERIOD_POINTS = (("t_10k", 10e3), ("t_20k", 20e3), ("t_1m", 1e6), ("t_2m", 2e6))
FLOW_KEYS = ("violations", "drc_errors", "antenna_violations", "setup_slack_ns", "hold_slack_ns",
             "setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns", "hold_slack_fast_ns",
             "unclocked_endpoints", "unconstrained_endpoints", "netlist_cases", "netlist_failures",
             "cells", "area_um2", "logic_power_uw", "logic_current_ua", "cpu_seconds")
LOGIC_KEYS = ("cases", "failures", "reset_unknowns")
# signoff's statuses of a goal's item in report.json
GOAL_STATUSES = {"pass": "met", "fail": "missed"}
# report.json and values.csv print a figure to a few digits; two printings of one figure agree to this
SAME_FIGURE = 1e-3
GATE_LEVEL = ("a gate-level run at the 1 MOhm clock rates, on the kit's cell models with 0.1 ns from "
              "clock to output on the sequential cells")
# the recorded runs of the period against the sensor's own capacitance
CAPACITANCE_KEYS = ("view", "run", "cs_pf", "period_10k_ns", "period_1m_us")
# the model bench prints its errors to four digits
AGREEMENT_PCT = 0.01
CORE_CURRENT_ROW = "current_all_slices"
PLOTS = {"code": "datasheet_code.png", "period": "datasheet_period.png",
         "testmode": "datasheet_testmode.png"}
LAYOUT_PICTURE = ROOT / "doc" / "benzol_array.png"

DIAGRAM = r"""
 sensor SD/SX --> benzol_oscm: C1, C2 (kick on B), 4 slices on X joined at Z, chain --CKM--+
   test string 4 x Ru <-- hv driver (TM)                                                 |
                                                                                         +--> benzol_ctrl --> COUNT, PREV, DIFF, NC,
 R_ref 2x2 Ru <-- 4 hv drivers --> benzol_oscr: same, 4 slices always on --------CKR--+                  DONE, OVF, DVALID
"""


class DatasheetError(Exception):
    """An input that is missing, garbled or out of step with the configuration."""


@dataclass
class Row:
    name: str
    about: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    stretch: bool
    corners: tuple
    samples: int
    values: list = field(default_factory=list)
    netlist: str | None = None
    status: str = ""
    pending: bool = False

    @property
    def bench(self):
        return self.figure.split(".")[0]

    def limit_text(self):
        return limit_text(self.low, self.high, self.unit)

    def nominal(self):
        return [(where, value) for where, value in self.values if " sample " not in where]

    def sampled(self):
        return [(where, value) for where, value in self.values if " sample " in where]


@dataclass
class Goal:
    """A [[goal]] of the configuration: a figure of the run or a formula of figures, and its bounds."""
    figure: str
    formula: str | None
    low: float | None
    high: float | None
    value: float | None = None
    status: str = ""
    pending: bool = False

    def terms(self):
        """The row names of a formula that is a plain sum of spec.ROW figures, else None."""
        if not self.formula or not re.fullmatch(r"\s*spec\.\w+(\s*\+\s*spec\.\w+)*\s*", self.formula):
            return None
        return re.findall(r"spec\.(\w+)", self.formula)


@dataclass
class Config:
    name: str
    corners: list
    locked: list
    own: list
    drawn: list
    corner_entries: list
    goals: list = field(default_factory=list)

    def rows(self):
        return self.locked + self.own


# Figures

def number(value, digits=4):
    if isinstance(value, str):
        return value
    if float(value).is_integer() and abs(value) < 1e7:
        return str(int(value))
    return f"{value:.{digits}g}"


def limit_text(low, high, unit=""):
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{number(low, 7)} to {number(high, 7)}{unit}"
    if low is not None:
        return f"at least {number(low, 7)}{unit}"
    if high is not None:
        return f"at most {number(high, 7)}{unit}"
    return "no limit"


def same_figure(a, b):
    """Two printings of one figure: equal to the digits that signoff and the benches print."""
    return abs(a - b) <= SAME_FIGURE * max(abs(a), abs(b), 1e-9)


def capital(sentence):
    return sentence[:1].upper() + sentence[1:]


def margin(value, low, high):
    """Distance inside the limits, negative outside; as signoff picks its worst."""
    sides = [value - low] if low is not None else []
    sides += [high - value] if high is not None else []
    return min(sides, default=0.0)


def worst(values, low, high):
    """(where, value) nearest to or furthest past a limit; the first of equals."""
    if not values:
        return None
    return min(values, key=lambda pair: margin(pair[1], low, high))


def spread(values):
    """(least, greatest) of the values."""
    numbers = [value for _, value in values]
    return min(numbers), max(numbers)


def view(row, drawn):
    if row.name in ROW_VIEWS:
        return ROW_VIEWS[row.name]
    if row.bench in BENCH_VIEWS:
        return BENCH_VIEWS[row.bench]
    if row.netlist == "layout":
        return "extracted"
    if row.netlist in (None, "schematic"):
        if not drawn:
            return "schematic"
        parts = ", ".join(name.removeprefix("benzol_") for name in drawn)
        return f"schematic, {parts} extracted"
    raise DatasheetError(f"row {row.name}: no view for the netlist {row.netlist!r}")


# Inputs

def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: {what}")
    return path.read_text(errors="replace")


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def make_rows(entries, corners, path):
    rows = []
    for entry in entries:
        try:
            rows.append(Row(name=entry["name"], about=entry.get("about", entry["name"]),
                            figure=entry["figure"], low=entry.get("min"), high=entry.get("max"),
                            unit=entry.get("unit", ""), stretch=bool(entry.get("stretch", False)),
                            corners=tuple(entry.get("corners", corners)),
                            samples=int(entry.get("samples", 0))))
        except KeyError as error:
            raise DatasheetError(f"{path}: a [[spec]] row without {error}") from None
    return rows


def read_config(path):
    """Corners, the locked rows of the included files, the file's own rows and its drawn cells."""
    path = Path(path)
    data = read_toml(path)
    includes = data.get("include", [])
    included = [read_toml(ROOT / name) for name in ([includes] if isinstance(includes, str) else includes)]
    corner_entries = [c for part in included + [data] for c in part.get("corner", [])]
    corners = [corner["name"] for corner in corner_entries]
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]]")
    locked = [row for part in included for row in make_rows(part.get("spec", []), corners, path)]
    own = make_rows(data.get("spec", []), corners, path)
    drawn = [cell["name"] for cell in data.get("cell", []) if cell.get("layout")]
    if data.get("library", {}).get("layout"):
        drawn = list(data["library"].get("cells", [])) or drawn
    names = [row.name for row in locked + own]
    if len(set(names)) != len(names):
        raise DatasheetError(f"{path}: a row name twice")
    goals = []
    for entry in (g for part in included + [data] for g in part.get("goal", [])):
        if "figure" not in entry:
            raise DatasheetError(f"{path}: a [[goal]] without figure")
        goals.append(Goal(entry["figure"], entry.get("value"), entry.get("min"), entry.get("max")))
    for goal in goals:
        for name in goal.terms() or []:
            if name not in names:
                raise DatasheetError(f"{path}: goal {goal.figure} sums spec.{name}, which is no row")
    if len({goal.figure for goal in goals}) != len(goals):
        raise DatasheetError(f"{path}: a goal twice")
    return Config(str(data.get("name", path.stem)), corners, locked, own, drawn, corner_entries, goals)


def read_values(path, config):
    """values.csv onto the configuration's rows; every line must be whole and known."""
    text = read_text(path, "the run has no spec/values.csv; run signoff first")
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: expected the header row,where,value,unit,netlist")
    rows = {row.name: row for row in config.rows()}
    for line_number, line in enumerate(lines[1:], 2):
        where_in_file = f"{path}:{line_number}"
        if not line:
            continue
        if len(line) != 5:
            raise DatasheetError(f"{where_in_file}: expected five fields, got {line!r}")
        name, where, text_value, unit, netlist = line
        if name not in rows:
            raise DatasheetError(f"{where_in_file}: {name} is in no row of the configuration")
        row = rows[name]
        match = re.fullmatch(r"(\w+)( sample \d+)?", where)
        if not match or match.group(1) not in config.corners:
            raise DatasheetError(f"{where_in_file}: {where!r} is no corner or sample of the configuration")
        if not match.group(2) and where not in row.corners:
            raise DatasheetError(f"{where_in_file}: {where} is not a corner of row {name}")
        try:
            value = float(text_value)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DatasheetError(f"{where_in_file}: value {text_value!r} of {name} is not a number")
        if unit != row.unit:
            raise DatasheetError(f"{where_in_file}: unit {unit!r} of {name}, the configuration has "
                                 f"{row.unit!r}")
        if row.netlist not in (None, netlist):
            raise DatasheetError(f"{where_in_file}: {name} on two netlists, {row.netlist} and {netlist}")
        if any(where == other for other, _ in row.values):
            raise DatasheetError(f"{where_in_file}: {name} at {where} twice")
        row.netlist = netlist
        row.values.append((where, value))


def read_statuses(path, config):
    """Status of each row from signoff's table.md, found by the row's about text."""
    text = read_text(path, "the run has no spec/table.md")
    found = {}
    for line in text.splitlines()[2:]:
        if not line.strip():
            continue
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8:
            raise DatasheetError(f"{path}: expected eight cells in {line!r}")
        status = cells[7].removesuffix(" (stretch)").removesuffix(" on the schematic")
        if status not in STATUSES:
            raise DatasheetError(f"{path}: unknown status {cells[7]!r}")
        found[cells[0]] = status
    for row in config.rows():
        if row.about not in found:
            raise DatasheetError(f"{path} has no line for row {row.name} ({row.about!r})")
        row.status = found.pop(row.about)
    if found:
        raise DatasheetError(f"{path}: rows in no configuration: {', '.join(found)}")


def read_pending(path):
    """(key, reason) of each line; keys with a colon are rows, the others parts not built."""
    entries = []
    for line_number, line in enumerate(read_text(path, "the pending list").splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = re.fullmatch(r"(\S+)\s+(\S.*)", line.strip())
        if not match:
            raise DatasheetError(f"{path}:{line_number}: expected 'KEY  reason', got {line!r}")
        entries.append((match.group(1), match.group(2)))
    return entries


def mark_pending(config, pending):
    def listed(key):
        return any(":" in pattern and fnmatch.fnmatchcase(key, pattern) for pattern, _ in pending)
    for row in config.rows():
        row.pending = listed(f"{config.name}:spec:{row.name}")
    for goal in config.goals:
        goal.pending = listed(f"{config.name}:goals:{goal.figure}")


def read_report(path, config):
    """signoff's verdict, and each goal's figure and status from report.json; a goal that sums rows
    must give the sum of their figures."""
    text_ = read_text(path, "the run has no report.json; run signoff first")
    try:
        data = json.loads(text_)
    except ValueError as error:
        raise DatasheetError(f"{path} cannot be read: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("figures"), dict) \
            or not isinstance(data.get("checks"), dict) or not isinstance(data.get("verdict"), str):
        raise DatasheetError(f"{path}: expected a verdict, figures and checks")
    if data.get("name") != config.name:
        raise DatasheetError(f"{path} is the report of {data.get('name')!r}, not of {config.name}")
    figures = data["figures"]
    if not config.goals:
        return data["verdict"]
    check = data["checks"].get("goals")
    if not isinstance(check, dict) or not isinstance(check.get("items"), list):
        raise DatasheetError(f"{path}: no goals check with its items, and the configuration has goals")
    items = {}
    for item in check["items"]:
        if not isinstance(item, dict) or "name" not in item or "status" not in item:
            raise DatasheetError(f"{path}: a goals item without name or status: {item!r}")
        items[item["name"]] = item
    for goal in config.goals:
        if goal.figure not in items:
            raise DatasheetError(f"{path}: the goals check has no item for {goal.figure}")
        status = items[goal.figure]["status"]
        if status not in GOAL_STATUSES:
            raise DatasheetError(f"{path}: goal {goal.figure} has the status {status!r}")
        goal.status = GOAL_STATUSES[status]
        value = figures.get(goal.figure)
        if value is None:
            if goal.status == "met":
                raise DatasheetError(f"{path}: goal {goal.figure} is met but has no figure")
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DatasheetError(f"{path}: goal {goal.figure} = {value!r} is not a number")
        goal.value = float(value)
        terms = goal.terms()
        if terms is None:
            continue
        parts = []
        for name in terms:
            row = next(row for row in config.rows() if row.name == name)
            found = worst(row.values, row.low, row.high)
            if found is None:
                raise DatasheetError(f"goal {goal.figure} = {goal.value:g} sums spec.{name}, which has no "
                                     "figure in values.csv")
            reported = figures.get(f"spec.{name}")
            if reported is not None and not same_figure(float(reported), found[1]):
                raise DatasheetError(f"{path}: spec.{name} = {reported}, values.csv has {found[1]:g}")
            parts.append(found[1])
        if not same_figure(sum(parts), goal.value):
            raise DatasheetError(f"{path}: goal {goal.figure} = {goal.value:g}, its rows sum to {sum(parts):g}")
    return data["verdict"]


def read_named(path, keys, what):
    try:
        return model.read_figures(read_text(path, what), keys, str(path))
    except ModelError as error:
        raise DatasheetError(str(error)) from None


def read_run_name(run_dir, name):
    """The run's commit from --run or from run.txt beside the run folder, and its date and host."""
    path = Path(run_dir).resolve().parent / "run.txt"
    details = {}
    if path.is_file():
        for line_number, line in enumerate(path.read_text().splitlines(), 1):
            if not line.strip():
                continue
            key, sep, value = line.partition("=")
            if not sep or not key.strip() or not value.strip():
                raise DatasheetError(f"{path}:{line_number}: expected 'name = value', got {line!r}")
            details[key.strip()] = value.strip()
        if "commit" not in details:
            raise DatasheetError(f"{path} names no commit")
    name = name or details.get("commit")
    if not name:
        raise DatasheetError(f"the run has no name: {path} is missing, so give --run COMMIT")
    if not re.fullmatch(r"[\w.+-]+", name):
        raise DatasheetError(f"run name {name!r}: letters, digits and _ . + - only")
    return name, details


@dataclass
class Codes:
    """One set of the model bench's codes: the linearity points, 50 MOhm and the sweep."""
    linearity: list
    fifty: tuple
    sweep: list


@dataclass
class ModelCorner:
    corner: str
    figures: dict
    periods: dict
    four: Codes
    one: Codes

    @property
    def r_ref(self):
        return self.figures["r_ref_kohm"] * 1e3

    # the four-slice codes under their old names
    @property
    def linearity(self):
        return self.four.linearity

    @property
    def fifty(self):
        return self.four.fifty

    @property
    def sweep(self):
        return self.four.sweep

    def error(self, point):
        r, n, code, _ = point
        return model.code_error_pct(code, r, self.r_ref, n)

    def linearity_worst(self, codes=None):
        return max((codes or self.four).linearity, key=lambda point: abs(self.error(point)))

    @property
    def linear_from(self):
        """The lowest R from which the one-slice mode meets the linearity row up to 10 MOhm."""
        return self.figures["lin_low_one_kohm"] * 1e3


def parse_codes(log, what):
    try:
        _, codes, _ = model.parse_icarus(read_text(log, what))
    except ModelError as error:
        raise DatasheetError(f"{log}: {error}") from None
    return codes


def read_codes(folder, name, lin_n, n_50m, what):
    """NAME.log's codes; a retry at a lower N, NAME_retry.log, replaces the linearity points or
    the 50 MOhm point, which the model bench then took from it."""
    log = folder / f"{name}.log"
    codes = parse_codes(log, what)
    count = len(model.LINEARITY_POINTS)
    if len(codes) < count + 3:
        raise DatasheetError(f"{log}: {len(codes)} codes, expected the linearity points, 50 MOhm and "
                             "the sweep")
    linearity, fifty, sweep = codes[:count], codes[count], codes[count + 1:]
    retry = folder / f"{name}_retry.log"
    if retry.is_file():
        again = parse_codes(retry, f"the retry of {what}")
        if [r for r, *_ in again] == list(model.LINEARITY_POINTS):
            linearity = again
        elif len(again) == 1 and again[0][0] == model.FIFTY_MEGA:
            fifty = again[0]
        else:
            raise DatasheetError(f"{retry}: neither the linearity points nor the 50 MOhm point")
    if ([r for r, *_ in linearity] != list(model.LINEARITY_POINTS) or {n for _, n, *_ in linearity} != {lin_n}):
        raise DatasheetError(f"{log}: linearity points out of order or not at N = {lin_n:g}")
    if fifty[0] != model.FIFTY_MEGA or fifty[1] != n_50m:
        raise DatasheetError(f"{log}: no 50 MOhm code at N = {n_50m:g} after the linearity points")
    if any(n != model.MONOTONIC_N for _, n, *_ in sweep) or any(b[0] <= a[0] for a, b in zip(sweep, sweep[1:])):
        raise DatasheetError(f"{log}: the sweep is not at N = {model.MONOTONIC_N} in rising R")
    return Codes(linearity, fifty, sweep)


def read_model(run_dir, corner):
    """The model bench at a corner: its figures, its block periods and its codes with four slices
    (icarus.log) and one (icarus_one.log)."""
    folder = Path(run_dir) / "spec" / "model" / corner
    figures = read_named(folder / "command.log", MODEL_KEYS, f"the model bench at {corner}")
    periods = read_named(folder / "periods.log", PERIOD_KEYS, f"the model's block runs at {corner}")
    four = read_codes(folder, "icarus", figures["lin_n"], figures["n_50m"], f"the model's codes at {corner}")
    # one slice: the same cases and N as four slices
    one = read_codes(folder, "icarus_one", figures["lin_n"], figures["n_50m_one"],
                     f"the model's one-slice codes at {corner}")
    low = figures["lin_low_one_kohm"] * 1e3
    if not model.LINEARITY_POINTS[0] * (1 - SAME_FIGURE) <= low <= model.LINEARITY_POINTS[-1]:
        raise DatasheetError(f"{folder / 'command.log'}: lin_low_one_kohm = {low / 1e3:g}, outside "
                             "the linearity points")
    return ModelCorner(corner, figures, periods, four, one)


# figure of a model row: the codes' error that gives it, and which set of codes
MODEL_ERRORS = {"model.lin_err_pct": ("four", "linearity"), "model.err_50m_pct": ("four", "fifty"),
                "model.lin_err_one_pct": ("one", "linearity"), "model.err_50m_one_pct": ("one", "fifty")}


def check_model(models, rows):
    """The plotted errors must give the model rows' figures, and the bench's own printings."""
    for corner in models.values():
        for figure, (slices, kind) in MODEL_ERRORS.items():
            codes = getattr(corner, slices)
            point = corner.linearity_worst(codes) if kind == "linearity" else codes.fifty
            printed = corner.figures[figure.removeprefix("model.")]
            if abs(abs(corner.error(point)) - printed) > AGREEMENT_PCT:
                raise DatasheetError(f"model at {corner.corner}: the codes give {abs(corner.error(point)):.4g} % "
                                     f"against R_ref, the bench printed {figure} = {printed:g} %")
        if not same_figure(corner.linearity_worst(corner.one)[0], corner.figures["lin_worst_one_kohm"] * 1e3):
            raise DatasheetError(f"model at {corner.corner}: the one-slice codes are worst at "
                                 f"{resistance(corner.linearity_worst(corner.one)[0])}, the bench printed "
                                 f"lin_worst_one_kohm = {corner.figures['lin_worst_one_kohm']:g}")
    for row in rows:
        if row.figure not in MODEL_ERRORS:
            continue
        slices, kind = MODEL_ERRORS[row.figure]
        for where, value in row.nominal():
            corner = models[where]
            codes = getattr(corner, slices)
            point = corner.linearity_worst(codes) if kind == "linearity" else codes.fifty
            ours = abs(corner.error(point))
            if abs(ours - value) > AGREEMENT_PCT:
                raise DatasheetError(f"model at {where}: the codes give {ours:.4g} % against R_ref, "
                                     f"row {row.name} has {value:g} %")


def read_testmode(run_dir, rows):
    """(where, code, 32*T_meas/T_ref or None) of each test-mode run."""
    runs = []
    for row in rows:
        if row.bench != "testmode":
            continue
        for where, code in row.values:
            log = Path(run_dir) / "spec" / "testmode" / where.replace(" ", "_") / "run.log"
            lines = re.findall(r"^code_analog\s*=\s*(\S+)\s*$", read_text(log, f"test-mode run {where}"), re.M)
            if len(lines) > 1:
                raise DatasheetError(f"{log}: code_analog printed {len(lines)} times")
            analog = None
            if lines:
                try:
                    analog = float(lines[0])
                except ValueError:
                    raise DatasheetError(f"{log}: code_analog = {lines[0]!r} is not a number") from None
            runs.append((where, code, analog))
    if len({analog is None for *_, analog in runs}) > 1:
        raise DatasheetError("some test-mode logs print code_analog and some do not")
    return runs


def read_flow(run_dir):
    """The flow bench's figures, or None when the run has no flow bench."""
    folder = Path(run_dir) / "spec" / "flow"
    logs = sorted(folder.glob("command.log")) + sorted(folder.glob("*/command.log"))
    if not logs:
        return None
    if len(logs) > 1:
        raise DatasheetError(f"{folder}: more than one command.log")
    values = {}
    for line in read_text(logs[0], "the flow bench").splitlines():
        name, sep, rest = line.partition("=")
        if not sep or name.strip() not in FLOW_KEYS:
            continue
        if name.strip() in values:
            raise DatasheetError(f"{logs[0]}: {name.strip()} printed twice")
        try:
            values[name.strip()] = float(rest)
        except ValueError:
            raise DatasheetError(f"{logs[0]}: {name.strip()} = {rest.strip()!r} is not a number") from None
        if not math.isfinite(values[name.strip()]):
            raise DatasheetError(f"{logs[0]}: {name.strip()} = {rest.strip()}")
    if missing := [key for key in FLOW_KEYS if key not in values]:
        raise DatasheetError(f"{logs[0]}: {', '.join(missing)} missing")
    return values


def read_logic(run_dir):
    """The logic bench's cases, failures and unknowns after reset, or None when it was not run."""
    folder = Path(run_dir) / "spec" / "logic"
    logs = sorted(folder.glob("*/command.log"))
    if not logs:
        return None
    if len(logs) > 1:
        raise DatasheetError(f"{folder}: more than one command.log")
    return read_named(logs[0], LOGIC_KEYS, "the logic bench")


def check_bench_rows(rows, bench, figures, where):
    """Rows of a command bench must be its log's figures; a row's figure without its log fails."""
    for row in rows:
        if row.bench != bench or not row.values:
            continue
        key = row.figure.split(".", 1)[1]
        if figures is None:
            raise DatasheetError(f"values.csv has row {row.name}, but {where} is missing")
        if key not in figures:
            continue
        for corner, value in row.values:
            if not same_figure(value, figures[key]):
                raise DatasheetError(f"row {row.name} at {corner} is {value:g}, {where} has {key} = "
                                     f"{figures[key]:g}")


def read_recorded(path):
    data = read_toml(path)
    needs = {"pin": ("name", "direction", "levels"), "internal": ("name", "levels"),
             "condition": ("name", "value", "unit", "source"),
             "figure": ("section", "name", "value", "unit", "view", "run")}
    for table, keys in needs.items():
        for entry in data.get(table, []):
            if set(entry) != set(keys):
                raise DatasheetError(f"{path}: a [[{table}]] entry needs exactly {', '.join(keys)}: {entry}")
    for entry in data.get("figure", []):
        if entry["view"] not in RECORDED_VIEWS:
            raise DatasheetError(f"{path}: {entry['name']}: view {entry['view']!r} is not one of "
                                 + ", ".join(RECORDED_VIEWS))
    if not data.get("pin"):
        raise DatasheetError(f"{path}: no [[pin]]")
    check_capacitance(data.get("capacitance", []), path)
    return data


def check_capacitance(entries, path):
    """[[capacitance]]: the period at 10 kOhm and 1 MOhm against Cs, from 0 pF up, one entry a view."""
    for entry in entries:
        if set(entry) != set(CAPACITANCE_KEYS):
            raise DatasheetError(f"{path}: a [[capacitance]] entry needs exactly {', '.join(CAPACITANCE_KEYS)}: "
                                 f"{entry}")
        if entry["view"] not in RECORDED_VIEWS:
            raise DatasheetError(f"{path}: [[capacitance]]: view {entry['view']!r} is not one of "
                                 + ", ".join(RECORDED_VIEWS))
        cs = entry["cs_pf"]
        lists = [cs, entry["period_10k_ns"], entry["period_1m_us"]]
        if any(not isinstance(values, list) or len(values) != len(cs)
               or any(isinstance(v, bool) or not isinstance(v, (int, float)) for v in values) for values in lists):
            raise DatasheetError(f"{path}: [[capacitance]] {entry['view']}: cs_pf, period_10k_ns and "
                                 "period_1m_us must be lists of numbers of one length")
        if len(cs) < 2 or cs[0] != 0 or any(b <= a for a, b in zip(cs, cs[1:])):
            raise DatasheetError(f"{path}: [[capacitance]] {entry['view']}: cs_pf must rise from 0, got {cs}")
        if any(v <= 0 for v in entry["period_10k_ns"] + entry["period_1m_us"]):
            raise DatasheetError(f"{path}: [[capacitance]] {entry['view']}: a period that is not positive")
    views = [entry["view"] for entry in entries]
    if len(set(views)) != len(views):
        raise DatasheetError(f"{path}: two [[capacitance]] entries of one view")
    if len({tuple(entry["cs_pf"]) for entry in entries}) > 1:
        raise DatasheetError(f"{path}: the [[capacitance]] entries differ in cs_pf")


def capacitance_figures(entry):
    """Shifts of the period in % against Cs = 0: per pF over the whole step, the first pF's, and
    that of T(1 MOhm)/T(10 kOhm) at the largest Cs."""
    cs, fast, slow = entry["cs_pf"], entry["period_10k_ns"], entry["period_1m_us"]
    out = {"cs_max": cs[-1],
           "per_pf_10k": 100 * (fast[-1] / fast[0] - 1) / cs[-1],
           "per_pf_1m": 100 * (slow[-1] / slow[0] - 1) / cs[-1],
           "ratio_pct": 100 * ((slow[-1] / fast[-1]) / (slow[0] / fast[0]) - 1)}
    if 1 in cs:
        one = cs.index(1)
        out["first_10k"] = 100 * (fast[one] / fast[0] - 1)
        out["first_1m"] = 100 * (slow[one] / slow[0] - 1)
    return out


def ports(rtl, subcircuit):
    """{name: (direction, width)} of benzol_ctrl's ports and benzol_core's (direction None)."""
    found = {}
    for direction, high, name in re.findall(r"\b(input|output)\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)", rtl):
        found[name] = (direction, int(high or 0) + 1)
    match = re.search(r"^\.subckt\s+benzol_core\s+(.*)$", subcircuit, re.M | re.I)
    if not match or not found:
        raise DatasheetError("no port list in rtl/benzol_ctrl.sv or spice/benzol_core.sp")
    for net in match.group(1).split():
        name = net.upper()
        bus = re.fullmatch(r"([A-Z_]+?)(\d+)", name)
        if bus and bus.group(1) in found:
            continue
        found.setdefault(name, (None, 1))
    return found


def check_pins(recorded, rtl, subcircuit):
    """The pin table and the internal nets must be the ports of benzol_ctrl and benzol_core."""
    design = ports(rtl, subcircuit)
    pins = {}
    for pin in recorded["pin"]:
        match = re.fullmatch(r"(\w+)(?:\[(\d+):0\])?", pin["name"])
        if not match:
            raise DatasheetError(f"pin {pin['name']!r}: expected NAME or NAME[high:0]")
        pins[match.group(1)] = (pin["direction"], int(match.group(2) or 0) + 1)
    internal = {entry["name"] for entry in recorded.get("internal", [])}
    if set(pins) | internal != set(design) or set(pins) & internal:
        raise DatasheetError("pins and internal nets differ from the ports of benzol_ctrl and benzol_core: "
                             f"missing {sorted(set(design) - set(pins) - internal)}, "
                             f"extra {sorted((set(pins) | internal) - set(design))}")
    for name, (direction, width) in pins.items():
        rtl_direction, rtl_width = design[name]
        if rtl_direction and (rtl_direction != direction or rtl_width != width):
            raise DatasheetError(f"pin {name}: {direction} of {width} bits, the RTL has {rtl_direction} "
                                 f"of {rtl_width}")


@dataclass
class Sheet:
    run: str
    details: dict
    config: Config
    array: Config | None
    pending: list
    recorded: dict
    models: dict
    testmode: list
    flow: dict | None
    logic: dict | None = None
    verdict: str = ""

    @property
    def run_text(self):
        return f"sign-off run of commit {self.run}"


def collect(run_dir, run=None, config=ROOT / "signoff" / "benzol.toml",
            array_config=ROOT / "signoff" / "benzol_array.toml", array_dir=None,
            pending=ROOT / "signoff" / "pending", recorded=ROOT / "doc" / "datasheet_recorded.toml"):
    """Every input of the datasheet, read and checked."""
    run_dir = Path(run_dir)
    name, details = read_run_name(run_dir, run)
    main = read_config(config)
    read_values(run_dir / "spec" / "values.csv", main)
    read_statuses(run_dir / "spec" / "table.md", main)
    verdict = read_report(run_dir / "report.json", main)
    pending_entries = read_pending(pending)
    mark_pending(main, pending_entries)

    array = None
    array_dir = Path(array_dir) if array_dir else run_dir.parent / "benzol_array"
    if array_dir.is_dir():
        array = read_config(array_config)
        read_values(array_dir / "spec" / "values.csv", array)
        read_statuses(array_dir / "spec" / "table.md", array)
        mark_pending(array, pending_entries)

    recorded_data = read_recorded(recorded)
    check_pins(recorded_data, read_text(ROOT / "rtl" / "benzol_ctrl.sv", "the RTL"),
               read_text(ROOT / "spice" / "benzol_core.sp", "the core's netlist"))

    model_corners = list(dict.fromkeys(c for row in main.rows() if row.bench == "model" for c in row.corners))
    models = {corner: read_model(run_dir, corner) for corner in model_corners}
    check_model(models, main.rows())
    linearity = row_figure(main, "model.lin_err_pct")
    if models and (linearity is None or linearity.high != model.LINEARITY_LIMIT_PCT):
        raise DatasheetError(f"the model bench finds the one-slice range against {model.LINEARITY_LIMIT_PCT} %, "
                             "the linearity row (model.lin_err_pct) has "
                             + (linearity.limit_text() if linearity else "no row"))
    flow = read_flow(run_dir)
    check_bench_rows(main.rows(), "flow", flow, "the flow bench's command.log")
    logic_figures = read_logic(run_dir)
    check_bench_rows(main.rows(), "logic", logic_figures, "the logic bench's command.log")
    return Sheet(name, details, main, array, pending_entries, recorded_data, models,
                 read_testmode(run_dir, main.rows()), flow, logic_figures, verdict)


# reStructuredText

def text(value):
    """Plain text for a paragraph or a table cell."""
    value = value.replace("\\", "\\\\")
    for mark in "*`|":
        value = value.replace(mark, "\\" + mark)
    return re.sub(r"_(?=\W|$)", r"\\_", value)


def literal(value):
    return f"``{value}``"


def heading(title, mark):
    return [title, mark * len(title), ""]


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        if len(cells) != len(header):
            raise DatasheetError(f"table {header[0]!r}: a row of {len(cells)} cells, header {len(header)}")
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def figure(path, caption, out):
    return [f".. figure:: {os.path.relpath(path, out)}", "", f"   {caption}", ""]


def block_view(drawn):
    """The view of a transistor bench's figure."""
    return view(Row("", "", "", None, None, "", False, (), 0), drawn)


def resistance(ohms):
    for scale, unit in ((1e6, "MOhm"), (1e3, "kOhm")):
        if ohms >= scale:
            return f"{number(ohms / scale)} {unit}"
    return f"{number(ohms)} Ohm"


def by_corner(values, unit=""):
    unit = f" {unit}" if unit else ""
    return ", ".join(f"{number(value)}{unit} {corner}" for corner, value in values)


def row_named(config, name):
    return next((row for row in config.rows() if row.name == name), None)


def row_figure(config, figure):
    return next((row for row in config.rows() if row.figure == figure), None)


def recorded_entry(sheet, name):
    return next((entry for entry in sheet.recorded.get("figure", []) if entry["name"] == name), None)


def recorded_table(sheet, section):
    rows = [[text(entry["name"]), text(f"{number(entry['value'])} {entry['unit']}".strip()), entry["view"],
             text(entry["run"])]
            for entry in sheet.recorded.get("figure", []) if entry["section"] == section]
    return table(["Figure", "Value", "View", "Run"], rows) if rows else []


def row_cells(row, corners, with_samples, run, drawn):
    cells = [text(row.about)]
    present = dict(row.nominal())
    for corner in corners:
        if corner in present:
            cells.append(number(present[corner]))
        elif corner in row.corners and not row.samples:
            cells.append("not measured")
        else:
            cells.append("n/a")
    if with_samples:
        samples = row.sampled()
        if not row.samples:
            cells.append("n/a")
        elif not samples:
            cells.append("not measured")
        else:
            least, greatest = spread(samples)
            count = f"{len(samples)}" if len(samples) == row.samples else f"{len(samples)} of {row.samples}"
            at = samples[0][0].split(" sample ")[0]
            cells.append(f"{number(least)} to {number(greatest)} in {count} at {at}")
    found = worst(row.values, row.low, row.high)
    cells.append(text(row.limit_text()))
    cells.append(f"{number(found[1])} at {found[0]}" if found else "not measured")
    cells.append(row.status + (", pending" if row.pending else ""))
    cells.append(view(row, drawn))
    cells.append(text(run))
    return cells


def goal_unit(goal, config):
    units = {row_named(config, name).unit for name in goal.terms() or []}
    return units.pop() if len(units) == 1 else ""


def goal_cells(goal, config, run):
    unit = goal_unit(goal, config)
    views = list(dict.fromkeys(view(row_named(config, name), config.drawn) for name in goal.terms() or []))
    value = f"{number(round(goal.value, 6))} {unit}".strip() if goal.value is not None else "not measured"
    return [literal(goal.figure), literal(goal.formula) if goal.formula else "figure of the run", value,
            text(limit_text(goal.low, goal.high, unit)), goal.status + (", pending" if goal.pending else ""),
            "; ".join(views) or "signoff", text(run)]


def rows_table(rows, config, run):
    with_samples = any(row.samples for row in rows)
    header = ["Row"] + config.corners + ["Mismatch samples"] * with_samples + ["Limit", "Worst", "Status",
                                                                              "View", "Run"]
    return table(header, [row_cells(row, config.corners, with_samples, run, config.drawn) for row in rows])


def introduction(sheet):
    config, run = sheet.config, sheet.run_text
    lines = [
        "benzol-count is a resistance-to-digital converter hard IP on IHP SG13G2 for metal-oxide gas "
        "sensors of 10 kOhm to 50 MOhm. The sensor is connected between SD and SX. Two relaxation "
        "oscillators of the same design run side by side. The measurement oscillator charges its "
        "timing capacitor through the sensor, and the reference oscillator an equal capacitor through "
        "an on-chip rhigh resistor R_ref. The conversion logic counts reference cycles during a window "
        "of 2^N measurement periods, so COUNT is close to 2^N·R_sens/R_ref and free of the supply and "
        "of the capacitor value. PREV keeps the count of the window before and DIFF the difference, "
        "which lets the host cancel the sensor's baseline. With TM high the IP reads a string of four "
        "R_ref units on chip, so a production tester gets a code near 128 at N = 5 with no sensor on "
        "the pins.", "",
        "In normal operation the host sets N, TM and SL, releases RST_N and holds START high. The IP "
        "then converts back to back, and each time DONE toggles, COUNT, NC, PREV, DIFF, OVF and DVALID "
        "hold a new result. DVALID is low when DIFF is no difference of two valid windows of the same "
        "settings, for example for the first result after START rises. A window takes 2^N measurement "
        "periods, so a larger N gives a finer code and a longer conversion.", ""]
    when = ", ".join(part for part in (sheet.details.get("date"), sheet.details.get("host")) if part)
    made = f" ({text(when)})" if when else ""
    extracted = (f"In that run every transistor bench simulates the schematic blocks with "
                 f"{', '.join(config.drawn)} extracted from its layout, which the tables call "
                 f"\"{block_view(config.drawn)}\". " if config.drawn else "")
    lines += [
        f"Every figure names its run. The {text(run)} is ``signoff run signoff/{config.name}.toml``"
        f"{made}{verdict_text(sheet)}. {extracted}The model's figures come from block runs at each corner of the same run. "
        "Figures that no sign-off bench makes are kept in doc/datasheet_recorded.toml with the run "
        "that gave each.", ""]
    lines += heading("Block diagram", "-")
    return lines + ["::", ""] + [f"  {line}" for line in DIAGRAM.strip("\n").splitlines()] + [""]


def verdict_text(sheet):
    return f", whose verdict was SIGNOFF {text(sheet.verdict)}" if sheet.verdict else ""


def kohm(ohms):
    return f"{number(round(ohms / 1e3, 1))} kOhm"


def one_slice_range(m):
    """Where the one-slice mode meets the linearity row: plain words for a corner."""
    if m.linear_from <= model.LINEARITY_POINTS[0] * (1 + SAME_FIGURE):
        return f"{resistance(model.LINEARITY_POINTS[0])} to {resistance(model.LINEARITY_POINTS[-1])}, the whole range"
    return f"{kohm(m.linear_from)} to {resistance(model.LINEARITY_POINTS[-1])}"


def pins(sheet):
    lines = heading("Pins", "-")
    lines += table(["Pin", "Direction", "Levels and use"],
                   [[text(pin["name"]), pin["direction"], text(pin["levels"])] for pin in sheet.recorded["pin"]])
    if sheet.recorded.get("internal"):
        names = ", ".join(entry["name"] for entry in sheet.recorded["internal"])
        lines += [f"The analog core benzol_core and the logic benzol_ctrl are joined by {names}, which "
                  "are not pins of the IP.", ""]
    if sheet.models:
        swings = ", ".join(f"{m.periods['x_min_2m']:.3f} to {m.periods['x_max_2m']:.3f} V {corner}"
                           for corner, m in sheet.models.items())
        lines += [f"SX swings between the kicked levels around the threshold. At 2 MOhm it runs from "
                  f"{swings} (block runs of the model bench, {block_view(sheet.config.drawn)}, "
                  f"{text(sheet.run_text)}).", ""]
    return lines


def conditions(sheet):
    config, run = sheet.config, text(sheet.run_text)
    lines = heading("Operating conditions", "-")
    rows = [[text(c["name"]), text(f"{c['value']} {c['unit']}".strip()), text(c["source"])]
            for c in sheet.recorded.get("condition", [])]
    linearity = row_figure(config, "model.lin_err_pct")
    if sheet.models:
        lowest = max(sheet.models.values(), key=lambda m: m.linear_from)
        rows.append([f"Sensor resistance with one slice (SL = 000), for {number(linearity.high)} % linearity",
                     f"{kohm(lowest.linear_from)} to {resistance(model.LINEARITY_POINTS[-1])} over the corners ("
                     + ", ".join(f"{kohm(m.linear_from)} {c}" for c, m in sheet.models.items()) + ")",
                     f"model bench, {run}; below it use four slices (Code against resistance)"])
    if sheet.recorded.get("capacitance"):
        rows.append(["Sensor's own capacitance, SD to SX",
                     f"the code {capacitance_words(sheet)} per pF",
                     "recorded runs (Sensor capacitance)"])
    lines += table(["Condition", "Value", "Source"], rows)
    lines += ["The sign-off corners are these:", ""]
    lines += table(["Corner", "Process", "VDD (V)", "Temperature (C)"],
                   [[c["name"], c.get("process", ""), number(c.get("vdd", "")), number(c.get("temp", ""))]
                    for c in config.corner_entries])
    if any("res" in c for c in config.corner_entries):
        lines += ["The slow corner also takes the kit's worst-case resistors and capacitors and the fast "
                  "corner its best-case ones.", ""]
    return lines


def transfer(sheet, out, plotted):
    run, drawn, models = text(sheet.run_text), sheet.config.drawn, sheet.models
    lines = heading("Code against resistance", "-")
    if not models:
        return lines + ["The model bench is not in this run.", ""]
    r_refs = by_corner(((c, m.r_ref / 1e3) for c, m in models.items()), "kOhm")
    overflow = by_corner(((c, round(1024 * m.r_ref / 1e6, 1)) for c, m in models.items()), "MOhm")
    lines += [f"The ideal code is 2^N·R_sens/R_ref. R_ref is {r_refs} (model bench, {run}). "
              "COUNT saturates at 2^20 - 1, so N must keep 2^N·R_sens/R_ref below that. OVF is "
              f"set above 2^(N+10), that is for R_sens above about 1024·R_ref ({overflow}).", ""]
    if "code" in plotted:
        lines += figure(out / PLOTS["code"],
                        f"Model code at N = {model.MONOTONIC_N} against R_sens and its error against "
                        "2^N·R_sens/R_ref, at each corner. The dots are the linearity points at "
                        "the largest N that fits 20 bits, the open circles the same points with one "
                        "slice (SL = 000), and the squares the 50 MOhm points. The "
                        f"line is the N = {model.MONOTONIC_N} sweep, whose error at low resistance "
                        f"is mostly the count's own step. Model, from the {run}.", out)
    rows = []
    for corner, m in models.items():
        worst_point = m.linearity_worst()
        rows.append([corner, number(round(m.r_ref / 1e3, 2)), number(worst_point[1]),
                     f"{m.error(worst_point):+.3f} % at {resistance(worst_point[0])}",
                     f"{m.error(m.fifty):+.3f} % (N = {m.fifty[1]})", "model", run])
    lines += table(["Corner", "R_ref (kOhm)", "N", "Worst error, 10 kOhm to 10 MOhm",
                    "Error at 50 MOhm", "View", "Run"], rows)
    lines += one_slice(sheet)

    lines += heading("Measurement period", "-")
    if "period" in plotted:
        lines += figure(out / PLOTS["period"],
                        "Measurement period against R_sens at each corner (block runs of the model "
                        "bench on transistors, four slices), the reference period as a dashed line "
                        f"and the model's period at 1 MOhm as a cross. {capital(block_view(drawn))}, "
                        f"from the {run}.", out)
    rows = [[corner] + [number(round(m.periods[key] * 1e6, 4)) for key, _ in PERIOD_POINTS]
            + [number(round(m.periods["t_ref"] * 1e6, 4)), block_view(drawn), run]
            for corner, m in models.items()]
    return lines + table(["Corner", "10 kOhm (us)", "20 kOhm (us)", "1 MOhm (us)", "2 MOhm (us)",
                          "T_ref (us)", "View", "Run"], rows)


def one_slice(sheet):
    """The one-slice mode (SL = 000): where it meets the linearity row at each corner, and why not below."""
    run, models = text(sheet.run_text), sheet.models
    limit = number(row_figure(sheet.config, "model.lin_err_pct").high)
    lines = heading("One slice", "~")
    short = [c for c, m in models.items() if m.linear_from > model.LINEARITY_POINTS[0] * (1 + SAME_FIGURE)]
    delays = ", ".join(f"{number(m.figures['td_10k_one_ns'])} ns {c}" for c, m in models.items())
    fours = ", ".join(f"{number(m.figures['td_10k_ns'])} ns {c}" for c, m in models.items())
    sentence = (f"With SL = 000 slice 0 alone charges the joined node Z, so the chain decides later: its "
                f"delay at the 10 kOhm slope is {delays}, against {fours} with four slices (model "
                f"bench, {run}). That delay weighs most where the period is shortest, at the low end of "
                "the range.")
    if short:
        ranges = " and ".join(f"from {kohm(m.linear_from)} at {c}" for c, m in models.items())
        sentence += (f" So the one-slice mode meets the linearity row's {limit} % {ranges}, up "
                     f"to {resistance(model.LINEARITY_POINTS[-1])}, and misses it at "
                     f"{resistance(model.LINEARITY_POINTS[0])} at {' and '.join(short)}. For a sensor "
                     f"below {kohm(max(m.linear_from for m in models.values()))}, use four slices (SL = 111).")
    else:
        sentence += (f" The one-slice mode still meets the {limit} % of the linearity row from "
                     f"{resistance(model.LINEARITY_POINTS[0])} to {resistance(model.LINEARITY_POINTS[-1])} at "
                     "every corner.")
    lines += [sentence, ""]
    rows = []
    for corner, m in models.items():
        worst_point = m.linearity_worst(m.one)
        rows.append([corner, number(worst_point[1]),
                     f"{m.error(worst_point):+.3f} % at {resistance(worst_point[0])}",
                     one_slice_range(m), f"{m.error(m.one.fifty):+.3f} % (N = {m.one.fifty[1]})", "model", run])
    lines += table(["Corner", "N", "Worst error, 10 kOhm to 10 MOhm", f"Within {limit} %",
                    "Error at 50 MOhm", "View", "Run"], rows)
    return lines + [f"The range within {limit} % is the model's period ratio against the ideal, without the "
                    "count's rounding, from the lowest resistance at which it stays within the limit up "
                    f"to {resistance(model.LINEARITY_POINTS[-1])}; the worst error is that of the codes.", ""]


def sensor_capacitance(sheet):
    """The period against the sensor's own capacitance, transistors and model side by side."""
    entries = sheet.recorded.get("capacitance", [])
    lines = heading("Sensor capacitance", "-")
    if not entries:
        return lines + ["No run of the period against the sensor's own capacitance is recorded.", ""]
    figures = [capacitance_figures(entry) for entry in entries]
    cs = entries[0]["cs_pf"]
    top = number(cs[-1])
    views = [entry["view"] for entry in entries]
    per_pf = " and ".join(
        f"{f['per_pf_10k']:+.2f} %/pF at 10 kOhm and {f['per_pf_1m']:+.2f} %/pF at 1 MOhm "
        f"({capacitance_label(entry['view']).lower()})"
        for entry, f in zip(entries, figures))
    ratios = " and ".join(f"{f['ratio_pct']:+.2f} % ({capacitance_label(entry['view']).lower()})"
                          for entry, f in zip(entries, figures))
    lines += [f"A sensor with a few pF of its own, Cs from SD to SX, moves the measurement period. Between "
              "the edges Cs is one more capacitor on X, and at each edge SD steps against the kick node B, "
              f"so the kick on X is smaller and the period shorter: over 0 to {top} pF it moves by "
              f"{per_pf}, at typ. The code scales with the period, so it "
              f"{capacitance_words(sheet)} per pF. The shift is nearly the same at 10 kOhm and 1 MOhm, "
              "so it acts on the code as a gain error. A host that divides by a baseline code of the same "
              "sensor cancels the common part; what is left is the change of T(1 MOhm)/T(10 kOhm), "
              f"{ratios} at {top} pF. Test mode cannot see Cs, since SD and SX are open then.", ""]
    cs_text = " / ".join(number(c) for c in cs)
    rows = [[f"Period at 10 kOhm, Cs = {cs_text} pF (ns)"]
            + [" / ".join(number(v, 6) for v in entry["period_10k_ns"]) for entry in entries],
            [f"Period at 1 MOhm, Cs = {cs_text} pF (us)"]
            + [" / ".join(number(v, 6) for v in entry["period_1m_us"]) for entry in entries],
            [f"Period shift per pF over 0 to {top} pF, 10 kOhm"] + [f"{f['per_pf_10k']:+.2f} %" for f in figures],
            [f"Period shift per pF over 0 to {top} pF, 1 MOhm"] + [f"{f['per_pf_1m']:+.2f} %" for f in figures]]
    if all("first_10k" in f for f in figures) and cs[-1] != 1:
        rows += [["Period shift of the first pF, 10 kOhm"] + [f"{f['first_10k']:+.2f} %" for f in figures],
                 ["Period shift of the first pF, 1 MOhm"] + [f"{f['first_1m']:+.2f} %" for f in figures]]
    rows.append([f"Change of T(1 MOhm)/T(10 kOhm) at {top} pF"] + [f"{f['ratio_pct']:+.2f} %" for f in figures])
    lines += table(["Figure"] + [capacitance_label(v) for v in views], rows)
    return lines + table(["View", "Run"], [[entry["view"], text(entry["run"])] for entry in entries])


def capacitance_label(view_name):
    return "Model" if view_name == "model" else f"Transistors, {view_name}"


def capacitance_words(sheet):
    """'falls by about 7 %': the period's shift per pF over both resistances and every recorded view,
    to the nearest per cent."""
    shift = statistics.mean(f[key] for f in map(capacitance_figures, sheet.recorded["capacitance"])
                            for key in ("per_pf_10k", "per_pf_1m"))
    return f"{'falls' if shift < 0 else 'rises'} by about {number(round(abs(shift)))} %"


def results(sheet):
    config, run = sheet.config, sheet.run_text
    lines = heading("Results", "-")
    lines += ["Each row of the specification is given at every corner with its limit and the worst "
              "figure, the one nearest to a limit or furthest past it. The status is the one that "
              "signoff gives (met, missed or not measured), and pending marks a row that stands on "
              "the list of what is not met yet. A corner that the row does not set is marked n/a.", ""]
    binding = [row for row in config.locked if not row.stretch]
    stretch = [row for row in config.rows() if row.stretch]
    own = [row for row in config.own if not row.stretch]
    lines += heading("Rows of the specification", "~")
    lines += rows_table(binding, config, run)
    lines += ["The jitter rows are the estimate from .noise that the specification defines. It leaves "
              "out that each kick carries the crossing's noise into the next half period, which raises "
              "the true jitter by about a third.", ""]
    lines += heading("Stretch rows", "~")
    lines += ["Stretch rows are printed and gate nothing.", ""]
    lines += rows_table(stretch, config, run) if stretch else ["There are no stretch rows.", ""]
    lines += heading("The project's own rows", "~")
    lines += rows_table(own, config, run) if own else ["There are none.", ""]
    if config.goals:
        lines += heading("Goals", "~")
        lines += ["A goal bounds a figure of the run or a formula of figures; signoff judges it in its "
                  "goals check.", ""]
        lines += table(["Goal", "Formula", "Value", "Limit", "Status", "View", "Run"],
                       [goal_cells(goal, config, run) for goal in config.goals])
    lines += heading("Drawn array", "~")
    if not sheet.array:
        return lines + ["The array's own sign-off, signoff/benzol_array.toml, was not run in this run.", ""]
    lines += [f"The array is also judged alone after extraction, by signoff/{sheet.array.name}.toml.", ""]
    return lines + rows_table(sheet.array.rows(), sheet.array, run)


def test_mode(sheet, out, plotted):
    run, drawn = text(sheet.run_text), sheet.config.drawn
    lines = heading("Test mode", "-")
    lines += ["In test mode (TM high) SX and SD must stay open. The measurement oscillator then charges "
              "through the on-chip string of four R_ref units, so the N = 5 code is near 4·2^5 = 128.", ""]
    analog = [(where, value) for where, _, value in sheet.testmode if value is not None]
    if analog:
        nominal = ", ".join(f"{value:.2f} {where}" for where, value in analog if " sample " not in where)
        samples = [value for where, value in analog if " sample " in where]
        sentence = (f"Beside the code, each test-mode run prints 32·T_meas/T_ref from its own clocks "
                    f"({block_view(drawn)}, {run}).")
        if nominal:
            sentence += f" It is {nominal}."
        if len(samples) > 1:
            sentence += (f" Over the {len(samples)} mismatch samples it runs from {min(samples):.2f} "
                         f"to {max(samples):.2f} with a standard deviation of {statistics.stdev(samples):.2f}.")
        lines += [sentence, ""]
    elif sheet.testmode:
        lines += ["The test-mode runs of this run print no 32·T_meas/T_ref, so only the code is given.", ""]
    else:
        lines += ["The test-mode bench is not in this run.", ""]
    if "testmode" in plotted:
        lines += figure(out / PLOTS["testmode"],
                        "Test-mode code at N = 5 over the fixed-seed mismatch samples at typ"
                        + (" and 32·T_meas/T_ref of the same runs" if analog else "")
                        + f", with the limits of the specification. {capital(block_view(drawn))}, "
                        f"from the {run}.", out)
    lines += recorded_table(sheet, "testmode")
    sensitivity = recorded_entry(sheet, "Test-mode code against capacitance added at SX")
    if sensitivity:
        lines += [f"Capacitance added at SX moves the test-mode code by about {number(sensitivity['value'])} "
                  f"{sensitivity['unit']} ({sensitivity['view']}), since it adds to Ctot and lowers the kick "
                  "fraction together. A tester must therefore leave SX uncontacted in test mode.", ""]
    return lines


def supply(sheet):
    run, drawn, config = text(sheet.run_text), sheet.config.drawn, sheet.config
    lines = heading("Supply current and decoupling", "-")
    core = row_named(config, CORE_CURRENT_ROW)
    core_value = dict(core.nominal()).get("typ") if core else None
    rows = [["Core, both oscillators, all slices on",
             f"{number(core_value)} uA" if core_value is not None else "not measured",
             f"current bench on transistors ({block_view(drawn)}), sensor current excluded", run]]
    logic_row = row_figure(config, "flow.logic_current_ua")
    goal = next((g for g in config.goals if CORE_CURRENT_ROW in (g.terms() or [])
                 and logic_row and logic_row.name in g.terms()), None)
    if sheet.flow:
        logic = sheet.flow["logic_current_ua"]
        rows += [["Logic, benzol_ctrl", f"{number(logic)} uA",
                  "OpenROAD's report_power on the routed block at typical "
                  f"({number(sheet.flow['logic_power_uw'])} uW), with the activity of {GATE_LEVEL}", run]]
    if goal:
        rows += [["IP, core and logic", f"{number(round(goal.value, 6))} uA" if goal.value is not None
                  else "not measured", f"the goal {literal(goal.figure)}, {literal(goal.formula)}", run]]
    lines += table(["Part", "Current at 1 MOhm, typ", "How", "Run"], rows)
    if not sheet.flow:
        lines += ["The logic's flow was not run in this run, so its power is not given and the core's "
                  "current stands alone.", ""]
    sentences = []
    if sheet.flow and logic_row and logic_row.high is not None:
        side = "within" if sheet.flow["logic_current_ua"] <= logic_row.high else "over"
        sentences.append(f"The logic's current is {side} its own budget of {number(logic_row.high)} uA "
                         f"(row {literal(logic_row.name)}, {logic_row.status}"
                         + (", pending" if logic_row.pending else "") + ").")
    if goal and goal.value is not None and goal.high is not None:
        side = "within" if goal.value <= goal.high else "over"
        sentences.append(f"The IP's current, core and logic together, is {side} the {number(goal.high)} uA "
                         f"of its goal (goals check: {goal.status}" + (", pending" if goal.pending else "") + ").")
    elif core_value is not None and core and core.high is not None and sheet.flow:
        total = core_value + sheet.flow["logic_current_ua"]
        side = "within" if total <= core.high else "above"
        sentences.append(f"The sum, {number(round(total, 6))} uA, is {side} the {number(core.high)} uA that "
                         "the specification sets for the interface current.")
    if sentences:
        lines += [" ".join(sentences), ""]
    lines += ["Each rising clock edge charges the kick node B from VDD within a nanosecond, and the "
              "drive edge adds a smaller charge. The two oscillators run freely, so both kick edges can "
              "land together, and the on-chip decoupling is set by that charge, not by the edge rate.", ""]
    return lines + recorded_table(sheet, "supply")


def logic(sheet):
    run = text(sheet.run_text)
    lines = heading("Conversion logic", "-")
    lines += ["A window in which TM or SL changes is void: the logic stores nothing and DONE does not "
              "toggle, and the next window takes the new mode.", ""]
    stall = recorded_entry(sheet, "Stalled measurement period that sets OVF")
    if stall:
        lines += [f"A measurement period that stalls, with no CKM edge for {number(stall['value'])} "
                  f"{stall['unit']} ({stall['view']}), sets OVF on that window's result at every N, so the "
                  "result is flagged even where its count stays in range.", ""]
    watchdog = recorded_entry(sheet, "Watchdog time-out, CKM quiet")
    if watchdog and sheet.models:
        periods = watchdog["value"]
        times = by_corner(((c, round(periods * m.periods["t_ref"], 2)) for c, m in sheet.models.items()), "s")
        if isinstance(periods, int) and periods > 0 and periods & (periods - 1) == 0:
            periods = f"2^{periods.bit_length() - 1}"
        lines += [f"If CKM stays quiet for {number(periods)} reference periods, for example with an open "
                  "sensor, the logic stores COUNT = 2^20 - 1 with OVF and toggles DONE. With T_ref of the "
                  f"model bench's block runs that is {times} ({run}). The late end of that window is then "
                  "dropped, so the converter recovers by itself once the clock returns.", ""]
    if sheet.logic:
        figures = sheet.logic
        lines += [f"The self-checking logic bench runs {number(figures['cases'])} cases around the model "
                  f"(RTL and model in Icarus, {run}), with {number(figures['failures'])} failures; the reset "
                  f"test leaves {number(figures['reset_unknowns'])} outputs unknown in its four clock orders.", ""]
    lines += recorded_table(sheet, "logic")
    lines += ["The counter's first stage and the synchronisers see every CKR edge; the counter's upper "
              "stages and the window events run on clocks gated from CKR, which keeps the logic's "
              "current low.", ""]
    if not sheet.flow:
        return lines + ["The stock OpenROAD flow of the logic was not run in this run, so its area, timing "
                        "and power are not given.", ""]
    flow = sheet.flow
    figures = (
        ("Routing violations", number(flow["violations"])),
        ("DRC errors", number(flow["drc_errors"])),
        ("Antenna violations", number(flow["antenna_violations"])),
        ("Setup slack, slow / fast, 5 % derate",
         f"{number(flow['setup_slack_slow_ns'])} / {number(flow['setup_slack_fast_ns'])} ns"),
        ("Hold slack, slow / fast, 5 % derate",
         f"{number(flow['hold_slack_slow_ns'])} / {number(flow['hold_slack_fast_ns'])} ns"),
        ("Register and latch pins without a clock", number(flow["unclocked_endpoints"])),
        ("Timing endpoints without a constraint", number(flow["unconstrained_endpoints"])),
        ("Logic bench on the routed netlist, failures",
         f"{number(flow['netlist_failures'])} of {number(flow['netlist_cases'])} cases"),
        ("Cells", number(flow["cells"])),
        ("Area", f"{number(flow['area_um2'])} um^2"),
        ("Power at the 1 MOhm clock rates", f"{number(flow['logic_power_uw'])} uW"),
        ("CPU time of the flow", f"{number(flow['cpu_seconds'])} s"))
    lines += table(["Figure", "Value", "View", "Run"],
                   [[name, text(value), BENCH_VIEWS["flow"], run] for name, value in figures])
    return lines + ["The logic bench on the routed netlist and the power run use the kit's cell models with "
                    "0.1 ns from clock to output on the sequential cells, not zero delay.", ""]


def layout(sheet, out):
    lines = heading("Layout", "-")
    lines += ["benzol_array holds the capacitors and resistors of both oscillators. The sixteen 2.5 pF "
              "units form a 4 x 4 Latin square inside a ring of dummies, and the eight resistor units "
              "lie in one row below it with the test string and R_ref interdigitated. The picture is "
              "made by ``python3 layout/benzol_array.py --png FILE`` from build/layout/benzol_array.gds.", ""]
    lines += [f".. image:: {os.path.relpath(LAYOUT_PICTURE, out)}", "   :width: 400px", ""]
    return lines + recorded_table(sheet, "layout")


def not_yet(sheet):
    rows = [[literal(key), text(reason)] for key, reason in sheet.pending if ":" in key]
    parts = [[literal(key), text(reason)] for key, reason in sheet.pending if ":" not in key]
    lines = heading("Not yet met or built", "-")
    lines += ["These lines stand on the pending list, signoff/pending, at the time of this datasheet.", ""]
    lines += heading("Rows not met", "~")
    lines += table(["Row", "State"], rows) if rows else ["None.", ""]
    lines += heading("Parts not built", "~")
    return lines + (table(["Part", "State"], parts) if parts else ["None.", ""])


def render(sheet, out, plotted):
    """The datasheet's text; plotted names the plots that were drawn into out."""
    lines = [f".. Generated by `make datasheet` from `{GENERATOR}`; do not edit by hand.",
             f".. Figures from the {sheet.run_text}; recorded figures from doc/datasheet_recorded.toml.", ""]
    lines += ["=" * 22, "benzol-count datasheet", "=" * 22, ""]
    lines += introduction(sheet)
    lines += pins(sheet)
    lines += conditions(sheet)
    lines += transfer(sheet, out, plotted)
    lines += sensor_capacitance(sheet)
    lines += results(sheet)
    lines += test_mode(sheet, out, plotted)
    lines += supply(sheet)
    lines += logic(sheet)
    lines += layout(sheet, out)
    lines += not_yet(sheet)
    return "\n".join(lines).rstrip() + "\n"


# Plots

def plot_code(sheet, path):
    import matplotlib.pyplot as plt
    figure_, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0), dpi=100)
    for corner, m in sheet.models.items():
        r = [point[0] for point in m.sweep]
        line, = top.loglog(r, [point[2] for point in m.sweep], label=corner)
        colour = line.get_color()
        bottom.semilogx(r, [m.error(point) for point in m.sweep], color=colour, linewidth=0.8)
        bottom.plot([point[0] for point in m.linearity], [m.error(point) for point in m.linearity], "o",
                    color=colour, markersize=3.5)
        bottom.plot([m.fifty[0]], [m.error(m.fifty)], "s", color=colour, markersize=4)
        bottom.plot([point[0] for point in m.one.linearity], [m.error(point) for point in m.one.linearity],
                    "o", color=colour, markersize=4, markerfacecolor="none", markeredgewidth=0.8)
    for row in sheet.config.rows():
        if row.figure == "model.lin_err_pct" and row.high is not None:
            bottom.hlines([-row.high, row.high], 10e3, 10e6, colors="grey", linestyles="dashed", linewidth=0.8)
        if row.figure == "model.err_50m_pct" and row.high is not None:
            bottom.hlines([-row.high, row.high], 10e6, 50e6, colors="grey", linestyles="dotted", linewidth=0.8)
    top.set_ylabel(f"code, N = {model.MONOTONIC_N}")
    bottom.set_ylabel("error (%)")
    bottom.set_xlabel("R_sens (Ohm)")
    top.legend(fontsize=8)
    top.set_title(f"Model, {sheet.run_text}", fontsize=9)
    for axes in (top, bottom):
        axes.grid(True, which="major", linewidth=0.4)
    save(figure_, path)


def plot_period(sheet, path):
    import matplotlib.pyplot as plt
    figure_, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner, m in sheet.models.items():
        r = [ohms for _, ohms in PERIOD_POINTS]
        line, = axes.loglog(r, [m.periods[key] * 1e6 for key, _ in PERIOD_POINTS], "o-", label=corner,
                            markersize=4)
        colour = line.get_color()
        axes.axhline(m.periods["t_ref"] * 1e6, color=colour, linestyle="dashed", linewidth=0.8)
        axes.plot([1e6], [m.figures["t_model_1m_us"]], "x", color=colour, markersize=8)
    axes.set_xlabel("R_sens (Ohm)")
    axes.set_ylabel("period (us)")
    axes.set_title(f"Block runs, {block_view(sheet.config.drawn)}, {sheet.run_text}", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, which="major", linewidth=0.4)
    save(figure_, path)


def plot_testmode(sheet, path):
    import matplotlib.pyplot as plt
    from matplotlib.ticker import MaxNLocator
    samples = [(int(where.split(" sample ")[1]), code, analog) for where, code, analog in sheet.testmode
               if " sample " in where]
    figure_, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.plot([s for s, _, _ in samples], [code for _, code, _ in samples], "o", label="code")
    if samples and samples[0][2] is not None:
        axes.plot([s for s, _, _ in samples], [analog for *_, analog in samples], "x",
                  label="32·T_meas/T_ref")
    limits = [row for row in sheet.config.rows() if row.bench == "testmode" and row.samples]
    for row in limits:
        for bar in (row.low, row.high):
            if bar is not None:
                axes.axhline(bar, color="grey", linestyle="dashed", linewidth=0.8)
                axes.annotate(number(bar, 7), (0.01, bar), xycoords=("axes fraction", "data"), fontsize=8,
                              va="bottom")
        if row.low is not None and row.high is not None:
            axes.set_ylim(row.low - 0.5, row.high + 0.5)
    axes.axhline(128, color="grey", linestyle="dotted", linewidth=0.8)
    axes.xaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("N = 5 code")
    axes.set_title(f"Test mode, typ, {block_view(sheet.config.drawn)}, {sheet.run_text}", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.4)
    save(figure_, path)


def save(figure_, path):
    import matplotlib.pyplot as plt
    figure_.tight_layout()
    figure_.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure_)


def draw(sheet, out):
    """The plots that the run's figures allow; their names."""
    import matplotlib
    matplotlib.use("Agg")
    drawn = []
    if sheet.models:
        plot_code(sheet, out / PLOTS["code"])
        plot_period(sheet, out / PLOTS["period"])
        drawn += ["code", "period"]
    if any(" sample " in where for where, *_ in sheet.testmode):
        plot_testmode(sheet, out / PLOTS["testmode"])
        drawn.append("testmode")
    return drawn


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run-dir", default="build/signoff/benzol", help="the whole sign-off run's folder")
    parser.add_argument("--out", default="doc", help="folder for datasheet.rst and its plots")
    parser.add_argument("--run", help="the run's commit, when the run folder has no run.txt beside it")
    parser.add_argument("--config", default=ROOT / "signoff" / "benzol.toml")
    parser.add_argument("--array-config", default=ROOT / "signoff" / "benzol_array.toml")
    parser.add_argument("--array-dir", help="the array's sign-off run; default benzol_array beside --run-dir")
    parser.add_argument("--pending", default=ROOT / "signoff" / "pending")
    parser.add_argument("--recorded", default=ROOT / "doc" / "datasheet_recorded.toml")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        sheet = collect(args.run_dir, args.run, args.config, args.array_config, args.array_dir,
                        args.pending, args.recorded)
        out.mkdir(parents=True, exist_ok=True)
        plotted = draw(sheet, out)
        (out / "datasheet.rst").write_text(render(sheet, out, plotted))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: {out / 'datasheet.rst'} from the {sheet.run_text}; plots {', '.join(PLOTS[p] for p in plotted) or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
