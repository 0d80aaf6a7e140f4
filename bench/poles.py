#!/usr/bin/env python3
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import boost  # noqa: E402
import post  # noqa: E402
from post import MeasureError  # noqa: E402

# folding nodes, the mirror node and the mirror drains under the bottom cascodes
NODES = ("fold1", "fold2", "mir", "src1", "src2")
LOOP_SWEEP = "dec 40 1k 10g"
NODE_SWEEP = "dec 40 1meg 100g"
HOLD_TOLERANCE = 1e-3


def inject_netlist(text, nets):
    # a test current source on each net, idle until the deck raises its ac magnitude
    name, prefix, path = boost.scope(text)
    lines, inside, seen, done = [], False, set(), False
    for line in text.splitlines():
        words = line.split()
        head = [word.lower() for word in words[:2]]
        if head == [".subckt", name]:
            inside = True
        elif inside and head[:1] == [".ends"]:
            missing = [net for net in nets if prefix + net not in seen]
            if missing:
                raise MeasureError(f"{name} has no net {prefix + missing[0]}")
            for net in nets:
                lines.append(f"ipole_{net} 0 {prefix + net} dc 0 ac 0")
            inside, done = False, True
        elif inside and words and not words[0].startswith(("*", ".")):
            seen.update(word.lower() for word in words[1:])
        lines.append(line)
    if not done:
        raise MeasureError(f"the subcircuit {name} has no .ends")
    return "\n".join(lines) + "\n", prefix, path


def control(nodes, prefix, path):
    steps = [
        "set wr_vecnames",
        "set wr_singlescale",
        "op",
        "let vcm_ota = v(vcm)",
        "let vheld = v(level)",
        "let x_hold = v(x)",
        "let out_hold = v(out)",
        "wrdata poles_op.txt vcm_ota vheld x_hold out_hold",
        "",
        "* loop gain in hold, as in the loop bench",
        "alter vprobe acmag=1",
        f"ac {LOOP_SWEEP}",
        "let va = v(drive)",
        "let vb = v(out)",
        "alter vprobe acmag=0",
        "alter iprobe acmag=1",
        f"ac {LOOP_SWEEP}",
        "let ib = i(vprobe)",
        "let va = ac1.va",
        "let vb = ac1.vb",
        "wrdata poles_loop.txt va vb ib",
        "alter iprobe acmag=0",
    ]
    for net in nodes:
        source = f"i.{path}ipole_{net}"
        steps += [
            "",
            f"alter {source} acmag=1",
            f"ac {NODE_SWEEP}",
            f"let z = v({path}{prefix}{net})",
            f"wrdata poles_{net}.txt z",
            f"alter {source} acmag=0",
        ]
    return "\n".join(steps)


def deck(header, netlist, circuit, nodes, prefix, path, parameters):
    overrides = "".join(f".param {name}={value}\n" for name, value in parameters.items())
    return f"""node poles in the hold network
.include {header}
.include {netlist}
{circuit}{overrides}
.control
{control(nodes, prefix, path)}
.endc
.end
"""


def hold_point(table):
    # the bench-only dc path must hold x at vcm and out at vheld
    vcm, vheld = float(post.column(table, "vcm_ota")[0]), float(post.column(table, "vheld")[0])
    x_hold, out_hold = float(post.column(table, "x_hold")[0]), float(post.column(table, "out_hold")[0])
    if abs(x_hold - vcm) > HOLD_TOLERANCE or abs(out_hold - vheld) > HOLD_TOLERANCE:
        raise MeasureError(
            f"hold operating point off: x {x_hold:.5f} V against vcm {vcm:.5f} V, "
            f"out {out_hold:.5f} V against vheld {vheld:.5f} V")


def node_pole(frequency, impedance):
    # the node's capacitive admittance overtakes its conductance where the impedance phase
    # falls through -45 deg; a boosted node can cross more than once, and its pole is the last fall
    frequency = np.asarray(frequency, float)
    impedance = np.asarray(impedance, complex)
    if len(frequency) < 2 or len(frequency) != len(impedance) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the node record is not a rising frequency sweep")
    if not np.all(np.abs(impedance) > 0):
        raise MeasureError("the node record has a zero impedance")
    phase = np.degrees(np.unwrap(np.angle(impedance)))
    above = phase > -45
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(falls) == 0:
        raise MeasureError("the node impedance never falls through -45 deg in the sweep")
    index = falls[-1]
    if np.any(above[index + 1:]):
        raise MeasureError("the node impedance is above -45 deg at the top of the sweep")
    low, high = np.log10(frequency[index]), np.log10(frequency[index + 1])
    share = (-45 - phase[index]) / (phase[index + 1] - phase[index])
    return 10 ** (low + share * (high - low))


def node_figure(folder, net):
    table = post.read_table(os.path.join(folder, f"poles_{net}.txt"))
    impedance = post.column(table, "z")
    if not np.iscomplexobj(impedance):
        raise MeasureError(f"poles_{net}.txt: the impedance is not complex")
    return node_pole(post.column(table, "frequency").real, impedance)


def read_figures(folder, nodes):
    hold_point(post.read_table(os.path.join(folder, "poles_op.txt")))
    table = post.read_table(os.path.join(folder, "poles_loop.txt"))
    gain = post.loop_gain(post.column(table, "va"), post.column(table, "vb"), post.column(table, "ib"))
    ugf, margin = post.margins(post.column(table, "frequency").real, gain)
    figures = {"ugf_mhz": ugf / 1e6, "pm_deg": margin}
    for net in nodes:
        pole = node_figure(folder, net)
        figures[f"{net}_mhz"] = pole / 1e6
        figures[f"{net}_ratio"] = pole / ugf
    return figures


def doublets(figures, boosters):
    # the booster loop's unity-gain frequency stands for its doublet; an estimate, not a pole found
    for booster in boost.BOOSTERS:
        if f"ugf_{booster}_mhz" not in boosters:
            raise MeasureError(f"no loop figure for the {booster} booster")
        crossing = boosters[f"ugf_{booster}_mhz"]
        figures[f"doublet_{booster}_mhz"] = crossing
        figures[f"doublet_{booster}_ratio"] = crossing / figures["ugf_mhz"]
    return figures


def run(folder, header, netlist_path, parameters):
    with open(netlist_path) as handle:
        text, prefix, path = inject_netlist(handle.read(), NODES)
    probed = os.path.join(folder, "cells_poles.spice")
    with open(probed, "w") as handle:
        handle.write(text)
    with open(boost.LOOP_DECK) as handle:
        circuit = post.circuit_of(handle.read())
    post.simulate(folder, "poles", deck(header, probed, circuit, NODES, prefix, path, parameters))
    figures = read_figures(folder, NODES)
    return doublets(figures, boost.run(folder, header, netlist_path, parameters))


def main():
    return post.run_command("poles", run)


if __name__ == "__main__":
    sys.exit(main())
