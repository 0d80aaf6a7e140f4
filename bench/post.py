#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys

import numpy as np

HOLD_READ = 18e-9
STRETCH_READ = 200e-9

BOLTZMANN = 1.380649e-23
EULER_GAMMA = 0.5772156649

# the track phase's sample and the hold phase's read are half a period apart
SAMPLE_TO_READ = 20e-9
NOISE_FLOOR = 1 / (2 * math.pi * math.exp(EULER_GAMMA) * SAMPLE_TO_READ)
NOISE_CEILING = 10e9

# the channels that kT/C stands for, in the track phase
SAMPLING_SWITCHES = ("xsampler.xin.xswitch", "xsampler.xbp_n", "xsampler.xbp_p")
LEADING = 8

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BOOTSTRAP = os.path.join(ROOT, "spice", "bootstrap.spice")
MAIN_SWITCH = "xswitch"
TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")
PASSIVES = ("cap_cmim", "cparasitic")
NYQUIST_SAMPLES = 64
NYQUIST_CYCLES = 31

# the bench's vcm source resistor, whose noise belongs to the adc's reference
VCM_SOURCE = "rref"


class MeasureError(Exception):
    pass


def read_table(path):
    # wrdata with wr_vecnames and wr_singlescale: one name row, then numbers;
    # a complex vector takes two columns under the same name
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such record")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: empty record")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    table = {}
    for index, name in enumerate(names):
        column = rows[:, index]
        if name in table:
            table[name] = table[name] + 1j * column
        else:
            table[name] = column
    return table


def column(table, name):
    if name not in table:
        raise MeasureError(f"record has no vector {name}")
    return table[name]


def crossings(time, signal, level, rising=True):
    above = signal > level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    span = signal[edges + 1] - signal[edges]
    share = (level - signal[edges]) / span
    return time[edges] + share * (time[edges + 1] - time[edges])


def value_at(time, signal, instant):
    if instant < time[0] or instant > time[-1]:
        raise MeasureError(f"no data at {instant:.4e} s")
    return float(np.interp(instant, time, signal))


def holds(time, phase, vdd):
    # p2 rising through vdd/2 starts each hold, its next fall ends it
    starts = crossings(time, phase, vdd / 2, rising=True)
    if len(starts) == 0:
        raise MeasureError("p2 never rises: no hold phase in the record")
    falls = crossings(time, phase, vdd / 2, rising=False)
    ends = []
    for start in starts:
        later = falls[falls > start]
        ends.append(later[0] if len(later) else math.inf)
    return starts, np.array(ends)


def held_samples(time, out, phase, vdd, delay=HOLD_READ):
    samples = []
    for start, end in zip(*holds(time, phase, vdd)):
        instant = start + delay
        if instant > time[-1]:
            break
        if end < instant:
            raise MeasureError(f"hold from {start:.4e} s ends before the read at {delay:.1e} s")
        samples.append(value_at(time, out, instant))
    return np.array(samples)


def stretched_starts(time, phase, vdd):
    # the holds long enough to be read at 200 ns
    starts = [start for start, end in zip(*holds(time, phase, vdd))
              if start + STRETCH_READ <= time[-1] and end >= start + STRETCH_READ]
    if not starts:
        raise MeasureError("no stretched hold of 200 ns in the record")
    return np.array(starts)


def stretched_holds(time, out, phase, vdd):
    # each stretched hold is read at 18 ns and again at 200 ns
    starts = stretched_starts(time, phase, vdd)
    early = np.array([value_at(time, out, start + HOLD_READ) for start in starts])
    late = np.array([value_at(time, out, start + STRETCH_READ) for start in starts])
    return early, late


def settling_errors(time, out, phase, vdd):
    early, late = stretched_holds(time, out, phase, vdd)
    return early - late


def sine_residuals(samples, cycles):
    # three-parameter fit at the known frequency: gain, sampling delay and offset
    count = len(samples)
    phase = 2 * math.pi * cycles * np.arange(count) / count
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones(count)])
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return samples - basis @ coefficients, coefficients


def line_residuals(inputs, held):
    # held levels against a straight line fitted through them over their inputs
    inputs, held = np.asarray(inputs, float), np.asarray(held, float)
    if len(inputs) != len(held) or len(np.unique(np.round(inputs, 6))) < 3:
        raise MeasureError("a line needs held values at three input levels or more")
    slope, intercept = np.polyfit(inputs, held, 1)
    return held - (slope * inputs + intercept)


