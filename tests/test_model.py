import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benzol import model
from benzol.model import ModelError, Oscillator

ROOT = Path(__file__).resolve().parents[1]
K = 10 / 21


# name = value figures

def test_figures_known():
    text = "junk\nr_ref = 85007\nvth_dc = 0.55974\ncpu_seconds = 3\n"
    assert model.read_figures(text, model.INTERFACE_KEYS, "deck") == dict(
        r_ref=85007, vth_dc=0.55974, cpu_seconds=3)


@pytest.mark.parametrize("text", [
    "r_ref = 85007\nvth_dc = 0.56\n",                   # missing
    "r_ref = 85007\nvth_dc = abc\ncpu_seconds = 3\n",   # garbled
    "r_ref = -1\nvth_dc = 0.56\ncpu_seconds = 3\n",     # the deck's mark of a failed measure
    "r_ref = nan\nvth_dc = 0.56\ncpu_seconds = 3\n",
    "r_ref = 1\nr_ref = 2\nvth_dc = 0.56\ncpu_seconds = 3\n",
])
def test_figures_missing_or_garbled_fail(text):
    with pytest.raises(ModelError):
        model.read_figures(text, model.INTERFACE_KEYS, "deck")


PERIODS_TEXT = """t_10k = 3.2446e-07
t_20k = 6.393e-07
t_20k_one = 6.55e-07
t_10k_one = 3.374e-07
t_1m = 3.12284e-05
t_2m = 6.24e-05
t_ref = 3.9e-06
x_max_2m = 1.1
x_min_2m = -0.04
iq_1m = 1.37e-06
cpu_seconds = 140
"""


def test_periods_known():
    figures = model.read_figures(PERIODS_TEXT, model.PERIOD_KEYS, "deck")
    assert figures["t_10k"] == pytest.approx(3.2446e-07)
    assert figures["t_20k"] == pytest.approx(6.393e-07)


@pytest.mark.parametrize("line", ["", "t_10k = -1\n", "t_10k = \n"])
def test_periods_without_the_10k_run_fail(line):
    # the 10 kOhm run missing from the deck's output, its mark of a failed measure, or empty
    with pytest.raises(ModelError):
        model.read_figures(PERIODS_TEXT.replace("t_10k = 3.2446e-07\n", line), model.PERIOD_KEYS, "deck")


CASES = ROOT / "tests" / "cases" / "model"


def recorded_typical():
    """The block runs' output of the model bench at typ (signoff sim signoff/benzol.toml model
    --corner typ of commit 1513262), the last lines of its logs and its two sweeps."""
    periods = model.read_figures((CASES / "periods_typ.log").read_text(), model.PERIOD_KEYS, "deck")
    interface = model.read_figures((CASES / "interface_typ.log").read_text(), model.INTERFACE_KEYS,
                                   "deck")
    sweeps = {"rise": model.read_sweep(CASES / "interface_rise_typ.txt"),
              "fall": model.read_sweep(CASES / "interface_fall_typ.txt")}
    return periods, interface, sweeps


def test_recorded_typical_fit():
    # the figures that the bench printed from these runs, to their printed digits
    periods, interface, sweeps = recorded_typical()
    assert periods["t_10k_one"] == pytest.approx(2.97516e-07)
    assert periods["t_20k_one"] == pytest.approx(5.84083e-07)
    p = model.fit(periods, interface, 1.2, sweeps)
    assert f"{p['ctot'] * 1e12:.5g}" == "21.315"
    assert f"{p['td_0'] * 1e9:.4g}" == "2.573"
    assert f"{p['g'] * 1e15:.4g}" == "0.2277"
    assert f"{p['td_0_one'] * 1e9:.4g}" == "5.407"
    assert f"{p['g_one'] * 1e15:.4g}" == "0.4216"
    assert f"{p['ctot_ref'] * 1e12:.5g}" == "21.527"
    # one slice's own g, about twice the four slices'
    assert 1.5 < p["g_one"] / p["g"] < 2.5
    # the model's one-slice 10 kOhm code error is the transistors' period ratio error, +3.13 %
    ratio = periods["t_10k_one"] / periods["t_ref"] * interface["r_ref"] / 10e3 - 1
    assert model.ratio_error_pct(p, 10e3, slices=1) == pytest.approx(100 * ratio, abs=0.01)
    assert model.ratio_error_pct(p, 10e3, slices=1) == pytest.approx(3.13, abs=0.01)


