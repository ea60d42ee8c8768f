import io
import json
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import docutils.core
import pytest

from benzol import datasheet
from benzol.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "datasheet"
CONFIG = CASE / "config" / "benzol.toml"
ARRAY_CONFIG = CASE / "config" / "benzol_array.toml"
PENDING = CASE / "pending"
RUN = "sign-off run of commit abc1234"


def options(run_dir, out, *more):
    return ["--run-dir", str(run_dir), "--out", str(out), "--config", str(CONFIG),
            "--array-config", str(ARRAY_CONFIG), "--pending", str(PENDING), *more]


def collect(run_dir=CASE / "run" / "benzol", **settings):
    settings = dict(config=CONFIG, array_config=ARRAY_CONFIG, pending=PENDING) | settings
    return datasheet.collect(run_dir, **settings)


def sheet_text(run_dir=CASE / "run" / "benzol", out=CASE, **settings):
    return datasheet.render(collect(run_dir, **settings), Path(out), [])


@pytest.fixture
def run_copy(tmp_path):
    """The case's run folders beside a run.txt, to be changed by a test."""
    shutil.copytree(CASE / "run", tmp_path / "run")
    return tmp_path / "run" / "benzol"


def tables(text):
    """Every list-table of the text as a list of rows of cells, the header first."""
    found = []
    for block in text.split(".. list-table::")[1:]:
        rows = []
        for line in block.splitlines()[1:]:
            if line.startswith("   * - "):
                rows.append([line[7:]])
            elif line.startswith("     - "):
                rows[-1].append(line[7:])
            elif line and not line.startswith("   "):
                break
        found.append(rows)
    return found


def row_of(text, first, column=None):
    """{column: cell} of the table row whose first cell starts with first, in a table that has
    the column if one is named."""
    for rows in tables(text):
        if column and column not in rows[0]:
            continue
        for row in rows[1:]:
            if row[0].startswith(first):
                return dict(zip(rows[0], row))
    raise AssertionError(f"no table row {first!r}")


# Rows, corners, views and the run

def test_figure_lands_in_its_row_and_corner():
    text = sheet_text()
    row = row_of(text, "Period ratio T(2 MOhm)/T(20 kOhm), transistors")
    assert row["typ"] == "98.8"
    assert row["slow"] == "97.6"
    assert row["Limit"] == "97 to 103"
    assert row["Status"] == "met"
    assert row["View"] == "schematic, array extracted"
    assert row["Run"] == RUN
    current = row_of(text, "Interface current at 1 MOhm, all slices on")
    assert (current["typ"], current["slow"], current["Limit"]) == ("19", "n/a", "at most 20 uA")


def test_views_of_model_flow_and_array_rows():
    text = sheet_text()
    assert row_of(text, "Worst code error against the ideal ratio")["View"] == "model"
    assert row_of(text, "Routing violations")["View"] == "stock OpenROAD flow, routed"
    assert row_of(text, "Test-mode time-constant error")["View"] == "extracted"
    assert row_of(text, "Test-mode time-constant error")["Worst"] == "-0.45 at slow"


def test_worst_in_both_orders():
    # two-sided limits: the nearer side counts, in either order of the corners
    assert datasheet.worst([("typ", 102.5), ("slow", 97.6)], 97, 103) == ("typ", 102.5)
    assert datasheet.worst([("slow", 97.6), ("typ", 102.5)], 97, 103) == ("typ", 102.5)
    assert datasheet.worst([("typ", 98.8), ("slow", 97.6)], 97, 103) == ("slow", 97.6)
    assert datasheet.worst([("slow", 97.6), ("typ", 98.8)], 97, 103) == ("slow", 97.6)
    # one-sided, and a figure past its limit
    assert datasheet.worst([("typ", 1.0), ("slow", 1.5)], None, 5) == ("slow", 1.5)
    assert datasheet.worst([("slow", 1.5), ("typ", 1.0)], None, 5) == ("slow", 1.5)
    assert datasheet.worst([("typ", 7.9), ("slow", 6.1)], 6, None) == ("slow", 6.1)
    assert datasheet.worst([("typ", 95.4), ("slow", 97.5)], 97, 103) == ("typ", 95.4)
    assert datasheet.worst([], 97, 103) is None


