"""Time points and CPU time of each bench, from the run folders of a signoff run.

Deck benches print accepted_points and ngspice's transient analysis time; command benches log the
CPU time of each simulation they run. Netlist set-up before the transient is not in either.
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

POINTS = re.compile(r"^accepted_points = ([0-9.eE+-]+)", re.MULTILINE)
TRANSIENT = re.compile(r"^Transient analysis time = ([0-9.eE+-]+)", re.MULTILINE)
COMMAND = re.compile(r"^\S+: ([0-9.]+) s of cpu$", re.MULTILINE)
LO = re.compile(r"_f_lo_([0-9.eE+]+)$")


def run_cost(folder):
    """(points, cpu seconds) of one run folder, or None where it ran no ngspice (the logic and flow benches)."""
    deck, command = folder / "run.log", folder / "command.log"
    if deck.is_file():
        text = deck.read_text(errors="replace")
        points, seconds = POINTS.findall(text), TRANSIENT.findall(text)
        if len(points) > 1 or len(seconds) > 1:
            raise SystemExit(f"{deck} has {len(points)} point counts and {len(seconds)} analysis times")
        return (int(float(points[0])) if points else None, float(seconds[0]) if seconds else None)
    if command.is_file():
        seconds = COMMAND.findall(command.read_text(errors="replace"))
        return (None, sum(float(value) for value in seconds)) if seconds else None
    return None


def collect(root):
    """{(configuration, bench): [(points, seconds), ...]} over the run folders spec/BENCH/RUN below root."""
    benches = defaultdict(list)
    folders = sorted({log.parent for name in ("run.log", "command.log") for log in root.glob(f"**/{name}")})
    for folder in folders:
        parts = folder.relative_to(root).parts
        if "spec" not in parts or len(parts) != parts.index("spec") + 3:
            continue
        where = parts.index("spec")
        bench = parts[where + 1]
        frequency = LO.search(parts[where + 2])
        if frequency:
            bench += f" at {float(frequency.group(1)) / 1e6:g} MHz"
        cost = run_cost(folder)
        if cost is not None:
            benches[("/".join(parts[:where]), bench)].append(cost)
    return benches


def table(benches):
    lines = ["| Configuration | Bench | Runs | Time points a run | CPU s |", "|---|---|---|---|---|"]
    total = 0.0
    for (label, bench), costs in sorted(benches.items()):
        points = [count for count, _ in costs if count is not None]
        timed = [value for _, value in costs if value is not None]
        total += sum(timed)
        span = "not printed" if not points else (f"{min(points):,}" if min(points) == max(points)
                                                 else f"{min(points):,} to {max(points):,}")
        cpu = "not printed" if not timed else f"{sum(timed):.0f}"
        lines.append(f"| {label} | {bench} | {len(costs)} | {span} | {cpu} |")
    lines.append(f"| all | | {sum(len(c) for c in benches.values())} | | {total:.0f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff", type=Path)
    args = parser.parse_args()
    benches = collect(args.runs)
    if not benches:
        sys.exit(f"no run folders under {args.runs}")
    print(table(benches))


if __name__ == "__main__":
    main()