@pytest.mark.parametrize("line", ["", "t_10k_one = -1\n", "t_10k_one = 2.97516E-07x\n"])
def test_recorded_typical_without_the_one_slice_10k_run_fails(line):
    text = (CASES / "periods_typ.log").read_text().replace("t_10k_one = 2.97516E-07\n", line)
    with pytest.raises(ModelError):
        model.read_figures(text, model.PERIOD_KEYS, "deck")


def test_recorded_typical_one_slice_runs_swapped_fail():
    periods, interface, sweeps = recorded_typical()
    periods["t_10k_one"], periods["t_20k_one"] = periods["t_20k_one"], periods["t_10k_one"]
    with pytest.raises(ModelError):
        model.fit(periods, interface, 1.2, sweeps)


def test_sweep_known(tmp_path):
    path = tmp_path / "s.txt"
    path.write_text("".join(f"{-0.05 + 0.01 * i:.8e} {1e-9 * i:.8e}\n" for i in range(20)))
    first, step, amps = model.read_sweep(path)
    assert first == pytest.approx(-0.05)
    assert step == pytest.approx(0.01)
    assert amps[3] == pytest.approx(3e-9)


@pytest.mark.parametrize("body", [
    "".join(f"{0.01 * i * i} 0\n" for i in range(20)),   # not uniform
    "".join(f"{0.01 * i} 0\n" for i in range(5)),        # too short
    "".join(f"{0.01 * i} x\n" for i in range(20)),       # garbled
])
def test_sweep_bad_fails(tmp_path, body):
    path = tmp_path / "s.txt"
    path.write_text(body)
    with pytest.raises(ModelError):
        model.read_sweep(path)


def test_sweep_missing_fails(tmp_path):
    with pytest.raises(ModelError):
        model.read_sweep(tmp_path / "none.txt")


# the equations

def test_period_known_answer():
    # threshold at VDD/2, no interface current, no delay: T = 2 ln(1 + 2k) R Ctot = 1.338 R Ctot
    oscillator = Oscillator(1.2, 0.6, K)
    period = oscillator.period(1e6, 21e-12, 0.0)
    assert period == pytest.approx(2 * math.log(1 + 2 * K) * 1e6 * 21e-12, rel=1e-7)
    assert period == pytest.approx(1.338 * 21e-6, rel=1e-3)
    assert oscillator.period(2e6, 21e-12, 0.0) == pytest.approx(2 * period, rel=1e-12)


def test_delay_adds_about_three_per_period():
    # the run-on past the threshold during td costs about td/2 again in the next half: the
    # architecture's "about 3 td a period"
    oscillator = Oscillator(1.2, 0.6, K)
    base = oscillator.period(1e6, 21e-12, 0.0)
    slowed = oscillator.period(1e6, 21e-12, 1e-9)
    assert 2.8e-9 < slowed - base < 3.3e-9


def ramp_oscillator(slope, offset=0.0):
    """Interface current offset + slope * (V - VDD/2), the same in both halves."""
    volts = [-0.05 + 0.01 * i for i in range(131)]
    amps = [offset + slope * (v - 0.6) for v in volts]
    return Oscillator(1.2, 0.6, K, volts[0], 0.01, amps, amps)


def test_constant_current_cancels_to_first_order():
    base = Oscillator(1.2, 0.6, K).period(50e6, 21e-12, 0.0)
    shifted = ramp_oscillator(0.0, 1e-9).period(50e6, 21e-12, 0.0)
    assert abs(shifted / base - 1) < 0.01


def test_current_that_follows_x_sign():
    # a current rising with V(X) is a negative conductance beside the sensor: it slows both
    # halves (longer period); a current falling with V(X) is a conductance to mid-rail and
    # speeds both
    base = Oscillator(1.2, 0.6, K).period(50e6, 21e-12, 0.0)
    rising = ramp_oscillator(5e-9).period(50e6, 21e-12, 0.0)
    falling = ramp_oscillator(-5e-9).period(50e6, 21e-12, 0.0)
    assert rising > base * 1.05
    assert falling < base * 0.95


def test_stuck_oscillator_fails():
    # 50 nA out of X against 12 nA through 50 MOhm: X never rises to the threshold
    with pytest.raises(ModelError):
        ramp_oscillator(0.0, -50e-9).period(50e6, 21e-12, 0.0)