def test_least_and_greatest_in_both_orders():
    assert datasheet.spread([("a", 128.0), ("b", 127.0)]) == (127.0, 128.0)
    assert datasheet.spread([("b", 127.0), ("a", 128.0)]) == (127.0, 128.0)


def test_worst_printed_where_it_falls():
    text = sheet_text()
    # the worst is at slow in one row and at typ in the other
    assert row_of(text, "Period ratio T(2 MOhm)/T(20 kOhm), transistors")["Worst"] == "97.6 at slow"
    assert row_of(text, "Period ratio T(2 MOhm)/T(20 kOhm) with one slice")["Worst"] == "95.4 at typ"
    assert row_of(text, "Worst code error")["Worst"] == "2.344 at typ"
    assert row_of(text, "Code error against the ideal ratio at 50 MOhm")["Worst"] == "1.5 at slow"
    samples = row_of(text, "N=5 test-mode code over 2")
    assert samples["Mismatch samples"] == "127 to 128 in 2 at typ"
    assert samples["Worst"] == "127 at typ sample 2"
    assert samples["Limit"] == "125.44 to 130.56"
    assert samples["typ"] == "n/a"


def test_row_without_figure_is_not_measured(run_copy):
    text = sheet_text()
    flow = row_of(text, "Routing violations")
    assert flow["typ"] == "not measured"
    assert flow["Worst"] == "not measured"
    assert flow["Status"] == "not measured, pending"
    assert flow["slow"] == "n/a"
    # a corner of the row that the run did not give
    values = run_copy / "spec" / "values.csv"
    values.write_text(values.read_text().replace("period_ratio,slow,97.6,,schematic\n", ""))
    row = row_of(sheet_text(run_copy), "Period ratio T(2 MOhm)/T(20 kOhm), transistors")
    assert row["slow"] == "not measured"
    assert row["Worst"] == "98.8 at typ"


def test_stretch_and_own_rows_apart():
    text = sheet_text()
    stretch = text.split("Stretch rows\n")[1].split("The project's own rows\n")[0]
    assert "one slice on (stretch)" in stretch
    assert row_of(stretch, "Interface current at 1 MOhm, one slice on")["Status"] == "missed"
    own = text.split("The project's own rows\n")[1].split("Drawn array\n")[0]
    assert row_of(own, "Period ratio T(2 MOhm)/T(20 kOhm) with one slice")["Status"] == "missed, pending"


def test_pending_lines_all_listed():
    text = sheet_text()
    part = text.split("Not yet met or built\n")[1]
    for line in PENDING.read_text().splitlines():
        key, reason = line.split(None, 1)
        assert f"``{key}``" in part
        assert reason.replace("_", "\\_") in part or reason in part


def test_run_named_in_every_table_of_run_figures():
    text = sheet_text()
    assert text.count(RUN) > 10
    assert "(2026-12-25, 8 cores)" in text


# Model and block runs

def test_model_errors_against_the_ideal_ratio():
    sheet = collect()
    typ, slow = sheet.models["typ"], sheet.models["slow"]
    # 100 at 10 kOhm against 1024 * 10 kOhm / 100 kOhm = 102.4
    assert typ.error(typ.linearity_worst()) == pytest.approx(-2.34375)
    assert typ.linearity_worst()[0] == 10e3
    # 80283 at 10 MOhm against 1024 * 10 MOhm / 125 kOhm = 81920
    assert slow.error(slow.linearity_worst()) == pytest.approx(100 * (80283 / 81920 - 1))
    assert slow.linearity_worst()[0] == 10e6
    assert slow.error(slow.fifty) == pytest.approx(-1.5)
    text = sheet_text()
    assert row_of(text, "typ", "Worst error, 10 kOhm to 10 MOhm")["Worst error, 10 kOhm to 10 MOhm"] == "-2.344 % at 10 kOhm"
    assert row_of(text, "slow", "Worst error, 10 kOhm to 10 MOhm")["Worst error, 10 kOhm to 10 MOhm"] == "-1.998 % at 10 MOhm"


def test_model_codes_that_disagree_with_the_row_fail(run_copy):
    values = run_copy / "spec" / "values.csv"
    values.write_text(values.read_text().replace("model_linearity,typ,2.344", "model_linearity,typ,1.172"))
    with pytest.raises(DatasheetError, match="the codes give 2.344"):
        collect(run_copy)


