import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benzol import logic

ROOT = Path(__file__).resolve().parents[1]
FAILED = ("start_low_mid_window", "saturation_50m_n11", "settings_10k_n4", "stall_mid_window_n15")


def bench_log(verdicts=None, cases=None, failures=None):
    verdicts = verdicts or {name: "FAIL" if name in FAILED else "pass" for name in logic.CASES}
    lines = []
    for name, verdict in verdicts.items():
        if verdict == "FAIL":
            lines.append(f"  {name}: COUNT 12, expected 45.000 for N = 2")
        lines.append(f"case {name}: {verdict}")
    failed = [name for name, verdict in verdicts.items() if verdict == "FAIL"]
    lines.append(f"cases = {len(verdicts) if cases is None else cases}")
    lines.append(f"failures = {len(failed) if failures is None else failures}")
    lines.append("failed cases: " + " ".join(failed))
    return "\n".join(lines) + "\n"


def reset_log(listed=None, reported=None):
    listed = listed if listed is not None else {"ckm_first": "DONE", "ckr_first": "DONE NC", "both": "none",
                                                "neither": "none"}
    lines = [f"reset {order}: {names}" for order, names in listed.items()]
    lines.append(f"reset_unknowns = {2 if reported is None else reported}")
    return "\n".join(lines) + "\n"


def test_bench_known_answer():
    result = logic.parse_bench(bench_log())
    assert result["cases"] == len(logic.CASES) == 32
    assert result["failures"] == 4
    assert result["failed"] == list(FAILED)


def test_bench_case_names_unique():
    assert len(set(logic.CASES)) == len(logic.CASES)


def test_bench_cases_match_the_testbench():
    # every case the testbench opens is listed, in its order, and nothing else
    text = (ROOT / logic.BENCH).read_text()
    assert tuple(re.findall(r'begin_case\("(\w+)"\)', text)) == logic.CASES


def test_bench_all_pass():
    verdicts = {name: "pass" for name in logic.CASES}
    assert logic.parse_bench(bench_log(verdicts))["failures"] == 0


@pytest.mark.parametrize("text", [
    "",
    bench_log().replace("case n0_10k: pass\n", ""),
    bench_log().replace("case stall_last_period_n9: pass\n", ""),
    bench_log().replace("failures = 4\n", ""),
    bench_log().replace("cases = 32\n", ""),
    bench_log(failures=0),
    bench_log(failures=3),
    bench_log(cases=31),
    bench_log().replace("case settings_10k_n4: FAIL", "case settings_10k_n4: fail"),
    bench_log() + "case steady_10k_n15: pass\n",
    bench_log() + "case steady_10k_n16: pass\n",
    bench_log().replace("case n0_10k: pass", "case n0_10k: passed"),
    bench_log().replace("failures = 4", "failures = four"),
    bench_log() + "case n0_10k: pass\n",
    bench_log() + "case n0_1k: pass\n",
])
def test_bench_missing_or_garbled(text):
    with pytest.raises(ValueError):
        logic.parse_bench(text)


def test_reset_known_answer():
    result = logic.parse_reset(reset_log())
    assert result["reset_unknowns"] == 2
    assert result["orders"]["ckr_first"] == {"DONE", "NC"}
    assert result["orders"]["both"] == set()


def test_reset_union_in_both_orders():
    # the same outputs unknown in two orders count once, whichever order lists more
    first = {"ckm_first": "COUNT PREV DIFF", "ckr_first": "COUNT", "both": "none", "neither": "none"}
    second = {"ckm_first": "COUNT", "ckr_first": "COUNT PREV DIFF", "both": "none", "neither": "none"}
    assert logic.parse_reset(reset_log(first, 3))["reset_unknowns"] == 3
    assert logic.parse_reset(reset_log(second, 3))["reset_unknowns"] == 3


def test_reset_clean():
    clean = {order: "none" for order in logic.ORDERS}
    assert logic.parse_reset(reset_log(clean, 0))["reset_unknowns"] == 0


@pytest.mark.parametrize("text", [
    "",
    reset_log().replace("reset neither: none\n", ""),
    reset_log().replace("reset_unknowns = 2\n", ""),
    reset_log(reported=0),
    reset_log(reported=1),
    reset_log().replace("reset both: none", "reset both:"),
    reset_log().replace("DONE NC", "DONE CLK"),
    reset_log().replace("reset_unknowns = 2", "reset_unknowns = x"),
    reset_log() + "reset both: none\n",
    reset_log().replace("reset neither", "reset sideways"),
])
def test_reset_missing_or_garbled(text):
    with pytest.raises(ValueError):
        logic.parse_reset(text)


def test_missing_model_fails(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    run = subprocess.run([sys.executable, "-m", "benzol.logic", "--model", str(tmp_path / "no_model")],
                         cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "run")},
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "failures =" not in run.stdout
    assert "benzol_osc.sv is missing" in run.stderr


def test_broken_bench_fails(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    model = tmp_path / "model"
    model.mkdir()
    (model / "benzol_osc.sv").write_text("module benzol_osc (input logic en;\nendmodule\n")
    run = subprocess.run([sys.executable, "-m", "benzol.logic", "--model", str(model)],
                         cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "run")},
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "failures =" not in run.stdout
    assert "iverilog failed" in run.stderr


def test_reset_registers_are_known_names():
    listed = {order: "none" for order in logic.ORDERS}
    listed["both"] = "mode_sticky count_high"
    assert logic.parse_reset(reset_log(listed, 2))["orders"]["both"] == {"mode_sticky", "count_high"}


def test_reset_names_are_the_benchs_own():
    names = re.findall(r'^\s+(?:\d+|default): return "(\w+)";', (ROOT / logic.RESET_BENCH).read_text(), re.M)
    order_names = ("ckm_first", "ckr_first", "both", "neither")
    assert [name for name in names if name not in order_names] == list(logic.OUTPUTS + logic.REGISTERS)
