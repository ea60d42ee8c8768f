"""Restoring chain sizes from the inverter tables: drive resistances at slow, taper from the fan-out delays."""
import re
from pathlib import Path

import numpy as np

from sizing.tables import load

NETLIST = Path(__file__).resolve().parents[1] / "spice" / "benzol_chain.sp"

# budgets, ohm at the slow corner
RON_A_MAX = 40.0
RON_A_TARGET = 32.0  # a fifth left for contacts, wiring and extraction
RON_B_MAX = 100.0
TAU_B_TARGET = 0.1e-9  # kick edge time constant: the kick counts half in the period

# loads
C_PIN = 1e-12
C1, C2 = 10e-12, 10e-12
C_EFF_B = C2 * (C1 + C_PIN) / (C1 + C2 + C_PIN)  # B sees C2 in series with X's other capacitance
C_A = C_PIN + 10e-15  # pin and wire; the sensor and the hv driver inputs add little
C_CK = 20e-15
Y_LOAD_MAX = 7e-15  # Y load, driven by the taper's last stage xq3 at a fan-out under 3

# taper to A: stage, NMOS device, PMOS device that sets its drive, devices it drives besides the next stage
TAPER_A = [
    ("Y to yb", "xi1n", "xi1p", ["xsnb", "xspb"]),
    ("yb to y2", "xi2n", "xi2p", ["xbna", "xbpa", "xcna", "xcpa"]),
    ("NOR(y2, enb)", "xgan", "xgap", []),
    ("ga to a4", "xa4n", "xa4p", []),
]


def widths():
    """Width in um of every device of the drawn netlist, by instance name."""
    w = {}
    for line in NETLIST.read_text().splitlines():
        m = re.match(r"(x\w+)\s.*\bw=([\d.]+)u", line)
        if m:
            w[m.group(1)] = float(m.group(2))
    return w


def ron_table(tables):
    """Ohm um of fingered NMOS and PMOS at 50 mV, from the slow corner's table beside this one."""
    slow = Path(tables).parent / "ss" / "ron.txt"
    path = slow if slow.is_file() else Path(tables) / "ron.txt"
    t = load(path)
    return t["rn_ohm_um"][-1], t["rp_ohm_um"][-1], path.parent.name