def test_r_ref_in_ohm_fails(run_copy):
    log = run_copy / "spec" / "model" / "slow" / "command.log"
    log.write_text(log.read_text().replace("r_ref_kohm = 125", "r_ref_kohm = 125000"))
    with pytest.raises(DatasheetError, match="model at slow"):
        collect(run_copy)


def test_block_periods_and_watchdog():
    text = sheet_text()
    row = row_of(text, "slow", "T_ref (us)")
    assert row["1 MOhm (us)"] == "31.2" and row["T_ref (us)"] == "4"
    # 2^20 reference periods of 2.5 us and 4 us
    assert "2.62 s typ, 4.19 s slow" in text


@pytest.mark.parametrize("file, change", [
    ("model/typ/icarus.log", lambda text: text.replace("end\n", "")),
    ("model/typ/icarus.log", lambda text: text.replace("code 5.000000e+07 10 506880 0\nstep", "step")),
    ("model/slow/periods.log", lambda text: text.replace("t_ref = 4E-06", "t_ref = abc")),
    ("model/slow/command.log", lambda text: text.replace("lin_n = 10\n", "")),
])
def test_garbled_model_logs_fail(run_copy, file, change):
    path = run_copy / "spec" / file
    path.write_text(change(path.read_text()))
    with pytest.raises(DatasheetError):
        collect(run_copy)


def test_missing_model_log_fails(run_copy):
    (run_copy / "spec" / "model" / "slow" / "periods.log").unlink()
    with pytest.raises(DatasheetError, match="periods.log is missing"):
        collect(run_copy)


# One slice (SL = 000)

def test_one_slice_range_per_corner():
    sheet = collect()
    assert sheet.models["typ"].linear_from == 10e3
    assert sheet.models["slow"].linear_from == pytest.approx(21.4e3)
    # 85 at 10 kOhm against 1024 * 10 kOhm / 125 kOhm = 81.92
    slow = sheet.models["slow"]
    assert slow.error(slow.linearity_worst(slow.one)) == pytest.approx(100 * (85 / 81.92 - 1))
    text = sheet_text()
    typ = row_of(text, "typ", "Within 3 %")
    assert typ["Within 3 %"] == "10 kOhm to 10 MOhm, the whole range"
    assert typ["Worst error, 10 kOhm to 10 MOhm"] == "+2.539 % at 10 kOhm"
    assert row_of(text, "slow", "Within 3 %")["Within 3 %"] == "21.4 kOhm to 10 MOhm"
    assert "misses it at 10 kOhm at slow" in text
    assert "below 21.4 kOhm, use four slices (SL = 111)" in text
    assert "4.2 ns typ, 8.4 ns slow, against 1.9 ns typ, 4.1 ns slow with four slices" in text
    own = text.split("The project's own rows\n")[1].split("Goals\n")[0]
    assert row_of(own, "Worst code error against the ideal ratio, 10 kOhm to 10 MOhm, one slice")["Worst"] == "3.76 at slow"
    assert row_of(own, "Code error against the ideal ratio at 50 MOhm, one slice")["Worst"] == "1.5 at slow"


@pytest.mark.parametrize("typ_low, slow_low, worst", [(10, 21.4, "21.4 kOhm"), (30, 21.4, "30 kOhm")])
def test_one_slice_condition_takes_the_highest_start(run_copy, typ_low, slow_low, worst):
    # both orders: the highest start of the range at either corner
    for corner, low in (("typ", typ_low), ("slow", slow_low)):
        log = run_copy / "spec" / "model" / corner / "command.log"
        text = log.read_text()
        log.write_text(text.replace(f"lin_low_one_kohm = {10 if corner == 'typ' else 21.4}",
                                    f"lin_low_one_kohm = {low}"))
    row = row_of(sheet_text(run_copy), "Sensor resistance with one slice")
    assert row["Value"].startswith(f"{worst} to 10 MOhm over the corners")
    assert row["Value"].endswith(f"({number_k(typ_low)} typ, {number_k(slow_low)} slow)")


def number_k(value):
    return f"{value:g} kOhm"


