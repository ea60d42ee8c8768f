"""The real-number model's figures at a corner: its fit to block runs, and its codes with the RTL.

The ideal ratio is the architecture's: code = 2^N * R_sens / R_ref, with R_ref the 2x2 rhigh
network of the drawn array at the corner's temperature, from a DC operating point with VDD/2
across it (model/interface.sp), the same value that the model charges its reference through.
"""
import argparse
import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
RTL = ROOT / "rtl" / "benzol_ctrl.sv"
PARAMS = "benzol_osc_params.svh"
GENERATOR = "python3 -m benzol.model"

# Simpson's rule in V with the SystemVerilog model's own steps, so that both give the same period
SIMPSON_STEPS = 64
CODE_LIMIT = 2**20 - 1
N_MAX = 15
# the largest N is chosen on the ideal code with this much room for the gain error
N_MARGIN = 1.05

FIT_STEEP, FIT_LOW, FIT_HIGH, COMPARED = 10e3, 20e3, 2e6, 1e6
MONOTONIC_N, MONOTONIC_POINTS, MONOTONIC_LOW, MONOTONIC_HIGH = 10, 200, 10e3, 50e6
LINEARITY_POINTS = (10e3, 20e3, 50e3, 100e3, 200e3, 500e3, 1e6, 2e6, 5e6, 10e6)
FIFTY_MEGA = 50e6
STEP_FROM, STEP_TO, STEP_N = 1e6, 1.1e6, 6
LINEARITY_LIMIT_PCT = 3
# SL of the two sets of figures: four slices, and slice 0 alone
FOUR_SLICES, ONE_SLICE = 0b111, 0b000

PERIOD_KEYS = ("t_10k", "t_20k", "t_20k_one", "t_10k_one", "t_1m", "t_2m", "t_ref", "x_max_2m",
               "x_min_2m", "iq_1m", "cpu_seconds")
INTERFACE_KEYS = ("r_ref", "vth_dc", "cpu_seconds")


class ModelError(Exception):
    """A run or an input that gives no figure: the bench fails."""


# name = value output of the decks

def read_figures(text, keys, what):
    """The named figures from 'name = value' lines; each must be there once, finite and not -1."""
    values = {}
    for line in text.splitlines():
        name, sep, rest = line.partition("=")
        name = name.strip()
        if not sep or name not in keys:
            continue
        if name in values:
            raise ModelError(f"{what}: {name} printed twice")
        try:
            value = float(rest)
        except ValueError:
            raise ModelError(f"{what}: {name} is not a number: {rest.strip()!r}") from None
        if not math.isfinite(value) or value == -1:
            raise ModelError(f"{what}: {name} = {rest.strip()}, the run did not give it")
        values[name] = value
    missing = [key for key in keys if key not in values]
    if missing:
        raise ModelError(f"{what}: {', '.join(missing)} missing")
    return values


def read_sweep(path):
    """A DC sweep written by wrdata: (first V, step, currents); the grid must be uniform."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing: the interface deck did not finish")
    volts, amps = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            v, i = float(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise ModelError(f"{path}:{number}: expected V and I, got {line!r}") from None
        if not (math.isfinite(v) and math.isfinite(i)):
            raise ModelError(f"{path}:{number}: not finite: {line!r}")
        volts.append(v)
        amps.append(i)
    if len(volts) < 10:
        raise ModelError(f"{path}: {len(volts)} points, expected a sweep")
    step = (volts[-1] - volts[0]) / (len(volts) - 1)
    if step <= 0 or any(abs(v - (volts[0] + j * step)) > 1e-3 * step for j, v in enumerate(volts)):
        raise ModelError(f"{path}: the sweep is not on a rising uniform grid")
    return volts[0], step, amps


# The model's equations, as model/benzol_osc.sv computes them

class Oscillator:
    """VDD, threshold, k and the interface current into X, rising (A high) and falling."""

    def __init__(self, vdd, vth, k, v_first=0.0, v_step=1.0, rise=(0.0, 0.0), fall=(0.0, 0.0)):
        if len(rise) != len(fall) or len(rise) < 2:
            raise ModelError("interface tables of unequal or too few points")
        self.vdd, self.vth, self.k = vdd, vth, k
        self.v_first, self.v_step = v_first, v_step
        self.rise, self.fall = list(rise), list(fall)

    def interface_current(self, rising, v):
        table = self.rise if rising else self.fall
        position = (v - self.v_first) / self.v_step
        if position <= 0:
            return table[0]
        if position >= len(table) - 1:
            return table[-1]
        i = int(position)
        fraction = position - i
        return (1 - fraction) * table[i] + fraction * table[i + 1]

    def x_current(self, v, v_a, r):
        return (v_a - v) / r + self.interface_current(v_a > 0, v)

    def delay(self, v_a, r, ctot, td_0, g):
        """Chain delay of the half with drive v_a: td = td_0 - g * |dV/dt| at the threshold, held
        at zero below (outside the fitted range)."""
        slope = abs(self.x_current(self.vth, v_a, r)) / ctot
        return max(td_0 - g * slope, 0.0)

    def delays(self, r, ctot, td_0, g):
        """The rising half's delay (A high) and the falling half's."""
        return self.delay(self.vdd, r, ctot, td_0, g), self.delay(0.0, r, ctot, td_0, g)

    def time_to_threshold(self, v0, v_a, r, ctot):
        """Integral of Ctot dV / I(V) from v0 to the threshold, Simpson's rule in V."""
        h = (self.vth - v0) / SIMPSON_STEPS
        total = 0.0
        for i in range(SIMPSON_STEPS + 1):
            current = self.x_current(v0 + i * h, v_a, r)
            if current * h <= 0:
                raise ModelError(f"X does not reach the threshold at {r:g} Ohm")
            weight = 1 if i in (0, SIMPSON_STEPS) else 4 if i % 2 else 2
            total += weight * ctot / current
        return total * h / 3

    def period(self, r, ctot, td_0, g=0.0):
        """Settled period: each half from the other's end (threshold, run-on for its delay,
        kick). g = 0 is a fixed delay td_0."""
        td_rise, td_fall = self.delays(r, ctot, td_0, g)
        # the rising half starts where the falling one ended, and the other way round
        v_rise = self.vth + self.x_current(self.vth, 0.0, r) / ctot * td_fall - self.k * self.vdd
        v_fall = self.vth + self.x_current(self.vth, self.vdd, r) / ctot * td_rise + self.k * self.vdd
        return (self.time_to_threshold(v_rise, self.vdd, r, ctot)
                + self.time_to_threshold(v_fall, 0.0, r, ctot) + td_rise + td_fall)