def test_delay_law_known():
    # threshold at VDD/2, no interface current: |dV/dt| = 0.6 V / (R Ctot) in both halves
    oscillator = Oscillator(1.2, 0.6, K)
    slope = 0.6 / (10e3 * 20e-12)                       # 3 V/us
    assert oscillator.delays(10e3, 20e-12, 5e-9, 6e-16) == pytest.approx(
        (5e-9 - 6e-16 * slope, 5e-9 - 6e-16 * slope), rel=1e-12)
    # steeper (lower R) is shorter; held at zero, not negative
    assert oscillator.delay(1.2, 10e3, 20e-12, 5e-9, 6e-16) < oscillator.delay(1.2, 20e3, 20e-12, 5e-9, 6e-16)
    assert oscillator.delay(1.2, 100, 20e-12, 5e-9, 6e-16) == 0.0
    # a threshold off mid-rail: the rising half (A high, 0.64 V across R) is the steeper, shorter one
    low = Oscillator(1.2, 0.56, K)
    rise, fall = low.delays(10e3, 20e-12, 5e-9, 6e-16)
    assert rise == pytest.approx(5e-9 - 6e-16 * 0.64 / (10e3 * 20e-12), rel=1e-12)
    assert fall == pytest.approx(5e-9 - 6e-16 * 0.56 / (10e3 * 20e-12), rel=1e-12)


def test_period_with_the_law_is_the_fixed_delays():
    # the law only sets each half's delay: the period equals the fixed-delay period when the
    # threshold is mid-rail (both halves' delays equal)
    oscillator = Oscillator(1.2, 0.6, K)
    td = oscillator.delay(1.2, 20e3, 21e-12, 5e-9, 6e-16)
    assert oscillator.period(20e3, 21e-12, 5e-9, 6e-16) == pytest.approx(
        oscillator.period(20e3, 21e-12, td), rel=1e-12)


def synthetic_runs(oscillator, ctot, td_0, g, scale=(1, 1, 1)):
    return tuple((r, factor * oscillator.period(r, ctot, td_0, g))
                 for r, factor in zip((10e3, 20e3, 2e6), scale))


def test_fit_recovers_known_figures():
    oscillator = ramp_oscillator(1e-9, 0.3e-9)
    runs = synthetic_runs(oscillator, 23.3e-12, 6e-9, 6e-16)
    ctot, td_0, g = model.fit_measurement(oscillator, runs)
    assert ctot == pytest.approx(23.3e-12, rel=1e-9)
    assert td_0 == pytest.approx(6e-9, rel=1e-6)
    assert g == pytest.approx(6e-16, rel=1e-5)
    # with g = 0 the runs give back a fixed delay
    ctot, td_0, g = model.fit_measurement(oscillator, synthetic_runs(oscillator, 21.3e-12, 3e-9, 0.0))
    assert ctot == pytest.approx(21.3e-12, rel=1e-9)
    assert td_0 == pytest.approx(3e-9, rel=1e-6)
    assert abs(g) < 1e-21


def test_fit_factor_two():
    oscillator = ramp_oscillator(0.0)
    # every period doubled: twice Ctot and td_0; the slope halves, so g is four times
    ctot, td_0, g = model.fit_measurement(
        oscillator, synthetic_runs(oscillator, 23.3e-12, 6e-9, 6e-16, (2, 2, 2)))
    assert ctot == pytest.approx(2 * 23.3e-12, rel=1e-6)
    assert td_0 == pytest.approx(12e-9, rel=1e-5)
    assert g == pytest.approx(24e-16, rel=1e-4)
    # the 2 MOhm run doubled: twice Ctot leaves no delay at 10 kOhm
    with pytest.raises(ModelError):
        model.fit_measurement(oscillator, synthetic_runs(oscillator, 23.3e-12, 6e-9, 6e-16, (1, 1, 2)))
    # the 10 kOhm run doubled: now longer than the 20 kOhm one
    with pytest.raises(ModelError):
        model.fit_measurement(oscillator, synthetic_runs(oscillator, 23.3e-12, 6e-9, 6e-16, (2, 1, 1)))
    # the 20 kOhm run doubled: its only fit has a delay of hundreds of ns, a third of the half
    # period, which is no chain's; it fails
    with pytest.raises(ModelError):
        model.fit_measurement(oscillator, synthetic_runs(oscillator, 23.3e-12, 6e-9, 6e-16, (1, 2, 1)))


@pytest.mark.parametrize("order", [(1, 0, 2), (0, 2, 1), (2, 1, 0)])
def test_fit_swapped_runs_fail(order):
    oscillator = ramp_oscillator(0.0)
    runs = synthetic_runs(oscillator, 23.3e-12, 6e-9, 6e-16)
    # periods swapped between two resistances
    swapped = tuple((runs[i][0], runs[j][1]) for i, j in enumerate(order))
    with pytest.raises(ModelError):
        model.fit_measurement(oscillator, swapped)
    # whole runs out of order
    with pytest.raises(ModelError):
        model.fit_measurement(oscillator, tuple(runs[j] for j in order))


