#!/usr/bin/env python3
# ------------------------------------------------------------------
# path_chains.py  Netlists and decks of the eight-stage paths
# ------------------------------------------------------------------
# The net names must match stage_nets and extra_nets in
# src/checks/path_check.cpp, which name the loaded nets to OpenSTA.
from pathlib import Path

SOURCE = Path(__file__).resolve().parent.parent
RULE = "-" * 66

# ------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------
# Pins in subcircuit order, the chain input as "chain" and side inputs as
# their tied level
CELLS = {
    "sg13g2_inv_1":   {"output": "Y", "pins": [("A", "chain")]},
    "sg13g2_nand2_1": {"output": "Y", "pins": [("A", "chain"), ("B", 1)]},
    "sg13g2_nor3_2":  {"output": "Y", "pins": [("A", "chain"), ("B", 0), ("C", 0)]},
}

# Side receivers in the same form: sg13g2_nor3_2 receives on C with A and B low
RECEIVERS = {
    "sg13g2_inv_1":  {"output": "Y", "pins": [("A", "chain")]},
    "sg13g2_nor3_2": {"output": "Y", "pins": [("A", 0), ("B", 0), ("C", "chain")]},
}

# ------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------
# "wire" puts the wire capacitor on every stage output (True), on the stage
# outputs before the last ("inner") or on none (False). A path with "netlist"
# is timed on that path's Verilog, which has the same cells and nets.
# "receiver" is the cell of the side receivers (sg13g2_inv_1 when absent), and
# "side_load" False leaves their outputs without a capacitor.
PATHS = [
    {
        "name":        "inv8_chain",
        "description": "Timed path through eight sg13g2_inv_1",
        "title":       "Path through eight sg13g2_inv_1",
        "stages":      ["sg13g2_inv_1"] * 8,
        "extras":      0,
        "wire":        False,
    },
    {
        "name":        "inv8_fanout",
        "description": "Timed path through eight loaded sg13g2_inv_1",
        "title":       "Path through eight sg13g2_inv_1 with fanout and wire",
        "stages":      ["sg13g2_inv_1"] * 8,
        "extras":      3,
        "wire":        True,
    },
    {
        "name":        "nand2_nor3_chain",
        "description": "Timed path through sg13g2_nand2_1 and sg13g2_nor3_2",
        "title":       "Path through sg13g2_nand2_1 and sg13g2_nor3_2, four each",
        "stages":      ["sg13g2_nand2_1", "sg13g2_nor3_2"] * 4,
        "extras":      2,
        "wire":        True,
        "note":        "nand2_1 B is tied to vdd, nor3_2 B and C to ground.",
    },
    {
        "name":        "inv8_loaded",
        "netlist":     "inv8_fanout",
        "description": "Timed path through eight sg13g2_inv_1 with loaded receivers",
        "title":       "Path through eight sg13g2_inv_1 whose receivers carry a load",
        "stages":      ["sg13g2_inv_1"] * 8,
        "extras":      3,
        "wire":        False,
    },
    {
        "name":        "inv8_loaded_wire",
        "netlist":     "inv8_fanout",
        "description": "Timed path through eight sg13g2_inv_1 with loaded receivers and wire",
        "title":       "Path through eight sg13g2_inv_1 whose receivers carry a load, with wire",
        "stages":      ["sg13g2_inv_1"] * 8,
        "extras":      3,
        "wire":        "inner",
    },
    {
        "name":        "inv8_unloaded",
        "netlist":     "inv8_fanout",
        "description": "Timed path through eight sg13g2_inv_1 with unloaded receivers",
        "title":       "Path through eight sg13g2_inv_1 whose receivers carry no load",
        "stages":      ["sg13g2_inv_1"] * 8,
        "extras":      3,
        "wire":        False,
        "side_load":   False,
    },
    {
        "name":        "inv8_loaded_60",
        "netlist":     "inv8_fanout",
        "description": "Timed path through eight sg13g2_inv_1 with loaded receivers",
        "title":       "Path through eight sg13g2_inv_1 whose receivers carry a load",
        "stages":      ["sg13g2_inv_1"] * 8,
        "extras":      3,
        "wire":        False,
    },
    {
        "name":        "inv8_loaded_150",
        "netlist":     "inv8_fanout",
        "description": "Timed path through eight sg13g2_inv_1 with loaded receivers",
        "title":       "Path through eight sg13g2_inv_1 whose receivers carry a load",
        "stages":      ["sg13g2_inv_1"] * 8,
        "extras":      3,
        "wire":        False,
    },
    {
        "name":        "inv8_loaded_300",
        "netlist":     "inv8_fanout",
        "description": "Timed path through eight sg13g2_inv_1 with loaded receivers",
        "title":       "Path through eight sg13g2_inv_1 whose receivers carry a load",
        "stages":      ["sg13g2_inv_1"] * 8,
        "extras":      3,
        "wire":        False,
    },
    {
        "name":        "inv8_nor3",
        "description": "Timed path through eight sg13g2_inv_1 into sg13g2_nor3_2 receivers",
        "title":       "Path through eight sg13g2_inv_1 whose sg13g2_nor3_2 receivers carry no load",
        "stages":      ["sg13g2_inv_1"] * 8,
        "extras":      3,
        "receiver":    "sg13g2_nor3_2",
        "wire":        False,
        "side_load":   False,
        "note":        "Each receiver is sg13g2_nor3_2 on C, with A and B tied to ground.",
    },
    {
        "name":        "inv8_nor3_loaded_60",
        "netlist":     "inv8_nor3",
        "description": "Timed path through eight sg13g2_inv_1 into loaded sg13g2_nor3_2 receivers",
        "title":       "Path through eight sg13g2_inv_1 whose sg13g2_nor3_2 receivers carry a load",
        "stages":      ["sg13g2_inv_1"] * 8,
        "extras":      3,
        "receiver":    "sg13g2_nor3_2",
        "wire":        False,
        "note":        "Each receiver is sg13g2_nor3_2 on C, with A and B tied to ground.",
    },
    {
        "name":        "inv8_nor3_loaded_150",
        "netlist":     "inv8_nor3",
        "description": "Timed path through eight sg13g2_inv_1 into loaded sg13g2_nor3_2 receivers",
        "title":       "Path through eight sg13g2_inv_1 whose sg13g2_nor3_2 receivers carry a load",
        "stages":      ["sg13g2_inv_1"] * 8,
        "extras":      3,
        "receiver":    "sg13g2_nor3_2",
        "wire":        False,
        "note":        "Each receiver is sg13g2_nor3_2 on C, with A and B tied to ground.",
    },
    {
        "name":        "inv8_nor3_loaded_300",
        "netlist":     "inv8_nor3",
        "description": "Timed path through eight sg13g2_inv_1 into loaded sg13g2_nor3_2 receivers",
        "title":       "Path through eight sg13g2_inv_1 whose sg13g2_nor3_2 receivers carry a load",
        "stages":      ["sg13g2_inv_1"] * 8,
        "extras":      3,
        "receiver":    "sg13g2_nor3_2",
        "wire":        False,
        "note":        "Each receiver is sg13g2_nor3_2 on C, with A and B tied to ground.",
    },
]