def sensor_capacitance(oscillator, ctot, cs):
    """The oscillator and its Ctot with a capacitance cs across the sensor, from A (SD) to X (SX).
    Between the edges A rests on a rail, so cs is one more capacitor at X. At a rising crossing B
    steps up by VDD and A down by VDD, so X gets the charge (C2 - cs)·VDD over Ctot + cs, with
    C2 = k·Ctot (the falling crossing is the same with both signs turned):
        Ctot' = Ctot + cs,  k' = (k·Ctot - cs) / (Ctot + cs)"""
    if cs < 0:
        raise ModelError(f"sensor capacitance {cs:g} F below zero")
    kick = (oscillator.k * ctot - cs) / (ctot + cs)
    if kick <= 0:
        raise ModelError(f"sensor capacitance {cs:g} F leaves no kick")
    loaded = Oscillator(oscillator.vdd, oscillator.vth, kick, oscillator.v_first, oscillator.v_step,
                        oscillator.rise, oscillator.fall)
    return loaded, ctot + cs


def slice_share(slices):
    """Share of the one-slice delay law's excess over the four-slice one with this many slices on:
    (4/n - 1)/3, so 1, 1/3, 1/9 and 0. The slices join at Z, whose capacitance is the same whatever
    SL is, and n slices charge it with n times one slice's limited current."""
    if slices not in (1, 2, 3, 4):
        raise ModelError(f"{slices} slices: the measurement threshold has one to four")
    return (4 / slices - 1) / 3


def delay_law(params, slices=4):
    """td_0 and g of the measurement side with this many slices on."""
    share = slice_share(slices)
    return (params["td_0"] + share * (params["td_0_one"] - params["td_0"]),
            params["g"] + share * (params["g_one"] - params["g"]))


def find_root(residuals, start, scales, what):
    """x where every residual is zero: scipy's hybrid Powell method in units of scales."""
    scales = np.asarray(scales, dtype=float)
    result = optimize.root(lambda u: residuals(u * scales), np.asarray(start, dtype=float) / scales,
                           method="hybr", options=dict(xtol=1e-12))
    if not result.success or not np.all(np.isfinite(result.x)):
        raise ModelError(f"{what} does not converge: {result.message}")
    x = result.x * scales
    if np.max(np.abs(residuals(x))) > 1e-9:
        raise ModelError(f"{what} does not converge: residuals {residuals(x)}")
    return [float(value) for value in x]


def period_residuals(oscillator, runs, law):
    """Relative period errors of the runs ((R, T), ...) under law(x) = (ctot, td_0, g)."""
    def residuals(x):
        ctot, td_0, g = law(x)
        return np.array([oscillator.period(r, ctot, td_0, g) / t - 1 for r, t in runs])
    return residuals


# g is in seconds of delay per V/s of slope; 1e-15 is 1 ns per V/us
G_SCALE = 1e-15
# a delay this share of its half period is no longer a chain's: the fit has gone astray
DELAY_SHARE_MAX = 0.1


