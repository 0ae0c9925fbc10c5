# ------------------------------------------------------------------
# diagonal_band.py  PSP channel conductance beside vd = vs
# ------------------------------------------------------------------
import argparse
import math
import sys
from pathlib import Path

from spice_case import CaseError, render, run_deck

STEP = 0.00025                      # V, sweep step of the deck
SMOOTH_NODES = (-3, -2, -1, 1, 2, 3)   # 25 mV steps, as the channel grid
REPORT = (0.5, 1.0, 2.0, 4.0, 6.0, 10.0, 15.0, 20.0)   # mV


def read_sweep(path):
    rows = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 2:
            raise CaseError(f"{path}: unparsed line '{line}'")
        offset, current = float(fields[0]), float(fields[1])
        rows[round(offset / STEP)] = (offset, current)
    if len(rows) != 601:
        raise CaseError(f"{path}: {len(rows)} sweep points, expected 601")
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("scratch")
    parser.add_argument("--temp", type=float, default=125.0)
    arguments = parser.parse_args()

    # Mirrored bias: gate 0.45 V and source 0.40 V below the bulk
    folder = Path(arguments.scratch) / f"pmos_band_{arguments.temp:g}"
    deck = render("pmos_band.sp", {"temp": arguments.temp, "source": -0.40, "gate": -0.45})
    run_deck(folder, "pmos_band.sp", deck)
    rows = read_sweep(folder / "band.txt")

    # ln G in the mirrored frame, where vd - vs is -voff
    def log_conductance(index):
        offset, current = rows[index]
        if offset == 0.0 or not current > 0.0:
            raise CaseError(f"no conductance at voff {offset:g} V")
        return math.log(current / abs(offset))

    def mirrored(millivolts):
        return -round(millivolts * 1e-3 / STEP)

    # Smooth ln G through the six channel grid neighbours of the diagonal
    nodes = [(25.0 * k, log_conductance(mirrored(25.0 * k))) for k in SMOOTH_NODES]

    def smooth(millivolts):
        total = 0.0
        for k, (at, value) in enumerate(nodes):
            weight = 1.0
            for j, (other, _) in enumerate(nodes):
                if j != k:
                    weight *= (millivolts - other) / (at - other)
            total += weight * value
        return total

    print(f"8.96 um PMOS at {arguments.temp:g} C, mirrored vg 0.45 V, vs 0.40 V")
    print(f"{'vd - vs (mV)':>14} {'ln G - smooth (%)':>20} {'other side (%)':>16}")
    for millivolts in REPORT:
        above = log_conductance(mirrored(millivolts)) - smooth(millivolts)
        below = log_conductance(mirrored(-millivolts)) - smooth(-millivolts)
        print(f"{millivolts:14.1f} {100 * above:20.3f} {100 * below:16.3f}")

    # Slope of G on each side, between 0.5 mV and 1.0 mV across the channel
    for side, name in ((1.0, "above"), (-1.0, "below")):
        near = math.exp(log_conductance(mirrored(side * 0.5)))
        far = math.exp(log_conductance(mirrored(side * 1.0)))
        print(f"dG/dvd {name} the diagonal: {(far - near) / (side * 0.5e-3):.3e} S/V")


if __name__ == "__main__":
    try:
        main()
    except CaseError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