# Chains of one and two side receivers a stage, unloaded and at 300 fF
def receiver_chain(count, receiver, loaded):
    word = {1: "one", 2: "two"}[count]
    short = "inv" if receiver == "sg13g2_inv_1" else "nor3"
    base = f"inv8_{word}_{short}"
    plural = "" if count == 1 else "s"
    verb = ("carries" if count == 1 else "carry") + (" a load" if loaded else " no load")
    path = {
        "name":        f"{base}_300" if loaded else base,
        "description": f"Timed path through eight sg13g2_inv_1 into {word} "
                       f"{'loaded' if loaded else 'unloaded'} {receiver} receiver{plural} a stage",
        "title":       f"Path through eight sg13g2_inv_1 whose {word} {receiver} receiver{plural} a stage {verb}",
        "stages":      ["sg13g2_inv_1"] * 8,
        "extras":      count,
        "wire":        False,
    }
    if loaded:
        path["netlist"] = base
    else:
        path["side_load"] = False
    if receiver != "sg13g2_inv_1":
        path["receiver"] = receiver
        path["note"] = "Each receiver is sg13g2_nor3_2 on C, with A and B tied to ground."
    return path


PATHS += [receiver_chain(count, receiver, loaded)
          for receiver in ("sg13g2_inv_1", "sg13g2_nor3_2")
          for count in (1, 2)
          for loaded in (False, True)]


def stage_input(stage):
    return "in" if stage == 1 else f"node_{stage - 1}"


def stage_output(path, stage):
    return "out" if stage == len(path["stages"]) else f"node_{stage}"


def extra_output(stage, extra):
    return f"extra_out_{stage}_{extra}"


