#!/usr/bin/env python3
# ------------------------------------------------------------------
# disable_delay.py  Case S1, disable delay by pull and by current
# ------------------------------------------------------------------
# Run as: PDK_ROOT=<kit parent> python3 disable_delay.py <scratch folder>
# The scratch folder must lie outside the repository. Each deck runs in
# its own subfolder beside a copy of the kit's .spiceinit.
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from spice_case import CaseError, render, run_deck, value, values

CORNERS = [
    {"name": "tt_1p20V_25C", "supply": 1.2, "temp": 25, "slew": 0.174e-9},
    {"name": "tt_0p40V_m40C", "supply": 0.4, "temp": -40, "slew": 1.263e-9},
]

# Z low pulled up is the 0 to Z edge, Z high pulled down the 1 to Z edge
EDGES = [
    {"name": "0 to Z", "data": 0.0, "rail": "vdd",
     "output": "@n.x1.xn2.nsg13_lv_nmos[ids]", "stack": "@n.x1.xn3.nsg13_lv_nmos[ids]",
     "stack_drain": "x1.net4", "stack_source": "vss"},
    {"name": "1 to Z", "data": 1.0, "rail": "vss",
     "output": "@n.x1.xp3.nsg13_lv_pmos[ids]", "stack": "@n.x1.xp2.nsg13_lv_pmos[ids]",
     "stack_drain": "x1.net2", "stack_source": "vdd"},
]

LOADS = [50e-15, 300e-15]
PULL_DECADES = [10.0 ** exponent for exponent in range(4, 11)]
LEVEL_LIMIT = 0.01
MOVE = 0.10
CURRENT_FRACTION = 0.10
DEEP_FRACTION = 0.01
CELL_CAPACITANCE_ALLOWANCE = 15e-15
TIGHT_TOLERANCE = 1e-5
WORKERS = 3


def size_pull(scratch, corner, edge):
    folder = Path(scratch) / "pull" / f"{corner['name']}_{edge['rail']}"
    text = render("ebufn2_pull.sp", {
        "temp": corner["temp"],
        "supply": corner["supply"],
        "data_level": edge["data"] * corner["supply"],
        "pull_rail": edge["rail"],
        "pulls": " ".join(f"{pull:g}" for pull in PULL_DECADES),
    })
    output = run_deck(folder, "ebufn2_pull.sp", text)
    levels = values(output, "v(z)", str(folder))
    currents = values(output, "i(vsense)", str(folder))
    if len(levels) != len(PULL_DECADES) or len(currents) != len(PULL_DECADES):
        raise CaseError(f"{folder}: {len(levels)} levels for {len(PULL_DECADES)} pulls")

    rail = corner["supply"] * edge["data"]
    rows = []
    for pull, level, current in zip(PULL_DECADES, levels, currents):
        offset = abs(level - rail)
        rows.append({"pull": pull, "offset": offset / corner["supply"],
                     "on_resistance": offset / abs(current)})
    for row in rows:
        if row["offset"] <= LEVEL_LIMIT:
            return row, rows
    raise CaseError(f"{folder}: no pull up to {PULL_DECADES[-1]:g} Ohm meets the level")


def crossing_failed(output, key):
    return any(line.strip().startswith(f"meas tran {key} ") and line.strip().endswith("failed!")
               for line in output.splitlines())