def excursion(time, signal, level):
    # peak of a node, and the time it spends above a level (linear between points)
    peak = float(np.max(signal))
    over = np.clip(signal - level, 0, None)
    inside = (over[:-1] > 0) | (over[1:] > 0)
    step = np.diff(time)
    share = np.ones_like(step)
    rising = inside & (over[:-1] == 0)
    falling = inside & (over[1:] == 0)
    share[rising] = over[1:][rising] / (signal[1:][rising] - signal[:-1][rising])
    share[falling] = over[:-1][falling] / (signal[:-1][falling] - signal[1:][falling])
    return peak, float(np.sum(step[inside] * share[inside]))


def worst(values):
    return float(values[np.argmax(np.abs(values))])


def bin_powers(samples):
    # one-sided power per bin in V^2 (a sine of amplitude a gives a^2 / 2)
    count = len(samples)
    power = 2 * np.abs(np.fft.rfft(samples) / count) ** 2
    power[0] /= 2
    if count % 2 == 0:
        power[-1] /= 2
    return power


def tone_and_rest(samples, cycles):
    # a coherent tone's bin, and every other bin but dc
    samples = np.asarray(samples, float)
    count = len(samples)
    if count < 16 or not 0 < cycles < count / 2:
        raise MeasureError(f"{count} samples cannot carry {cycles} cycles")
    power = bin_powers(samples)
    rest = np.delete(power[1:], cycles - 1)
    if not power[cycles] > 0 or not np.sum(rest) > 0:
        raise MeasureError("no tone, or nothing besides it, in the samples")
    return power[cycles], rest


def sndr(samples, cycles):
    signal, rest = tone_and_rest(samples, cycles)
    return 10 * math.log10(signal / np.sum(rest))


def sfdr(samples, cycles):
    signal, rest = tone_and_rest(samples, cycles)
    return 10 * math.log10(signal / np.max(rest))


def logical_lines(text):
    # continuation lines joined, comments and inline comments dropped
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuit_transistors(text, name):
    # each transistor of one subcircuit: instance, then drain, gate, source and bulk
    devices, inside, found = {}, False, False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = found = True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            if not plain:
                raise MeasureError(f"{words[0]} in {name} names no model")
            model, nodes = plain[-1].lower(), plain[:-1]
            if model in TRANSISTORS:
                if len(nodes) != 4:
                    raise MeasureError(f"{words[0]} in {name} has {len(nodes)} terminals, not 4")
                devices[words[0].lower()] = tuple(node.lower() for node in nodes)
            elif model not in PASSIVES:
                raise MeasureError(f"{words[0]} in {name} is a {model}, which the stress check cannot judge")
        elif inside and not head.startswith(("c", "r", ".")):
            raise MeasureError(f"unparsed line in {name}: {line}")
    if not found:
        raise MeasureError(f"no subcircuit {name}")
    if not devices:
        raise MeasureError(f"subcircuit {name} has no transistor")
    return devices


def terminal_stress(devices, table):
    # largest |vgs|, |vgd| and |vds| of each device over the record
    stress = {}
    for device, (drain, gate, source, _) in devices.items():
        vd, vg, vs = (column(table, node) for node in (drain, gate, source))
        stress[device] = {"vgs": float(np.max(np.abs(vg - vs))), "vgd": float(np.max(np.abs(vg - vd))),
                          "vds": float(np.max(np.abs(vd - vs)))}
    return stress


def junction_stress(devices, table):
    # largest |vdb| and |vsb| of each device over the record: the drain and source junctions to the
    # substrate or well, which no oxide limit covers
    stress = {}
    for device, (drain, _, source, bulk) in devices.items():
        vd, vs, vb = (column(table, node) for node in (drain, source, bulk))
        stress[device] = {"vdb": float(np.max(np.abs(vd - vb))), "vsb": float(np.max(np.abs(vs - vb)))}
    return stress


def loop_gain(va, vb, ib):
    # Middlebrook's double injection: va driver side and vb load side with the
    # voltage injected, ib the probe source's current with the current injected
    tv = -va / vb
    ti = -ib / (1 + ib)
    return (tv * ti - 1) / (tv + ti + 2)