def test_fit_missing_run_fails():
    oscillator = ramp_oscillator(0.0)
    runs = synthetic_runs(oscillator, 23.3e-12, 6e-9, 6e-16)
    with pytest.raises(ModelError):
        model.fit_measurement(oscillator, runs[1:])


def test_fit_negative_delay_fails():
    # a 10 kOhm period far below the line through the others needs a delay below zero there
    oscillator = ramp_oscillator(0.0)
    runs = synthetic_runs(oscillator, 23.3e-12, 6e-9, 6e-16)
    with pytest.raises(ModelError):
        model.fit_measurement(oscillator, ((runs[0][0], runs[0][1] - 40e-9),) + runs[1:])


def test_fit_capacitance_known():
    oscillator = Oscillator(1.2, 0.56, K)
    t = oscillator.period(85e3, 21.5e-12, 6e-9, 6e-16)
    assert model.fit_capacitance(oscillator, 85e3, t, 6e-9, 6e-16) == pytest.approx(21.5e-12, rel=1e-9)
    # a fixed delay as before
    t = oscillator.period(85e3, 21.5e-12, 2e-9)
    assert model.fit_capacitance(oscillator, 85e3, t, 2e-9, 0.0) == pytest.approx(21.5e-12, rel=1e-9)


# the one-slice delay law

def one_slice_runs(oscillator, ctot, td_0, g, scale=(1, 1)):
    return tuple((r, factor * oscillator.period(r, ctot, td_0, g)) for r, factor in zip((10e3, 20e3), scale))


def test_delay_law_fit_recovers_known_figures():
    # the figures of the one slice at slow: td_0 7.9 ns, g 1.57 ns per V/us
    oscillator = ramp_oscillator(1e-9, 0.3e-9)
    runs = one_slice_runs(oscillator, 23.3e-12, 7.9e-9, 1.57e-15)
    td_0, g = model.fit_delay_law(oscillator, runs, 23.3e-12)
    assert td_0 == pytest.approx(7.9e-9, rel=1e-6)
    assert g == pytest.approx(1.57e-15, rel=1e-5)
    # a fixed delay comes back as one
    td_0, g = model.fit_delay_law(oscillator, one_slice_runs(oscillator, 23.3e-12, 3e-9, 0.0), 23.3e-12)
    assert td_0 == pytest.approx(3e-9, rel=1e-6)
    assert abs(g) < 1e-21


def test_delay_law_fit_slope_sign_and_factor_two():
    oscillator = ramp_oscillator(0.0)
    # a delay that grows with the slope gives g below zero, the other way round
    td_0, g = model.fit_delay_law(oscillator, one_slice_runs(oscillator, 21.3e-12, 5e-9, -3e-16), 21.3e-12)
    assert g == pytest.approx(-3e-16, rel=1e-5)
    # twice the delay law's figures from runs made with them, not the law itself
    law = (10e-9, 2 * 1.57e-15)
    runs = one_slice_runs(oscillator, 21.3e-12, *law)
    assert model.fit_delay_law(oscillator, runs, 21.3e-12) == pytest.approx(law, rel=1e-5)
    # the wrong capacitance: half of the runs' leaves far more delay than a chain has
    with pytest.raises(ModelError):
        model.fit_delay_law(oscillator, one_slice_runs(oscillator, 21.3e-12, 7.9e-9, 1.57e-15), 10.65e-12)


def test_delay_law_fit_bad_runs_fail():
    oscillator = ramp_oscillator(0.0)
    runs = one_slice_runs(oscillator, 21.3e-12, 7.9e-9, 1.57e-15)
    # swapped periods, swapped runs, a run missing, a run too many
    with pytest.raises(ModelError):
        model.fit_delay_law(oscillator, ((runs[0][0], runs[1][1]), (runs[1][0], runs[0][1])), 21.3e-12)
    with pytest.raises(ModelError):
        model.fit_delay_law(oscillator, runs[::-1], 21.3e-12)
    with pytest.raises(ModelError):
        model.fit_delay_law(oscillator, runs[:1], 21.3e-12)
    with pytest.raises(ModelError):
        model.fit_delay_law(oscillator, runs + ((2e6, 2.9e-5),), 21.3e-12)
    # a 10 kOhm period 20 ns short needs a delay below zero there
    with pytest.raises(ModelError):
        model.fit_delay_law(oscillator, ((runs[0][0], runs[0][1] - 20e-9), runs[1]), 21.3e-12)