def transient(scratch, corner, edge, pull, load, window, divider, tolerance):
    supply = corner["supply"]
    ramp = corner["slew"] / 0.6
    edge_start = 2e-9
    edge_end = edge_start + ramp

    # The pull run spans the RC move, so its step is far too coarse for the
    # driver turn-off. The current measures get a short run of their own.
    if window == "pull":
        stop = edge_end + 0.3 * pull * (load + CELL_CAPACITANCE_ALLOWANCE) + 10 * ramp + 5e-9
        keys = ("t_move",)
    else:
        stop = edge_end + 10 * ramp + 1e-9
        keys = ("t_pin", "t_output", "t_stack", "t_conductance", "t_conductance_deep")
    step = stop / divider

    tag = (f"{corner['name']}_{edge['rail']}_{pull:g}_{load * 1e15:g}f_{window}_{divider}"
           f"_{tolerance or 'default'}")
    folder = Path(scratch) / "disable" / tag
    text = render("ebufn2_disable.sp", {
        "temp": corner["temp"],
        "supply": supply,
        "data_level": edge["data"] * supply,
        "edge_start": f"{edge_start:g}",
        "edge_end": f"{edge_end:g}",
        "load": f"{load:g}",
        "pull_rail": edge["rail"],
        "pull": f"{pull:g}",
        "output_device_current": edge["output"],
        "stack_device_current": edge["stack"],
        "stack_drain": edge["stack_drain"],
        "stack_source": edge["stack_source"],
        "step": f"{step:g}",
        "stop": f"{stop:g}",
        "input_threshold": 0.5 * supply,
        "move": MOVE * supply,
        "fraction": CURRENT_FRACTION,
        "deep_fraction": DEEP_FRACTION,
        "tolerance": f".options reltol={tolerance}" if tolerance else "",
    })
    output = run_deck(folder, "ebufn2_disable.sp", text)
    origin = str(folder)

    level = value(output, "v_pre", origin)
    rail = supply * edge["data"]
    if abs(level - rail) > LEVEL_LIMIT * supply:
        raise CaseError(f"{origin}: pre-edge level {level:g} V is more than 1% off the rail")

    start = value(output, "t_in", origin)
    result = {}

    # A current that never falls to its fraction inside the run is kept as a
    # result, because that is what the case looks for. A missed move is an error.
    for key in keys:
        if window == "current" and crossing_failed(output, key):
            result[key] = None
        else:
            result[key] = value(output, key, origin) - start
    return result


def nanoseconds(figure):
    if figure is None:
        return "none"
    return f"{figure * 1e9:.4g}"


def halving_change(coarse, fine):
    if coarse is None or fine is None:
        return None
    return abs(fine - coarse) / abs(fine)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("scratch")
    scratch = parser.parse_args().scratch

    # Pull sizing
    sized = {}
    for corner in CORNERS:
        for edge in EDGES:
            chosen, rows = size_pull(scratch, corner, edge)
            sized[(corner["name"], edge["name"])] = chosen
            print(f"{corner['name']} {edge['name']}")
            for row in rows:
                print(f"  pull {row['pull']:9.0e} Ohm  offset {row['offset'] * 100:8.4f} %"
                      f"  on-resistance {row['on_resistance']:9.1f} Ohm")

    # Sized pull and one decade above. The move is run at ngspice's default
    # tolerance, as the plan's decks are, and at a tight one; every figure
    # is also run at half the step.
    points = []
    for corner in CORNERS:
        for edge in EDGES:
            chosen = sized[(corner["name"], edge["name"])]["pull"]
            for pull in (chosen, 10 * chosen):
                for load in LOADS:
                    points.append((corner, edge, pull, load))
    runs = [("pull", 1000, None), ("pull", 2000, None),
            ("pull", 1000, TIGHT_TOLERANCE), ("pull", 2000, TIGHT_TOLERANCE),
            ("current", 2000, TIGHT_TOLERANCE), ("current", 4000, TIGHT_TOLERANCE)]
    jobs = [point + run for point in points for run in runs]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda job: transient(scratch, *job), jobs))

    # Table of the fine-step figures and the largest change on halving
    print()
    columns = [("move default", 0, "t_move"), ("move tight", 2, "t_move"),
               ("pin", 4, "t_pin"), ("output", 4, "t_output"), ("stack", 4, "t_stack"),
               ("conductance", 4, "t_conductance"), ("conductance 1%", 4, "t_conductance_deep")]
    print(f"{'corner':14} {'edge':7} {'pull':>7} {'load':>6}"
          + "".join(f" {title:>14}" for title, _, _ in columns) + "   halving")
    for index, (corner, edge, pull, load) in enumerate(points):
        block = results[len(runs) * index: len(runs) * (index + 1)]
        figures = []
        changes = []
        for title, position, key in columns:
            coarse = block[position][key]
            fine = block[position + 1][key]
            figures.append(nanoseconds(fine))
            change = halving_change(coarse, fine)
            if change is not None:
                changes.append(f"{title} {change * 100:.2g}%")
        print(f"{corner['name']:14} {edge['name']:7} {pull:7.0e} {load * 1e15:4.0f}fF"
              + "".join(f" {figure:>14}" for figure in figures) + "   " + ", ".join(changes))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CaseError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
