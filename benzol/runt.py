"""Clock edges per threshold crossing, and the chain's hold against its kick-back, from the runt bench's files."""
import math
import os
import sys
from pathlib import Path

import numpy as np

from benzol import figures as figures_file

FIGURES = "runt_in.txt"
SLICES = (4, 1)
WINDOW = 100e-9         # kick-back is read over this time after each decision
FLOOR = 1e-12           # a kick-back shorter than 1 ps counts as 1 ps in the margin
CLOSE = 20e-9           # clock crossings closer than this are listed as a runt


def read_raw(path):
    """Vectors of an ngspice ASCII raw file, by name; time must rise and every value parse."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: the runt deck did not finish")
    lines = path.read_text().splitlines()
    header = {}
    names = []
    for number, line in enumerate(lines):
        key, sep, text = line.partition(":")
        if key == "Variables":
            count = int(header.get("No. Variables", "0"))
            for row in lines[number + 1:number + 1 + count]:
                fields = row.split()
                if len(fields) < 3:
                    raise ValueError(f"{path}: bad variable line {row!r}")
                names.append(fields[1])
            body = lines[number + 1 + count:]
            break
        if sep:
            header[key.strip()] = text.strip()
    else:
        raise ValueError(f"{path}: no Variables section")
    if header.get("Flags") != "real":
        raise ValueError(f"{path}: expected real ASCII data, got flags {header.get('Flags')!r}")
    if not body or body[0].strip() != "Values:":
        raise ValueError(f"{path}: no Values section")
    points = int(header.get("No. Points", "0"))
    tokens = " ".join(body[1:]).split()
    width = len(names) + 1
    if points < 2 or len(tokens) != points * width:
        raise ValueError(f"{path}: {len(tokens)} numbers for {points} points of {len(names)} vectors")
    try:
        table = np.array(tokens, dtype=float).reshape(points, width)
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    if not np.all(table[:, 0] == np.arange(points)):
        raise ValueError(f"{path}: point numbers out of order")
    vectors = {name: table[:, i + 1] for i, name in enumerate(names)}
    if "time" not in vectors or np.any(np.diff(vectors["time"]) < 0):
        raise ValueError(f"{path}: time is missing or falls")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    return vectors


def crossings(time, v, level):
    """Times (linear between raw points) and directions (+1 up, -1 down) where v crosses level."""
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    share = (level - v[index]) / (v[index + 1] - v[index])
    times = time[index] + share * (time[index + 1] - time[index])
    return times, np.where(above[index + 1], 1, -1)


def value_at(time, v, t):
    return float(np.interp(t, time, v))


def kickback(time, z, t, level, rising):
    """How far, and until how long after t, Z is back across level within WINDOW, where Z was
    rising (or falling) into the decision."""
    inside = (time > t) & (time <= t + WINDOW)
    back = (z[inside] < level) if rising else (z[inside] > level)
    if not back.any():
        return 0.0, 0.0
    depth = level - z[inside].min() if rising else z[inside].max() - level
    return depth, float(time[inside][back][-1] - t)


def release(time, late, t, level, rising):
    """Time from t until the delayed clock crosses level in the same direction."""
    after, direction = crossings(time, late, level)
    ends = after[(after > t) & (direction == (1 if rising else -1))]
    return float(ends[0] - t) if len(ends) else math.inf


def setting(vectors, figures, slices):
    """Figures of one slice setting."""
    need = ("time", "v(ckm)", "v(sx)", "v(xoscm.z)", "v(xoscm.xchain.q2)", "v(xoscm.xchain.d)")
    for name in need:
        if name not in vectors:
            raise ValueError(f"vector {name} is missing for {slices} slices")
    for key in ("vdd", "t_en", f"vth_{slices}"):
        if key not in figures:
            raise ValueError(f"{FIGURES}: {key} is missing")
    vdd = figures["vdd"]
    vth = figures[f"vth_{slices}"]
    time = vectors["time"]
    t_en = figures["t_en"]

    # one clock crossing per decision after EN: X passes vth + VDD/5 once for each, kicked up or falling
    clock, edge = crossings(time, vectors["v(ckm)"], vdd / 2)
    clock, edge = clock[clock > t_en], edge[clock > t_en]
    passes, _ = crossings(time, vectors["v(sx)"], vth + vdd / 5)
    passes = passes[passes > t_en]
    close = np.diff(clock) < CLOSE
    runts = [float(clock[i]) for i in np.nonzero(close)[0] if i == 0 or not close[i - 1]]

    # The chain commits at each clock edge, and its hold lasts at least until d, the clock
    # delayed in the chain, has crossed VDD/2 the same way. It would turn back if Z came back
    # across the level it had where q2 last crossed VDD/2 in the same direction (Z falls into a
    # rising clock edge). Edges of a runt are counted above and left out here.
    turns, turn = crossings(time, vectors["v(xoscm.xchain.q2)"], vdd / 2)
    z = vectors["v(xoscm.z)"]
    depth, last, hold = [], [], []
    burst = np.zeros(len(clock), dtype=bool)
    burst[:-1] |= close
    burst[1:] |= close
    for t, e, in_burst in zip(clock, edge, burst):
        before = turns[(turns < t) & (turn == -e)]
        if in_burst or t > time[-1] - WINDOW or not before.size:
            continue
        kick = kickback(time, z, t, value_at(time, z, before[-1]), rising=e < 0)
        depth.append(kick[0])
        last.append(kick[1])
        hold.append(release(time, vectors["v(xoscm.xchain.d)"], t, vdd / 2, rising=e > 0))
    if not hold:
        raise ValueError(f"no clean clock edge with {slices} slices")
    if math.inf in hold:
        raise ValueError(f"a hold with {slices} slices never ends")
    margins = [h / max(k, FLOOR) for h, k in zip(hold, last)]
    return dict(extra=len(clock) - len(passes), clock=len(clock), passes=len(passes), runts=runts,
                commits=len(hold), kick_z=max(depth), kick_time=max(last), hold=min(hold),
                margin=min(margins))


def evaluate(folder):
    """Both slice settings, then the worst of each figure."""
    folder = Path(folder)
    figures = figures_file.read(folder / FIGURES, "runt")
    results = {n: setting(read_raw(folder / f"runt_raw_{n}"), figures, n) for n in SLICES}
    worst = dict(runt_edges=max(abs(r["extra"]) for r in results.values()),
                 kick_z=max(r["kick_z"] for r in results.values()),
                 kick_time=max(r["kick_time"] for r in results.values()),
                 hold=min(r["hold"] for r in results.values()),
                 margin=min(r["margin"] for r in results.values()))
    return results, worst


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        results, worst = evaluate(folder)
    except (OSError, ValueError) as error:
        print(f"runt: {error}", file=sys.stderr)
        return 1
    for n, r in results.items():
        print(f"clock_crossings_{n} = {r['clock']}")
        print(f"x_passes_{n} = {r['passes']}")
        print(f"commits_{n} = {r['commits']}")
        print(f"extra_edges_{n} = {r['extra']}")
        print(f"kick_z_mv_{n} = {r['kick_z'] * 1e3:.4g}")
        print(f"kick_ns_{n} = {r['kick_time'] * 1e9:.4g}")
        print(f"hold_ns_{n} = {r['hold'] * 1e9:.4g}")
        print(f"margin_{n} = {r['margin']:.4g}")
        if r["runts"]:
            print(f"first_runt_us_{n} = {r['runts'][0] * 1e6:.6g}")
    print(f"runt_edges = {worst['runt_edges']}")
    print(f"kick_z_mv = {worst['kick_z'] * 1e3:.4g}")
    print(f"kick_ns = {worst['kick_time'] * 1e9:.4g}")
    print(f"hold_ns = {worst['hold'] * 1e9:.4g}")
    print(f"margin = {worst['margin']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