# ------------------------------------------------------------------
# Verilog
# ------------------------------------------------------------------
def verilog(path):
    stages = len(path["stages"])
    receiver = path.get("receiver", "sg13g2_inv_1")
    width = max(len(cell) for cell in path["stages"] + [receiver])
    instance_width = len(f"extra_{stages}_{path['extras']}" if path["extras"] else f"stage_{stages}")
    lines = [
        "// " + RULE,
        f"// path_{path['name']}.v  {path['description']}",
        "// " + RULE,
        "// Generated by spice/path_chains.py. Edit the script and run it again.",
        f"module path_{path['name']} (in, out);",
        "  input  in;",
        "  output out;",
        "",
    ]

    for stage in range(1, stages + 1):
        nets = [] if stage == stages else [stage_output(path, stage)]
        nets += [extra_output(stage, extra) for extra in range(1, path["extras"] + 1)]
        if nets:
            lines.append("  wire " + ", ".join(nets) + ";")
    lines.append("")

    for stage, cell in enumerate(path["stages"], start=1):
        connections = [f".{CELLS[cell]['output']}({stage_output(path, stage)})"]
        for pin, level in CELLS[cell]["pins"]:
            value = stage_input(stage) if level == "chain" else f"1'b{level}"
            connections.append(f".{pin}({value})")
        lines.append(f"  {cell:<{width}} {'stage_' + str(stage):<{instance_width}} ({', '.join(connections)});")
        for extra in range(1, path["extras"] + 1):
            instance = f"extra_{stage}_{extra}"
            ports = [f".{RECEIVERS[receiver]['output']}({extra_output(stage, extra)})"]
            for pin, level in RECEIVERS[receiver]["pins"]:
                value = stage_output(path, stage) if level == "chain" else f"1'b{level}"
                ports.append(f".{pin}({value})")
            lines.append(f"  {receiver:<{width}} {instance:<{instance_width}} ({', '.join(ports)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# ngspice deck
# ------------------------------------------------------------------
def copy(path, edge):
    lines = [f"v{edge} {edge}_in 0 pwl({{{{{edge}_input}}}})"]

    for stage, cell in enumerate(path["stages"], start=1):
        node = f"{edge}_{stage_output(path, stage)}"
        nodes = [node]
        for pin, level in CELLS[cell]["pins"]:
            if level == "chain":
                nodes.append(f"{edge}_{stage_input(stage)}")
            else:
                nodes.append("vdd" if level else "0")
        nodes += ["vdd", "0"]
        lines.append(f"x{edge}_stage_{stage} {' '.join(nodes)} {cell}")
        for extra in range(1, path["extras"] + 1):
            output = f"{edge}_{extra_output(stage, extra)}"
            receiver = path.get("receiver", "sg13g2_inv_1")
            inputs = [node if level == "chain" else ("vdd" if level else "0")
                      for _, level in RECEIVERS[receiver]["pins"]]
            lines.append(f"x{edge}_extra_{stage}_{extra} {output} {' '.join(inputs)} vdd 0 {receiver}")
            if path.get("side_load", True):
                lines.append(f"c{edge}_extra_{stage}_{extra} {output} 0 {{{{extra}}}}")
        if path["wire"] is True or (path["wire"] == "inner" and stage < len(path["stages"])):
            lines.append(f"c{edge}_wire_{stage} {node} 0 {{{{wire}}}}")
    lines.append(f"c{edge} {edge}_out 0 {{{{load}}}}")
    return lines


def deck(path):
    # Every stage inverts and the count is even, so the output follows the input
    assert len(path["stages"]) % 2 == 0
    lines = [
        f"* path_{path['name']}.sp  {path['title']}",
        "* " + RULE,
        "* Generated by spice/path_chains.py. Edit the script and run it again.",
        "",
        ".lib cornerMOSlv.lib {{section}}",
        ".include '{{netlist}}'",
        "",
        ".temp {{temp}}",
        ".options temp={{temp}}",
        "",
        "vdd vdd 0 {{vdd}}",
        "",
        "* " + RULE,
        "* Rising input, rising output",
        "* " + RULE,
    ]
    if "note" in path:
        lines.append("* " + path["note"])
    lines += copy(path, "rise")
    lines += [
        "",
        "* " + RULE,
        "* Falling input, falling output",
        "* " + RULE,
    ]
    lines += copy(path, "fall")
    lines += [
        "",
        "* " + RULE,
        "* Measures",
        "* " + RULE,
        ".meas tran path_rise trig v(rise_in) val={{input_level}} rise=1",
        "+ targ v(rise_out) val={{output_level}} rise=1",
        ".meas tran path_fall trig v(fall_in) val={{input_level}} fall=1",
        "+ targ v(fall_out) val={{output_level}} fall=1",
        ".meas tran path_rise_last when v(rise_out)={{rise_last_level}} rise=1",
        ".meas tran path_fall_last when v(fall_out)={{fall_last_level}} fall=1",
        "",
        ".tran {{step}} {{stop}}",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# Files
# ------------------------------------------------------------------
for path in PATHS:
    if "netlist" not in path:
        (SOURCE / "tests" / "cases" / f"path_{path['name']}.v").write_text(verilog(path))
        print(f"wrote path_{path['name']}.v")
    (SOURCE / "spice" / f"path_{path['name']}.sp").write_text(deck(path))
    print(f"wrote path_{path['name']}.sp")
