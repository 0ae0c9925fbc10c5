# ------------------------------------------------------------------
# driver_waveform.py  Library driver waveform against an inv_1 chain
# ------------------------------------------------------------------
# Run as: PDK_ROOT=<kit parent> python3 driver_waveform.py <scratch folder> <liberty>
#             [--rise-slew <ns>] [--fall-slew <ns>] [--stages <count>]
# The optional slews are the inv_1 edges printed by the characterise log
# and are only echoed beside the ngspice slews.
import argparse
import re
from pathlib import Path

from spice_case import NUMBER, CaseError, render, run_deck

DRIVER = "sg13g2_inv_1"
LOAD_FACTOR = 4
STAGES = 8
SETTLED_SHARE = 0.9995
FIRST_STOP = 2e-9        # s
STOP_DOUBLINGS = 12
POINTS = 20000
BRACE = re.compile(r"[{}]")


# ------------------------------------------------------------------
# Liberty reading
# ------------------------------------------------------------------

# Name and body of every group opened by the keyword, braces matched
def groups(text, keyword, origin):
    found = []
    for match in re.finditer(rf"\b{keyword}\s*\(([^)]*)\)\s*\{{", text):
        depth, position = 1, match.end()
        while depth:
            brace = BRACE.search(text, position)
            if brace is None:
                raise CaseError(f"{origin}: {keyword} ({match.group(1)}) is never closed")
            depth += 1 if brace.group() == "{" else -1
            position = brace.end()
        found.append((match.group(1).strip().strip('"'), text[match.end():position - 1]))
    return found


def group(text, keyword, name, origin):
    for found, body in groups(text, keyword, origin):
        if found == name:
            return body
    raise CaseError(f"{origin}: no {keyword} ({name})")


def attribute(text, name, origin):
    match = re.search(rf"^\s*{name}\s*:\s*{NUMBER}\s*;", text, re.MULTILINE)
    if not match:
        raise CaseError(f"{origin}: no {name}")
    return float(match.group(1))


def number_list(text, name, origin):
    match = re.search(rf'\b{name}\s*\(\s*"([^"]+)"\s*\)', text)
    if not match:
        raise CaseError(f"{origin}: no {name}")
    return [float(item) for item in match.group(1).split(",")]


# Fractions of VDD at the input and slew thresholds, rise and fall alike
def thresholds(text, origin):
    marks = {}
    for key, name in (("input", "input_threshold_pct"), ("low", "slew_lower_threshold_pct"),
                      ("high", "slew_upper_threshold_pct")):
        rise = attribute(text, f"{name}_rise", origin)
        fall = attribute(text, f"{name}_fall", origin)
        if rise != fall:
            raise CaseError(f"{origin}: {name}_rise {rise:g} and {name}_fall {fall:g} differ")
        marks[key] = rise / 100
    return marks


# Slews, shares and rows of times in ns of one normalized_driver_waveform
def driver_waveform(text, name, origin):
    for _, body in groups(text, "normalized_driver_waveform", origin):
        if not re.search(rf'driver_waveform_name\s*:\s*"{re.escape(name)}"', body):
            continue
        what = f"{origin}: driver waveform {name}"
        slews = number_list(body, "index_1", what)
        shares = number_list(body, "index_2", what)
        table = re.search(r"\bvalues\s*\((.*?)\)\s*;", body, re.S)
        if not table:
            raise CaseError(f"{what}: no values")
        rows = [[float(item) for item in row.split(",")] for row in re.findall(r'"([^"]+)"', table.group(1))]
        if len(rows) != len(slews) or any(len(row) != len(shares) for row in rows):
            raise CaseError(f"{what}: values are not {len(slews)} rows of {len(shares)}")
        return slews, shares, rows
    raise CaseError(f"{origin}: no normalized_driver_waveform named {name}")


# Times in slews from the input threshold, and the slew itself
def normalised(times, shares, marks, origin):
    def at(share):
        for time, point in zip(times, shares):
            if abs(point - share) < 1e-12:
                return time
        raise CaseError(f"{origin}: no point at share {share:g}")
    middle = at(marks["input"])
    slew = at(marks["high"]) - at(marks["low"])
    if not slew > 0:
        raise CaseError(f"{origin}: slew thresholds coincide")
    return [(time - middle) / slew for time in times], slew


# ------------------------------------------------------------------
# Recorded edges
# ------------------------------------------------------------------

def read_wrdata(path):
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise CaseError(f"{path}: no points written")
    names = lines[0].split()
    columns = [[] for _ in names]
    for line in lines[1:]:
        for column, item in zip(columns, line.split()):
            column.append(float(item))
    return dict(zip(names, columns))


# Time at which the running greatest share first reaches each share, linear
# within the interval that passes it
def first_times(time, volts, supply, rises, shares, origin):
    greatest = []
    for volt in volts:
        share = volt / supply if rises else 1 - volt / supply
        greatest.append(share if not greatest else max(greatest[-1], share))
    times = []
    for share in shares:
        k = next((k for k, point in enumerate(greatest) if point >= share), None)
        if k is None:
            raise CaseError(f"{origin}: the edge never reaches share {share:g}")
        if k == 0:
            raise CaseError(f"{origin}: the edge starts past share {share:g}")
        part = (share - greatest[k - 1]) / (greatest[k] - greatest[k - 1])
        times.append(time[k - 1] + part * (time[k] - time[k - 1]))
    return times


# ------------------------------------------------------------------
# Chain
# ------------------------------------------------------------------

def stage_lines(count, load):
    lines = []
    for stage in range(1, count + 1):
        if stage > 1:
            lines.append(f"e{stage} a{stage} 0 y{stage - 1} 0 1")
        lines.append(f"x{stage} y{stage} a{stage} vdd vss {DRIVER}")
        lines.append(f"c{stage} y{stage} 0 {load:g}")
    return "\n".join(lines)


