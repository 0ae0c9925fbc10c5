# ------------------------------------------------------------------
# xnor2_default.py  Default group of xnor2_1 A to Y against both conditions
# ------------------------------------------------------------------
# Run as: PDK_ROOT=<kit parent> python3 xnor2_default.py <scratch folder> <liberty>
import argparse
import re
from pathlib import Path

from driver_waveform import attribute, driver_waveform, normalised, thresholds
from spice_case import CaseError, render, run_deck, value

SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)   # ns
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)         # pF
SUPPLY = 1.2                                                     # V, as in the deck


# Delays and transitions in ps at one point: edge of Y, then B level
def simulate(scratch, edges, slew, load):
    start = 0.1e-9
    length = max(times[-1] for times, _ in edges.values()) * slew * 1e-9
    stop = start + length + 40e-12 + 25 * load * 1e-12 / 1e-4
    folder = Path(scratch) / f"s{slew:g}_l{load:g}"
    points = {}
    for edge, (times, shares) in edges.items():
        levels = shares if edge == "rise" else [1 - share for share in shares]
        points[edge] = " ".join(f"{start + time * slew * 1e-9:.9g} {SUPPLY * level:.9g}"
                                for time, level in zip(times, levels))
    text = render("xnor2_default.sp", {"rise_points": points["rise"], "fall_points": points["fall"],
                                       "load": f"{load * 1e-12:g}", "step": f"{stop / 4000:g}",
                                       "stop": f"{stop:g}"})
    # A run of the same deck in the scratch folder is read again, not repeated
    deck, log = folder / "xnor2_default.sp", folder / "xnor2_default.out"
    if deck.is_file() and log.is_file() and deck.read_text() == text:
        output = log.read_text()
    else:
        output = run_deck(folder, "xnor2_default.sp", text)
    origin = str(folder)
    result = {}
    for a_edge in ("rise", "fall"):
        start_time = value(output, f"in_{a_edge}", origin)
        for level in ("b0", "b1"):
            y_rises = (a_edge == "rise") == (level == "b1")
            delay = value(output, f"out_{a_edge}_{level}", origin) - start_time
            transition = abs(value(output, f"high_{a_edge}_{level}", origin) -
                             value(output, f"low_{a_edge}_{level}", origin))
            result[("rise" if y_rises else "fall", level)] = (delay * 1e12, transition * 1e12)
    return result


# A edges of the library's driver waveforms, first row, in slews from the
# edge start, with the share of the swing made at each time
def input_edges(liberty):
    text = Path(liberty).read_text()
    supply = attribute(text, "nom_voltage", liberty)
    if supply != SUPPLY:
        raise CaseError(f"{liberty}: nom_voltage {supply:g} V, the deck runs at {SUPPLY:g} V")
    marks = thresholds(text, liberty)
    edges = {}
    for edge in ("rise", "fall"):
        _, shares, rows = driver_waveform(text, f"operandarcs_{edge}", liberty)
        times, _ = normalised(rows[0], shares, marks, liberty)
        edges[edge] = ([time - times[0] for time in times], shares)
    return edges


# Default group of xnor2_1 A to Y: the timing group of related pin A without when
def default_tables(liberty):
    text = Path(liberty).read_text()
    cell = text[text.index("cell (sg13g2_xnor2_1)"):]
    cell = cell[:cell.index("\n  cell (")] if "\n  cell (" in cell else cell
    for block in re.findall(r"timing \(\) \{(.*?)\n      \}", cell, re.S):
        if 'related_pin : "A"' in block and "when :" not in block:
            tables = {}
            for name, body in re.findall(r"(cell_rise|cell_fall|rise_transition|fall_transition) \(\w+\) \{(.*?)\}",
                                         block, re.S):
                index_1 = [float(x) for x in re.search(r'index_1 \("([^"]+)"\)', body).group(1).split(",")]
                index_2 = [float(x) for x in re.search(r'index_2 \("([^"]+)"\)', body).group(1).split(",")]
                rows = re.findall(r'"([^"]+)"', body.split("values")[1])
                tables[name] = (index_1, index_2, [[float(x) for x in row.split(",")] for row in rows])
            return tables
    raise CaseError(f"{liberty}: no default group of sg13g2_xnor2_1 A to Y")


def bilinear(table, slew, load):
    index_1, index_2, values = table
    def interval(axis, x):
        k = max(i for i in range(len(axis) - 1) if axis[i] <= x) if x >= axis[0] else 0
        return k, (x - axis[k]) / (axis[k + 1] - axis[k])
    i, u = interval(index_1, slew)
    j, v = interval(index_2, load)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j] +
            (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("scratch")
    parser.add_argument("liberty")
    arguments = parser.parse_args()
    tables = default_tables(arguments.liberty)
    edges = input_edges(arguments.liberty)

    # Slowest condition of the Y rise over the base grid, and the first
    # neighbours along either axis where it changes
    slowest = {}
    for slew in SLEWS:
        for load in LOADS:
            result = simulate(arguments.scratch, edges, slew, load)
            slowest[(slew, load)] = (result, max(("b0", "b1"), key=lambda b: result[("rise", b)][0]))
    def neighbours(a, b):
        along_slew = a[1] == b[1] and SLEWS.index(b[0]) == SLEWS.index(a[0]) + 1
        along_load = a[0] == b[0] and LOADS.index(b[1]) == LOADS.index(a[1]) + 1
        return along_slew or along_load
    changes = [(a, b) for a in slowest for b in slowest
               if neighbours(a, b) and slowest[a][1] != slowest[b][1]]
    if not changes:
        raise CaseError("the slowest condition of the Y rise never changes on the base grid")
    for point in changes[0]:
        result, worst = slowest[point]
        slew, load = point
        for edge in ("rise", "fall"):
            delays = {b: result[(edge, b)][0] for b in ("b0", "b1")}
            transitions = {b: result[(edge, b)][1] for b in ("b0", "b1")}
            table_delay = 1000 * bilinear(tables[f"cell_{edge}"], slew, load)
            table_transition = 1000 * bilinear(tables[f"{edge}_transition"], slew, load)
            print(f"slew {slew} ns load {load} pF, Y {edge}: ngspice delay B=0 {delays['b0']:.1f} ps, "
                  f"B=1 {delays['b1']:.1f} ps, transition B=0 {transitions['b0']:.1f} ps, "
                  f"B=1 {transitions['b1']:.1f} ps; default group {table_delay:.1f} ps and "
                  f"{table_transition:.1f} ps against slowest {max(delays.values()):.1f} ps and "
                  f"largest {max(transitions.values()):.1f} ps")


if __name__ == "__main__":
    try:
        main()
    except CaseError as error:
        raise SystemExit(f"xnor2_default: {error}")
