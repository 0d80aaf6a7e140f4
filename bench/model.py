#!/usr/bin/env python3
import contextlib
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import post  # noqa: E402
from post import MeasureError, logical_lines  # noqa: E402
from post import bin_powers, sfdr, sndr, tone_and_rest  # noqa: E402,F401

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LOOP_DECK = os.path.join(ROOT, "bench", "loop.sp")
STEP_DECK = os.path.join(ROOT, "bench", "step.sp")
TOP = os.path.join(ROOT, "spice", "karsett.spice")
MODEL = [os.path.join(ROOT, "model", "karsett.sv")]
NOISE_DECK = os.path.join(ROOT, "bench", "noise.sp")
PWL_BENCH = os.path.join(ROOT, "model", "pwl_tb.sv")
SINE_BENCH = os.path.join(ROOT, "model", "sine_tb.sv")

GAIN_LEVELS = [round(0.30 + 0.025 * index, 3) for index in range(21)]
INPUT_LEVELS = [round(0.30 + 0.05 * index, 3) for index in range(11)]
HELD_LEVEL = 0.55
GAIN_FREQUENCY = 10.0
TRACK_FREQUENCY = 10e6
SLEW_WINDOW = 0.2e-9
SNDR_SAMPLES = 1024
SNDR_CYCLES = 509
SNDR_CENTRE = 0.55
SNDR_AMPLITUDE = 0.2
SINE_CHECK_SAMPLES = 64
SINE_CHECK_CYCLES = 31
SINE_CHECK_WARMUP = 3

