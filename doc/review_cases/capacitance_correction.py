# ------------------------------------------------------------------
# capacitance_correction.py  Operating-point capacitances corrected by AC
# ------------------------------------------------------------------
import argparse
import random
from pathlib import Path

import numpy as np

from spice_case import CaseError, render, run_deck

VALUES = ("cgg", "cgd", "cgs", "cdg", "cdd", "cds", "csg", "csd", "css",
          "cgsol", "cgdol", "cjs", "cjd")
TERMINALS = ("vg", "vd", "vs")
AXIS = [-0.15 + 0.05 * k for k in range(31)]
SWAP = np.array([[1, 0, 0], [0, 0, 1], [0, 1, 0]])


def point_lines(instance, bias):
    source, gate, drain = bias
    lines = [f"alter vs dc = {source}", f"alter vg dc = {gate}", f"alter vd dc = {drain}", "op"]
    for name in VALUES:
        lines += [f"let t = @n.x1.{instance}[{name}]", f'set {name} = "$&t"']
    lines.append("destroy all")
    for excited in TERMINALS:
        lines += [f"alter {excited} ac = 1", "ac lin 1 1e6 1e6"]
        for meter in TERMINALS:
            lines += [f"let t = -imag(i({meter}))/(2*pi*1e6)", f'set a{excited}{meter} = "$&t"']
        lines += ["destroy all", f"alter {excited} ac = 0"]
    fields = " ".join("$" + name for name in VALUES)
    fields += " " + " ".join(f"$a{x}{y}" for x in TERMINALS for y in TERMINALS)
    lines.append(f'echo "{source} {gate} {drain} {fields}" >> matrix.txt')
    return lines


# AC matrix and the operating-point matrix, both d charge[i] / d v[j] in fF,
# the latter swapped back below the diagonal
def matrices(folder, model, geometry, biases):
    instance = "nsg13_lv_pmos" if "pmos" in model else "nsg13_lv_nmos"
    lines = []
    for bias in biases:
        lines += point_lines(instance, bias)
    folder = Path(folder)
    (folder / "matrix.txt").unlink(missing_ok=True)
    deck = render("capacitance_matrix.sp", {"model": model, "geometry": geometry,
                                            "points": "\n".join(lines)})
    run_deck(folder, "capacitance_matrix.sp", deck)
    rows = (folder / "matrix.txt").read_text().split("\n")
    rows = [row for row in rows if row.strip()]
    if len(rows) != len(biases):
        raise CaseError(f"{folder}: {len(rows)} rows, expected {len(biases)}")
    result = []
    for row in rows:
        fields = [float(field) for field in row.split()]
        if len(fields) != 3 + len(VALUES) + 9:
            raise CaseError(f"{folder}: unparsed row '{row}'")
        value = dict(zip(VALUES, np.array(fields[3:16]) * 1e15))
        ac = (np.array(fields[16:]) * 1e15).reshape(3, 3).T
        point = np.array([
            [value["cgg"] + value["cgsol"] + value["cgdol"], -(value["cgd"] + value["cgdol"]),
             -(value["cgs"] + value["cgsol"])],
            [-(value["cdg"] + value["cgdol"]), value["cdd"] + value["cgdol"] + value["cjd"], -value["cds"]],
            [-(value["csg"] + value["cgsol"]), -value["csd"], value["css"] + value["cgsol"] + value["cjs"]]])
        source, drain = fields[0], fields[2]
        named = point
        if abs(drain) < abs(source) if "pmos" in model else drain < source:
            point = SWAP @ point @ SWAP
        result.append((ac, point, named))
    return result