def margins(frequency, gain):
    magnitude = np.abs(gain)
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if magnitude[0] < 1 or len(below) == 0:
        raise MeasureError("loop gain does not cross unity in the sweep")
    index = below[0]
    low, high = np.log10(frequency[index]), np.log10(frequency[index + 1])
    share = (0 - np.log10(magnitude[index])) / (np.log10(magnitude[index + 1]) - np.log10(magnitude[index]))
    crossing = 10 ** (low + share * (high - low))
    phase = np.unwrap(np.angle(gain))
    if abs(phase[0]) > math.pi / 2:
        raise MeasureError("loop gain is not positive at low frequency: the loop is not negative feedback")
    at_crossing = phase[index] + share * (phase[index + 1] - phase[index])
    return crossing, 180 + math.degrees(at_crossing)


def read_raw(path):
    # ngspice's ascii raw file of a real plot; names may repeat (two flicker sources of one device)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such record")
    with open(path) as handle:
        lines = handle.read().splitlines()
    header, names_from = {}, None
    for index, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key in ("Flags", "No. Variables", "No. Points"):
            header[key] = value.strip()
        if line.strip() == "Variables:":
            names_from = index + 1
        if line.strip() == "Values:":
            values_from = index + 1
            break
    else:
        raise MeasureError(f"{path}: no values")
    if names_from is None:
        raise MeasureError(f"{path}: no variables")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
        if header["Flags"] != "real":
            raise MeasureError(f"{path}: not a real plot")
        names = [lines[names_from + index].split()[1] for index in range(count)]
        words = " ".join(lines[values_from:]).split()
        if len(words) != points * (count + 1):
            raise MeasureError(f"{path}: {len(words)} values for {points} points of {count} vectors")
        values = np.array([float(word) for word in words]).reshape(points, count + 1)[:, 1:]
    except (KeyError, IndexError, ValueError) as error:
        raise MeasureError(f"{path}: unparsed header or values ({error})") from None
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: a value is not finite")
    return names, values


def power_law(f1, f2, s1, s2):
    # areas under straight lines in log-log between points; trapezoids where a density is zero
    f1, f2, s1, s2 = (np.asarray(value, float) for value in (f1, f2, s1, s2))
    positive = (s1 > 0) & (s2 > 0)
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        ratio = f2 / f1
        slope = np.where(positive, np.log(s2 / s1) / np.log(ratio), 0.0)
        flicker = positive & (np.abs(slope + 1) < 1e-9)
        law = s1 * f1 * (ratio ** (slope + 1) - 1) / (slope + 1)
        areas = np.where(flicker, s1 * f1 * np.log(ratio), law)
    return np.where(positive, areas, 0.5 * (s1 + s2) * (f2 - f1))


def density_at(frequency, density, point):
    index = min(max(np.searchsorted(frequency, point) - 1, 0), len(frequency) - 2)
    f1, f2, s1, s2 = frequency[index], frequency[index + 1], density[index], density[index + 1]
    share = math.log(point / f1) / math.log(f2 / f1)
    if s1 <= 0 or s2 <= 0:
        return s1 + (s2 - s1) * (point - f1) / (f2 - f1)
    return s1 * (s2 / s1) ** share


def integrate(frequency, density, low, high):
    # power density in V2/Hz from low to high, a power law between points
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if (frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2
            or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0 or np.any(density < 0)):
        raise MeasureError("a noise sweep needs rising frequencies and densities of zero or more")
    # ngspice's last point of a decade sweep falls short of its stop by rounding
    if not (frequency[0] * (1 - 1e-9) <= low < high <= frequency[-1] * (1 + 1e-9)):
        raise MeasureError(f"{low:.3g} to {high:.3g} Hz is not inside the sweep")
    low, high = max(low, frequency[0]), min(high, frequency[-1])
    inside = (frequency > low) & (frequency < high)
    edges = np.concatenate([[low], frequency[inside], [high]])
    values = np.concatenate([[density_at(frequency, density, low)], density[inside],
                             [density_at(frequency, density, high)]])
    return float(np.sum(power_law(edges[:-1], edges[1:], values[:-1], values[1:])))


def device_name(vector):
    # onoise_n.xcore.xota.xm3.nsg13_lv_pmos is xcore.xota.xm3: the kit's model instance and the
    # device letter go
    parts = vector[len("onoise_"):].split(".")
    return ".".join(parts[1:-1]) if len(parts) > 2 else ".".join(parts)


