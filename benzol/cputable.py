"""CPU seconds by bench and corner from a sign-off build folder, as a Markdown table.

A run folder is one that holds run.sp (a deck) or command.log.cmd (a command bench): BENCH/WHERE
under spec/ of a whole run (build/signoff/benzol), of a `signoff sim` folder
(build/signoff/benzol.sim.BENCH) or of a fault's copy (faults/NAME/run). WHERE is the corner, or
the corner with _sample_N for a mismatch sample, and any swept settings. The time is the last
"cpu_seconds = N" line of run.log (a deck) or command.log (a command bench), which each prints at
its end; a run folder without one fails the table.
"""
import argparse
import json
import math
import re
import sys
from pathlib import Path

LINE = re.compile(r"^\s*cpu_seconds\s*=\s*(\S*)\s*$")
SAMPLE = re.compile(r"_sample_(\d+)")
CORNERS = ("typ", "slow", "fast")


class TableError(Exception):
    """A folder or a log that cannot give its CPU time."""


def cpu_seconds(log):
    """CPU seconds that a run's log states; fails unless the last such line holds a number."""
    log = Path(log)
    if not log.is_file():
        raise TableError(f"{log} is missing")
    values = [m.group(1) for m in map(LINE.match, log.read_text(errors="replace").splitlines()) if m]
    if not values:
        raise TableError(f"{log} has no 'cpu_seconds = N' line: the run stopped early or its deck does not print it")
    try:
        value = float(values[-1])
    except ValueError:
        raise TableError(f"{log}: cpu_seconds = {values[-1]!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise TableError(f"{log}: cpu_seconds = {values[-1]} is not a time")
    return value


def place(folder, root):
    """(group, bench, where, sample) of a run folder below root."""
    parts = folder.relative_to(root).parts
    if len(parts) < 2:
        raise TableError(f"{folder}: a run folder must sit in BENCH/WHERE")
    *prefix, bench, where = parts
    if prefix and prefix[-1] == "spec":
        prefix = prefix[:-1]
    if prefix and prefix[-1] == "run":
        prefix = prefix[:-1]
    group = "/".join(prefix)
    match = SAMPLE.search(where)
    sample = match is not None
    if sample:
        where = (where[:match.start()] + where[match.end():]) + " samples"
    return group, bench, where, sample


def collect(root):
    """{(group, bench): {where: [seconds, runs]}} of every run folder below root."""
    root = Path(root)
    if not root.is_dir():
        raise TableError(f"{root} is not a folder")
    table = {}
    decks = {p.parent for p in root.rglob("run.sp")}
    commands = {p.parent for p in root.rglob("command.log.cmd")} - decks
    if not decks and not commands:
        raise TableError(f"{root} holds no run folder (no run.sp or command.log.cmd below it)")
    for folder in sorted(decks | commands):
        group, bench, where, _ = place(folder, root)
        seconds = cpu_seconds(folder / ("run.log" if folder in decks else "command.log"))
        cell = table.setdefault((group, bench), {}).setdefault(where, [0.0, 0])
        cell[0] += seconds
        cell[1] += 1
    return table


def check_seconds(root):
    """Wall seconds of each check from report.json, if the folder has one."""
    path = Path(root) / "report.json"
    if not path.is_file():
        return {}
    try:
        checks = json.loads(path.read_text())["checks"]
        return {name: float(check["seconds"]) for name, check in checks.items() if "seconds" in check}
    except (ValueError, KeyError, TypeError) as error:
        raise TableError(f"{path} cannot be read: {error}") from None


def column_order(names):
    def key(name):
        base = name.removesuffix(" samples")
        rank = CORNERS.index(base) if base in CORNERS else len(CORNERS)
        return (name.endswith(" samples"), rank, name)
    return sorted(names, key=key)


def number(seconds):
    return f"{seconds:,.0f}"


def markdown(table, checks=None):
    """The table: a row for each bench, a column for each corner, totals last."""
    columns = column_order({where for cells in table.values() for where in cells})
    lines = ["| Bench | " + " | ".join(columns) + " | Total |",
             "|---" * (len(columns) + 2) + "|"]
    totals = {where: [0.0, 0] for where in columns}
    grand = 0.0
    runs = 0
    for (group, bench) in sorted(table, key=lambda k: (k[0] != "", k[0], k[1])):
        cells = table[(group, bench)]
        label = bench if not group else f"{bench} ({group})"
        row = []
        for where in columns:
            if where not in cells:
                row.append("")
                continue
            seconds, count = cells[where]
            totals[where][0] += seconds
            totals[where][1] += count
            row.append(number(seconds) + (f" ({count})" if where.endswith(" samples") else ""))
        bench_total = sum(seconds for seconds, _ in cells.values())
        grand += bench_total
        runs += sum(count for _, count in cells.values())
        lines.append(f"| {label} | " + " | ".join(row) + f" | {number(bench_total)} |")
    row = [number(totals[w][0]) + (f" ({totals[w][1]})" if w.endswith(" samples") else "") for w in columns]
    lines.append("| Total | " + " | ".join(row) + f" | {number(grand)} |")
    lines.append("")
    lines.append(f"CPU seconds of {runs} run{'s' if runs != 1 else ''}; (N): mismatch samples summed.")
    if checks:
        lines.append("Wall seconds by check (report.json): "
                     + ", ".join(f"{name} {number(s)}" for name, s in checks.items()) + ".")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="build/signoff/benzol, or a signoff sim folder")
    args = parser.parse_args(argv)
    try:
        text = markdown(collect(args.folder), check_seconds(args.folder))
    except TableError as error:
        print(f"cputable: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
