"""Period jitter at 1 MOhm from the interface noise, from the figures the jitter bench writes."""
import math
import os
import sys
from pathlib import Path

from benzol import figures

FILE = "jitter_in.txt"
KEYS = ("s_i", "sigma_v", "period", "i_rise", "i_fall", "slope_rise", "slope_fall")


def read(path):
    """Figures of one run, by name; every one must be there, finite and positive."""
    values = figures.read(path, "jitter")
    for key in KEYS:
        if key not in values:
            raise ValueError(f"{path}: {key} is missing")
        if values[key] <= 0:
            raise ValueError(f"{path}: {key} = {values[key]} must be finite and positive")
    return values


def crossing_variance(s_i, period, current, sigma_v, slope):
    """sigma_T^2 of one crossing: the charge noise over a period, then the threshold noise."""
    return (s_i / 2) * period / current**2 + (sigma_v / slope) ** 2


def jitter(values):
    """sigma_T/T in percent over the two crossings of a period.

    The estimate ignores that each kick carries the crossing's noise into the next half,
    which raises the true figure by about a third.
    """
    v = values
    variance = crossing_variance(v["s_i"], v["period"], v["i_rise"], v["sigma_v"], v["slope_rise"])
    variance += crossing_variance(v["s_i"], v["period"], v["i_fall"], v["sigma_v"], v["slope_fall"])
    return 100 * math.sqrt(variance) / v["period"]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        values = read(Path(folder) / FILE)
    except (OSError, ValueError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1
    print(f"sigma_v_mv = {values['sigma_v'] * 1e3:.4g}")
    print(f"s_i_fa2hz = {values['s_i'] * 1e30:.4g}")
    print(f"jitter_pct = {jitter(values):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
