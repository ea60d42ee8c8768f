"""benzol_hvdrv: output devices from the hv scans at slow and fast, then the unit's own figures."""
import math
from pathlib import Path

import numpy as np

from sizing.tables import load

RON_BUDGET = 6e3          # Ohm at slow, 1.8% of the test string
RON_TARGET = 5e3          # a sixth below the budget for mismatch and wiring
IOFF_BUDGET = 0.3e-9      # A into OUT at fast, anywhere from VSS to VDD
GATE_AREA_MAX = 5.0       # um2 of hv gate, the load of one minimum lv gate and the shared hv region
W_GRID = 0.5              # um


def corner_folder(tables, corner):
    """Ron is judged at slow and off current at fast, beside whichever corner was asked for."""
    tables = Path(tables)
    folder = tables.parent / corner
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder} is missing: benzol_hvdrv is sized from the ss and ff tables")
    return folder


def choose(slow, fast, name):
    """Least off current among the lengths that meet the Ron target within the gate area."""
    best = None
    for length, ron_um, ioff_um in zip(slow["l_um"], slow["ron_ohm_um"], fast["ioff_a_um"]):
        width = math.ceil(ron_um / RON_TARGET / W_GRID - 1e-9) * W_GRID
        area = width * length
        ioff = ioff_um * width
        if area > GATE_AREA_MAX:
            continue
        if best is None or ioff < best[3]:
            best = (width, length, ron_um / width, ioff, area)
    if best is None:
        raise ValueError(f"no {name} length meets {RON_TARGET:.0f} Ohm within {GATE_AREA_MAX} um2")
    if not np.allclose(slow["l_um"], fast["l_um"]):
        raise ValueError(f"{name} scans at slow and fast differ in length")
    return best


def unit_figures(folder):
    table = load(folder / "hvdrv.txt")
    v_out = table["v_out"]
    vdd = v_out[-1]
    high = np.interp(vdd - 0.05, v_out, np.abs(table["i_on_high"]))
    low = np.interp(0.05, v_out, np.abs(table["i_on_low"]))
    ioff = max(np.max(np.abs(table["i_off_in_low"])), np.max(np.abs(table["i_off_in_high"])))
    return 0.05 / high, 0.05 / low, ioff


def main(tables: Path):
    slow_dir = corner_folder(tables, "ss")
    fast_dir = corner_folder(tables, "ff")

    for name, device in (("xon", "nmos"), ("xop", "pmos")):
        slow = load(slow_dir / f"hv_{device}.txt")
        fast = load(fast_dir / f"hv_{device}.txt")
        width, length, ron, ioff, area = choose(slow, fast, device)
        print(f"{name} sg13_hv_{device} w={width:g}u l={length:g}u: {ron / 1e3:.2f} kOhm at slow "
              f"(target {RON_TARGET / 1e3:.0f}, budget {RON_BUDGET / 1e3:.0f}), "
              f"{ioff * 1e9:.3f} nA off at fast, the least of the lengths within {GATE_AREA_MAX:g} um2 of gate "
              f"({area:.2f} um2)")
    print("xop ng=2: two fingers share the drain on OUT, less junction on the string's far end")

    print("xpna, xpnb, xppa, xppb sg13_lv 1u: NAND drives the hv PMOS gate in about 0.1 ns; delay cancels "
          "against the reference's units")
    print("xnna, xnnb 0.5u, xnpa, xnpb 2u: NOR for the smaller hv NMOS gate, PMOS stack twice as wide")
    print("xoen 0.3u, xoep 0.6u: enable inverse, static pin")

    slow_unit = unit_figures(slow_dir)
    fast_unit = unit_figures(fast_dir)
    print(f"unit at slow: Ron high {slow_unit[0] / 1e3:.2f} kOhm, Ron low {slow_unit[1] / 1e3:.2f} kOhm "
          f"(budget {RON_BUDGET / 1e3:.0f})")
    print(f"unit at fast: off current at most {fast_unit[2] * 1e9:.3f} nA over OUT from VSS to VDD "
          f"(budget {IOFF_BUDGET * 1e9:.1f})")
    if max(slow_unit[:2]) > RON_BUDGET or fast_unit[2] > IOFF_BUDGET:
        print("unit misses its budget")
