"""Threshold slice sizes from the gm/ID tables of one corner."""
from pathlib import Path

import numpy as np

from sizing.tables import load

# gate area on X for four slices, and the oscillator around them
AREA_N = 0.2 / 4
AREA_P = 0.8 / 4
W_MIN = 0.15
CTOT = 21e-12
K = 10 / 21

# Z, the joined output: drains of four input pairs, the minimum taper gate, the hold device and wire
C_Z = 3.0e-15

# candidate degeneration of header and footer, Ohm
R_STEPS = [0, 10e3, 25e3, 50e3, 100e3]
IQ_TARGET = 0.5e-6


def table(tables, kind, length):
    name = f"{kind}_l{str(length).replace('.', 'p')}.txt"
    return load(Path(tables) / name)


def current(t, width, vgs, r_source=0.0):
    """Drain current at vgs with r_source in series, by bisection on the source drop."""
    vgs = np.atleast_1d(np.asarray(vgs, dtype=float))
    lo = np.zeros_like(vgs)
    hi = np.maximum(vgs, 0.0)
    for _ in range(50):
        drop = (lo + hi) / 2
        i = width * 1e-6 * np.interp(vgs - drop, t["vgs"], t["id_w"])
        high = i * r_source > drop
        lo = np.where(high, drop, lo)
        hi = np.where(high, hi, drop)
    drop = (lo + hi) / 2
    return width * 1e-6 * np.interp(vgs - drop, t["vgs"], t["id_w"])


def crossbar(tn, tp, wn, wp, vdd, r_deg, x):
    i_n = current(tn, wn, x, r_deg)
    i_p = current(tp, wp, vdd - x, r_deg)
    return i_n * i_p / (i_n + i_p + 1e-30)


def average_crossbar(tn, tp, wn, wp, vdd, r_deg, r_sensor=1e6):
    """Mean crossbar over one oscillator period, X from the kick to the threshold twice."""
    tau = r_sensor * CTOT
    half = np.log(1 + 2 * K) * tau
    t = np.linspace(0, half, 4001)
    x_rise = vdd - (vdd - vdd * (0.5 - K)) * np.exp(-t / tau)
    x_fall = vdd * (0.5 + K) * np.exp(-t / tau)
    i = crossbar(tn, tp, wn, wp, vdd, r_deg, x_rise) + crossbar(tn, tp, wn, wp, vdd, r_deg, x_fall)
    return np.trapezoid(i, t) / (2 * half)


def trip(tn, tp, wn, wp, vdd, r_deg):
    x = np.linspace(0.3 * vdd, 0.7 * vdd, 801)
    diff = current(tn, wn, x, r_deg) - current(tp, wp, vdd - x, r_deg)
    v = float(np.interp(0.0, diff, x))
    dx = 1e-3
    gm = (np.diff(current(tn, wn, [v, v + dx], r_deg))[0] - np.diff(current(tp, wp, [vdd - v, vdd - v - dx], r_deg))[0]) / dx
    return v, float(current(tn, wn, v, r_deg)[0]), gm


def delay(gm, vdd, r_sensor, slices=1):
    """Crossing delay of Z, charged by the slices that are on."""
    slope = (vdd / 2) / (r_sensor * CTOT)
    return np.sqrt(2 * C_Z * (vdd / 4) / (slices * gm * slope))


def main(tables: Path):
    tables = Path(tables)
    tn13, tp13 = table(tables, "nmos", 0.13), table(tables, "pmos", 0.13)
    tn, tp = table(tables, "nmos", 0.33), table(tables, "pmos", 0.33)
    vdd = float(tn["vgs"][-1])
    mid = vdd / 2

    # input pair
    ln = 0.33
    wn = W_MIN
    lp = ln
    wp = np.floor(AREA_P / lp / 0.05) * 0.05
    gain_l = np.interp(mid, tn["vgs"], tn["id_w"]) / np.interp(mid, tn13["vgs"], tn13["id_w"])
    print(f"xnx  W = {wn:.2f} um  L = {ln} um: {wn * ln:.3f} um2 on X of {AREA_N} um2; "
          f"{gain_l:.1f}x the current of L = 0.13 um at Vgs = VDD/2 (halo)")
    gain_p = np.interp(mid, tp["vgs"], tp["id_w"]) / np.interp(mid, tp13["vgs"], tp13["id_w"])
    print(f"xpx  W = {wp:.2f} um  L = {lp} um: {wp * lp:.3f} um2 on X of {AREA_P} um2; "
          f"same L as the NMOS so both track over corners ({gain_p:.2f}x of L = 0.13 um)")

    # header and footer: the peak current knob
    rows = []
    for r_deg in R_STEPS:
        v, i_trip, gm = trip(tn, tp, wn, wp, vdd, r_deg)
        iq = average_crossbar(tn, tp, wn, wp, vdd, r_deg)
        rows.append((r_deg, v, i_trip, gm, iq))
        print(f"     R = {r_deg / 1e3:5.0f} kOhm: trip {v:.3f} V, peak {i_trip * 1e6:5.2f} uA, gm {gm * 1e6:5.1f} uS, "
              f"crossbar at 1 MOhm {iq * 1e6:5.2f} uA, td at 10 kOhm {delay(gm, vdd, 10e3) * 1e9:4.2f} ns "
              f"one slice, {delay(gm, vdd, 10e3, 4) * 1e9:4.2f} ns four")
    fits = [row for row in rows if row[4] <= IQ_TARGET]
    r_deg = fits[0][0] if fits else R_STEPS[-1]
    tph = table(tables, "pmos", 0.33)
    tnf = table(tables, "nmos", 0.5)
    r_header = (vdd / 2) / (0.3e-6 * np.interp(vdd, tph["vgs"], tph["id_w"]))
    r_footer = (vdd / 2) / (0.2e-6 * np.interp(vdd, tnf["vgs"], tnf["id_w"]))
    print(f"xph  W = 0.3 um  L = 0.3 um: about {r_header / 1e3:.0f} kOhm on, "
          f"near the {r_deg / 1e3:.0f} kOhm that holds the input stage to {IQ_TARGET * 1e6:.1f} uA; "
          "at VDD/2 across it, about half that in triode")
    print(f"xnf  W = 0.2 um  L = 0.5 um: about {r_footer / 1e3:.0f} kOhm on, the same order on the NMOS side")

    # join
    print(f"Z joins the four slices' outputs, about {C_Z * 1e15:.1f} fF: one slice charges all of it, four share it,")
    print("so the one-slice delay is about twice the four-slice delay; the restoring taper is in the chain")
    print("xjn 0.15 um: joins ph and nf of an unpowered slice, so they follow Z; enable gates minimum, static")