def check_delays(oscillator, runs, ctot, td_0, g):
    """Every fitted run's delay in both halves must be positive, where the law holds, and a small
    share of its half period."""
    for r, t in runs:
        for td in oscillator.delays(r, ctot, td_0, g):
            if not 0 < td < DELAY_SHARE_MAX * t / 2:
                raise ModelError(f"fit gives a delay of {td:g} s at {r:g} Ohm, period {t:g} s")


def check_runs(runs, count):
    """count runs ((R, T), ...) in rising R, whose periods rise with it."""
    if len(runs) != count:
        raise ModelError(f"the fit takes {count} runs, got {len(runs)}")
    resistances = [r for r, _ in runs]
    periods = [t for _, t in runs]
    if not all(a < b for a, b in zip(resistances, resistances[1:])):
        raise ModelError(f"fit runs not in rising resistance: {resistances}")
    if not all(0 < a < b for a, b in zip(periods, periods[1:])):
        raise ModelError(f"periods do not rise with the resistance (runs swapped?): {periods}")


def fit_measurement(oscillator, runs):
    """Ctot, td_0 and g that give the three measured periods, runs = ((R, T), ...) in rising R.
    T is nearly Ctot * S(R) + 3 td (the run-on past the threshold during td costs about another
    half td in each next half), so the line through the two outer runs gives the start with
    g = 0, and the model's own period the rest."""
    check_runs(runs, 3)
    (r_first, t_first), (r_last, t_last) = runs[0], runs[-1]
    s_first = oscillator.period(r_first, 1.0, 0.0)
    s_last = oscillator.period(r_last, 1.0, 0.0)
    ctot, td_0 = np.linalg.solve([[s_first, 3.0], [s_last, 3.0]], [t_first, t_last])
    if ctot <= 0:
        raise ModelError(f"fit gives Ctot = {ctot:g}")
    if td_0 <= 0:
        raise ModelError(f"the line through the {r_first:g} and {r_last:g} Ohm runs leaves a delay "
                         f"of {td_0:g} s")
    ctot, td_0, g = find_root(period_residuals(oscillator, runs, lambda x: x),
                              [ctot, td_0, 0.0], [ctot, 1e-9, G_SCALE], "the four-slice fit")
    if ctot <= 0:
        raise ModelError(f"fit gives Ctot = {ctot:g}")
    check_delays(oscillator, runs, ctot, td_0, g)
    return ctot, td_0, g


def fit_delay_law(oscillator, runs, ctot):
    """td_0 and g that give the two measured periods, runs = ((R, T), ...) in rising R, with
    capacitance ctot. Each period is nearly the model's without delay plus 3 (td_0 - g·s), s the
    mean slope of the two halves at the threshold, which gives the start."""
    check_runs(runs, 2)
    rows, right = [], []
    for r, t in runs:
        slope = sum(abs(oscillator.x_current(oscillator.vth, v_a, r)) for v_a in (oscillator.vdd, 0.0))
        rows.append([3.0, -1.5 * slope / ctot])
        right.append(t - oscillator.period(r, ctot, 0.0))
    td_0, g = np.linalg.solve(rows, right)
    td_0, g = find_root(period_residuals(oscillator, runs, lambda x: (ctot, x[0], x[1])),
                        [td_0, g], [1e-9, G_SCALE], "the delay law's fit")
    check_delays(oscillator, runs, ctot, td_0, g)
    return td_0, g


def fit_capacitance(oscillator, r, t, td_0, g):
    """Ctot that gives period t through r with the delay law td_0, g."""
    start = (t - 3 * td_0) / oscillator.period(r, 1.0, 0.0)
    if start <= 0:
        raise ModelError(f"fit gives Ctot = {start:g}")
    ctot = find_root(period_residuals(oscillator, [(r, t)], lambda x: (x[0], td_0, g)), [start],
                     [start], "the reference's fit")[0]
    check_delays(oscillator, [(r, t)], ctot, td_0, g)
    return ctot


def fit(periods, interface, vdd, sweeps):
    """The model's figures from the block runs."""
    v_first, v_step, rise = sweeps["rise"]
    v_first_fall, v_step_fall, fall = sweeps["fall"]
    if (v_first, v_step, len(rise)) != (v_first_fall, v_step_fall, len(fall)):
        raise ModelError("the two interface sweeps are on different grids")
    swing = periods["x_max_2m"] - periods["x_min_2m"]
    k = swing / (2 * vdd)
    if not 0.2 < k < 0.7:
        raise ModelError(f"kick k = {k:.4g} from the 2 MOhm swing, expected about 0.47")
    measurement = Oscillator(vdd, interface["vth_dc"], k, v_first, v_step, rise, fall)
    ctot, td_0, g = fit_measurement(measurement, ((FIT_STEEP, periods["t_10k"]),
                                                  (FIT_LOW, periods["t_20k"]),
                                                  (FIT_HIGH, periods["t_2m"])))
    # one slice: the same X, so the same Ctot, and its own law from its two steep runs
    td_0_one, g_one = fit_delay_law(measurement, ((FIT_STEEP, periods["t_10k_one"]),
                                                  (FIT_LOW, periods["t_20k_one"])), ctot)
    # The reference: the same slices and threshold, its own R_ref, and the four-slice delay law;
    # its interface current is left out (a few nA against microamperes through R_ref).
    reference = Oscillator(vdd, interface["vth_dc"], k)
    r_ref = interface["r_ref"]
    ctot_ref = fit_capacitance(reference, r_ref, periods["t_ref"], td_0, g)
    return dict(vdd=vdd, vth=interface["vth_dc"], k=k, ctot=ctot, td_0=td_0, g=g, td_0_one=td_0_one,
                g_one=g_one, ctot_ref=ctot_ref, r_ref=r_ref, v_first=v_first, v_step=v_step,
                rise=rise, fall=fall, vth_swing=(periods["x_max_2m"] + periods["x_min_2m"]) / 2)