def device_powers(names, values, low=NOISE_FLOOR, high=NOISE_CEILING):
    # each device's whole output density is a vector of its own, its generators are more vectors
    # under its name; ngspice's own integrals of them are wrong for the kit's osdi devices
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise MeasureError("noise record has no frequency or onoise_spectrum")
    frequency = values[:, names.index("frequency")]
    spectrum = values[:, names.index("onoise_spectrum")] ** 2
    stems = {name[:cut] for name in names for cut in range(len(name)) if name[cut] == "_"}
    devices = [index for index, name in enumerate(names)
               if name.startswith("onoise_") and name != "onoise_spectrum" and name in stems]
    if not devices:
        raise MeasureError("noise record has no device contributions")
    powers = {}
    for index in devices:
        label = device_name(names[index])
        powers[label] = powers.get(label, 0.0) + integrate(frequency, values[:, index] ** 2, low, high)
    total = integrate(frequency, spectrum, low, high)
    if abs(sum(powers.values()) - total) > 0.01 * total:
        raise MeasureError(f"device contributions add to {sum(powers.values()):.4g} V2, the total is {total:.4g} V2")
    return powers, total


def source_share(powers, total, name=VCM_SOURCE):
    # one device's power taken out of a record's devices and total
    if name not in powers:
        raise MeasureError(f"noise record lacks {name}")
    rest = dict(powers)
    source = rest.pop(name)
    return source, rest, total - source


def matching_resistance(resistance, power, target):
    # a source resistor's white noise scales with its resistance while its pole with the pin's
    # capacitance stays far above the loop's bandwidth
    if not resistance > 0 or not power > 0 or not target > 0:
        raise MeasureError(f"no resistance from {resistance:.4g} ohm, {power:.4g} V2 and {target:.4g} V2")
    return resistance * target / power


def combine(hold, track, ktc):
    # the three parts are uncorrelated above the floor: powers add
    if min(hold, track, ktc) < 0:
        raise MeasureError("a noise power is negative")
    return math.sqrt(hold + track + ktc)


def circuit_of(text):
    # a deck's circuit, without its title, includes and control block
    body = text.split(".control")[0].splitlines()[1:]
    return "\n".join(line for line in body if not line.lower().startswith(".include")) + "\n"


def simulate(folder, name, text):
    # ngspice -b exits 0 after many errors, so its log is read too
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, name + ".log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, name + ".log")) as log:
        failed = re.search(r"^(error|.*\berror\b:)", log.read(), re.IGNORECASE | re.MULTILINE)
    if result.returncode != 0 or failed:
        raise MeasureError(f"ngspice failed on {name}.sp")


def figure(name, value):
    print(f"{name} = {value:.6g}")