def test_all_corners_meet_with_one_slice(run_copy):
    edit(run_copy / "spec" / "model" / "slow" / "command.log", ("lin_low_one_kohm = 21.4", "lin_low_one_kohm = 10"))
    text = sheet_text(run_copy)
    assert "still meets the 3 % of the linearity row from 10 kOhm to 10 MOhm at every corner" in text


def test_one_slice_row_unlike_its_codes_fails(run_copy):
    edit(run_copy / "spec" / "values.csv", ("model_linearity_one,slow,3.76", "model_linearity_one,slow,3.5"))
    with pytest.raises(DatasheetError, match="row model_linearity_one has 3.5"):
        collect(run_copy)


def test_one_slice_printed_figure_unlike_its_codes_fails(run_copy):
    edit(run_copy / "spec" / "model" / "typ" / "command.log", ("lin_worst_one_kohm = 10", "lin_worst_one_kohm = 20"))
    with pytest.raises(DatasheetError, match="worst at 10 kOhm"):
        collect(run_copy)


def test_one_slice_range_outside_the_points_fails(run_copy):
    edit(run_copy / "spec" / "model" / "typ" / "command.log", ("lin_low_one_kohm = 10", "lin_low_one_kohm = 10400"))
    with pytest.raises(DatasheetError, match="lin_low_one_kohm = 10400"):
        collect(run_copy)


def test_missing_one_slice_codes_fail(run_copy):
    (run_copy / "spec" / "model" / "slow" / "icarus_one.log").unlink()
    with pytest.raises(DatasheetError, match="icarus_one.log is missing"):
        collect(run_copy)


def test_model_log_without_one_slice_figures_fails(run_copy):
    edit(run_copy / "spec" / "model" / "slow" / "command.log", ("n_50m_one = 10\n", ""))
    with pytest.raises(DatasheetError, match="n_50m_one missing"):
        collect(run_copy)


def test_retry_log_replaces_the_fifty_mega_point(run_copy):
    folder = run_copy / "spec" / "model" / "typ"
    edit(folder / "icarus.log", ("code 5.000000e+07 10 506880 0\nstep", "code 5.000000e+07 11 1048575 1\nstep"))
    (folder / "icarus_retry.log").write_text("code 5.000000e+07 10 506880 0\nend\n")
    assert collect(run_copy).models["typ"].fifty == (50e6, 10, 506880, 0)


def test_linearity_limit_unlike_the_model_fails(tmp_path):
    config = tmp_path / "benzol.toml"
    limits = tmp_path / "limits.toml"
    limits.write_text((CASE / "config" / "limits.toml").read_text().replace(
        'figure = "model.lin_err_pct"\nmax = 3', 'figure = "model.lin_err_pct"\nmax = 2.5'))
    config.write_text(CONFIG.read_text().replace('include = "tests/cases/datasheet/config/limits.toml"',
                                                 f'include = "{limits}"'))
    with pytest.raises(DatasheetError, match="one-slice range against 3 %"):
        collect(config=config)


# Sensor capacitance

def test_capacitance_shifts_from_the_recorded_periods():
    recorded = datasheet.read_recorded(ROOT / "doc" / "datasheet_recorded.toml")
    schematic, model = recorded["capacitance"]
    figures = datasheet.capacitance_figures(schematic)
    # the sensor_cap deck printed -6.8454, -7.13447 and -1.09136 from the same periods
    assert figures["per_pf_10k"] == pytest.approx(-6.8454, abs=1e-3)
    assert figures["per_pf_1m"] == pytest.approx(-7.13447, abs=1e-3)
    assert figures["ratio_pct"] == pytest.approx(-1.09136, abs=1e-3)
    assert figures["first_10k"] == pytest.approx(-6.11064, abs=1e-3)
    figures = datasheet.capacitance_figures(model)
    assert (round(figures["per_pf_10k"], 2), round(figures["per_pf_1m"], 2), round(figures["ratio_pct"], 2)) \
        == (-6.87, -7.09, -0.84)
    text = sheet_text()
    row = row_of(text, "Period shift per pF over 0 to 3 pF, 1 MOhm")
    assert (row["Transistors, schematic"], row["Model"]) == ("-7.13 %", "-7.09 %")
    assert row_of(text, "Period at 10 kOhm, Cs")["Transistors, schematic"] == "290.604 / 272.846 / 230.925"
    assert "falls by about 7 % per pF" in text
    assert row_of(text, "Sensor's own capacitance")["Value"] == "the code falls by about 7 % per pF"
    assert row_of(text, "model", "Run")["Run"].startswith("python3 -m benzol.model --rsens R --cs C")