# Largest relative change of ids when drain and source are exchanged
def channel_asymmetry(folder, model, geometry, count=40):
    instance = "nsg13_lv_pmos" if "pmos" in model else "nsg13_lv_nmos"
    sign = -1 if "pmos" in model else 1
    draw = random.Random(20261221)
    lines = []
    for _ in range(count):
        gate, first, second = (round(draw.uniform(-0.15, 1.35), 4) for _ in range(3))
        for drain, source in ((first, second), (second, first)):
            lines += [f"alter vg dc = {sign * gate}", f"alter vd dc = {sign * drain}",
                      f"alter vs dc = {sign * source}", "op", f"let t = @n.x1.{instance}[ids]",
                      'set ids = "$&t"', 'echo "$ids" >> ids.txt', "destroy all"]
    folder = Path(folder)
    (folder / "ids.txt").unlink(missing_ok=True)
    run_deck(folder, "capacitance_matrix.sp",
             render("capacitance_matrix.sp", {"model": model, "geometry": geometry,
                                              "points": "\n".join(lines)}))
    values = [abs(float(row)) for row in (folder / "ids.txt").read_text().split()]
    if len(values) != 2 * count:
        raise CaseError(f"{folder}: {len(values)} currents, expected {2 * count}")
    return max(abs(values[k] - values[k + 1]) / max(values[k], values[k + 1], 1e-30)
               for k in range(0, len(values), 2))


def refine(values, factor):
    count = values.shape[0]
    fine = np.zeros(((count - 1) * factor + 1,) + values.shape[1:])
    for node in range(fine.shape[0]):
        x = node / factor
        first = min(max(node // factor - 1, 0), count - 4)
        for k in range(first, first + 4):
            weight = 1.0
            for j in range(first, first + 4):
                if j != k:
                    weight *= (x - j) / (k - j)
            fine[node] += weight * values[k]
    return fine


def refine_plane(values, factor):
    return np.swapaxes(refine(np.swapaxes(refine(values, factor), 0, 1), factor), 0, 1)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("scratch")
    arguments = parser.parse_args()
    scratch = Path(arguments.scratch)
    nmos = "w=2.22u l=0.13u ng=1 m=1"

    # Channel symmetry of the cells' devices with unequal junctions
    for model, geometry in (
            ("sg13_lv_nmos", "w=1.48u l=130n ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 m=1"),
            ("sg13_lv_pmos", "w=8.96u l=130n ng=8 ad=1.702e-12 as=2.038e-12 pd=1.2e-05 ps=1.484e-05 m=1")):
        change = channel_asymmetry(scratch / "symmetry", model, geometry)
        print(f"{model} {geometry.split()[0]}: ids changes by at most {change:.3g} when drain "
              f"and source are exchanged at 40 biases")

    # One point each side of the diagonal
    for bias in ((0.1, 0.8, 0.6), (0.6, 0.8, 0.1)):
        ac, point, named = matrices(scratch / "point", "sg13_lv_nmos", nmos, [bias])[0]
        print(f"vs {bias[0]} vg {bias[1]} vd {bias[2]}: dQd/dVg AC {ac[1, 0]:.4f} fF, "
              f"operating point {point[1, 0]:.4f} fF, gate row difference "
              f"{np.abs(ac[0] - point[0]).max():.4f} fF, dQd/dVd AC {ac[1, 1]:.4f} fF, "
              f"read as named {named[1, 1]:.4f} fF")

    # Correction and whole matrix interpolated from coarser grids on two planes
    for source in (0.0, 0.3):
        biases = [(source, gate, drain) for gate in AXIS for drain in AXIS]
        pairs = matrices(scratch / f"plane_{source:g}", "sg13_lv_nmos", nmos, biases)
        ac = np.array([pair[0] for pair in pairs]).reshape(31, 31, 3, 3)
        point = np.array([pair[1] for pair in pairs]).reshape(31, 31, 3, 3)
        correction = ac - point
        diagonal = np.abs(np.stack([ac[..., i, i] for i in range(3)], -1))
        print(f"vs {source:g}: largest correction {np.abs(correction).max():.3f} fF")
        for name, field in (("correction", correction), ("whole matrix", ac)):
            for factor in (2, 3):
                size = 30 // factor * factor + 1
                guess = refine_plane(field[::factor, ::factor], factor)
                truth = field[:size, :size]
                if name == "correction":
                    guess = guess + point[:size, :size]
                    truth = ac[:size, :size]
                error = np.abs(guess - truth)
                share = error.max(axis=3) / diagonal[:size, :size]
                print(f"  {name} from {50 * factor} mV: worst {error.max():.4f} fF, "
                      f"{100 * share.max():.2f}% of the terminal's own capacitance")


if __name__ == "__main__":
    try:
        main()
    except CaseError as error:
        raise SystemExit(f"capacitance_correction: {error}")
