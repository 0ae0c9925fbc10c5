# ------------------------------------------------------------------
# loaded_fanout.py  Fanout chain with loaded side receivers, OpenSTA and ngspice
# ------------------------------------------------------------------
# Run as: PDK_ROOT=<kit parent> python3 loaded_fanout.py <scratch folder> <liberty>
#             [--side <F>] [--wire <F>]
# Eight sg13g2_inv_1 in series, each output also driving three sg13g2_inv_1
# whose outputs carry --side, and --wire on every inner net, 20 fF at the end
# and a 120 ps input edge. A library without driver waveforms is driven by a
# straight ramp, as its tables were timed.
import argparse
import re
import subprocess
from pathlib import Path

from driver_waveform import attribute, driver_waveform
from spice_case import CaseError, run_deck

STAGES = 8
SIDES = 3
SLEW = 120e-12        # s
END_LOAD = 20e-15     # F
POINTS = 40000


# ------------------------------------------------------------------
# Input edge
# ------------------------------------------------------------------

# Shape of the library's edge in slews from its start, or a straight ramp
def edge_shape(text, name, origin):
    if "normalized_driver_waveform" not in text:
        return [0.0, 1.0 / 0.6], [0.0, 1.0]
    _, shares, rows = driver_waveform(text, name, origin)
    times = rows[0]
    def at(share):
        for k in range(1, len(shares)):
            if shares[k] >= share:
                return times[k - 1] + (share - shares[k - 1]) / (shares[k] - shares[k - 1]) * (times[k] - times[k - 1])
        raise CaseError(f"{origin}: {name} does not reach share {share}")
    slew = at(0.8) - at(0.2)
    return [(time - times[0]) / slew for time in times], shares


# ------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------

def verilog():
    lines = ["module loaded_fanout (in, out);", "  input in;", "  output out;"]
    for stage in range(STAGES):
        source = "in" if stage == 0 else f"n{stage}"
        target = "out" if stage == STAGES - 1 else f"n{stage + 1}"
        lines.append(f"  sg13g2_inv_1 main{stage} (.Y({target}), .A({source}));")
        for side in range(SIDES):
            lines.append(f"  sg13g2_inv_1 side{stage}_{side} (.Y(s{stage}_{side}), .A({target}));")
    return "\n".join(lines + ["endmodule", ""])


def sta_script(liberty, side_load, wire):
    inner = " ".join(f"n{stage}" for stage in range(1, STAGES))
    sides = " ".join(f"s{stage}_{side}" for stage in range(STAGES) for side in range(SIDES))
    return "\n".join([
        f"read_liberty {liberty}",
        "read_verilog loaded_fanout.v",
        "link_design loaded_fanout",
        "create_clock -name reference -period 100000",
        "set_input_delay 0 -clock reference [get_ports in]",
        "set_output_delay 0 -clock reference [get_ports out]",
        f"set_input_transition {SLEW * 1e9:g} [get_ports in]",
        f"set_load {END_LOAD * 1e12:g} [get_ports out]",
        f"set_load {side_load * 1e12:g} [get_nets {{{sides}}}]",
        f"set_load {wire * 1e12:g} [get_nets {{{inner}}}]" if wire > 0 else "",
        "foreach edge {rise fall} {",
        "  set path [lindex [find_timing_paths -${edge}_to [get_ports out] -path_delay max] 0]",
        '  puts "arrival $edge [$path data_arrival_time]"',
        "}",
        "",
    ])


def deck(corner, shape, input_rises, side_load, wire, stop):
    vdd, temp = corner
    times, shares = shape
    start = SLEW
    levels = [(s if input_rises else 1.0 - s) * vdd for s in shares]
    points = " ".join(f"{start + t * SLEW:.6e} {v:.6e}" for t, v in zip(times, levels))
    lines = [f"* loaded_fanout {'rise' if input_rises else 'fall'}", ".lib cornerMOSlv.lib mos_tt",
             ".include sg13g2_stdcell.spice", f".temp {temp:g}", f".options temp={temp:g}",
             f"vdd vdd 0 {vdd:g}", f"vin n0 0 pwl(0 {levels[0]:g} {points})"]
    for stage in range(STAGES):
        target = f"n{stage + 1}"
        lines.append(f"xmain{stage} {target} n{stage} vdd 0 sg13g2_inv_1")
        for side in range(SIDES):
            lines.append(f"xside{stage}_{side} s{stage}_{side} {target} vdd 0 sg13g2_inv_1")
            lines.append(f"cside{stage}_{side} s{stage}_{side} 0 {side_load:g}")
        if wire > 0 and stage < STAGES - 1:
            lines.append(f"cwire{stage} {target} 0 {wire:g}")
    lines.append(f"cend n{STAGES} 0 {END_LOAD:g}")
    output_rises = input_rises == (STAGES % 2 == 0)
    half = vdd / 2
    lines += [f".meas tran arrival trig v(n0) val={half:g} {'rise' if input_rises else 'fall'}=1"
              f" targ v(n{STAGES}) val={half:g} {'rise' if output_rises else 'fall'}=1",
              f".tran {stop / POINTS:g} {stop:g}", ".end", ""]
    return "\n".join(lines), "rise" if output_rises else "fall"


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("scratch")
    parser.add_argument("liberty")
    parser.add_argument("--side", type=float, default=15e-15)
    parser.add_argument("--wire", type=float, default=3e-15)
    arguments = parser.parse_args()
    liberty = Path(arguments.liberty).resolve()
    text = liberty.read_text()
    corner = (attribute(text, "nom_voltage", str(liberty)), attribute(text, "nom_temperature", str(liberty)))
    scratch = Path(arguments.scratch)
    scratch.mkdir(parents=True, exist_ok=True)

    (scratch / "loaded_fanout.v").write_text(verilog())
    (scratch / "loaded_fanout.tcl").write_text(sta_script(liberty, arguments.side, arguments.wire))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "loaded_fanout.tcl"], cwd=scratch,
                            capture_output=True, text=True)
    sta = {edge: float(value) for edge, value in re.findall(r"^arrival (rise|fall) (\S+)$", result.stdout, re.M)}
    if set(sta) != {"rise", "fall"} or "Warning" in result.stdout or "Error" in result.stdout:
        raise CaseError(f"{scratch}: OpenSTA gave no two arrivals:\n{result.stdout}{result.stderr}")

    for input_rises in (True, False):
        shape = edge_shape(text, "operandarcs_rise" if input_rises else "operandarcs_fall", str(liberty))
        stop = 4e-9 * (1.2 / corner[0]) ** 6
        for _ in range(8):
            netlist, edge = deck(corner, shape, input_rises, arguments.side, arguments.wire, stop)
            output = run_deck(scratch / f"run_{edge}", "loaded_fanout.sp", netlist)
            found = re.findall(r"^\s*arrival\s*=\s*([-+0-9.eE]+)", output, re.M)
            if found:
                break
            stop *= 2
        else:
            raise CaseError(f"{scratch}: the {edge} output did not arrive")
        spice = float(found[-1])
        print(f"{liberty.name}: out {edge}, side {arguments.side * 1e15:g} fF, wire {arguments.wire * 1e15:g} fF: "
              f"OpenSTA {sta[edge] * 1e12:.1f} ps, ngspice {spice * 1e12:.1f} ps, "
              f"{100 * (sta[edge] / spice - 1):+.2f}%")


if __name__ == "__main__":
    try:
        main()
    except CaseError as error:
        raise SystemExit(f"loaded_fanout: {error}")
