import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benzol import runt

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
VTH = 0.6
STEP = 0.1e-9
HALF = 2000                  # steps in a half period, 200 ns
FIGURES = {"vdd": VDD, "t_en": 0.0, "vth_4": VTH, "vth_1": VTH}


def signals(depth=0.02, back=(5, 20), hold_fall=100, hold_rise=100, runt_at=None, periods=4):
    """A clean oscillator: q2 turns every HALF steps from HALF / 2 on, Z ten steps before it and
    the clock five after. Z is then back by depth from back[0] to back[1] steps after the turn,
    and the delayed clock d follows hold_fall steps after the turn for a falling clock and
    hold_rise steps for a rising one."""
    count = periods * 2 * HALF
    index = np.arange(count)
    time = index * STEP
    edges = np.arange(HALF // 2, count, HALF)
    state = np.zeros(count)
    for e in edges:
        state[index >= e] = 1 - state[index >= e]
    late = np.zeros(count)
    for e in edges:
        late[index >= e + 5] = 1 - late[index >= e + 5]
    ck = VDD * (1 - late)
    if runt_at is not None:
        ck[runt_at:runt_at + 3] = VDD - ck[runt_at:runt_at + 3]
    x = np.where(late > 0, VTH - 0.5, VTH + 0.5)
    # Z leads the decision by ten steps
    early = np.zeros(count)
    for e in edges:
        early[index >= e - 10] = 1 - early[index >= e - 10]
    z = VDD * early
    d = np.full(count, VDD)
    for e in edges:
        rising_clock = ck[e + 5] > VDD / 2
        span = (index >= e + back[0]) & (index <= e + back[1])
        z[span] += depth if rising_clock else -depth
        shift = e + (hold_rise if rising_clock else hold_fall)
        d[index >= shift] = ck[e + 5]
    return {"time": time, "v(ckm)": ck, "v(sx)": x, "v(xoscm.z)": z,
            "v(xoscm.xchain.q2)": VDD * state, "v(xoscm.xchain.d)": d}


# the clock crosses VDD/2 4.5 steps after the turn's edge, and the hold's gate half a step before its own
KICK = (20 - 4.5) * STEP
HOLD = (100 - 5) * STEP


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors["time"])
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{i}\t{name}\t{'time' if name == 'time' else 'voltage'}" for i, name in enumerate(names)]
    lines.append("Values:")
    for p in range(points):
        lines.append(f" {p}\t{vectors[names[0]][p]:.15e}")
        lines += [f"\t{vectors[name][p]:.15e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def write_case(folder, four=None, one=None, figures=FIGURES):
    write_raw(folder / "runt_raw_4", four or signals())
    write_raw(folder / "runt_raw_1", one or signals())
    (folder / runt.FIGURES).write_text("".join(f"{k} = {v}\n" for k, v in figures.items()))


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "benzol.runt"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def printed(result, name):
    lines = [text for text in result.stdout.splitlines() if text.startswith(name + " =")]
    assert len(lines) == 1, result.stdout
    return float(lines[0].split("=")[1])


def test_crossings_known_answer():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    times, direction = runt.crossings(time, np.array([0.0, 1.0, 1.0, 0.0]), 0.25)
    assert times == pytest.approx([0.25, 2.75])
    assert list(direction) == [1, -1]


def test_clean_oscillator(tmp_path):
    write_case(tmp_path)
    results, worst = runt.evaluate(tmp_path)
    for r in results.values():
        assert r["extra"] == 0 and r["clock"] == r["passes"] == 8
        assert r["commits"] == 7            # the last lies within the window of the end
        assert r["kick_z"] == pytest.approx(0.02, abs=1e-9)
        assert r["kick_time"] == pytest.approx(KICK, rel=1e-6)
        assert r["hold"] == pytest.approx(HOLD, rel=1e-6)
        assert r["runts"] == []
    assert worst["runt_edges"] == 0
    assert worst["margin"] == pytest.approx((HOLD) / KICK, rel=1e-6)


def test_runt_is_counted(tmp_path):
    write_case(tmp_path, one=signals(runt_at=HALF // 2 + 10))
    results, worst = runt.evaluate(tmp_path)
    assert results[1]["extra"] == 2 and results[4]["extra"] == 0
    assert results[1]["runts"] == pytest.approx([(HALF // 2 + 4.5) * STEP], abs=STEP)
    assert worst["runt_edges"] == 2


def test_factor_of_two(tmp_path):
    # twice the kick-back to within one step
    write_case(tmp_path, four=signals(back=(5, 35)), one=signals(back=(5, 35)))
    _, worst = runt.evaluate(tmp_path)
    assert worst["kick_time"] == pytest.approx(2 * KICK - STEP / 2, rel=1e-6)
    assert worst["margin"] == pytest.approx(HOLD / (2 * KICK - STEP / 2), rel=1e-6)


def test_move_in_the_decision_direction_is_no_kickback(tmp_path):
    write_case(tmp_path, four=signals(depth=-0.02), one=signals(depth=-0.02))
    _, worst = runt.evaluate(tmp_path)
    assert worst["kick_z"] == 0 and worst["kick_time"] == 0
    assert worst["margin"] == pytest.approx((HOLD) / runt.FLOOR)


def test_each_edge_reads_its_own_hold(tmp_path):
    # the hold after a falling Y is shorter: read from gf, it sets the margin
    write_case(tmp_path, four=signals(hold_fall=60), one=signals(hold_fall=60))
    _, fall = runt.evaluate(tmp_path)
    write_case(tmp_path, four=signals(hold_rise=60), one=signals(hold_rise=60))
    _, rise = runt.evaluate(tmp_path)
    assert fall["hold"] == pytest.approx(55 * STEP, rel=1e-6)
    assert rise["hold"] == pytest.approx(55 * STEP, rel=1e-6)


@pytest.mark.parametrize("holds", [(100, 70), (70, 100)])
def test_worst_of_both_settings_in_both_orders(tmp_path, holds):
    write_case(tmp_path, four=signals(hold_fall=holds[0], hold_rise=holds[0]),
               one=signals(hold_fall=holds[1], hold_rise=holds[1]))
    _, worst = runt.evaluate(tmp_path)
    assert worst["hold"] == pytest.approx(65 * STEP, rel=1e-6)
    assert worst["margin"] == pytest.approx(65 * STEP / KICK, rel=1e-6)


def test_main_prints_the_figures(tmp_path):
    write_case(tmp_path, one=signals(runt_at=HALF // 2 + 10, back=(5, 41)))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result, "runt_edges") == 2
    assert printed(result, "kick_ns") == pytest.approx(3.65, rel=1e-3)
    assert printed(result, "hold_ns") == pytest.approx(9.5, rel=1e-3)
    assert printed(result, "margin") == pytest.approx(9.5 / 3.65, rel=1e-3)
    assert printed(result, "first_runt_us_1") == pytest.approx(0.1, abs=1e-3)


def test_hold_that_never_ends_fails(tmp_path):
    stuck = signals()
    stuck["v(xoscm.xchain.d)"][HALF:] = VDD
    write_case(tmp_path, four=stuck)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "margin" not in result.stdout


def test_missing_files_fail(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "runt_edges" not in result.stdout
    write_case(tmp_path)
    (tmp_path / "runt_raw_1").unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert "runt_edges" not in result.stdout


def garble_raw(folder, old, new):
    path = folder / "runt_raw_4"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("old, new", [
    ("Flags: real", "Flags: complex"),
    ("No. Points: 16000", "No. Points: 16001"),
    ("\t1.200000000000000e+00", "\t1.2x"),
    ("Values:", "Data:"),
    ("\tv(xoscm.xchain.q2)", "\tv(xoscm.xchain.y)"),
])
def test_garbled_raw_fails(tmp_path, old, new):
    write_case(tmp_path)
    garble_raw(tmp_path, old, new)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "runt_edges" not in result.stdout


@pytest.mark.parametrize("figures", [
    {k: v for k, v in FIGURES.items() if k != "vth_1"},
    {k: v for k, v in FIGURES.items() if k != "vdd"},
    {k: v for k, v in FIGURES.items() if k != "t_en"},
    dict(FIGURES, vdd="nan"),
    dict(FIGURES, vth_4="0.6 V"),
])
def test_garbled_figures_fail(tmp_path, figures):
    write_case(tmp_path, figures=figures)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "runt_edges" not in result.stdout


def test_floor_is_small():
    assert runt.FLOOR < 1e-9 and math.isfinite(runt.FLOOR)