@pytest.mark.parametrize("old, new, says", [
    ("cs_pf = [0, 1, 3]", "cs_pf = [1, 2, 3]", "must rise from 0"),
    ("period_1m_us = [28.4858, 26.6697, 22.3888]", "period_1m_us = [28.4858, 26.6697]", "one length"),
    ('period_10k_ns = [290.604, 272.846, 230.925]', 'period_10k_ns = ["290.604", 272.846, 230.925]', "numbers"),
    ('view = "model"\nrun', 'view = "schematic"\nrun', "two \\[\\[capacitance\\]\\] entries of one view"),
    ('view = "model"\nrun', 'view = "spice"\nrun', "spice"),
    ("cs_pf = [0, 1, 3]\nperiod_10k_ns = [290.604, 272.811", "period_10k_ns = [290.604, 272.811", "needs exactly"),
])
def test_garbled_capacitance_entry_fails(tmp_path, old, new, says):
    path = tmp_path / "recorded.toml"
    text = (ROOT / "doc" / "datasheet_recorded.toml").read_text()
    assert old in text, old
    path.write_text(text.replace(old, new, 1) if "model" not in old else text.replace(old, new))
    with pytest.raises(DatasheetError, match=says):
        datasheet.read_recorded(path)


# Test mode

def test_testmode_code_and_analog_figure():
    sheet = collect()
    assert sheet.testmode == [("typ sample 1", 128.0, 127.9), ("typ sample 2", 127.0, 127.2)]
    assert "from 127.20 to 127.90" in sheet_text()


def test_testmode_without_analog_figure(run_copy):
    for sample in (1, 2):
        log = run_copy / "spec" / "testmode" / f"typ_sample_{sample}" / "run.log"
        log.write_text("".join(line + "\n" for line in log.read_text().splitlines()
                               if not line.startswith("code_analog")))
    assert "print no 32·T_meas/T_ref" in sheet_text(run_copy)


def test_testmode_analog_in_one_log_only_fails(run_copy):
    log = run_copy / "spec" / "testmode" / "typ_sample_2" / "run.log"
    log.write_text(log.read_text().replace("code_analog = 127.2\n", ""))
    with pytest.raises(DatasheetError, match="some test-mode logs"):
        collect(run_copy)


# Flow and the logic's current

def edit(path, *pairs):
    text = path.read_text()
    for old, new in pairs:
        assert old in text, old
        text = text.replace(old, new)
    path.write_text(text)


def edit_report(run_dir, change):
    path = run_dir / "report.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def drop_goal_figure(data):
    for key in ("spec.logic_current", "ip_current_ua"):
        data["figures"].pop(key)
    data["checks"]["goals"]["items"][0].update(status="fail", text="spec.logic_current is missing")


def test_flow_absent_is_said(run_copy):
    shutil.rmtree(run_copy / "spec" / "flow")
    values = run_copy / "spec" / "values.csv"
    values.write_text("".join(line + "\n" for line in values.read_text().splitlines()
                              if not line.startswith(("logic_current,", "flow_unclocked,"))))
    edit_report(run_copy, drop_goal_figure)
    text = sheet_text(run_copy)
    assert "flow was not run in this run" in text
    assert "OpenROAD flow of the logic was not run in this run" in text
    assert row_of(text, "Core, both oscillators")["Current at 1 MOhm, typ"] == "19 uA"
    assert row_of(text, "IP, core and logic")["Current at 1 MOhm, typ"] == "not measured"
    goal = row_of(text, "``ip_current_ua``")
    assert (goal["Value"], goal["Status"]) == ("not measured", "missed")