def command_inputs():
    # what signoff gives a command bench; the loop deck's own defaults come after the header,
    # so the run's values go last
    try:
        folder, header, netlist, vdd = (os.environ[key] for key in
                                        ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"))
    except KeyError as missing:
        raise MeasureError(f"{missing} is not set") from None
    if not vdd:
        raise MeasureError("SIGNOFF_VDD is not set")
    parameters = {"vdd": vdd}
    if "SIGNOFF_VHELD" in os.environ:
        parameters["vheld"] = os.environ["SIGNOFF_VHELD"]
    return folder, header, netlist, parameters


def run_command(bench, run):
    # a command bench: its run on signoff's inputs, then its figures
    try:
        figures = run(*command_inputs())
    except (MeasureError, OSError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    return report(bench, figures)


def report(bench, figures):
    # every figure or none: a value that is not finite fails the run
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{bench}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        figure(name, value)
    return 0


def check_hold(path):
    # the bench-only dc path must hold x at vcm and out at the held value
    operating = read_table(path)
    vcm, vheld = float(column(operating, "vcm_ota")[0]), float(column(operating, "vheld")[0])
    x_hold, out_hold = float(column(operating, "x_hold")[0]), float(column(operating, "out_hold")[0])
    if abs(x_hold - vcm) > 1e-3 or abs(out_hold - vheld) > 1e-3:
        raise MeasureError(
            f"hold operating point off: x {x_hold:.5f} V against vcm {vcm:.5f} V, "
            f"out {out_hold:.5f} V against vheld {vheld:.5f} V")


def run_loop(folder):
    figures = {}
    check_hold(os.path.join(folder, "loop_op.txt"))
    # hold with the adc's capacitor on out, track with it kept and track with it released
    for state, ugf_name, pm_name in (("hold", "ugf_mhz", "pm_deg"),
                                     ("track", "ugf_track_mhz", "pm_track_deg"),
                                     ("released", "ugf_released_mhz", "pm_released_deg")):
        table = read_table(os.path.join(folder, f"loop_{state}.txt"))
        gain = loop_gain(column(table, "va"), column(table, "vb"), column(table, "ib"))
        crossing, margin = margins(column(table, "frequency").real, gain)
        figures[ugf_name] = crossing / 1e6
        figures[pm_name] = margin
    return figures


def stretched_levels(folder, record, vdd):
    # each stretched hold's input at its start, read 18 ns and 200 ns into the hold
    table = read_table(os.path.join(folder, record))
    time, out, phase = column(table, "time"), column(table, "out"), column(table, "p2")
    starts = stretched_starts(time, phase, vdd)
    early, late = stretched_holds(time, out, phase, vdd)
    inputs = np.array([value_at(time, column(table, "vin"), start) for start in starts])
    return table, starts, inputs, early, late


def run_step(folder, vdd):
    table, starts, inputs, early, late = stretched_levels(folder, "step.txt", vdd)
    time = column(table, "time")
    figures = {}
    for index, (value, final) in enumerate(zip(early, late), 1):
        figures[f"held_{index}_v"] = final
        figures[f"settle_{index}_mv"] = abs(value - final) * 1e3
    figures["settle_mv"] = abs(worst(early - late)) * 1e3
    figures["line_error_mv"] = abs(worst(line_residuals(inputs, early))) * 1e3
    # the summing node is kicked above the supply at the phase edges
    peak, above = excursion(time, column(table, "x"), vdd)
    figures["x_peak_v"] = peak
    figures["x_above_vdd_ns"] = above * 1e9
    return figures


def run_linearity(folder, vdd, count=100, cycles=7):
    table = read_table(os.path.join(folder, "linearity.txt"))
    samples = held_samples(column(table, "time"), column(table, "out"), column(table, "p2"), vdd)
    if len(samples) < count:
        raise MeasureError(f"{len(samples)} held samples, {count} needed")
    residuals, coefficients = sine_residuals(samples[-count:], cycles)
    return {
        "fit_error_mv": abs(worst(residuals)) * 1e3,
        "amplitude_mv": math.hypot(coefficients[0], coefficients[1]) * 1e3,
    }


def run_load(folder, vdd):
    # one stretched hold after a capacitor left at 0 V and one after a capacitor left at the supply
    table = read_table(os.path.join(folder, "load.txt"))
    time, out, phase = column(table, "time"), column(table, "out"), column(table, "p2")
    starts = stretched_starts(time, phase, vdd)
    early, late = stretched_holds(time, out, phase, vdd)
    labels = ["supply" if value_at(time, column(table, "last"), start) > vdd / 2 else "zero" for start in starts]
    if sorted(labels) != ["supply", "zero"]:
        raise MeasureError("the load record needs one stretched hold after each precharge, not " + ", ".join(labels))
    figures = {}
    for label, start, value, final in zip(labels, starts, early, late):
        read = start + HOLD_READ
        figures[f"held_{label}_v"] = value
        figures[f"settle_{label}_mv"] = abs(value - final) * 1e3
        figures[f"error_{label}_mv"] = (value - value_at(time, column(table, "vin"), start)) * 1e3
        figures[f"lag_{label}_mv"] = (value_at(time, column(table, "adc"), read) - value) * 1e3
    figures["settle_mv"] = max(figures["settle_zero_mv"], figures["settle_supply_mv"])
    return figures


def input_range(inputs, early, late, centre=0.55, line_limit=2e-3, settle_limit=0.5e-3):
    # the widest run of adjacent levels around the centre whose held values lie within the limit of
    # a line through them and settle within theirs; equal spans go to the one nearer the centre
    inputs, early, late = (np.asarray(values, float) for values in (inputs, early, late))
    if not (inputs.ndim == 1 and inputs.shape == early.shape == late.shape and len(inputs) >= 3):
        raise MeasureError("a range needs three levels or more, each with two reads")
    if not np.all(np.isfinite(inputs) & np.isfinite(early) & np.isfinite(late)):
        raise MeasureError("a level or a read is not finite")
    order = np.argsort(inputs)
    inputs, early, late = inputs[order], early[order], late[order]
    if np.any(np.diff(inputs) < 1e-6):
        raise MeasureError("two levels of the staircase are the same")
    middle = int(np.argmin(np.abs(inputs - centre)))
    if abs(inputs[middle] - centre) > 1e-3:
        raise MeasureError(f"no level at {centre} V")
    settle = np.abs(early - late)
    best = None
    for low in range(0, middle + 1):
        for high in range(max(middle, low + 2), len(inputs)):
            inside = slice(low, high + 1)
            line = np.max(np.abs(line_residuals(inputs[inside], early[inside])))
            worst_settle = np.max(settle[inside])
            if line > line_limit or worst_settle > settle_limit:
                continue
            key = (inputs[high] - inputs[low], -abs((inputs[high] + inputs[low]) / 2 - centre))
            if best is None or key > best[0]:
                best = (key, low, high, line, worst_settle)
    if best is None:
        raise MeasureError(f"no three adjacent levels around {centre} V are linear and settled")
    _, low, high, line, worst_settle = best
    return inputs[low], inputs[high], line, worst_settle


def run_inputrange(folder, vdd):
    table, starts, inputs, early, late = stretched_levels(folder, "inputrange.txt", vdd)
    time = column(table, "time")
    low, high, line, settle = input_range(inputs, early, late)

    # each level against the range's line, and the summing node's peak in its hold
    inside = (inputs >= low - 1e-6) & (inputs <= high + 1e-6)
    slope, intercept = np.polyfit(inputs[inside], early[inside], 1)
    x = column(table, "x")
    for start, level, value, final in zip(starts, inputs, early, late):
        peak = np.max(x[(time >= start - 2e-9) & (time <= start + HOLD_READ)])
        print(f"level {level:.3f} V: held {value:.5f} V, against the line {(value - slope * level - intercept) * 1e3:.3f} mV, "
              f"settling {abs(value - final) * 1e3:.4f} mV, x peak {peak:.3f} V")
    return {"range_low_v": low, "range_high_v": high, "range_line_mv": line * 1e3,
            "range_settle_mv": settle * 1e3, "range_gain": slope}


def overrange_recovery(inputs, held, low=0.35, high=0.75):
    # the samples around each one outside the rated range, against the same level's sample far from
    # any: its two previous inputs and its next one inside the range, and not one of the first two,
    # which carry the start-up
    inputs, held = np.asarray(inputs, float), np.asarray(held, float)
    if inputs.ndim != 1 or inputs.shape != held.shape or not np.all(np.isfinite(inputs) & np.isfinite(held)):
        raise MeasureError("overrange needs one finite input for each finite held value")
    inside = (inputs >= low - 1e-3) & (inputs <= high + 1e-3)
    events = np.nonzero(~inside)[0]
    if not len(events):
        raise MeasureError("no sample outside the range")
    reference = {}
    for index in range(2, len(inputs) - 1):
        if inside[index - 2:index + 2].all():
            reference.setdefault(round(float(inputs[index]), 3), held[index])
    errors = {"before": [], "next": [], "second": []}
    for event in events:
        for name, offset in (("before", -1), ("next", 1), ("second", 2)):
            index = event + offset
            if not 0 <= index < len(inputs) or not inside[index]:
                continue
            level = round(float(inputs[index]), 3)
            if level not in reference:
                raise MeasureError(f"no sample at {level} V far from an overrange")
            errors[name].append(held[index] - reference[level])
    if not errors["next"]:
        raise MeasureError("no normal sample follows an overrange")
    return events, {name: np.array(values) for name, values in errors.items()}


def run_overrange(folder, vdd):
    table = read_table(os.path.join(folder, "overrange.txt"))
    time, out, phase = column(table, "time"), column(table, "out"), column(table, "p2")
    starts, _ = holds(time, phase, vdd)
    held = held_samples(time, out, phase, vdd)
    inputs = np.array([value_at(time, column(table, "level"), start) for start in starts[:len(held)]])
    events, errors = overrange_recovery(inputs, held)
    for event in events:
        print(f"sample {event} at {inputs[event]:.3f} V: held {held[event]:.4f} V")
    figures = {f"{name}_mv": worst(values) * 1e3 for name, values in errors.items() if len(values)}
    x = column(table, "x")
    figures.update({"x_peak_v": float(np.max(x)), "x_min_v": float(np.min(x)),
                    "out_peak_v": float(np.max(out)), "out_min_v": float(np.min(out))})

    # the bootstrap's terminal voltages with its input at the rails
    if not os.path.isfile(BOOTSTRAP):
        raise MeasureError(f"{BOOTSTRAP}: no such netlist")
    with open(BOOTSTRAP) as handle:
        stress = terminal_stress(subcircuit_transistors(handle.read(), "bootstrap"), table)
    device, pairs = max(stress.items(), key=lambda item: max(item[1].values()))
    pair = max(pairs, key=pairs.get)
    print(f"largest stress: {device} {pair} {pairs[pair]:.3f} V")
    figures["stress_v"] = pairs[pair]
    return {"recovery_mv": figures.pop("next_mv"), **figures}


def errors_against_input(folder, record, vdd):
    table = read_table(os.path.join(folder, record))
    samples = held_samples(column(table, "time"), column(table, "out"), column(table, "p2"), vdd)
    if len(samples) < 2:
        raise MeasureError(f"{record}: two held samples are needed")
    return samples - float(column(table, "vin")[-1])


def nyquist_spectrum(table, vdd, count=NYQUIST_SAMPLES, cycles=NYQUIST_CYCLES):
    samples = held_samples(column(table, "time"), column(table, "out"), column(table, "p2"), vdd)
    if len(samples) < count:
        raise MeasureError(f"{len(samples)} held samples, {count} needed")
    samples = samples[-count:]
    return {"sndr_db": sndr(samples, cycles), "sfdr_db": sfdr(samples, cycles)}


def run_spectrum(folder, vdd):
    # the tone alone, for a copy of the circuit without the bootstrap (the comparison record's
    # transmission gate)
    return nyquist_spectrum(read_table(os.path.join(folder, "nyquist.txt")), vdd)


def run_nyquist(folder, vdd):
    table = read_table(os.path.join(folder, "nyquist.txt"))
    figures = nyquist_spectrum(table, vdd)

    if not os.path.isfile(BOOTSTRAP):
        raise MeasureError(f"{BOOTSTRAP}: no such netlist")
    with open(BOOTSTRAP) as handle:
        devices = subcircuit_transistors(handle.read(), "bootstrap")
    if MAIN_SWITCH not in devices:
        raise MeasureError(f"the bootstrap has no {MAIN_SWITCH}")
    stress = terminal_stress(devices, table)
    for device, pairs in stress.items():
        for pair, value in pairs.items():
            figures[f"{device}_{pair}_v"] = value
    figures["stress_v"] = max(max(pairs.values()) for pairs in stress.values())
    junctions = junction_stress(devices, table)
    for device, pairs in junctions.items():
        for pair, value in pairs.items():
            figures[f"{device}_{pair}_v"] = value
    figures["junction_v"] = max(max(pairs.values()) for pairs in junctions.values())
    _, gate, _, bulk = devices[MAIN_SWITCH]
    figures["gate_bulk_v"] = float(np.max(np.abs(column(table, gate) - column(table, bulk))))
    return figures


def run_offset(folder, vdd):
    # the first sample carries the start-up; the last is the offset
    return {"offset_mv": errors_against_input(folder, "offset.txt", vdd)[-1] * 1e3}


def run_startup(folder, vdd):
    # the first hold after power-up must already be right
    errors = errors_against_input(folder, "startup.txt", vdd)
    return {"startup_error_mv": errors[0] * 1e3, "startup_last_error_mv": errors[-1] * 1e3}


def run_noise(folder, temperature):
    check_hold(os.path.join(folder, "noise_op.txt"))

    # noise gain (Cs + Cx)/Cs and Cs, from out in hold
    gains = read_table(os.path.join(folder, "noise_gain.txt"))
    frequency = float(column(gains, "frequency").real[0])
    gain = abs(complex(column(gains, "gain")[0]))
    capacitance = 1 / (2 * math.pi * frequency * abs(complex(column(gains, "transimpedance")[0])))
    # wide enough for a sampling capacitor a tenth of the design's, narrow enough to catch a wrong probe
    if not 1 <= gain < 3 or not 0.05e-12 < capacitance < 10e-12:
        raise MeasureError(f"noise gain {gain:.4f} or Cs {capacitance * 1e12:.4f} pF out of range")

    # x follows out in track, and the charge probe weighs x by the noise gain
    levels = read_table(os.path.join(folder, "noise_track_op.txt"))
    x_track, out_track, plate, charge = (float(column(levels, name)[0])
                                         for name in ("x_track", "out_track", "plate_track", "charge_track"))
    if abs(x_track - out_track) > 1e-3:
        raise MeasureError(f"track operating point off: x {x_track:.5f} V, out {out_track:.5f} V")
    if abs(charge - (gain * x_track - plate)) > 1e-4:
        raise MeasureError(f"charge probe reads {charge:.5f} V, not {gain:.4f} x less plate a")

    resistance = float(column(read_table(os.path.join(folder, "noise_op.txt")), "vcm_ohm")[0])
    hold_record = read_raw(os.path.join(folder, "noise_hold.raw"))
    track_record = read_raw(os.path.join(folder, "noise_track.raw"))
    source_hold, hold, hold_total = source_share(*device_powers(*hold_record))
    source_track, track, track_total = source_share(*device_powers(*track_record))
    missing = [name for name in SAMPLING_SWITCHES if name not in track]
    if missing:
        raise MeasureError("track record lacks " + ", ".join(missing))
    switches = sum(track.pop(name) for name in SAMPLING_SWITCHES)
    track_power = track_total - switches
    ktc = BOLTZMANN * (temperature + 273.15) * gain / capacitance
    total = combine(hold_total, track_power, ktc)

    # slow noise that the hold phase subtracts, for the record
    hold_slow = source_share(*device_powers(*hold_record, low=1e3, high=NOISE_FLOOR))[2]
    track_slow = source_share(*device_powers(*track_record, low=1e3, high=NOISE_FLOOR))[2]
    source = source_hold + source_track

    share = {name: hold.get(name, 0.0) + track.get(name, 0.0) for name in set(hold) | set(track)}
    leading = sorted(share, key=share.get, reverse=True)[:LEADING]
    for name in leading:
        print(f"contributor {name}: hold {math.sqrt(hold.get(name, 0.0)) * 1e6:.1f} uVrms, "
              f"track {math.sqrt(track.get(name, 0.0)) * 1e6:.1f} uVrms, "
              f"{100 * share[name] / total ** 2:.1f} % of the total")
    return {
        "total_uvrms": total * 1e6,
        "hold_uvrms": math.sqrt(hold_total) * 1e6,
        "track_uvrms": math.sqrt(track_power) * 1e6,
        "ktc_uvrms": math.sqrt(ktc) * 1e6,
        "switches_uvrms": math.sqrt(switches) * 1e6,
        "subtracted_uvrms": math.sqrt(hold_slow + track_slow) * 1e6,
        "noise_gain": gain,
        "cs_pf": capacitance * 1e12,
        "floor_mhz": NOISE_FLOOR / 1e6,
        "vcm_source_uvrms": math.sqrt(source) * 1e6,
        "vcm_source_ohm": resistance,
        "vcm_ktc_ohm": matching_resistance(resistance, source, ktc),
    }


def main(arguments):
    benches = {"loop": None, "step": run_step, "linearity": run_linearity, "offset": run_offset,
               "startup": run_startup, "nyquist": run_nyquist, "spectrum": run_spectrum, "noise": None,
               "load": run_load, "inputrange": run_inputrange, "overrange": run_overrange}
    if len(arguments) != 1 or arguments[0] not in benches:
        print("usage: post.py " + "|".join(benches), file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    bench = arguments[0]
    try:
        if bench != "loop" and not vdd > 0:
            raise MeasureError("SIGNOFF_VDD is not set")
        if bench == "loop":
            figures = run_loop(folder)
        elif bench == "noise":
            temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
            if not math.isfinite(temperature):
                raise MeasureError("SIGNOFF_TEMP is not set")
            figures = run_noise(folder, temperature)
        else:
            figures = benches[bench](folder, vdd)
    except MeasureError as error:
        print(f"post {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