def measurement_of(params, cs=0.0):
    """The measurement oscillator of these figures and its Ctot, with cs across the sensor."""
    p = params
    oscillator = Oscillator(p["vdd"], p["vth"], p["k"], p["v_first"], p["v_step"], p["rise"], p["fall"])
    return sensor_capacitance(oscillator, p["ctot"], cs)


def model_period(params, r, slices=4, cs=0.0):
    """The model's measurement period at r."""
    oscillator, ctot = measurement_of(params, cs)
    return oscillator.period(r, ctot, *delay_law(params, slices))


def reference_period(params):
    p = params
    return Oscillator(p["vdd"], p["vth"], p["k"]).period(p["r_ref"], p["ctot_ref"], p["td_0"], p["g"])


def mean_delay(params, r, slices=4, reference=False):
    """The mean of the two halves' delays at r with this many slices, or the reference's."""
    p = params
    if reference:
        oscillator, ctot, law = Oscillator(p["vdd"], p["vth"], p["k"]), p["ctot_ref"], (p["td_0"], p["g"])
    else:
        (oscillator, ctot), law = measurement_of(p), delay_law(p, slices)
    return sum(oscillator.delays(r, ctot, *law)) / 2


def ratio_error_pct(params, r, slices=4):
    """The model's period ratio against the ideal, (T_meas/T_ref)/(R/R_ref) - 1: the code error
    without its count's rounding."""
    return 100 * (model_period(params, r, slices) / reference_period(params) * params["r_ref"] / r - 1)


def linear_from(error_pct, low, high, limit, points_per_decade=20):
    """The lowest R in [low, high] from which |error_pct(R)| stays within limit up to high: on a
    log grid, its last crossing refined by bisection. Fails where high itself misses."""
    count = max(2, round(points_per_decade * math.log10(high / low)) + 1)
    grid = log_points(low, high, count)
    if abs(error_pct(high)) > limit:
        raise ModelError(f"code error {error_pct(high):.3g} % at {high:g} Ohm, over {limit} %")
    for below, above in zip(reversed(grid[:-1]), reversed(grid[1:])):
        if abs(error_pct(below)) > limit:
            return optimize.brentq(lambda r: abs(error_pct(r)) - limit, below, above, xtol=1e-3 * below)
    return low


def params_text(params, corner):
    """benzol_osc_params.svh for these figures."""
    p = params
    lines = [
        f"// Generated by {GENERATOR} (the model bench) from the block runs at corner {corner}.",
        "// Do not edit: rerun the model bench and copy its run folder's file.",
        f"localparam real VDD = {p['vdd']:.6g};",
        f"localparam real VTH_MEAS = {p['vth']:.6g};",
        f"localparam real VTH_REF = {p['vth']:.6g};",
        f"localparam real K_MEAS = {p['k']:.6g};",
        f"localparam real K_REF = {p['k']:.6g};",
        f"localparam real CTOT_MEAS = {p['ctot']:.8g};",
        f"localparam real CTOT_REF = {p['ctot_ref']:.8g};",
        "// chain delay td = TD0 - TD_PER_SLOPE * |dV/dt of X at the threshold|, seconds and V/s",
        f"localparam real TD0_MEAS_FOUR = {p['td_0']:.8g};",
        f"localparam real TD_PER_SLOPE_FOUR = {p['g']:.8g};",
        f"localparam real TD0_MEAS_ONE = {p['td_0_one']:.8g};",
        f"localparam real TD_PER_SLOPE_ONE = {p['g_one']:.8g};",
        f"localparam real TD0_REF = {p['td_0']:.8g};",
        f"localparam real TD_PER_SLOPE_REF = {p['g']:.8g};",
        f"localparam real R_REF = {p['r_ref']:.8g};",
        "// test string: four units, R_ref's 2x2 being one unit; its hv driver's resistance left out",
        f"localparam real R_TEST = {4 * p['r_ref']:.8g};",
        f"localparam int IX_POINTS = {len(p['rise'])};",
        f"localparam real IX_V_FIRST = {p['v_first']:.6g};",
        f"localparam real IX_V_STEP = {p['v_step']:.6g};",
        "// interface current into X, amperes: table 0 rising, 1 falling; the reference's, 2 and 3, is 0",
        "function automatic real ix_point(input int table_index, input int i);",
        "  case (table_index * IX_POINTS + i)",
    ]
    for index, value in enumerate(p["rise"] + p["fall"]):
        lines.append(f"    {index}: return {value:.6e};")
    lines += ["    default: return 0.0;", "  endcase", "endfunction", ""]
    return "\n".join(lines)