# ramps through a level that the step bench never holds: dc, dc, rising, dc, falling
RAMP_LEVEL = 0.45
RAMP_RATE = 10e6
RAMP_BEFORE = 12e-9
RAMP_AFTER = 3e-9
RAMP_CYCLES = (0, 0, 1, 0, -1)
RAMP_REPEAT = 50e-6
RAMP_SETTLE = 2e-9
# largest time step of the step and sine runs on the transistors: between edges the truncation
# error sets the step; on the first 0.6 us of the sine run at tt, 250 ps against the print step's
# 100 ps moved no held value by more than 25 uV and took 113 s against 153 s
TRAN_MAX_STEP = "250p"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(word, parameters=None):
    # a spice value, or a parameter in braces
    word = word.strip().lower()
    if word.startswith("{") and word.endswith("}"):
        name = word[1:-1].strip()
        if parameters is None or name not in parameters:
            raise MeasureError(f"unknown parameter {name}")
        return float(parameters[name])
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word)
    if not match:
        raise MeasureError(f"not a spice number: {word}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def deck_parameters(text):
    parameters = {}
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".param":
            for assignment in words[1:]:
                name, _, value = assignment.partition("=")
                parameters[name.lower()] = spice_number(value, parameters)
    return parameters


def element(text, name):
    for line in logical_lines(text):
        if line.split()[0].lower() == name:
            return line
    raise MeasureError(f"the deck has no element {name}")


def pwl_points(line, parameters):
    match = re.search(r"pwl\s*\((.*)\)", line, re.IGNORECASE)
    if not match:
        raise MeasureError(f"no pwl in: {line.split()[0]}")
    words = match.group(1).replace(",", " ").split()
    if len(words) < 4 or len(words) % 2:
        raise MeasureError(f"{line.split()[0]}: pwl needs pairs of time and value")
    values = [spice_number(word, parameters) for word in words]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{line.split()[0]}: pwl time does not increase")
    return times, levels


def merge_stimulus(signal, clock, stop):
    # one table on the breakpoints of both sources up to the stop time, each flat past its end
    times = np.unique(np.round(np.concatenate([signal[0], clock[0], [stop]]), 15))
    times = times[times <= stop]
    return np.column_stack([times, np.interp(times, *signal), np.interp(times, *clock)])


def capacitance(frequency, current, voltage):
    admittance = current / voltage
    if not admittance.imag > 0:
        raise MeasureError("the capacitor's admittance is not capacitive")
    return admittance.imag / (2 * math.pi * frequency)


def tracking_resistance(frequency, transfer, capacitor, source):
    # plate a against the summing node follows the input with one time constant
    lag = -np.angle(transfer)
    if not 0 < lag < math.pi / 2:
        raise MeasureError(f"tracking transfer has a phase of {-math.degrees(lag):.2f} deg")
    tau = math.tan(lag) / (2 * math.pi * frequency)
    return tau / capacitor - source


def dc_gain(out, inp):
    gain = out / inp
    if not gain.real > 0 or abs(gain.imag) > 0.2 * abs(gain.real):
        raise MeasureError(f"ota gain {gain:.4g} is not a low-frequency gain")
    return abs(gain)


def slew_rate(time, signal, start, stop, falling, window=SLEW_WINDOW):
    # steepest change over a window inside start..stop, on a uniform grid
    grid = np.arange(start, stop, window / 4)
    if len(grid) < 8 or start < time[0] or stop > time[-1]:
        raise MeasureError("the slewing interval lies outside the record")
    values = np.interp(grid, time, signal)
    rates = (values[4:] - values[:-4]) / window
    rate = -np.min(rates) if falling else np.max(rates)
    if not rate > 0:
        raise MeasureError("out does not move the way it should slew")
    return float(rate)


def edge_after(time, signal, level, instant, rising):
    edges = post.crossings(time, signal, level, rising)
    later = edges[edges > instant]
    if not len(later):
        raise MeasureError(f"no {'rising' if rising else 'falling'} edge after {instant:.4e} s")
    return float(later[0])


def held_pairs(table, vdd):
    # held values at 18 ns and at 200 ns of each stretched hold, with the read instants
    time, out, phase = post.column(table, "time"), post.column(table, "out"), post.column(table, "p2")
    starts = post.stretched_starts(time, phase, vdd)
    instants = np.concatenate([starts + post.HOLD_READ, starts + post.STRETCH_READ])
    return instants, np.array([post.value_at(time, out, instant) for instant in instants])


def model_error(instants, transistors, time, model):
    if len(instants) != len(transistors) or not len(instants):
        raise MeasureError("no held values to compare")
    values = np.array([post.value_at(time, model, instant) for instant in instants])
    return post.worst(values - transistors)


def read_samples(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such record")
    values = []
    with open(path) as handle:
        for line in handle:
            if line.strip() and not line.startswith("#"):
                try:
                    values.append(float(line))
                except ValueError:
                    raise MeasureError(f"{path}: unparsed line {line.strip()}") from None
    return np.array(values)


def step_time(deck):
    # the print step and stop time of the deck's transient
    for line in deck.split(".control")[-1].splitlines():
        words = line.split()
        if len(words) >= 3 and words[0].lower() == "tran":
            return " ".join(words[1:3])
    raise MeasureError("the deck has no transient")


def netlist_line(netlist, subcircuit, name):
    inside = False
    for line in logical_lines(netlist):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == subcircuit:
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower() == name:
            return line
    raise MeasureError(f"{subcircuit} in the netlist has no {name}")


class Runner:
    def __init__(self, folder, header, netlist, parameters):
        self.folder, self.header, self.netlist, self.parameters = os.path.abspath(folder), header, netlist, parameters

    def deck(self, title, circuit, control, extra=None):
        overrides = "".join(f".param {name}={value}\n" for name, value in {**self.parameters, **(extra or {})}.items())
        return (f"{title}\n.include {self.header}\n.include {self.netlist}\n{circuit}{overrides}"
                f".control\nset wr_vecnames\nset wr_singlescale\n{control}.endc\n.end\n")

    def spice(self, name, text):
        post.simulate(self.folder, name, text)

    def table(self, name):
        return post.read_table(os.path.join(self.folder, name))

    def verilog(self, name, sources, top, overrides):
        binary = os.path.join(self.folder, name + ".vvp")
        flags = [f"-P{top}.{key}={value}" for key, value in overrides.items()]
        with open(os.path.join(self.folder, name + ".log"), "w") as log:
            for command in (["iverilog", "-g2012", "-o", binary, "-s", top] + flags + sources,
                            ["vvp", "-n", binary]):
                result = subprocess.run(command, cwd=self.folder, stdout=log, stderr=subprocess.STDOUT)
                if result.returncode != 0:
                    raise MeasureError(f"{command[0]} failed on {name}")
        with open(os.path.join(self.folder, name + ".log")) as log:
            if re.search(r"^(FATAL|ERROR|VVP ERROR)", log.read(), re.MULTILINE):
                raise MeasureError(f"the model stopped with an error in {name}")


def supply_lines(loop):
    return "".join(element(loop, name) + "\n" for name in ("vsup", "vss", "iref", "rref"))


def gain_table(runner, loop, vcm):
    # the ota alone, out held at each level by a dc path to its inverting input, which is
    # grounded for ac (bench-only 1 th and 1 f); the gain is read at 10 hz. the adc's capacitor
    # stays on out through its connection, as in hold
    circuit = (supply_lines(loop) + "vref ref 0 {vcm} ac 1\n" + element(loop, "rconnect") + "\n"
               + element(loop, "xload") + "\n"
               "xcore vcm x out iref vdd vss core\nlpath out path 1e12\nvpath path x dc 0\ncground x 0 1\n"
               ".param vcm=" + repr(vcm) + "\n")
    control = ""
    for index, level in enumerate(GAIN_LEVELS):
        control += (f"alter vpath dc={level - vcm:.6f}\nop\nwrdata gain_op_{index}.txt v(out)\n"
                    f"ac lin 1 {GAIN_FREQUENCY} {GAIN_FREQUENCY}\nwrdata gain_ac_{index}.txt v(out) v(vcm)\n")
    runner.spice("gain", runner.deck("ota gain against output level", circuit, control))
    rows = []
    for index in range(len(GAIN_LEVELS)):
        level = float(post.column(runner.table(f"gain_op_{index}.txt"), "v(out)")[0])
        ac = runner.table(f"gain_ac_{index}.txt")
        rows.append((level, dc_gain(post.column(ac, "v(out)")[0], post.column(ac, "v(vcm)")[0])))
    return rows


def loop_figures(runner, loop):
    # hold network of the loop bench at the middle of the range, then the track loop
    control = """op
let vcm_ota = v(vcm)
let x_hold = v(x)
let out_hold = v(out)
wrdata hold_op.txt vcm_ota x_hold out_hold
alter vprobe acmag=1
ac dec 40 1k 10g
wrdata hold_v.txt v(drive) v(out) v(x)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 10g
wrdata hold_i.txt i(vprobe)
alter vclk dc=0
alter vpath dc=0
alter iprobe acmag=0
alter vprobe acmag=1
ac dec 40 1k 10g
wrdata track_v.txt v(drive) v(out)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 10g
wrdata track_i.txt i(vprobe)
"""
    runner.spice("loop", runner.deck("hold and track loops", post.circuit_of(loop), control, {"vheld": HELD_LEVEL}))
    operating = runner.table("hold_op.txt")
    if abs(post.column(operating, "x_hold")[0] - post.column(operating, "vcm_ota")[0]) > 1e-3:
        raise MeasureError("hold operating point: x is not at vcm")
    figures = {}
    for state in ("hold", "track"):
        voltage, current = runner.table(f"{state}_v.txt"), runner.table(f"{state}_i.txt")
        gain = post.loop_gain(post.column(voltage, "v(drive)"), post.column(voltage, "v(out)"),
                              post.column(current, "i(vprobe)"))
        frequency = post.column(voltage, "frequency").real
        figures[f"ugf_{state}_hz"], figures[f"pm_{state}_deg"] = post.margins(frequency, gain)
        if state == "hold":
            ratio = post.column(voltage, "v(x)") / post.column(voltage, "v(out)")
            figures["beta"] = float(np.interp(np.log10(TRACK_FREQUENCY), np.log10(frequency), np.abs(ratio)))
    return figures


def sampling_capacitor(runner, netlist):
    # the sampler's capacitor alone at the corner
    words = netlist_line(netlist, "sampler", "xcs").split()
    circuit = f"vplate plate 0 dc 0 ac 1\nxcs plate 0 {' '.join(words[3:])}\n"
    control = f"ac lin 1 {TRACK_FREQUENCY} {TRACK_FREQUENCY}\nwrdata cs.txt i(vplate)\n"
    runner.spice("cs", runner.deck("sampling capacitor", circuit, control))
    return capacitance(TRACK_FREQUENCY, -post.column(runner.table("cs.txt"), "i(vplate)")[0], 1.0)


def input_network(runner, loop, cs, source):
    # track phase: plate a against x over the source at each input level, at 10 mhz
    control = "alter vclk dc=0\nalter vpath dc=0\nalter vsig acmag=1\n"
    for index, level in enumerate(INPUT_LEVELS):
        control += (f"alter vsig dc={level}\nac lin 1 {TRACK_FREQUENCY} {TRACK_FREQUENCY}\n"
                    f"wrdata track_{index}.txt v(xsampler.a) v(x) v(sig)\n")
    runner.spice("track", runner.deck("input network in track", post.circuit_of(loop), control))
    rows = []
    for index, level in enumerate(INPUT_LEVELS):
        table = runner.table(f"track_{index}.txt")
        transfer = (post.column(table, "v(xsampler.a)")[0] - post.column(table, "v(x)")[0]) / post.column(table, "v(sig)")[0]
        rows.append((level, tracking_resistance(TRACK_FREQUENCY, transfer, cs, source)))
    return rows


def top_level():
    with open(TOP) as handle:
        return "".join(line for line in handle if not line.lower().startswith(".include"))


def replace_source(circuit, name, line):
    kept, skipping = [], False
    for text in circuit.splitlines():
        if text.split() and text.split()[0].lower() == name:
            kept.append(line)
            skipping = True
        elif skipping and text.startswith("+"):
            continue
        else:
            skipping = False
            kept.append(text)
    return "\n".join(kept) + "\n"


def large_step(runner, step, parameters, low):
    # two normal cycles and one more edge of the step bench's clock, with a dc input at the lowest
    # level: out slews down in hold and back up in track
    circuit = replace_source(post.circuit_of(step), "vsig", f"vsig sig 0 dc {low}")
    control = ("save out clk xdut.p1a xdut.p1 xdut.p2\ntran 20p 125n\n"
               "wrdata slew.txt v(out) v(clk) v(xdut.p1a) v(xdut.p1) v(xdut.p2)\n")
    runner.spice("slew", runner.deck("large step", top_level() + circuit, control))
    return step_timing(runner.table("slew.txt"), parameters["vdd"])


def step_timing(table, vdd, after=50e-9):
    # phase delays from the clock edges of the second cycle, and the slew rates around them
    time = post.column(table, "time")
    half = vdd / 2
    rise = edge_after(time, post.column(table, "v(clk)"), half, after, True)
    fall = edge_after(time, post.column(table, "v(clk)"), half, rise, False)
    p1, p1a, p2 = (post.column(table, f"v(xdut.{name})") for name in ("p1", "p1a", "p2"))
    hold_start, hold_end = edge_after(time, p2, half, rise, True), edge_after(time, p2, half, fall, False)
    track_start = edge_after(time, p1a, half, fall, True)
    delays = {
        "p1a_fall_ns": edge_after(time, p1a, half, rise, False) - rise,
        "p1_fall_ns": edge_after(time, p1, half, rise, False) - rise,
        "hold_ns": hold_start - rise,
        "hold_end_ns": hold_end - fall,
        "track_ns": track_start - fall,
        "p1_rise_ns": edge_after(time, p1, half, fall, True) - fall,
    }
    figures = {name: value * 1e9 for name, value in delays.items()}
    out = post.column(table, "v(out)")
    figures["slew_hold_v_per_s"] = slew_rate(time, out, hold_start, hold_end, falling=True)
    figures["slew_track_v_per_s"] = slew_rate(time, out, track_start, min(track_start + 15e-9, time[-1]),
                                              falling=False)
    return figures


def regular_clock(start, period, count, vdd):
    # the step bench's normal cycle repeated from its first rising edge, with 100 ps edges
    pattern = np.array([0, 0.1e-9, period / 2, period / 2 + 0.1e-9])
    times = np.concatenate([[0.0], (start + period * np.arange(count + 1)[:, None] + pattern).ravel()])
    levels = np.concatenate([[0.0], np.tile([0.0, vdd, vdd, 0.0], count + 1)])
    stop = start + count * period
    keep = times <= stop
    return times[keep], levels[keep], stop


def ramp_input(edges, crossings, cycles, period, rate=RAMP_RATE, before=RAMP_BEFORE, after=RAMP_AFTER,
               settle=RAMP_SETTLE):
    # each cycle's input from early in the track phase before its sampling edge to early in the
    # next one: a level, or a ramp through it (direction 1 or -1) that crosses it at the given time
    if not len(edges) == len(crossings) == len(cycles):
        raise MeasureError("a ramp needs one clock edge and one crossing per cycle")
    times, levels = [], []
    for index, (edge, crossing, (level, direction)) in enumerate(zip(edges, crossings, cycles)):
        begin, end = edge - period / 2 + settle, edge + period / 2 + settle
        if direction:
            if not begin + 0.1e-9 < crossing - before < crossing + after < end:
                raise MeasureError(f"a ramp through {level} V crossing at {crossing:.4e} s does not fit its cycle")
            first, last = level - direction * rate * before, level + direction * rate * after
            profile = [(begin + 0.1e-9, first), (crossing - before, first), (crossing + after, last)]
        else:
            profile = [(begin + 0.1e-9, level)]
        if index == 0:
            times, levels = [0.0], [profile[0][1]]
        elif not begin > times[-1]:
            raise MeasureError("the ramp cycles overlap")
        else:
            times.append(begin)
            levels.append(levels[-1])
        for time, value in profile:
            times.append(time)
            levels.append(value)
    return np.array(times), np.array(levels)


def sampling_instant(held, edges, crossings, directions, rate, lag, repeat=RAMP_REPEAT):
    # plate a lags vin by the input network's time constant, so a ramp that crosses the level at c
    # is held at the level's own value plus rate (t - lag - c), where t is the instant at which
    # s_bp stopped taking charge; even-order errors cancel in the mean of the two directions.
    # the first cycle carries the start-up and is left out.
    held, edges, crossings = (np.asarray(values, float) for values in (held, edges, crossings))
    if not len(held) == len(edges) == len(crossings) == len(directions):
        raise MeasureError(f"{len(held)} held values for {len(directions)} ramp cycles")
    flat = [held[index] for index, direction in enumerate(directions) if not direction][1:]
    if len(flat) < 1 or sorted(direction for direction in directions if direction) != [-1, 1]:
        raise MeasureError("a sampling instant needs a dc level and one ramp each way")
    if np.ptp(flat) > repeat:
        raise MeasureError(f"the level's held value moves by {np.ptp(flat) * 1e3:.4f} mV between cycles")
    if not rate > 0 or not lag >= 0:
        raise MeasureError("a ramp needs a positive rate and a lag of zero or more")
    reference = float(np.mean(flat))
    instants = {}
    for index, direction in enumerate(directions):
        if direction:
            instants[direction] = (crossings[index] + lag + (held[index] - reference) / (direction * rate)
                                   - edges[index])
    return (instants[1] + instants[-1]) / 2, instants[1] - instants[-1], reference


def ramp_run(runner, step, values, lag, guess, print_step):
    # the transistors on ramps through a level, each aimed to reach plate a at the guessed
    # instant, and then on an input at each rail
    clock = pwl_points(element(step, "vclk"), values)
    period, start = clock_period(clock), first_edge(clock)
    cycles = [(RAMP_LEVEL, direction) for direction in RAMP_CYCLES] + [(0.0, 0), (values["vdd"], 0)]
    clock_times, clock_levels, stop = regular_clock(start, period, len(cycles), values["vdd"])
    stop = stop - period + post.HOLD_READ + 2e-9
    source_edges = start + 0.05e-9 + period * np.arange(len(cycles))
    crossings = source_edges + guess - lag
    times, levels = ramp_input(source_edges, crossings, cycles, period)
    circuit = replace_source(post.circuit_of(step), "vsig", f"vsig sig 0 pwl({pwl_text(times, levels)})")
    circuit = replace_source(circuit, "vclk", f"vclk clksrc 0 pwl({pwl_text(clock_times, clock_levels)})")
    control = (f"save out clk xdut.p2\ntran {print_step} {float(stop)!r}\n"
               "wrdata ramp.txt v(out) v(clk) v(xdut.p2)\n")
    runner.spice("ramp", runner.deck("ramps through a level, and the rails", top_level() + circuit, control))
    record = runner.table("ramp.txt")
    time = post.column(record, "time")
    held = post.held_samples(time, post.column(record, "v(out)"), post.column(record, "v(xdut.p2)"), values["vdd"])
    edges = post.crossings(time, post.column(record, "v(clk)"), values["vdd"] / 2, rising=True)
    if len(edges) != len(cycles) or len(held) != len(cycles):
        raise MeasureError(f"{len(edges)} clock edges and {len(held)} held values in the ramp run, "
                           f"{len(cycles)} expected")
    count = len(RAMP_CYCLES)
    instant, skew, reference = sampling_instant(held[:count], edges[:count], crossings[:count], RAMP_CYCLES,
                                                RAMP_RATE, lag)
    return instant, skew, reference, limits(held[count], held[count + 1], values["vcm"])


def pwl_text(times, levels):
    return " ".join(f"{time:.6e} {level:.6f}" for time, level in zip(times, levels))


def first_edge(clock):
    times, levels = clock
    edges = post.crossings(times, levels, (np.max(levels) + np.min(levels)) / 2, rising=True)
    if not len(edges):
        raise MeasureError("the clock never rises")
    return float(edges[0])


def tracking_lag(ron, level, source, capacitor):
    # the input network's time constant at a level, as the model takes it from its table
    levels, values = zip(*ron)
    return (source + float(np.interp(level, levels, values))) * capacitor


def held_level(sample, vcm, gain, beta, offset=0.0):
    # the model's held value: the gain averaged over 1/A between vcm and the held value
    levels, values = (np.array(column) for column in zip(*gain))
    held = sample
    for _ in range(4):
        low, high = min(held, vcm), max(held, vcm)
        if high - low < 1e-6:
            average = float(np.interp(held, levels, values))
        else:
            grid = np.linspace(low, high, 65)
            average = (high - low) / float(np.trapezoid(1 / np.interp(grid, levels, values), grid))
        loop = average * beta
        held = vcm + (sample - vcm) * loop / (1 + loop) + offset
    return held


def residual_offset(held, level, vcm, gain, beta):
    # what the transistors hold at a dc level beyond the model's gain error
    if not 0 < beta <= 1 or not all(value > 0 for _, value in gain):
        raise MeasureError("the offset needs a feedback factor and gains above zero")
    return held - held_level(level, vcm, gain, beta)


def limits(low, high, vcm):
    # the held values of an input at each rail, where the ota's gain has fallen
    if not low < vcm < high:
        raise MeasureError(f"output limits {low:.4f} and {high:.4f} V do not enclose vcm {vcm:.4f} V")
    return {"out_low_v": low, "out_high_v": high}


def noise_terms(runner, temperature):
    # the noise bench's circuit and analyses at the corner, read by the noise bench's own
    # post-processing; its list of contributors goes to a file
    with open(NOISE_DECK) as handle:
        deck = handle.read()
    control = deck.split(".control", 1)[1].split(".endc", 1)[0]
    runner.spice("noise", runner.deck("output noise", post.circuit_of(deck), control.lstrip("\n")))
    with open(os.path.join(runner.folder, "noise_contributors.txt"), "w") as handle:
        with contextlib.redirect_stdout(handle):
            figures = post.run_noise(runner.folder, temperature)
    return figures


def noise_parameters(figures):
    # kT/C at the sampling instant and the rest (the ota in hold and in track, the other
    # switches) as a second term, both in V rms
    try:
        ktc, hold, track = (float(figures[name]) * 1e-6 for name in ("ktc_uvrms", "hold_uvrms", "track_uvrms"))
    except (KeyError, TypeError, ValueError):
        raise MeasureError("the noise figures lack ktc_uvrms, hold_uvrms or track_uvrms") from None
    if not min(ktc, hold, track) >= 0 or not ktc > 0:
        raise MeasureError("a noise term is negative or kT/C is zero")
    return {"noise_ktc_v": ktc, "noise_rest_v": math.hypot(hold, track)}


def write_parameters(path, scalars, ron, gain):
    with open(path, "w") as handle:
        handle.write("# karsett model parameters from block simulations at one corner, written by bench/model.py\n")
        for name, value in scalars.items():
            handle.write(f"{name} {value:.8g}\n")
        for level, value in ron:
            handle.write(f"ron_ohm {level:.6g} {value:.6g}\n")
        for level, value in gain:
            handle.write(f"gain {level:.6g} {value:.6g}\n")


def characterise(runner, netlist, loop, step, values, temperature):
    # block simulations at the corner, written as the model's parameter file
    vcm = values["vcm"]
    source = spice_number(element(step, "rsig").split()[3])
    low = float(np.min(pwl_points(element(step, "vsig"), values)[1]))
    gain = gain_table(runner, loop, vcm)
    cs = sampling_capacitor(runner, netlist)
    ron = input_network(runner, loop, cs, source)
    scalars = {"vdd_v": values["vdd"], "iref_a": values["iref"], "temp_c": temperature, "rsrc_ohm": source, "cs_f": cs}
    scalars.update(loop_figures(runner, loop))
    timing = large_step(runner, step, values, low)

    # sampling instant and offset from ramps through a level and that level as dc, output limits
    # from the rails
    lag = tracking_lag(ron, RAMP_LEVEL, source, cs)
    sample, skew, held, stops = ramp_run(runner, step, values, lag, timing["p1a_fall_ns"] * 1e-9,
                                         step_time(step).split()[0])
    scalars["sample_ns"] = sample * 1e9
    scalars.update(stops)
    scalars.update({name: value for name, value in timing.items() if name != "p1a_fall_ns"})
    scalars["offset_v"] = residual_offset(held, RAMP_LEVEL, vcm, gain, scalars["beta"])

    noise = noise_terms(runner, temperature)
    scalars.update(noise_parameters(noise))
    write_parameters(os.path.join(runner.folder, "karsett.par"), scalars, ron, gain)
    figures = {"ugf_mhz": scalars["ugf_hold_hz"] / 1e6, "pm_deg": scalars["pm_hold_deg"],
               "beta": scalars["beta"], "noise_beta": 1 / noise["noise_gain"], "cs_pf": cs * 1e12,
               "offset_mv": scalars["offset_v"] * 1e3, "slew_v_per_us": scalars["slew_hold_v_per_s"] / 1e6,
               "sample_ns": scalars["sample_ns"], "p1a_fall_ns": timing["p1a_fall_ns"], "sample_skew_ps": skew * 1e12,
               "lag_ns": lag * 1e9, "out_low_v": scalars["out_low_v"], "out_high_v": scalars["out_high_v"],
               "ktc_uvrms": scalars["noise_ktc_v"] * 1e6, "noise_rest_uvrms": scalars["noise_rest_v"] * 1e6,
               "noise_uvrms": math.hypot(scalars["noise_ktc_v"], scalars["noise_rest_v"]) * 1e6,
               "gain_min_db": 20 * math.log10(min(value for _, value in gain)),
               "ron_max_ohm": max(value for _, value in ron)}
    return scalars, figures


def transistors_and_model(runner, step, values, seed, circuit, stimulus, stop, name):
    # one stimulus on the transistors and on the model, kt/c noise off since the transistors
    # are silent in transient
    control = (f"save out xdut.p2\ntran {step_time(step).split()[0]} {float(stop)!r} 0 {TRAN_MAX_STEP}\n"
               f"wrdata {name}.txt v(out) v(xdut.p2)\n")
    runner.spice(name, runner.deck(f"{name} on the transistors", top_level() + circuit, control))
    table = runner.table(f"{name}.txt")
    transistors = {"time": post.column(table, "time"), "out": post.column(table, "v(out)"),
                   "p2": post.column(table, "v(xdut.p2)")}
    np.savetxt(os.path.join(runner.folder, f"{name}_stimulus.txt"), stimulus, fmt="%.9e")
    runner.verilog(f"model_{name}", MODEL + [PWL_BENCH], "pwl_tb", {
        "PARAMETERS": '"karsett.par"', "VDD": values["vdd"], "VCM": values["vcm"], "IREF": values["iref"],
        "SEED": seed, "STIMULUS": f'"{name}_stimulus.txt"', "RECORD": f'"model_{name}.txt"', "NOISE": 0})
    table = runner.table(f"model_{name}.txt")
    return transistors, {"time": post.column(table, "time"), "out": post.column(table, "out")}


def run(folder, header, netlist_path, parameters, temperature, seed):
    with open(netlist_path) as handle:
        netlist = handle.read()
    with open(LOOP_DECK) as handle:
        loop = handle.read()
    with open(STEP_DECK) as handle:
        step = handle.read()
    runner = Runner(folder, header, netlist_path, parameters)
    values = {**deck_parameters(step), **parameters}
    values["iref"] = spice_number(element(step, "iref").split()[3])
    signal = pwl_points(element(step, "vsig"), values)
    clock = pwl_points(element(step, "vclk"), values)
    scalars, figures = characterise(runner, netlist, loop, step, values, temperature)

    # step bench on the transistors and on the model
    stop = spice_number(step_time(step).split()[1])
    transistors, model = transistors_and_model(runner, step, values, seed, post.circuit_of(step),
                                               merge_stimulus(signal, clock, stop), stop, "step")
    instants, held = held_pairs(transistors, values["vdd"])
    error = model_error(instants, held, model["time"], model["out"])

    # near-nyquist tone on the transistors and on the model
    figures.update(sine_check(runner, step, values, seed, clock))

    # long near-nyquist tone on the model, with its noise
    rate = 1 / clock_period(clock)
    runner.verilog("model_sine_long", MODEL + [SINE_BENCH], "sine_tb", {
        "PARAMETERS": '"karsett.par"', "VDD": values["vdd"], "VCM": values["vcm"], "IREF": values["iref"],
        "SEED": seed, "RECORD": '"samples.txt"', "FS": rate, "FIN": SNDR_CYCLES / SNDR_SAMPLES * rate,
        "CENTRE": SNDR_CENTRE, "AMPLITUDE": SNDR_AMPLITUDE, "COUNT": SNDR_SAMPLES,
        "READ": scalars["hold_ns"] + post.HOLD_READ * 1e9})
    samples = read_samples(os.path.join(folder, "samples.txt"))
    if len(samples) != SNDR_SAMPLES:
        raise MeasureError(f"{len(samples)} model samples, {SNDR_SAMPLES} expected")

    figures = {"error_mv": abs(error) * 1e3, "signed_error_mv": error * 1e3,
               "sndr_db": sndr(samples, SNDR_CYCLES), **figures}
    for index, value in enumerate(held):
        figures[f"held_{index + 1}_v"] = value
    return figures


def sine_check(runner, step, values, seed, clock):
    # 64 samples of a near-nyquist tone on the transistors and on the model: the step bench's
    # normal cycles repeated, the input a sine through the same source
    period = clock_period(clock)
    frequency = SINE_CHECK_CYCLES / SINE_CHECK_SAMPLES / period
    clock_times, clock_levels, stop = regular_clock(first_edge(clock), period,
                                                    SINE_CHECK_SAMPLES + SINE_CHECK_WARMUP, values["vdd"])
    grid = np.arange(0, stop, 50e-12)
    signal = (grid, SNDR_CENTRE + SNDR_AMPLITUDE * np.sin(2 * math.pi * frequency * grid))
    circuit = replace_source(post.circuit_of(step), "vsig",
                             f"vsig sig 0 dc {SNDR_CENTRE} sin({SNDR_CENTRE} {SNDR_AMPLITUDE} {frequency!r})")
    circuit = replace_source(circuit, "vclk", f"vclk clksrc 0 pwl({pwl_text(clock_times, clock_levels)})")
    transistors, model = transistors_and_model(runner, step, values, seed, circuit,
                                               merge_stimulus(signal, (clock_times, clock_levels), stop),
                                               stop, "sine")
    held, predicted = sine_pairs(transistors, model, values["vdd"])
    return {"sine_error_mv": abs(post.worst(predicted - held)) * 1e3,
            "sine_fit_error_transistors_mv": abs(post.worst(post.sine_residuals(held, SINE_CHECK_CYCLES)[0])) * 1e3,
            "sine_fit_error_model_mv": abs(post.worst(post.sine_residuals(predicted, SINE_CHECK_CYCLES)[0])) * 1e3,
            "sine_sndr_transistors_db": sndr(held, SINE_CHECK_CYCLES),
            "sine_sndr_model_db": sndr(predicted, SINE_CHECK_CYCLES)}


def sine_pairs(transistors, model, vdd, count=SINE_CHECK_SAMPLES):
    # the last held values of the transistors and the model's out at the same instants, with no
    # delay fitted between them
    held = post.held_samples(transistors["time"], transistors["out"], transistors["p2"], vdd)
    starts, _ = post.holds(transistors["time"], transistors["p2"], vdd)
    if len(held) < count:
        raise MeasureError(f"{len(held)} held samples on the transistors, {count} expected")
    reads = starts[len(held) - count:len(held)] + post.HOLD_READ
    predicted = np.array([post.value_at(model["time"], model["out"], instant) for instant in reads])
    return held[-count:], predicted


def clock_period(clock):
    # the step bench's first two rising edges are a normal cycle
    times, levels = clock
    half = (np.max(levels) + np.min(levels)) / 2
    edges = post.crossings(times, levels, half, rising=True)
    if len(edges) < 2:
        raise MeasureError("the clock has fewer than two rising edges")
    return float(edges[1] - edges[0])


def main():
    try:
        folder, header, netlist, parameters = post.command_inputs()
        temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
        if not math.isfinite(temperature):
            raise MeasureError("SIGNOFF_TEMP is not set")
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        figures = run(folder, header, netlist, {"vdd": float(parameters["vdd"])}, temperature, seed)
    except (MeasureError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return post.report("model", figures)


if __name__ == "__main__":
    sys.exit(main())
