# ------------------------------------------------------------------
# monte_carlo_budget.py  Solver sample cost from a characterise log
# ------------------------------------------------------------------
import argparse
import re
from collections import defaultdict

SAMPLES = 128
GROUP = re.compile(r"^(?:left out: arc )?(sg13g2_\w+) (\w+)->(\w+)((?: three_state_\w+)?)"
                   r"(?: when (\S+))? at (tt_\w+): ")
COST = re.compile(r"^(sg13g2_\w+) at (tt_\w+): (\d+) transients, ([\d.]+) CPU s, ([\d.]+) ms each$")
SLEWS = re.compile(r"^(tt_\w+): slew index extended to (\d+) entries")
LOAD_ENTRIES = 7


def template_entries(count):
    return len(range(0, count, 2)) + (1 if (count - 1) % 2 else 0)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("log")
    parser.add_argument("--cores", type=int, default=2)
    arguments = parser.parse_args()

    arcs = defaultdict(set)        # (corner, cell, arc) -> when conditions
    costs = {}
    slews = {}
    with open(arguments.log) as log:
        for line in log:
            line = line.rstrip("\n")
            if match := COST.match(line):
                cell, corner, transients, cpu, each = match.groups()
                costs[(corner, cell)] = (int(transients), float(cpu), float(each))
            elif match := SLEWS.match(line):
                slews[match.group(1)] = int(match.group(2))
            elif match := GROUP.match(line):
                cell, pin, output, kind, when, corner = match.groups()
                arcs[(corner, cell, f"{pin}->{output}{kind}")].add(when or "")
    if not costs or not slews:
        raise SystemExit("monte_carlo_budget: no cost or slew index lines in the log")

    # Groups sampled: every when group, or the one group of an arc without conditions
    groups = defaultdict(int)
    for (corner, cell, _), conditions in arcs.items():
        named = [when for when in conditions if when]
        groups[(corner, cell)] += len(named) if named else 1

    total = 0.0
    print(f"{'corner':15} {'cell':17} {'groups':>6} {'points':>6} {'ms each':>8} {'CPU s':>9}")
    for (corner, cell), (transients, cpu, each) in sorted(costs.items()):
        if corner not in slews:
            raise SystemExit(f"monte_carlo_budget: no slew index for {corner}")
        points = template_entries(slews[corner]) * template_entries(LOAD_ENTRIES)
        if (corner, cell) not in groups:
            raise SystemExit(f"monte_carlo_budget: no groups of {cell} at {corner}")
        seconds = groups[(corner, cell)] * points * 2 * SAMPLES * each / 1000.0
        total += seconds
        print(f"{corner:15} {cell:17} {groups[(corner, cell)]:6d} {points:6d} {each:8.2f} {seconds:9.1f}")
    print(f"total {total:.0f} CPU s, {total / arguments.cores / 60:.1f} minutes on {arguments.cores} cores")


if __name__ == "__main__":
    main()
