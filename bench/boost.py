#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import post  # noqa: E402
from post import MeasureError  # noqa: E402

# each booster drives the gate of one output cascode; the probe cuts that line
BOOSTERS = {"bottom": "ncas", "top": "pcas"}
LOOP_DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "loop.sp")


def scope(text):
    # the ota subcircuit of a schematic, or the flat core of an extracted layout,
    # where the ota's nets are named xota_NET
    names = [line.split()[1].lower() for line in text.splitlines()
             if line.lower().startswith(".subckt") and len(line.split()) > 1]
    if "ota" in names:
        return "ota", "", "xcore.xota."
    if "core" in names:
        return "core", "xota_", "xcore."
    raise MeasureError("the netlist has neither an ota nor a core subcircuit")


def probe_netlist(text, net):
    # the cascode fingers are the devices gated by the net; each must reach out
    name, prefix, path = scope(text)
    local = prefix + net
    lines, inside, cut = [], False, 0
    for line in text.splitlines():
        words = line.split()
        head = [word.lower() for word in words[:2]]
        if head == [".subckt", name]:
            inside = True
        elif inside and head[:1] == [".ends"]:
            lines.append(f"vboost {local} {local}_gate dc 0 ac {{boost_v}}")
            lines.append(f"iboost 0 {local}_gate dc 0 ac {{boost_i}}")
            inside = False
        mos = len(words) > 5 and words[5].lower() in ("sg13_lv_nmos", "sg13_lv_pmos")
        if inside and mos and words[2] == local:
            if "out" not in (words[1], words[3]):
                raise MeasureError(f"{words[0]} is gated by {local} but is not an output cascode")
            words[2] = f"{local}_gate"
            line = " ".join(words)
            cut += 1
        lines.append(line)
    if not cut:
        raise MeasureError(f"no device in {name} is gated by {local}")
    return "\n".join(lines) + "\n", path + local, path


def deck(header, netlist, circuit, node, path, voltage, current, record, parameters):
    overrides = "".join(f".param {name}={value}\n" for name, value in parameters.items())
    return f"""booster loop probe
.include {header}
.include {netlist}
.param boost_v={voltage} boost_i={current}
{circuit}{overrides}
.control
set wr_vecnames
set wr_singlescale
ac dec 40 1k 10g
let va = v({node})
let vb = v({node}_gate)
let ib = i(v.{path}vboost)
wrdata {record} va vb ib
.endc
.end
"""


def run(folder, header, netlist_path, parameters):
    with open(netlist_path) as handle:
        netlist = handle.read()
    with open(LOOP_DECK) as handle:
        circuit = post.circuit_of(handle.read())
    figures = {}
    for booster, net in BOOSTERS.items():
        probed = os.path.join(folder, f"cells_{booster}.spice")
        text, node, path = probe_netlist(netlist, net)
        with open(probed, "w") as handle:
            handle.write(text)
        for kind, voltage, current in (("v", 1, 0), ("i", 0, 1)):
            post.simulate(folder, f"{booster}_{kind}", deck(header, probed, circuit, node, path, voltage, current,
                                                      f"{booster}_{kind}.txt", parameters))
        voltage = post.read_table(os.path.join(folder, f"{booster}_v.txt"))
        current = post.read_table(os.path.join(folder, f"{booster}_i.txt"))
        gain = post.loop_gain(post.column(voltage, "va"), post.column(voltage, "vb"), post.column(current, "ib"))
        crossing, margin = post.margins(post.column(voltage, "frequency").real, gain)
        figures[f"ugf_{booster}_mhz"] = crossing / 1e6
        figures[f"pm_{booster}_deg"] = margin
    return figures


def main():
    return post.run_command("boost", run)


if __name__ == "__main__":
    sys.exit(main())