def r_ref_of(text):
    """R_REF from a params file."""
    for line in text.splitlines():
        if line.startswith("localparam real R_REF ="):
            return float(line.split("=")[1].strip(" ;"))
    raise ModelError("R_REF missing from the parameters")


# Conversion figures

def ideal_code(r, r_ref, n):
    return 2**n * r / r_ref


def code_error_pct(code, r, r_ref, n):
    return 100 * (code / ideal_code(r, r_ref, n) - 1)


def largest_n(r, r_ref):
    """The largest N whose ideal code at r, with room for the gain error, fits 20 bits."""
    for n in range(N_MAX, -1, -1):
        if ideal_code(r, r_ref, n) * N_MARGIN <= CODE_LIMIT:
            return n
    raise ModelError(f"no N fits {r:g} Ohm in 20 bits")


def monotonic(codes):
    """1 when the codes, in order of rising resistance, never fall; else 0."""
    if len(codes) < 2:
        raise ModelError("monotonic check needs codes")
    return int(all(b >= a for a, b in zip(codes, codes[1:])))


def worst_abs(values):
    if not values:
        raise ModelError("no values to take the worst of")
    return max(abs(value) for value in values)


def period_error_pct(model, transistors):
    if transistors <= 0 or model <= 0:
        raise ModelError(f"periods must be positive: {model}, {transistors}")
    return 100 * abs(model / transistors - 1)


def step_difference(diff, prev, dvalid):
    if not dvalid:
        raise ModelError("DVALID low on the step: DIFF is not a difference of two windows")
    if prev <= 0:
        raise ModelError(f"PREV = {prev} on the step")
    return diff / prev


def log_points(low, high, count):
    return [low * (high / low) ** (i / (count - 1)) for i in range(count)]


def cases_text(r_ref):
    """The Icarus cases of the bench, one a line."""
    lines = [f"period {COMPARED:.6e}", f"period {FIT_STEEP:.6e}"]
    n_lin = largest_n(LINEARITY_POINTS[-1], r_ref)
    lines += [f"code {r:.6e} {n_lin}" for r in LINEARITY_POINTS]
    lines.append(f"code {FIFTY_MEGA:.6e} {largest_n(FIFTY_MEGA, r_ref)}")
    lines.append(f"step {STEP_FROM:.6e} {STEP_TO:.6e} {STEP_N}")
    lines += [f"code {r:.6e} {MONOTONIC_N}"
              for r in log_points(MONOTONIC_LOW, MONOTONIC_HIGH, MONOTONIC_POINTS)]
    return "\n".join(lines) + "\n"


def parse_icarus(text):
    """Results of the cases: periods {R: ns}, codes [(R, N, COUNT, OVF)], steps [...]."""
    periods, codes, steps = {}, [], []
    ended = False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "period" and len(fields) == 3:
                periods[float(fields[1])] = float(fields[2])
            elif fields[0] == "code" and len(fields) == 5:
                codes.append((float(fields[1]), int(fields[2]), int(fields[3]), int(fields[4])))
            elif fields[0] == "step" and len(fields) == 8:
                steps.append((float(fields[1]), float(fields[2]), int(fields[3]), int(fields[4]),
                              int(fields[5]), int(fields[6]), int(fields[7])))
            elif fields[0] == "end" and len(fields) == 1:
                ended = True
            elif fields[0] in ("period", "code", "step", "end") or fields[0].startswith("error"):
                raise ModelError(f"Icarus: {line!r}")
        except ValueError:
            raise ModelError(f"Icarus: garbled line {line!r}") from None
    if not ended:
        raise ModelError("Icarus: the bench did not reach its end")
    return periods, codes, steps