def test_slice_share():
    assert [model.slice_share(n) for n in (1, 2, 3, 4)] == pytest.approx([1, 1 / 3, 1 / 9, 0])
    for slices in (0, 5):
        with pytest.raises(ModelError):
            model.slice_share(slices)
    p = params(0.0)
    assert model.delay_law(p, 4) == (p["td_0"], p["g"])
    assert model.delay_law(p, 1) == pytest.approx((p["td_0_one"], p["g_one"]))
    assert model.delay_law(p, 2) == pytest.approx((p["td_0"] + (p["td_0_one"] - p["td_0"]) / 3,
                                                   p["g"] + (p["g_one"] - p["g"]) / 3))


# the sensor's own capacitance

def test_sensor_capacitance_known():
    # threshold at VDD/2, no delay, no interface current: T = 2 ln(1 + 2k') R Ctot' with
    # Ctot' = Ctot + Cs and k' = (k Ctot - Cs)/(Ctot + Cs)
    oscillator = Oscillator(1.2, 0.6, 0.4735)
    loaded, ctot = model.sensor_capacitance(oscillator, 21.3e-12, 3e-12)
    assert ctot == pytest.approx(24.3e-12)
    assert loaded.k == pytest.approx((0.4735 * 21.3 - 3) / 24.3)
    period = loaded.period(1e6, ctot, 0.0)
    assert period == pytest.approx(2 * math.log(1 + 2 * loaded.k) * 1e6 * 24.3e-12, rel=1e-7)
    # the period falls, by about a fifth at 3 pF (the transistors: -21.4 % at 1 MOhm, typical);
    # a capacitance to ground instead (a larger Ctot, the same C2) would lengthen it
    base = oscillator.period(1e6, 21.3e-12, 0.0)
    assert period / base - 1 == pytest.approx(-0.213, abs=0.003)
    grounded = Oscillator(1.2, 0.6, 0.4735 * 21.3 / 24.3).period(1e6, 24.3e-12, 0.0)
    assert grounded > base
    # none: the same oscillator
    same, ctot = model.sensor_capacitance(oscillator, 21.3e-12, 0.0)
    assert (same.k, ctot) == (oscillator.k, 21.3e-12)


def test_sensor_capacitance_out_of_range_fails():
    oscillator = Oscillator(1.2, 0.6, 0.4735)
    with pytest.raises(ModelError):
        model.sensor_capacitance(oscillator, 21.3e-12, -1e-12)
    # more than C2: the kick turns round
    with pytest.raises(ModelError):
        model.sensor_capacitance(oscillator, 21.3e-12, 11e-12)


def test_model_period_with_sensor_capacitance():
    p = params(0.0)
    base = model.model_period(p, 1e6)
    # 6.3 % for the first pF, 7 % a pF on average to 3 pF: k falls faster than Ctot rises
    assert model.model_period(p, 1e6, cs=1e-12) / base - 1 == pytest.approx(-0.063, abs=0.003)
    assert model.model_period(p, 1e6, cs=3e-12) / base - 1 == pytest.approx(-0.21, abs=0.01)
    assert model.model_period(p, 1e6, cs=3e-12) < model.model_period(p, 1e6, cs=1e-12) < base


# the one slice's range

def test_ratio_error_known():
    # equal oscillators without delay or interface current: the period ratio is the resistance's
    p = dict(params(0.0), td_0=0.0, g=0.0, td_0_one=0.0, g_one=0.0, rise=[0.0] * 131, fall=[0.0] * 131,
             ctot_ref=21.3e-12)
    assert model.ratio_error_pct(p, 10e3) == pytest.approx(0.0, abs=1e-9)
    assert model.ratio_error_pct(p, 1e6) == pytest.approx(0.0, abs=1e-9)
    # a delay costs the fast end most, and one slice more than four
    p = params(0.0)
    assert model.ratio_error_pct(p, 10e3, slices=1) > model.ratio_error_pct(p, 10e3) > model.ratio_error_pct(p, 1e6)


def test_linear_from_known():
    # 3.4 % at 10 kOhm, falling as 1/R: within 3 % from 11.33 kOhm
    error = lambda r: 3.4 * 10e3 / r
    assert model.linear_from(error, 10e3, 10e6, 3) == pytest.approx(11.333e3, rel=1e-3)
    # a figure below zero counts as much
    assert model.linear_from(lambda r: -error(r), 10e3, 10e6, 3) == pytest.approx(11.333e3, rel=1e-3)
    # within the limit everywhere: the whole range
    assert model.linear_from(lambda r: 1.0, 10e3, 10e6, 3) == 10e3
    # a miss in the middle counts, not only at the low end
    bump = lambda r: 4.0 if 300e3 < r < 400e3 else 1.0
    assert 380e3 < model.linear_from(bump, 10e3, 10e6, 3) < 420e3
    # a miss at the top leaves no range
    with pytest.raises(ModelError):
        model.linear_from(lambda r: r / 1e6, 10e3, 10e6, 3)