def test_flow_puts_the_logic_beside_the_core():
    text = sheet_text()
    logic = row_of(text, "Logic, benzol_ctrl")
    assert logic["Current at 1 MOhm, typ"] == "0.3 uA"
    assert "OpenROAD's report_power on the routed block at typical" in logic["How"]
    assert "0.1 ns from clock to output" in logic["How"]
    assert "zero-delay" not in text and "zero delay gate" not in text
    assert row_of(text, "Core, both oscillators")["How"].startswith("current bench on transistors")
    assert row_of(text, "IP, core and logic")["Current at 1 MOhm, typ"] == "19.3 uA"
    assert "within its own budget of 0.5 uA" in text
    assert "within the 20 uA of its goal (goals check: met)" in text
    assert row_of(text, "Setup slack, slow / fast")["Value"] == "12.5 / 20.1 ns"
    assert row_of(text, "Register and latch pins without a clock", "Value")["Value"] == "0"
    assert row_of(text, "Logic bench on the routed netlist")["Value"] == "0 of 32 cases"
    assert "not run in this run" not in text


def test_goal_is_the_sum_of_core_and_logic():
    sheet = collect()
    (goal,) = sheet.config.goals
    assert goal.terms() == ["current_all_slices", "logic_current"]
    assert goal.value == pytest.approx(19.0 + 0.3)
    assert goal.status == "met" and not goal.pending
    row = row_of(sheet_text(), "``ip_current_ua``")
    assert row["Value"] == "19.3 uA"
    assert row["Limit"] == "at most 20 uA"
    assert row["Formula"] == "``spec.current_all_slices + spec.logic_current``"
    assert row["View"] == "schematic, array extracted; stock OpenROAD flow, routed, with the activity of a gate-level run"


def test_flow_negative_slack_and_current_above_the_limit(run_copy):
    edit(run_copy / "spec" / "flow" / "typ" / "command.log", ("hold_slack_fast_ns = 0.08", "hold_slack_fast_ns = -1"),
         ("logic_current_ua = 0.3", "logic_current_ua = 1.5"))
    edit(run_copy / "spec" / "values.csv", ("logic_current,typ,0.3", "logic_current,typ,1.5"))

    def over(data):
        data["figures"].update({"spec.logic_current": 1.5, "ip_current_ua": 20.5})
        data["checks"]["goals"]["items"][0].update(status="fail", text="20.5 (at most 20)")
    edit_report(run_copy, over)
    text = sheet_text(run_copy)
    assert row_of(text, "Hold slack, slow / fast")["Value"] == "0.2 / -1 ns"
    assert row_of(text, "IP, core and logic")["Current at 1 MOhm, typ"] == "20.5 uA"
    assert "over its own budget of 0.5 uA" in text
    assert "over the 20 uA of its goal (goals check: missed)" in text
    assert row_of(text, "``ip_current_ua``")["Status"] == "missed"


def test_garbled_flow_log_fails(run_copy):
    edit(run_copy / "spec" / "flow" / "typ" / "command.log", ("logic_current_ua = 0.3", "logic_current_ua = abc"))
    with pytest.raises(DatasheetError, match="logic_current_ua"):
        collect(run_copy)


def test_flow_log_without_new_figure_fails(run_copy):
    edit(run_copy / "spec" / "flow" / "typ" / "command.log", ("unclocked_endpoints = 0\n", ""))
    with pytest.raises(DatasheetError, match="unclocked_endpoints missing"):
        collect(run_copy)


def test_flow_row_against_its_log_fails(run_copy):
    edit(run_copy / "spec" / "values.csv", ("logic_current,typ,0.3", "logic_current,typ,0.4"))
    edit_report(run_copy, lambda data: data["figures"].update({"spec.logic_current": 0.4, "ip_current_ua": 19.4}))
    with pytest.raises(DatasheetError, match="row logic_current at typ is 0.4"):
        collect(run_copy)


def test_flow_rows_without_the_flow_log_fail(run_copy):
    shutil.rmtree(run_copy / "spec" / "flow")
    with pytest.raises(DatasheetError, match="flow bench's command.log is missing"):
        collect(run_copy)


# report.json and the goals

def test_goal_unlike_its_rows_fails(run_copy):
    edit_report(run_copy, lambda data: data["figures"].update({"ip_current_ua": 19.9}))
    with pytest.raises(DatasheetError, match="its rows sum to 19.3"):
        collect(run_copy)


