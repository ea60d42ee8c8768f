import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from benzol import jitter

ROOT = Path(__file__).resolve().parents[1]

# (s_i/2)*T/I^2 per crossing: 2 and 0.5; (sigma_v/slope)^2: 0.0625 and 4
KNOWN = dict(s_i=2.0, sigma_v=1.0, period=2.0, i_rise=1.0, i_fall=2.0, slope_rise=4.0, slope_fall=0.5)
KNOWN_PCT = 100 * math.sqrt(6.5625) / 2


def write(folder, values):
    text = "".join(f"{name} = {value}\n" for name, value in values.items())
    (folder / jitter.FILE).write_text(text)


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "benzol.jitter"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_known_answer():
    assert jitter.jitter(KNOWN) == pytest.approx(KNOWN_PCT, rel=1e-12)


def test_factor_of_two_and_swapped_terms_change_the_answer():
    doubled = dict(KNOWN, s_i=4.0)
    swapped = dict(KNOWN, i_rise=4.0, i_fall=0.5, slope_rise=1.0, slope_fall=2.0)
    assert jitter.jitter(doubled) > 1.05 * KNOWN_PCT
    assert abs(jitter.jitter(swapped) - KNOWN_PCT) > 0.05 * KNOWN_PCT


def test_crossings_in_both_orders():
    other = dict(KNOWN, i_rise=KNOWN["i_fall"], i_fall=KNOWN["i_rise"],
                 slope_rise=KNOWN["slope_fall"], slope_fall=KNOWN["slope_rise"])
    assert jitter.jitter(other) == pytest.approx(KNOWN_PCT, rel=1e-12)


def test_oscillator_scale():
    # 1 MOhm, 21 pF: T = 28.1 us, I = 0.6 uA, dV/dt = 21.4 mV/us, sigma_v = 0.3 mV, S_i = 1e-26 A^2/Hz
    values = dict(s_i=1e-26, sigma_v=0.3e-3, period=28.1e-6, i_rise=0.6e-6, i_fall=0.6e-6,
                  slope_rise=0.6 / 28.1e-6, slope_fall=0.6 / 28.1e-6)
    charge = 0.5e-26 * 28.1e-6 / 0.36e-12
    threshold = (0.3e-3 * 28.1e-6 / 0.6) ** 2
    expected = 100 * math.sqrt(2 * (charge + threshold)) / 28.1e-6
    assert jitter.jitter(values) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(0.0713, abs=1e-3)


def test_main_prints_the_figure(tmp_path):
    write(tmp_path, KNOWN)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    line = [text for text in result.stdout.splitlines() if text.startswith("jitter_pct")]
    assert len(line) == 1
    assert float(line[0].split("=")[1]) == pytest.approx(KNOWN_PCT, rel=1e-3)


def test_missing_file_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "jitter_pct" not in result.stdout


@pytest.mark.parametrize("text", [
    "garbage\n",
    "s_i = 1e-26\nsigma_v = 3e-4\n",
    "".join(f"{k} = {v}\n" for k, v in KNOWN.items()).replace("period = 2.0", "period = -1"),
    "".join(f"{k} = {v}\n" for k, v in KNOWN.items()).replace("sigma_v = 1.0", "sigma_v = nan"),
    "".join(f"{k} = {v}\n" for k, v in KNOWN.items()).replace("i_fall = 2.0", "i_fall = 2.0x"),
])
def test_garbled_input_fails(tmp_path, text):
    (tmp_path / jitter.FILE).write_text(text)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "jitter_pct" not in result.stdout