# conversion figures

def test_code_error_known_and_sign():
    assert model.code_error_pct(1024, 85e3, 85e3, 10) == 0
    assert model.code_error_pct(1034, 85e3, 85e3, 10) == pytest.approx(100 * 10 / 1024)
    assert model.code_error_pct(1014, 85e3, 85e3, 10) == pytest.approx(-100 * 10 / 1024)
    # a swapped ratio is far off
    assert abs(model.code_error_pct(2**10 * 2, 170e3, 85e3, 10)) < 1e-12
    assert model.code_error_pct(2**10 * 2, 85e3, 170e3, 10) == pytest.approx(300)


def test_largest_n():
    assert model.largest_n(50e6, 53e3) == 10   # the architecture's N = 10 at 50 MOhm, fast
    assert model.largest_n(50e6, 85e3) == 10
    assert model.largest_n(10e6, 85e3) == 13
    assert model.largest_n(10e3, 85e3) == 15   # capped by the 4-bit N


def test_monotonic():
    assert model.monotonic([1, 2, 2, 3]) == 1
    assert model.monotonic([1, 3, 2, 4]) == 0
    assert model.monotonic([3, 2]) == 0
    with pytest.raises(ModelError):
        model.monotonic([1])


def test_worst_both_orders():
    assert model.worst_abs([1.0, -3.0]) == 3.0
    assert model.worst_abs([-3.0, 1.0]) == 3.0
    assert model.worst_abs([2.5, 0.5]) == 2.5
    assert model.worst_abs([0.5, 2.5]) == 2.5
    with pytest.raises(ModelError):
        model.worst_abs([])


def test_period_error():
    assert model.period_error_pct(101, 100) == pytest.approx(1)
    assert model.period_error_pct(99, 100) == pytest.approx(1)
    assert model.period_error_pct(200, 100) == pytest.approx(100)
    with pytest.raises(ModelError):
        model.period_error_pct(1, 0)


def test_step_difference():
    assert model.step_difference(110, 1000, 1) == pytest.approx(0.11)
    assert model.step_difference(-100, 1000, 1) == pytest.approx(-0.1)
    with pytest.raises(ModelError):
        model.step_difference(100, 1000, 0)
    with pytest.raises(ModelError):
        model.step_difference(100, 0, 1)


# Icarus output

def fake_results(r_ref=85e3, bend=None):
    """Icarus text for the bench's cases with ideal codes; bend = (index of the sweep, code)."""
    lines = [f"period {model.COMPARED:.6e} 28484.0", f"period {model.FIT_STEEP:.6e} 324.46"]
    cases = model.cases_text(r_ref).splitlines()[2:]
    sweep = 0
    for case in cases:
        fields = case.split()
        if fields[0] == "code":
            r, n = float(fields[1]), int(fields[2])
            code = round(model.ideal_code(r, r_ref, n))
            if r in model.LINEARITY_POINTS[:1] and len(lines) == 2:
                code = round(code * 1.02)            # 2 % high at 10 kOhm
            if fields is not None and len(lines) > len(model.LINEARITY_POINTS) + 3:
                if bend and sweep == bend[0]:
                    code = bend[1]
                sweep += 1
            lines.append(f"code {r:.6e} {n} {code} 0")
        else:
            lines.append("step 1.000000e+06 1.100000e+06 6 828 753 75 1")
    lines.append("end")
    return "\n".join(lines) + "\n"


def test_icarus_figures_known():
    out = model.figures(*model.parse_icarus(fake_results()), 85e3, 28.484e-6, 324.46e-9)
    assert out["period_err_pct"] == pytest.approx(0, abs=1e-9)
    assert out["monotonic"] == 1
    assert 1.9 < out["lin_err_pct"] < 2.1
    assert out["err_50m_pct"] < 0.01
    assert out["step_diff"] == pytest.approx(75 / 753)


def test_icarus_figures_without_the_10k_period_fail():
    text = fake_results().replace(f"period {model.FIT_STEEP:.6e} 324.46\n", "")
    with pytest.raises(ModelError):
        model.figures(*model.parse_icarus(text), 85e3, 28.484e-6, 324.46e-9)