def main(tables: Path):
    tables = Path(tables)
    w = widths()
    inv = load(tables / "inverter.txt")
    cg = load(tables / "ron.txt")["cg_ff_um"][0] * 1e-15  # F per um of gate width
    rn, rp, corner = ron_table(tables)
    fo, tstage = inv["fo"], (inv["tphl"] + inv["tplh"]) / 2

    def delay(f):
        return float(np.interp(f, fo, tstage))

    def gate(*names):
        return sum(w[n] for n in names)

    print(f"  drivers: {rn:.0f} Ohm um NMOS, {rp:.0f} Ohm um PMOS at {corner}; "
          f"gate {cg * 1e15:.2f} fF/um and fan-out delays at {tables.name}")

    # A driver: the sensor drive, Ron in series with the sensor
    print(f"  xan  W = {w['xan']:.0f} um  A low {rn / w['xan']:.1f} Ohm at slow: <= {RON_A_TARGET:.0f} "
          f"(needs {rn / RON_A_TARGET:.1f} um), budget {RON_A_MAX:.0f}, 0.4% at 10 kOhm")
    print(f"  xap  W = {w['xap']:.0f} um  A high {rp / w['xap']:.1f} Ohm at slow (needs {rp / RON_A_TARGET:.1f} um)")

    # B driver: the kick, sized by its edge rather than by the Ron budget
    rb = TAU_B_TARGET / C_EFF_B
    print(f"  xbn  W = {w['xbn']:.0f} um  B low {rn / w['xbn']:.1f} Ohm: Ron x {C_EFF_B * 1e12:.2f} pF "
          f"<= {TAU_B_TARGET * 1e9:.1f} ns needs {rn / rb:.0f} um; the Ron budget ({RON_B_MAX:.0f}) "
          f"alone {rn / RON_B_MAX:.1f} um")
    print(f"  xbp  W = {w['xbp']:.0f} um  B high {rp / w['xbp']:.1f} Ohm (needs {rp / rb:.0f} um; "
          f"budget alone {rp / RON_B_MAX:.1f} um)")

    # restoring taper from the joined slices' Z to Y
    taper = [("xq1", "Z to q1"), ("xq2", "q1 to q2"), ("xq3", "q2 to Y")]
    loads = [gate("xq2n", "xq2p"), gate("xq3n", "xq3p"), gate("xi1n", "xi1p")]
    for (name, what), load_w in zip(taper, loads):
        f = load_w / (w[name + "n"] + w[name + "p"])
        print(f"  {name}   {what:13s} Wn {w[name + 'n']:4.2f} Wp {w[name + 'p']:4.2f} um  fan-out {f:4.1f}  "
              f"{delay(f) * 1e12:4.0f} ps")
    print("  xq1 is minimum: its gate is the only one on Z, whose charge sets the crossing delay")

    # the chain's load on Y
    c_y = gate("xi1n", "xi1p") * cg
    print(f"  xi1  Wn {w['xi1n']} Wp {w['xi1p']} um  Y load {c_y * 1e15:.1f} fF (<= {Y_LOAD_MAX * 1e15:.0f} fF)")

    # taper to A: fan-out and table delay of each stage
    nxt = [gate("xi2n", "xi2p"), gate("xgan", "xgap"), gate("xa4n", "xa4p"), gate("xan", "xap")]
    total = 0.0
    for (name, n, p, side), load_w in zip(TAPER_A, nxt):
        drive = w[n] + w[p]
        if n == "xgan":
            drive = w[n] + 1 / (1 / w["xgap"] + 1 / w["xgaq"])  # series PMOS pair
        f = (load_w + gate(*side)) / drive
        total += delay(f)
        print(f"  {n[:-1]:5s} {name:13s} Wn {w[n]:4.1f} Wp {w[p]:5.1f} um  fan-out {f:4.1f}  "
              f"{delay(f) * 1e12:4.0f} ps")
    f_a = C_A / (cg * gate("xan", "xap"))
    total += delay(f_a)
    print(f"  xa    A into {C_A * 1e12:.2f} pF             fan-out {f_a:4.1f}  {delay(f_a) * 1e12:4.0f} ps")
    print(f"  Y to A {total * 1e9:.2f} ns from the table at {tables.name}: five inversions at fan-out 3 to 5")

    # B path: y2, NAND, driver
    f_bn = gate("xbn", "xbp") / (1 / (1 / w["xbna"] + 1 / w["xbnb"]) + w["xbpa"])  # series NMOS pair
    print(f"  xbna  NAND(y2, h)   Wn {w['xbna']:4.1f} Wp {w['xbpa']:5.1f} um  fan-out {f_bn:4.1f}  "
          f"{delay(f_bn) * 1e12:4.0f} ps, then the kick edge")

    # clock buffer
    f_ck = C_CK / (cg * gate("xckn", "xckp"))
    print(f"  xck   CK into {C_CK * 1e15:.0f} fF          Wn {w['xckn']} Wp {w['xckp']} um  fan-out {f_ck:4.1f}  "
          f"{delay(f_ck) * 1e12:4.0f} ps")

    # release delay: ens rises after the slices have taken Y, so that Y seen low means X low
    try:
        weak = load(tables / "nmos_l4.txt")
        cap = load(tables / "nmos_l2.txt")
    except FileNotFoundError:
        print("  xd1n, xd2p  W 0.15 L 4 um into 2 x 2 um loads: release tens of ns after EN (no mos tables)")
        return
    vdd = float(weak["vgs"][-1])
    i_weak = w["xd1n"] * 1e-6 * float(weak["id_w"][-1])
    c_node = 2e-6 * float(np.interp(vdd, cap["vgs"], cap["cgg_w"]))
    t_rel = 2 * c_node * vdd / 2 / i_weak
    print(f"  xd1n, xd2p  W {w['xd1n']} L 4 um into 2 x 2 um loads: release about {t_rel * 1e9:.0f} ns "
          "after EN, after the slices take Y and before the first crossing")
