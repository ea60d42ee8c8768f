"""The conversion logic's handshake test in Icarus."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = [
    "reset_known",
    "10k_n0",
    "10k_n8",
    "50m_n0_n2",
    "start_low_mid_window",
    "n_change_after_done",
    "ckm_stopped_10ms",
    "first_window_after_en",
    "reset_clears",
]


@pytest.fixture(scope="module")
def icarus_log(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    image = tmp_path_factory.mktemp("rtl") / "tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(image),
         str(ROOT / "rtl/benzol_ctrl.sv"), str(ROOT / "tests/rtl/tb_benzol_ctrl.sv")],
        check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    return run.stdout


@pytest.mark.parametrize("case", CASES)
def test_case(icarus_log, case):
    verdicts = dict(re.findall(r"^case (\S+): (pass|FAIL)$", icarus_log, re.M))
    assert case in verdicts, f"case {case} did not run:\n{icarus_log}"
    assert verdicts[case] == "pass", icarus_log


def test_every_case_is_listed(icarus_log):
    ran = re.findall(r"^case (\S+): ", icarus_log, re.M)
    assert sorted(ran) == sorted(CASES)
    assert re.search(rf"^{len(CASES)} passed, 0 failed$", icarus_log, re.M)