def test_icarus_figures_compare_each_period_with_its_own():
    # 10 kOhm and 1 MOhm transistor periods given the other way round are far off
    out = model.figures(*model.parse_icarus(fake_results()), 85e3, 324.46e-9, 28.484e-6)
    assert out["period_err_pct"] > 1000
    assert out["period_err_10k_pct"] > 90


def test_icarus_figures_catch_a_fall():
    out = model.figures(*model.parse_icarus(fake_results(bend=(100, 0))), 85e3, 28.484e-6, 324.46e-9)
    assert out["monotonic"] == 0


@pytest.mark.parametrize("text", [
    "period 1e6 28484.0\n",                              # no end
    "period 1e6 x\nend\n",                               # garbled
    "error: no result within 1e10 ns\nend\n",
    "code 1e6 10\nend\n",                                # short line
])
def test_icarus_bad_output_fails(text):
    with pytest.raises(ModelError):
        model.parse_icarus(text)


def test_icarus_missing_cases_fail():
    text = fake_results()
    short = "\n".join(line for line in text.splitlines() if "5.000000e+07 10" not in line) + "\n"
    with pytest.raises(ModelError):
        model.figures(*model.parse_icarus(short), 85e3, 28.484e-6, 324.46e-9)
    with pytest.raises(ModelError):
        model.figures(*model.parse_icarus(text.replace("step", "#step")), 85e3, 28.484e-6, 324.46e-9)
    overflow = text.replace(" 0\nstep", " 1\nstep")
    assert model.figures(*model.parse_icarus(overflow), 85e3, 28.484e-6, 324.46e-9)["ovf_50m"] == 1
    saturated = "\n".join(" ".join(line.split()[:3] + [str(2**20 - 1), "1"])
                          if line.startswith(f"code {model.FIFTY_MEGA:.6e}") and i < 20 else line
                          for i, line in enumerate(text.splitlines())) + "\n"
    with pytest.raises(ModelError):
        model.figures(*model.parse_icarus(saturated), 85e3, 28.484e-6, 324.46e-9)


# the SystemVerilog model against these equations

def params(rise_slope):
    volts = [-0.05 + 0.01 * i for i in range(131)]
    rise = [0.2e-9 + rise_slope * (v - 0.6) for v in volts]
    fall = [-0.1e-9 + 0.5e-9 * (v - 0.6) for v in volts]
    return dict(vdd=1.2, vth=0.56, k=0.474, ctot=21.3e-12, td_0=5e-9, td_0_one=8e-9, g=6e-16,
                g_one=1.2e-15, ctot_ref=21.5e-12, r_ref=85e3, v_first=-0.05, v_step=0.01, rise=rise,
                fall=fall)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
@pytest.mark.parametrize("r", [10e3, 20e3, 1e6, 50e6])
def test_systemverilog_period_matches_python(tmp_path, r):
    p = params(2e-9)
    (tmp_path / model.PARAMS).write_text(model.params_text(p, "test"))
    output = model.run_icarus(tmp_path, tmp_path, f"period {r:.6e}\n")
    periods, _, _ = model.parse_icarus(output)
    oscillator = Oscillator(p["vdd"], p["vth"], p["k"], p["v_first"], p["v_step"], p["rise"], p["fall"])
    expected = oscillator.period(r, p["ctot"], p["td_0"], p["g"])
    assert periods[r] * 1e-9 == pytest.approx(expected, rel=2e-6, abs=2e-12)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_systemverilog_code_and_step(tmp_path):
    p = params(0.0)
    (tmp_path / model.PARAMS).write_text(model.params_text(p, "test"))
    output = model.run_icarus(tmp_path, tmp_path, "code 1.0e6 4\nstep 1.0e6 1.1e6 6\n")
    _, codes, steps = model.parse_icarus(output)
    oscillator = Oscillator(p["vdd"], p["vth"], p["k"], p["v_first"], p["v_step"], p["rise"], p["fall"])
    ratio = oscillator.period(1e6, p["ctot"], p["td_0"], p["g"]) / Oscillator(1.2, 0.56, 0.474).period(
        85e3, p["ctot_ref"], p["td_0"], p["g"])
    assert abs(codes[0][2] - 16 * ratio) <= 1
    *_, count, prev, diff, dvalid = steps[0]
    assert dvalid == 1
    assert diff == count - prev
    assert model.step_difference(diff, prev, dvalid) == pytest.approx(0.1, abs=0.003)