# The stop time is doubled until the last two stages have settled
def run_chain(scratch, corner, count, load, slew, watched):
    start = 0.1 * slew * 1e-9
    ramp = slew * 1e-9 / (corner["high"] - corner["low"])
    outputs = " ".join(f"v(y{stage})" for stage in watched)
    stop = FIRST_STOP
    for _ in range(STOP_DOUBLINGS + 1):
        folder = Path(scratch) / f"stop_{stop * 1e9:g}ns"
        text = render("driver_waveform.sp", {
            "temp": f"{corner['temp']:g}", "supply": f"{corner['supply']:g}",
            "start": f"{start:g}", "end": f"{start + ramp:g}", "stages": stage_lines(count, load),
            "step": f"{stop / POINTS:g}", "stop": f"{stop:g}", "outputs": outputs})
        run_deck(folder, "driver_waveform.sp", text)
        data = read_wrdata(folder / "chain.txt")
        for stage in watched:
            if f"v(y{stage})" not in data:
                raise CaseError(f"{folder}: v(y{stage}) not written")
        settled = True
        for stage in watched[-2:]:
            volts = data[f"v(y{stage})"]
            rises = stage % 2 == 0
            share = volts[-1] / corner["supply"] if rises else 1 - volts[-1] / corner["supply"]
            settled = settled and share >= SETTLED_SHARE
        if settled:
            return folder, data
        stop *= 2
    raise CaseError(f"the last stages have not settled after {STOP_DOUBLINGS} doublings of the stop time")


# ------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("scratch")
    parser.add_argument("liberty")
    parser.add_argument("--rise-slew", type=float, help="inv_1 rising slew from the characterise log, ns")
    parser.add_argument("--fall-slew", type=float, help="inv_1 falling slew from the characterise log, ns")
    parser.add_argument("--stages", type=int, default=STAGES)
    arguments = parser.parse_args()
    if arguments.stages < 6 or arguments.stages % 2:
        raise CaseError(f"the chain needs an even count of six or more stages, not {arguments.stages}")

    origin = arguments.liberty
    text = Path(origin).read_text()
    corner = thresholds(text, origin)
    corner["supply"] = attribute(text, "nom_voltage", origin)
    corner["temp"] = attribute(text, "nom_temperature", origin)
    pin = group(group(text, "cell", DRIVER, origin), "pin", "A", f"{origin}: {DRIVER}")
    load = LOAD_FACTOR * attribute(pin, "capacitance", f"{origin}: {DRIVER} pin A") * 1e-12

    library = {}
    for edge in ("rise", "fall"):
        slews, shares, rows = driver_waveform(text, f"operandarcs_{edge}", origin)
        if shares[0] != 0 or shares[-1] != 1:
            raise CaseError(f"{origin}: operandarcs_{edge} shares do not run from 0 to 1")
        library[edge] = (slews, shares[1:-1], normalised(rows[0], shares, corner, origin)[0][1:-1])
    if library["rise"][1] != library["fall"][1]:
        raise CaseError(f"{origin}: operandarcs_rise and operandarcs_fall have different shares")
    slew = library["rise"][0][0]
    inner = library["rise"][1]

    # A rising ramp leaves the even stages rising and the odd ones falling
    count = arguments.stages
    watched = [count - 3, count - 2, count - 1, count]
    folder, data = run_chain(arguments.scratch, corner, count, load, slew, watched)

    print(f"{Path(origin).name}: {count} stages of {DRIVER} into {load * 1e15:.4g} fF at "
          f"{corner['supply']:g} V {corner['temp']:g} C, first ramp {slew:g} ns, run {folder.name}")
    shares = sorted(set(inner) | {corner["input"], corner["low"], corner["high"]})
    table = [f"{'share':>8} {'rise ngspice':>13} {'rise library':>13} {'fall ngspice':>13} {'fall library':>13}"]
    columns = {}
    for edge, last, logged in (("rise", count, arguments.rise_slew), ("fall", count - 1, arguments.fall_slew)):
        rises = edge == "rise"
        shapes, slews = [], []
        for stage in (last - 2, last):
            what = f"{folder}: v(y{stage})"
            times = first_times(data["time"], data[f"v(y{stage})"], corner["supply"], rises, shares, what)
            shape, stage_slew = normalised(times, shares, corner, what)
            shapes.append([point for point, share in zip(shape, shares) if share in inner])
            slews.append(stage_slew)
        previous, simulated = shapes
        expected = library[edge][2]
        differences = [ngspice - table_point for ngspice, table_point in zip(simulated, expected)]
        worst = max(range(len(inner)), key=lambda k: abs(differences[k]))
        moved = max(abs(a - b) for a, b in zip(previous, simulated))
        logged_text = f"{logged:g} ns" if logged is not None else "not given"
        print(f"{edge:<4} (stage {last}): ngspice slew {slews[-1] * 1e9:.5g} ns, library slew {logged_text}, "
              f"largest difference {differences[worst]:+.4f} slews at share {inner[worst]:g} "
              f"(stage {last - 2} to {last} moved {moved:.4f} slews)")
        columns[edge] = (simulated, expected)

    for k, share in enumerate(inner):
        table.append(f"{share:>8g} {columns['rise'][0][k]:>13.5f} {columns['rise'][1][k]:>13.5f} "
                     f"{columns['fall'][0][k]:>13.5f} {columns['fall'][1][k]:>13.5f}")
    (Path(arguments.scratch) / "driver_waveform.txt").write_text("\n".join(table) + "\n")


if __name__ == "__main__":
    try:
        main()
    except CaseError as error:
        raise SystemExit(f"driver_waveform: {error}")
