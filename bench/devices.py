#!/usr/bin/env python3
import math
import os
import sys


sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import post  # noqa: E402
from model import spice_number  # noqa: E402
from post import MeasureError, logical_lines  # noqa: E402

# each device alone at the current it carries in the ota, drain held in saturation;
# the length variants keep w/l, so vdsat stays close to the drawn device's
CASES = [
    # name, instance, drain current, vds, lengths
    ("m1", "xm1", 255e-6, 0.65, (0.3,)),
    ("m3", "xm3", 390e-6, 0.25, (0.5, 1.0, 2.0)),
    ("m9", "xm9", 135e-6, 0.2, (1.0,)),
    ("m25", "xm25", 41e-6, 0.25, ()),
]
POINTS = (20e6, 100e6)


def ota_sizes(text):
    # model, w, l and fingers of each ota transistor in a schematic netlist
    sizes, inside = {}, False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "ota"
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x") and len(words) > 5 and words[5].lower() in post.TRANSISTORS:
            settings = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            try:
                sizes[head] = (words[5].lower(), spice_number(settings["w"]), spice_number(settings["l"]),
                               int(settings.get("ng", "1")))
            except (KeyError, ValueError) as error:
                raise MeasureError(f"{words[0]} has no readable size ({error})") from None
    if not sizes:
        raise MeasureError("the netlist has no ota subcircuit with transistors: run it on the schematic")
    return sizes


def gamma(density, gm, temperature):
    # drain-noise current density against 4 k T gm
    if not gm > 0 or not density > 0:
        raise MeasureError(f"no excess factor from {density:.4g} A2/Hz and {gm:.4g} S")
    return density / (4 * post.BOLTZMANN * (temperature + 273.15) * gm)


def density_points(path, points=POINTS):
    # the drain current's noise density, read as a voltage across a noiseless 1 ohm
    table = post.read_table(path)
    frequency = post.column(table, "frequency").real
    spectrum = post.column(table, "onoise_spectrum").real ** 2
    if frequency[0] > min(points) or frequency[-1] < max(points):
        raise MeasureError(f"{path}: the sweep does not cover {min(points):.3g} to {max(points):.3g} Hz")
    return [post.density_at(frequency, spectrum, point) for point in points]


def operating_point(path):
    table = post.read_table(path)
    values = {name: float(post.column(table, name).real[0]) for name in ("gm", "ids", "vdss")}
    if not values["gm"] > 0:
        raise MeasureError(f"{path}: gm {values['gm']:.4g} S")
    return values


def deck(header, model, width, length, fingers, current, vds, vdd, name):
    # gate found by a dc sweep for the drain current; the drain sits on a noiseless 1 ohm at ac
    pmos = model.endswith("pmos")
    source = vdd if pmos else 0.0
    drain = vdd - vds if pmos else vds
    step = -0.0005 if pmos else 0.0005
    return f"""{name} drain noise
.include {header}
vsource s 0 {source}
vdrain dd 0 {drain}
lbias dd d 1e12
rsense d dc 1 noisy=0
cblock dc 0 1
vgate g 0 {source} ac 1
xdevice d g s s {model} w={width}u l={length}u ng={fingers}
.control
set wr_vecnames
set wr_singlescale
dc vgate {source} {vdd - source} {step}
let current = abs(i(vdrain))
meas dc vbias when current={current}
alter vgate dc = $&vbias
op
let gm = @n.xdevice.n{model}[gm]
let ids = abs(@n.xdevice.n{model}[ids])
let vdss = abs(@n.xdevice.n{model}[vdss])
wrdata {name}_op.txt gm ids vdss
noise v(d) vgate dec 20 1meg 1g 1
setplot noise1
wrdata {name}_noise.txt onoise_spectrum
.endc
.end
"""


def run_devices(folder, header, netlist, vdd, temperature):
    with open(netlist) as handle:
        sizes = ota_sizes(handle.read())
    figures = {}
    for name, instance, current, vds, lengths in CASES:
        if instance not in sizes:
            raise MeasureError(f"the ota has no {instance}")
        model, width, length, fingers = sizes[instance]
        drawn_length = round(length * 1e6, 3)
        for variant in (drawn_length,) + lengths:
            label = name if variant == drawn_length else f"{name}_l{variant:g}".replace(".", "p")
            scaled = round(width * 1e6 * variant / drawn_length, 3)
            post.simulate(folder, label, deck(header, model, scaled, variant, fingers, current, vds, vdd, label))
            point = operating_point(os.path.join(folder, label + "_op.txt"))
            if abs(point["ids"] - current) > 0.02 * current:
                raise MeasureError(f"{label} biased at {point['ids'] * 1e6:.1f} uA, not {current * 1e6:.1f} uA")
            densities = density_points(os.path.join(folder, label + "_noise.txt"))
            figures[f"{label}_gm_ms"] = point["gm"] * 1e3
            figures[f"{label}_gm_id"] = point["gm"] / point["ids"]
            figures[f"{label}_vdsat_v"] = point["vdss"]
            for frequency, density in zip(POINTS, densities):
                figures[f"{label}_gamma_{frequency / 1e6:.0f}mhz"] = gamma(density, point["gm"], temperature)
    # the folding source's drain noise against an input device's, each for its own gm
    figures["m3_m1_noise_ratio"] = figures["m3_gamma_100mhz"] * figures["m3_gm_ms"] / (
        figures["m1_gamma_100mhz"] * figures["m1_gm_ms"])
    return figures


def main():
    try:
        folder, header, netlist, parameters = post.command_inputs()
        temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
        if not math.isfinite(temperature):
            raise MeasureError("SIGNOFF_TEMP is not set")
        figures = run_devices(folder, header, netlist, float(parameters["vdd"]), temperature)
    except (MeasureError, OSError, ValueError) as error:
        print(f"devices: {error}", file=sys.stderr)
        return 1
    return post.report("devices", figures)


if __name__ == "__main__":
    sys.exit(main())
