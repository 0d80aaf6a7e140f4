#!/usr/bin/env python3
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import post  # noqa: E402
from post import MeasureError  # noqa: E402

# each booster drives one cascode gate; the probe cuts that line
BOOSTERS = {"bottom": ("xm8", "ncas"), "top": ("xm6", "pcas")}
LOOP_DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "loop.sp")


def probe_netlist(text, device, net):
    lines, inside, found = [], False, False
    for line in text.splitlines():
        words = line.split()
        head = [word.lower() for word in words[:2]]
        if head == [".subckt", "ota"]:
            inside = True
        elif inside and head[:1] == [".ends"]:
            lines.append(f"vboost {net} {net}_gate dc 0 ac {{boost_v}}")
            lines.append(f"iboost 0 {net}_gate dc 0 ac {{boost_i}}")
            inside = False
        if inside and words and words[0].lower() == device:
            if len(words) < 5 or words[2] != net:
                raise MeasureError(f"{device} in ota does not take its gate from {net}")
            words[2] = f"{net}_gate"
            line = " ".join(words)
            found = True
        lines.append(line)
    if not found:
        raise MeasureError(f"no {device} in subcircuit ota of the netlist")
    return "\n".join(lines) + "\n"


def hold_circuit(text):
    # the circuit of the loop bench, without its title, include and control block
    body = text.split(".control")[0].splitlines()[1:]
    return "\n".join(line for line in body if not line.lower().startswith(".include")) + "\n"


def deck(header, netlist, circuit, net, voltage, current, record, parameters):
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
let va = v(xcore.xota.{net})
let vb = v(xcore.xota.{net}_gate)
let ib = i(v.xcore.xota.vboost)
wrdata {record} va vb ib
.endc
.end
"""


def simulate(folder, name, text):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, name + ".log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {name}.sp")


def run(folder, header, netlist_path, parameters):
    with open(netlist_path) as handle:
        netlist = handle.read()
    with open(LOOP_DECK) as handle:
        circuit = hold_circuit(handle.read())
    figures = {}
    for booster, (device, net) in BOOSTERS.items():
        probed = os.path.join(folder, f"cells_{booster}.spice")
        with open(probed, "w") as handle:
            handle.write(probe_netlist(netlist, device, net))
        simulate(folder, f"{booster}_v", deck(header, probed, circuit, net, 1, 0, f"{booster}_v.txt", parameters))
        simulate(folder, f"{booster}_i", deck(header, probed, circuit, net, 0, 1, f"{booster}_i.txt", parameters))
        voltage = post.read_table(os.path.join(folder, f"{booster}_v.txt"))
        current = post.read_table(os.path.join(folder, f"{booster}_i.txt"))
        gain = post.loop_gain(post.column(voltage, "va"), post.column(voltage, "vb"), post.column(current, "ib"))
        crossing, margin = post.margins(post.column(voltage, "frequency").real, gain)
        figures[f"ugf_{booster}_mhz"] = crossing / 1e6
        figures[f"pm_{booster}_deg"] = margin
    return figures


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"boost: {missing} is not set", file=sys.stderr)
        return 2
    # the loop deck's own defaults come after the header, so the run's values go last
    parameters = {"vdd": os.environ.get("SIGNOFF_VDD", "")}
    if "SIGNOFF_VHELD" in os.environ:
        parameters["vheld"] = os.environ["SIGNOFF_VHELD"]
    if not parameters["vdd"]:
        print("boost: SIGNOFF_VDD is not set", file=sys.stderr)
        return 2
    try:
        figures = run(folder, header, netlist, parameters)
    except (MeasureError, OSError) as error:
        print(f"boost: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        post.figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