def figures(periods, codes, steps, r_ref, t_1m_transistors, t_10k_transistors):
    """The bench's figures from the Icarus results, in the order of cases_text. t_1m_transistors
    is None where no transistor run at 1 MOhm is compared (one slice)."""
    if COMPARED not in periods:
        raise ModelError("Icarus: no model period at 1 MOhm")
    if FIT_STEEP not in periods:
        raise ModelError("Icarus: no model period at 10 kOhm")
    out = {"t_model_1m_us": periods[COMPARED] * 1e-3,
           # fitted, so a check of the model in Icarus against the fit, not of the fit
           "period_err_10k_pct": period_error_pct(periods[FIT_STEEP] * 1e-9, t_10k_transistors),
           "t_model_10k_us": periods[FIT_STEEP] * 1e-3}
    if t_1m_transistors is not None:
        out["period_err_pct"] = period_error_pct(periods[COMPARED] * 1e-9, t_1m_transistors)
    expected = len(LINEARITY_POINTS) + 1 + MONOTONIC_POINTS
    if len(codes) != expected:
        raise ModelError(f"Icarus: {len(codes)} codes, expected {expected}")
    if any(code >= CODE_LIMIT for _, _, code, _ in codes[:len(LINEARITY_POINTS) + 1]):
        raise ModelError("Icarus: a saturated code at a linearity or 50 MOhm point, whose N should fit")
    linearity = codes[:len(LINEARITY_POINTS)]
    if [r for r, *_ in linearity] != list(LINEARITY_POINTS):
        raise ModelError("Icarus: linearity points out of order")
    errors = [code_error_pct(code, r, r_ref, n) for r, n, code, _ in linearity]
    out["lin_err_pct"] = worst_abs(errors)
    out["lin_worst_r"] = LINEARITY_POINTS[[abs(error) for error in errors].index(out["lin_err_pct"])]
    out["lin_n"] = linearity[0][1]
    r, n, code, _ = codes[len(LINEARITY_POINTS)]
    if r != FIFTY_MEGA:
        raise ModelError("Icarus: 50 MOhm case out of order")
    out["err_50m_pct"] = abs(code_error_pct(code, r, r_ref, n))
    # OVF without saturation: the code is above the logic's range of 2^N * 1024, a figure still
    out["ovf_50m"] = codes[len(LINEARITY_POINTS)][3]
    out["code_50m"] = code
    out["n_50m"] = n
    sweep = codes[len(LINEARITY_POINTS) + 1:]
    if any(b[0] <= a[0] for a, b in zip(sweep, sweep[1:])):
        raise ModelError("Icarus: monotonic sweep out of order")
    # a code out of range is no conversion, so the sweep is then not monotonic
    out["monotonic_ovf_points"] = sum(ovf for *_, ovf in sweep)
    out["monotonic"] = monotonic([code for _, _, code, _ in sweep]) if not out["monotonic_ovf_points"] else 0
    if len(steps) != 1:
        raise ModelError(f"Icarus: {len(steps)} step results, expected 1")
    *_, count, prev, diff, dvalid = steps[0]
    out["step_diff"] = step_difference(diff, prev, dvalid)
    return out


def refit_overflowed(codes, run):
    """The linearity points and the 50 MOhm point, taken again one N lower while any code is
    saturated: N is the largest whose code fits 20 bits, which the first guess, from the ideal
    code, may miss. run(cases) gives Icarus's output for the cases."""
    count = len(LINEARITY_POINTS)
    linearity, fifty = codes[:count], codes[count]
    while any(code >= CODE_LIMIT for _, _, code, _ in linearity):
        n = linearity[0][1] - 1
        if n < 0:
            raise ModelError("linearity points out of range at N = 0")
        _, linearity, _ = parse_icarus(run("".join(f"code {r:.6e} {n}\n" for r in LINEARITY_POINTS)))
        if [r for r, *_ in linearity] != list(LINEARITY_POINTS):
            raise ModelError("Icarus: linearity points missing on the retry")
    while fifty[2] >= CODE_LIMIT:
        n = fifty[1] - 1
        if n < 0:
            raise ModelError("50 MOhm out of range at N = 0")
        _, retry, _ = parse_icarus(run(f"code {FIFTY_MEGA:.6e} {n}\n"))
        if len(retry) != 1 or retry[0][0] != FIFTY_MEGA:
            raise ModelError("Icarus: 50 MOhm missing on the retry")
        fifty = retry[0]
    return linearity + [fifty] + codes[count + 1:]


# Runs

def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(name, folder, header, netlist):
    """header, cells and deck in the run folder, ngspice in batch; its output text."""
    deck = (MODEL / f"{name}.sp").read_text().replace("$ROOT", str(ROOT))
    title, _, body = deck.partition("\n")
    text = f"{title}\n{Path(header).read_text()}\n{Path(netlist).read_text()}\n{body}"
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    output = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0:
        raise ModelError(f"ngspice {name} exited with {result.returncode}; see {folder / name}.log")
    return output