def test_report_figure_unlike_values_fails(run_copy):
    edit_report(run_copy, lambda data: data["figures"].update({"spec.current_all_slices": 18.5}))
    with pytest.raises(DatasheetError, match="spec.current_all_slices = 18.5"):
        collect(run_copy)


@pytest.mark.parametrize("change, says", [
    (lambda data: data["checks"].pop("goals"), "no goals check"),
    (lambda data: data["checks"]["goals"].update(items=[]), "no item for ip_current_ua"),
    (lambda data: data["checks"]["goals"]["items"][0].update(status="maybe"), "status 'maybe'"),
    (lambda data: data["figures"].pop("ip_current_ua"), "met but has no figure"),
    (lambda data: data["figures"].update({"ip_current_ua": "19.3"}), "is not a number"),
    (lambda data: data.update(name="benzol_array"), "report of 'benzol_array'"),
    (lambda data: data.pop("verdict"), "expected a verdict"),
])
def test_garbled_report_fails(run_copy, change, says):
    edit_report(run_copy, change)
    with pytest.raises(DatasheetError, match=says):
        collect(run_copy)


def test_report_missing_or_unreadable_fails(run_copy):
    (run_copy / "report.json").write_text("{\"name\": \"benzol\",")
    with pytest.raises(DatasheetError, match="report.json cannot be read"):
        collect(run_copy)
    (run_copy / "report.json").unlink()
    with pytest.raises(DatasheetError, match="report.json is missing"):
        collect(run_copy)


def test_verdict_named():
    assert "whose verdict was SIGNOFF OPEN" in sheet_text()


# The logic bench

def test_logic_cases_from_its_log():
    sheet = collect()
    assert sheet.logic == {"cases": 32, "failures": 0, "reset_unknowns": 0}
    text = sheet_text()
    assert "runs 32 cases around the model" in text
    assert "2,048 to 4,096 reference periods (RTL)" in text


def test_logic_row_against_its_log_fails(run_copy):
    edit(run_copy / "spec" / "logic" / "typ" / "command.log", ("failures = 0", "failures = 2"))
    with pytest.raises(DatasheetError, match="row logic_bench at typ is 0"):
        collect(run_copy)


# Missing and garbled inputs

def run_main(argv):
    stderr = io.StringIO()
    saved, sys.stderr = sys.stderr, stderr
    try:
        code = datasheet.main(argv)
    finally:
        sys.stderr = saved
    return code, stderr.getvalue()


def test_missing_values_fails(run_copy, tmp_path):
    (run_copy / "spec" / "values.csv").unlink()
    code, said = run_main(options(run_copy, tmp_path / "out"))
    assert code != 0
    assert "values.csv is missing" in said
    assert not (tmp_path / "out" / "datasheet.rst").exists()


@pytest.mark.parametrize("line, says", [
    ("period_ratio,typ,abc,,schematic", "is not a number"),
    ("period_ratio,typ,,,schematic", "is not a number"),
    ("period_ratio,typ,98.8", "five fields"),
    ("period_ratio,hot,98.8,,schematic", "no corner"),
    ("no_such_row,typ,1,,schematic", "in no row"),
    ("current_all_slices,typ,19,mA,schematic", "unit"),
])
def test_garbled_values_line_fails(run_copy, tmp_path, line, says):
    values = run_copy / "spec" / "values.csv"
    values.write_text(values.read_text().replace("period_ratio,typ,98.8,,schematic", line))
    code, said = run_main(options(run_copy, tmp_path / "out"))
    assert code != 0
    assert says in said


def test_table_without_a_row_fails(run_copy):
    table = run_copy / "spec" / "table.md"
    table.write_text("".join(line + "\n" for line in table.read_text().splitlines()
                             if not line.startswith("| Routing violations")))
    with pytest.raises(DatasheetError, match="no line for row flow_violations"):
        collect(run_copy)


def test_missing_run_name_fails(run_copy, tmp_path):
    (run_copy.parent / "run.txt").unlink()
    code, said = run_main(options(run_copy, tmp_path / "out"))
    assert code != 0
    assert "give --run" in said
    code, said = run_main(options(run_copy, tmp_path / "out", "--run", "def5678"))
    assert code == 0, said
    assert "sign-off run of commit def5678" in (tmp_path / "out" / "datasheet.rst").read_text()