def test_bench_without_its_environment_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, "-m", "benzol.model"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "model:" in result.stderr


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(ModelError):
        model.run_icarus(tmp_path, tmp_path / "none", "period 1e6\n")


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_single_conversion_takes_the_folders_parameters(tmp_path, capsys):
    p = dict(params(0.0), r_ref=170e3, ctot_ref=10.75e-12)
    (tmp_path / model.PARAMS).write_text(model.params_text(p, "test"))
    model.single(1e6, str(tmp_path), 4)
    out = capsys.readouterr().out
    assert f"ideal = {16 * 1e6 / 170e3:.2f}" in out
    code = int(out.split("code = ")[1].split()[0])
    # half of the reference's capacitance at twice R_ref: the same reference period
    assert abs(code - 16 * 1e6 / 85e3) < 0.05 * 16 * 1e6 / 85e3


def test_overflowed_points_are_taken_one_n_lower():
    codes = model.parse_icarus(fake_results())[1]
    count = len(model.LINEARITY_POINTS)
    r, n, code, _ = codes[count]
    codes[count] = (r, n, 2**20 - 1, 1)
    asked = []

    def run(cases):
        asked.append(cases)
        return f"code {r:.6e} {n - 1} 123456 1\nend\n"

    fixed = model.refit_overflowed(codes, run)
    assert asked == [f"code {r:.6e} {n - 1}\n"]
    assert fixed[count] == (r, n - 1, 123456, 1)
    assert fixed[:count] == codes[:count]
    out = model.figures({model.COMPARED: 28484.0, model.FIT_STEEP: 324.46}, fixed,
                        model.parse_icarus(fake_results())[2], 85e3, 28.484e-6, 324.46e-9)
    assert out["n_50m"] == n - 1
    # over the logic's range but not saturated: still a code, and its error is the figure
    assert out["ovf_50m"] == 1
    assert out["err_50m_pct"] == pytest.approx(abs(model.code_error_pct(123456, r, 85e3, n - 1)))


def test_overflow_in_the_monotonic_sweep_is_not_monotonic():
    text = fake_results().splitlines()
    last = [i for i, line in enumerate(text) if line.startswith("code")][-1]
    fields = text[last].split()
    text[last] = " ".join(fields[:3] + [str(2**20 - 1), "1"])
    out = model.figures(*model.parse_icarus("\n".join(text) + "\n"), 85e3, 28.484e-6, 324.46e-9)
    assert out["monotonic"] == 0
    assert out["monotonic_ovf_points"] == 1


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
@pytest.mark.parametrize("sl, cs", [(0b000, 0.0), (0b001, 0.0), (0b011, 0.0), (0b111, 3e-12), (0b000, 1e-12)])
def test_systemverilog_slices_and_sensor_capacitance_match_python(tmp_path, sl, cs):
    p = params(2e-9)
    (tmp_path / model.PARAMS).write_text(model.params_text(p, "test"))
    cases = "".join(f"period {r:.6e}\n" for r in (10e3, 1e6))
    periods, _, _ = model.parse_icarus(model.run_icarus(tmp_path, tmp_path, cases, sl=sl, cs=cs))
    slices = 1 + bin(sl).count("1")
    for r in (10e3, 1e6):
        expected = model.model_period(p, r, slices, cs)
        assert periods[r] * 1e-9 == pytest.approx(expected, rel=2e-6, abs=2e-12)
    # one slice is slower than four at 10 kOhm, by three of its extra delays a period or so
    if sl == 0 and cs == 0:
        excess = periods[10e3] * 1e-9 - model.model_period(p, 10e3)
        extra = model.mean_delay(p, 10e3, slices=1) - model.mean_delay(p, 10e3)
        assert 2.5 * extra < excess < 3.5 * extra


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_single_conversion_with_one_slice_and_sensor_capacitance(tmp_path, capsys):
    p = params(0.0)
    (tmp_path / model.PARAMS).write_text(model.params_text(p, "test"))
    model.single(1e6, str(tmp_path), 4, sl=0b000, cs=3e-12)
    out = capsys.readouterr().out
    assert "SL = 000, Cs = 3 pF" in out
    period = float(out.split("t_meas_us = ")[1].split()[0]) * 1e-6
    assert period == pytest.approx(model.model_period(p, 1e6, 1, 3e-12), rel=1e-5)
    # the code falls with the period
    code = int(out.split("code = ")[1].split()[0])
    assert code == pytest.approx(16 * period / model.reference_period(p), abs=1)


def test_bad_slices_fail(tmp_path):
    p = params(0.0)
    (tmp_path / model.PARAMS).write_text(model.params_text(p, "test"))
    with pytest.raises(ModelError):
        model.run_icarus(tmp_path, tmp_path, "period 1e6\n", sl=8)
    result = subprocess.run([sys.executable, "-m", "benzol.model", "--rsens", "1e6", "--sl", "012"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