def run_icarus(folder, params_folder, cases, name="icarus", sl=FOUR_SLICES, cs=0.0):
    """Compile the model, its bench and the RTL with params_folder first on the include path, and
    run the cases with the slices sl and a capacitance cs across the sensor."""
    (folder / f"{name}_cases.txt").write_text(cases)
    vvp = folder / f"{name}.vvp"
    params_folder = Path(params_folder).resolve()
    if not (params_folder / PARAMS).is_file():
        raise ModelError(f"{params_folder / PARAMS} is missing")
    if not 0 <= sl <= 7:
        raise ModelError(f"SL = {sl}, not three bits")
    compile_command = ["iverilog", "-g2012", "-Wall", "-I", str(params_folder), "-I", str(MODEL),
                       "-P", f"benzol_model_tb.C_SENS={cs!r}", "-o", str(vvp),
                       str(MODEL / "benzol_osc.sv"), str(MODEL / "benzol_model_tb.sv"), str(RTL)]
    result = subprocess.run(compile_command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog: {result.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(vvp), f"+cases={folder / f'{name}_cases.txt'}",
                             f"+sl={sl}"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"vvp exited with {result.returncode}; see {folder / f'{name}.log'}")
    return result.stdout


def run_set(folder, r_ref, t_1m_transistors, t_10k_transistors, name, sl):
    """The bench's cases in Icarus with the slices sl, and their figures."""
    periods, codes, steps = parse_icarus(run_icarus(folder, folder, cases_text(r_ref), name, sl))
    # A retry at a lower N keeps its own log, so that the first log keeps the whole sweep
    codes = refit_overflowed(codes, lambda cases: run_icarus(folder, folder, cases, f"{name}_retry", sl))
    return figures(periods, codes, steps, r_ref, t_1m_transistors, t_10k_transistors)


def spiceinit(folder):
    text = subprocess.run([sys.executable, "-m", "benzol.header", "--spiceinit"], cwd=ROOT,
                          capture_output=True, text=True, check=True).stdout
    (folder / ".spiceinit").write_text(text)


def bench():
    """The model bench at the corner that signoff sets."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    vdd = float(os.environ["SIGNOFF_VDD"])
    spiceinit(folder)
    interface = read_figures(run_deck("interface", folder, header, netlist), INTERFACE_KEYS,
                             "interface deck")
    periods = read_figures(run_deck("periods", folder, header, netlist), PERIOD_KEYS,
                           "periods deck")
    sweeps = {"rise": read_sweep(folder / "interface_rise.txt"),
              "fall": read_sweep(folder / "interface_fall.txt")}
    params = fit(periods, interface, vdd, sweeps)
    (folder / PARAMS).write_text(params_text(params, corner))
    before = child_cpu()
    r_ref = params["r_ref"]
    out = run_set(folder, r_ref, periods["t_1m"], periods["t_10k"], "icarus", FOUR_SLICES)
    one = run_set(folder, r_ref, None, periods["t_10k_one"], "icarus_one", ONE_SLICE)
    icarus_cpu = child_cpu() - before
    spice_cpu = interface["cpu_seconds"] + periods["cpu_seconds"]
    print(f"ctot_meas_pf = {params['ctot'] * 1e12:.5g}")
    print(f"ctot_ref_pf = {params['ctot_ref'] * 1e12:.5g}")
    print(f"k = {params['k']:.5g}")
    print(f"vth_v = {params['vth']:.5g}")
    print(f"vth_swing_v = {params['vth_swing']:.5g}")
    # chain delay: each law's figures, and its value (mean of the two halves) at 20 kOhm (td_ns,
    # td_one_ns), 10 kOhm, 2 MOhm and in the reference
    print(f"td0_ns = {params['td_0'] * 1e9:.4g}")
    print(f"g_ns_per_v_per_us = {params['g'] * 1e15:.4g}")
    print(f"td0_one_ns = {params['td_0_one'] * 1e9:.4g}")
    print(f"g_one_ns_per_v_per_us = {params['g_one'] * 1e15:.4g}")
    print(f"td_ns = {mean_delay(params, FIT_LOW) * 1e9:.4g}")
    print(f"td_one_ns = {mean_delay(params, FIT_LOW, slices=1) * 1e9:.4g}")
    print(f"td_10k_ns = {mean_delay(params, FIT_STEEP) * 1e9:.4g}")
    print(f"td_10k_one_ns = {mean_delay(params, FIT_STEEP, slices=1) * 1e9:.4g}")
    print(f"td_2m_ns = {mean_delay(params, FIT_HIGH) * 1e9:.4g}")
    print(f"td_ref_ns = {mean_delay(params, r_ref, reference=True) * 1e9:.4g}")
    print(f"r_ref_kohm = {r_ref * 1e-3:.6g}")
    print(f"iq_meas_1m_ua = {periods['iq_1m'] * 1e6:.4g}")
    print(f"ix_span_na = {(max(params['rise'] + params['fall']) - min(params['rise'] + params['fall'])) * 1e9:.4g}")
    print(f"t_meas_10k_us = {periods['t_10k'] * 1e6:.6g}")
    print(f"t_model_10k_us = {out['t_model_10k_us']:.6g}")
    print(f"period_err_10k_pct = {out['period_err_10k_pct']:.4g}")
    print(f"t_meas_1m_us = {periods['t_1m'] * 1e6:.6g}")
    print(f"t_model_1m_us = {out['t_model_1m_us']:.6g}")
    print(f"period_err_pct = {out['period_err_pct']:.4g}")
    print(f"monotonic = {out['monotonic']}")
    print(f"monotonic_ovf_points = {out['monotonic_ovf_points']}")
    print(f"lin_n = {out['lin_n']}")
    print(f"lin_err_pct = {out['lin_err_pct']:.4g}")
    print(f"n_50m = {out['n_50m']}")
    print(f"code_50m = {out['code_50m']}")
    print(f"ovf_50m = {out['ovf_50m']}")
    print(f"err_50m_pct = {out['err_50m_pct']:.4g}")
    print(f"step_diff = {out['step_diff']:.5g}")
    # one slice (SL = 000): the same cases; its 10 kOhm period is fitted, so its error checks the
    # model in Icarus against the fit
    print(f"t_meas_10k_one_us = {periods['t_10k_one'] * 1e6:.6g}")
    print(f"t_model_10k_one_us = {one['t_model_10k_us']:.6g}")
    print(f"period_err_10k_one_pct = {one['period_err_10k_pct']:.4g}")
    print(f"t_model_1m_one_us = {one['t_model_1m_us']:.6g}")
    print(f"monotonic_one = {one['monotonic']}")
    print(f"monotonic_ovf_points_one = {one['monotonic_ovf_points']}")
    print(f"lin_err_one_pct = {one['lin_err_pct']:.4g}")
    print(f"lin_worst_one_kohm = {one['lin_worst_r'] * 1e-3:.6g}")
    # the lowest resistance from which the one slice's period ratio stays within the linearity
    # limit up to 10 MOhm, from the model's equations (the codes' error less their rounding)
    low = linear_from(lambda r: ratio_error_pct(params, r, slices=1), LINEARITY_POINTS[0],
                      LINEARITY_POINTS[-1], LINEARITY_LIMIT_PCT)
    print(f"lin_low_one_kohm = {low * 1e-3:.4g}")
    print(f"n_50m_one = {one['n_50m']}")
    print(f"code_50m_one = {one['code_50m']}")
    print(f"ovf_50m_one = {one['ovf_50m']}")
    print(f"err_50m_one_pct = {one['err_50m_pct']:.4g}")
    print(f"step_diff_one = {one['step_diff']:.5g}")
    print(f"spice_cpu_seconds = {spice_cpu:.0f}")
    print(f"icarus_cpu_seconds = {icarus_cpu:.1f}")
    print(f"cpu_seconds = {spice_cpu + icarus_cpu:.0f}")


def single(r_sens, folder, n, sl=FOUR_SLICES, cs=0.0):
    """make model: one conversion at r_sens, beside the ideal ratio, and the model's period."""
    params_folder = Path(folder).resolve() if folder else MODEL
    text = (params_folder / PARAMS).read_text()
    r_ref = r_ref_of(text)
    n = largest_n(r_sens, r_ref) if n is None else n
    work = ROOT / "build" / "model"
    work.mkdir(parents=True, exist_ok=True)
    output = run_icarus(work, params_folder, f"period {r_sens:.6e}\ncode {r_sens:.6e} {n}\n", sl=sl, cs=cs)
    periods, codes, _ = parse_icarus(output)
    if len(codes) != 1 or len(periods) != 1:
        raise ModelError("Icarus: no code or no period")
    _, _, code, ovf = codes[0]
    print(f"parameters: {params_folder / PARAMS}")
    print(f"r_sens = {r_sens:g} Ohm, N = {n}, R_ref = {r_ref:g} Ohm, SL = {sl:03b}, Cs = {cs * 1e12:g} pF")
    print(f"t_meas_us = {next(iter(periods.values())) * 1e-3:.6g}")
    print(f"code = {code}{' (OVF)' if ovf else ''}")
    print(f"ideal = {ideal_code(r_sens, r_ref, n):.2f}")
    print(f"error_pct = {code_error_pct(code, r_sens, r_ref, n):.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rsens", type=float, help="one conversion at this resistance (make model)")
    parser.add_argument("--folder", help="run folder whose parameters to use (make model)")
    parser.add_argument("--n", type=int, help="window; default the largest that fits 20 bits")
    parser.add_argument("--sl", type=lambda text: int(text, 2), default=FOUR_SLICES,
                        help="SL[2:0] in binary (make model); default 111")
    parser.add_argument("--cs", type=float, default=0.0,
                        help="sensor capacitance from SD to SX in farads (make model); default 0")
    args = parser.parse_args(argv)
    try:
        if args.rsens is not None:
            single(args.rsens, args.folder, args.n, args.sl, args.cs)
        else:
            bench()
    except (ModelError, OSError, KeyError, ValueError, subprocess.CalledProcessError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