def test_run_file_without_commit_fails(run_copy):
    (run_copy.parent / "run.txt").write_text("date = 2026-12-25\n")
    with pytest.raises(DatasheetError, match="names no commit"):
        collect(run_copy)


def test_array_run_absent_is_said(run_copy):
    shutil.rmtree(run_copy.parent / "benzol_array")
    assert "was not run in this run" in sheet_text(run_copy)


# Recorded figures and pins

def test_real_configuration_and_recorded_file():
    config = datasheet.read_config(ROOT / "signoff" / "benzol.toml")
    assert config.corners == ["typ", "slow", "fast"]
    assert len(config.locked) == 24
    assert {row.name for row in config.locked if row.stretch} == {"current_one_slice", "jitter_stretch"}
    assert config.drawn == ["benzol_array"]
    assert [(goal.figure, goal.terms(), goal.high) for goal in config.goals] == \
        [("ip_current_ua", ["current_all_slices", "logic_current"], 20)]
    own = {row.name: row for row in config.own}
    assert {"model_linearity_one", "model_50m_one", "logic_current", "flow_unclocked"} <= set(own)
    # every figure the datasheet reads of the model and flow benches is one that they print
    assert {row.figure.split(".")[1] for row in config.rows() if row.bench == "model"} <= \
        set(datasheet.MODEL_KEYS) | {"period_err_pct", "monotonic", "step_diff", "monotonic_one", "step_diff_one"}
    assert {row.figure.split(".")[1] for row in config.rows() if row.bench == "flow"} <= set(datasheet.FLOW_KEYS)
    recorded = datasheet.read_recorded(ROOT / "doc" / "datasheet_recorded.toml")
    datasheet.check_pins(recorded, (ROOT / "rtl" / "benzol_ctrl.sv").read_text(),
                         (ROOT / "spice" / "benzol_core.sp").read_text())


def test_recorded_view_must_be_known(tmp_path):
    path = tmp_path / "recorded.toml"
    text = (ROOT / "doc" / "datasheet_recorded.toml").read_text()
    path.write_text(text.replace('view = "schematic"', 'view = "guess"', 1))
    with pytest.raises(DatasheetError, match="guess"):
        datasheet.read_recorded(path)


def test_pin_table_must_match_the_design():
    recorded = datasheet.read_recorded(ROOT / "doc" / "datasheet_recorded.toml")
    rtl = (ROOT / "rtl" / "benzol_ctrl.sv").read_text()
    core = (ROOT / "spice" / "benzol_core.sp").read_text()
    without_done = dict(recorded, pin=[pin for pin in recorded["pin"] if pin["name"] != "DONE"])
    with pytest.raises(DatasheetError, match="DONE"):
        datasheet.check_pins(without_done, rtl, core)
    narrow = dict(recorded, pin=[dict(pin, name="COUNT[15:0]") if pin["name"].startswith("COUNT") else pin
                                 for pin in recorded["pin"]])
    with pytest.raises(DatasheetError, match="COUNT"):
        datasheet.check_pins(narrow, rtl, core)


def test_text_escapes_inline_markup():
    assert datasheet.text("4*T_meas/T_ref") == "4\\*T_meas/T_ref"
    assert datasheet.text("flow_ and a|b") == "flow\\_ and a\\|b"


# The command, its files and plots

def png_size(path):
    head = path.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def test_command_writes_datasheet_and_plots(tmp_path):
    out = tmp_path / "doc"
    result = subprocess.run([sys.executable, "-m", "benzol.datasheet",
                             *options(CASE / "run" / "benzol", out)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    text = (out / "datasheet.rst").read_text()
    assert text.startswith(".. Generated by `make datasheet` from `python3 -m benzol.datasheet`; "
                           "do not edit by hand.")
    for name in datasheet.PLOTS.values():
        assert f".. figure:: {name}" in text
        assert png_size(out / name) == (640, 400)
        assert (out / name).stat().st_size < 60_000
    warnings = io.StringIO()
    docutils.core.publish_doctree(text, source_path=str(out / "datasheet.rst"),
                             settings_overrides={"warning_stream": warnings, "report_level": 1})
    assert warnings.getvalue() == ""
