"""Model header for plain ngspice decks run outside signoff (tables, block work)."""
import argparse
import os

CORNERS = {
    "tt": dict(mos="mos_tt", res="res_typ", cap="cap_typ", hbt="hbt_typ", dio="dio_tt", vdd=1.2, temp=27),
    "ss": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", dio="dio_ss", vdd=1.08, temp=-40),
    "ff": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs", dio="dio_ff", vdd=1.32, temp=105),
}


def header(corner, vdd=None, temp=None):
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}: use one of {', '.join(CORNERS)}")
    c = CORNERS[corner]
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    vdd = c["vdd"] if vdd is None else float(vdd)
    temp = c["temp"] if temp is None else float(temp)
    lines = [
        f"* {corner}, {vdd} V, {temp} C",
        f".lib {models}/cornerMOSlv.lib {c['mos']}",
        f".lib {models}/cornerMOShv.lib {c['mos']}",
        f".lib {models}/cornerRES.lib {c['res']}",
        f".lib {models}/cornerCAP.lib {c['cap']}",
        f".lib {models}/cornerHBT.lib {c['hbt']}",
        f".lib {models}/cornerDIO.lib {c['dio']}",
        ".option seed=1 reltol=1e-4 method=gear chgtol=1e-16",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit():
    """ngspice start-up lines that load the kit's compiled device models."""
    folder = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    models = sorted(name for name in os.listdir(folder) if name.endswith(".osdi"))
    if not models:
        raise FileNotFoundError(f"no compiled models in {folder}")
    return "set num_threads=1\n" + "".join(f"osdi {folder}/{name}\n" for name in models)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", nargs="?")
    parser.add_argument("--vdd")
    parser.add_argument("--temp")
    parser.add_argument("--spiceinit", action="store_true", help="print the .spiceinit instead")
    args = parser.parse_args()
    if args.spiceinit:
        print(spiceinit(), end="")
    elif args.corner is None:
        parser.error("give a corner, or --spiceinit")
    else:
        print(header(args.corner, args.vdd, args.temp), end="")


if __name__ == "__main__":
    main()
