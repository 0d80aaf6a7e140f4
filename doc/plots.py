#!/usr/bin/env python3
import argparse
import os
import re
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import model  # noqa: E402
import post  # noqa: E402
from post import MeasureError  # noqa: E402

CONFIG = "signoff/karsett.toml"
LIMITS = "signoff/karsett.limits.toml"
FULL_SCALE = 0.2
LINEARITY_COUNT = 100
LINEARITY_CYCLES = 7
SIZE = (6, 3.5)
DPI = 100
SPECTRUM_FLOOR = -160
SETTLE_FLOOR_MV = 1e-4

CORNER_STYLES = {"tt": "-", "ss_cold": "--", "ss_hot": ":"}
COLOURS = ["tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown"]


# limits

def limit(row, bound):
    for name in (LIMITS, CONFIG):
        with open(os.path.join(ROOT, name), "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                if spec.get("name") == row and bound in spec:
                    return float(spec[bound])
    raise MeasureError(f"no row {row} with a {bound} bound in {LIMITS} or {CONFIG}")


# records of signoff sim

class Run:
    def __init__(self, folder):
        self.folder = folder
        deck = os.path.join(folder, "run.sp")
        cells = os.path.join(folder, "cells.spice")
        for path in (deck, cells):
            if not os.path.isfile(path):
                raise MeasureError(f"{path}: no such file; run make plots")
        with open(deck) as handle:
            lines = handle.read().splitlines()
        heading = re.match(r"\* run at (\w+), ([-+.\deE]+) V, ([-+.\deE]+) C(,|$)", lines[0] if lines else "")
        if not heading:
            raise MeasureError(f"{deck}: first line does not give the process, supply and temperature")
        self.process = heading.group(1)
        self.vdd = float(heading.group(2))
        self.temp = float(heading.group(3))

        # the parameters signoff sets stand between its options and the cells
        self.parameters = {}
        for line in lines[1:]:
            if line.startswith(".include cells.spice"):
                break
            found = re.match(r"\.param (\w+)=(\S+)$", line)
            if found and found.group(1) != "vdd":
                self.parameters[found.group(1)] = found.group(2)

        # the folder is named after the corner and then each parameter
        suffix = "".join(f"_{key}_{value}" for key, value in self.parameters.items())
        name = os.path.basename(os.path.normpath(folder))
        if not name.endswith(suffix) or len(name) == len(suffix):
            raise MeasureError(f"{folder}: folder name does not match the parameters {self.parameters}")
        self.corner = name[:len(name) - len(suffix)]
        with open(cells) as handle:
            extracted = any(line.startswith("* core, extracted by Magic") for line in handle)
        self.netlist = "extracted core" if extracted else "schematic core"

    def table(self, name):
        return post.read_table(os.path.join(self.folder, name))


def runs(records, bench):
    base = os.path.join(records, bench, "spec", bench)
    if not os.path.isdir(base):
        raise MeasureError(f"{base}: no runs of {bench}; run make plots")
    names = sorted(os.listdir(base))

    # mismatch samples would mix with the nominal curves
    sampled = [name for name in names if "_sample_" in name]
    if sampled:
        raise MeasureError(f"{base}: mismatch samples ({sampled[0]}); rerun with --samples 0")
    found = [Run(os.path.join(base, name)) for name in names]
    if not found:
        raise MeasureError(f"{base}: empty; run make plots")
    order = list(CORNER_STYLES)
    found.sort(key=lambda run: (order.index(run.corner) if run.corner in order else len(order),
                                run.corner, sorted(run.parameters.items())))
    return found


def corners(found):
    names = []
    for run in found:
        if run.corner not in names:
            names.append(run.corner)
    return names


def footer(found, bench):
    netlists = sorted({run.netlist for run in found})
    command = f"signoff sim {CONFIG} {bench} --corner {','.join(corners(found))}"
    keys = sorted({key for run in found for key in run.parameters})
    for key in keys:
        values = []
        for run in found:
            if key in run.parameters and run.parameters[key] not in values:
                values.append(run.parameters[key])
        command += f" --at {key}={','.join(values)}"
    if bench != "loop":
        command += " --samples 0"
    return f"{' and '.join(netlists)}, {command}"


# spectrum of held samples

def read_samples(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    header = {}
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text:
                continue
            if text.startswith("#"):
                found = re.match(r"#\s*(\w+)\s*=\s*(\S+)\s*$", text)
                if not found:
                    raise MeasureError(f"{path}:{number}: unparsed header line")
                header[found.group(1)] = found.group(2)
                continue
            try:
                values.append(float(text))
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a held value: {text[:40]}") from None
    for key in ("fs_hz", "fin_hz", "samples", "corner"):
        if key not in header:
            raise MeasureError(f"{path}: header has no {key}")
    try:
        rate, frequency = float(header["fs_hz"]), float(header["fin_hz"])
        count = int(header["samples"])
    except ValueError:
        raise MeasureError(f"{path}: fs_hz, fin_hz or samples is not a number") from None
    samples = np.array(values)
    if len(samples) != count:
        raise MeasureError(f"{path}: {len(samples)} held values, header says {count}")
    if not np.all(np.isfinite(samples)):
        raise MeasureError(f"{path}: a held value is not finite")
    if not rate > 0 or not frequency > 0:
        raise MeasureError(f"{path}: fs_hz and fin_hz must be positive")
    return {"rate": rate, "frequency": frequency, "corner": header["corner"],
            "cycles": coherent_cycles(frequency, rate, count), "samples": samples}


def coherent_cycles(frequency, rate, count):
    cycles = frequency * count / rate
    whole = round(cycles)
    if abs(cycles - whole) > 1e-6 * max(cycles, 1) or not 0 < whole < count / 2:
        raise MeasureError(f"{cycles:.6f} input cycles in {count} samples: not coherent, "
                           "and the spectrum has no window")
    return whole


def spectrum_dbfs(samples, full_scale=FULL_SCALE):
    # a sine of full_scale peak reads 0 dBFS
    power = model.bin_powers(samples)
    return 10 * np.log10(np.maximum(power, 1e-300) / (full_scale ** 2 / 2))


def harmonic_bin(order, cycles, count):
    # harmonics fold about fs/2
    index = (order * cycles) % count
    return min(index, count - index)


# figures

def new_figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 7, "axes.titlesize": 8, "lines.linewidth": 1})
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def save(figure, path, note):
    import matplotlib.pyplot as plt
    figure.text(0.01, 0.01, note, fontsize=6, color="0.3", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    print(f"plots: {path} ({os.path.getsize(path) // 1024} kB)")


def plot_loop(records, path):
    found = runs(records, "loop")
    held = sorted({run.parameters.get("vheld", "") for run in found}, key=lambda text: float(text or "nan"))
    figure, (magnitude, phase) = new_figure(2)
    summary = {}
    least = None
    for run in found:
        figures = post.run_loop(run.folder)
        table = run.table("loop_hold.txt")
        frequency = post.column(table, "frequency").real
        gain = post.loop_gain(post.column(table, "va"), post.column(table, "vb"), post.column(table, "ib"))
        degrees = np.degrees(np.unwrap(np.angle(gain)))
        colour = COLOURS[held.index(run.parameters.get("vheld", "")) % len(COLOURS)]
        style = CORNER_STYLES.get(run.corner, "-.")
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), style, color=colour)
        phase.semilogx(frequency, degrees, style, color=colour)

        # unity-gain frequency and the phase there
        ugf = figures["ugf_mhz"] * 1e6
        magnitude.plot(ugf, 0, "o", color=colour, markersize=3)
        phase.plot(ugf, figures["pm_deg"] - 180, "o", color=colour, markersize=3)
        summary.setdefault(run.corner, []).append((figures["ugf_mhz"], figures["pm_deg"]))
        if least is None or figures["pm_deg"] < least[1]:
            least = (ugf, figures["pm_deg"], colour)

    # the least phase margin, as an arrow from -180 deg
    ugf, worst, colour = least
    phase.axhline(-180, color="0.5", linewidth=0.6)
    phase.annotate("", (ugf, worst - 180), xytext=(ugf, -180),
                   arrowprops={"arrowstyle": "<->", "color": colour, "linewidth": 0.8, "shrinkA": 0, "shrinkB": 0})
    phase.text(ugf / 1.15, -175, f"PM {worst:.1f} deg", ha="right", fontsize=6, color=colour)

    margin = limit("phase_margin", "min")
    lowest = limit("loop_ugf", "min")
    magnitude.axhline(0, color="0.5", linewidth=0.6)
    magnitude.axvline(lowest * 1e6, color="tab:red", linewidth=0.6, linestyle="--")
    magnitude.text(lowest * 1e6 / 1.15, 40, f"{lowest:g} MHz", ha="right", color="tab:red", fontsize=6)
    phase.axhline(margin - 180, color="tab:red", linewidth=0.6, linestyle="--")
    phase.text(1.5e3, margin - 180 + 4, f"{margin:g} deg margin", color="tab:red", fontsize=6)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylim(-230, 20)
    for axis in (magnitude, phase):
        axis.grid(True, which="major", linewidth=0.3)

    # colour gives the held value, line style the corner
    from matplotlib.lines import Line2D
    handles = [Line2D([], [], color=COLOURS[index % len(COLOURS)], label=f"{value} V")
               for index, value in enumerate(held)]
    handles += [Line2D([], [], color="0.3", linestyle=CORNER_STYLES.get(corner, "-."), label=corner)
                for corner in summary]
    magnitude.legend(handles=handles, fontsize=6, loc="lower left", ncol=2)
    lines = [f"{corner}: UGF {min(u for u, _ in values):.0f} to {max(u for u, _ in values):.0f} MHz, "
             f"PM {min(p for _, p in values):.1f} to {max(p for _, p in values):.1f} deg"
             for corner, values in summary.items()]
    phase.text(0.99, 0.95, "\n".join(lines), transform=phase.transAxes, ha="right", va="top", fontsize=6)
    magnitude.set_title(f"Loop gain in hold at held values {', '.join(held)} V (dots at the UGF)")
    save(figure, path, footer(found, "loop"))


def plot_settling(records, path):
    found = runs(records, "step")
    figure, (axis,) = new_figure()
    worst = {}
    steps = []
    for run in found:
        table = run.table("step.txt")
        time, out, phase = post.column(table, "time"), post.column(table, "out"), post.column(table, "p2")
        starts = post.stretched_starts(time, phase, run.vdd)
        style = CORNER_STYLES.get(run.corner, "-.")
        source = post.column(table, "vin")
        for index, start in enumerate(starts):
            final = post.value_at(time, out, start + post.STRETCH_READ)
            inside = (time >= start) & (time <= start + post.STRETCH_READ)
            error = np.maximum(np.abs(out[inside] - final) * 1e3, SETTLE_FLOOR_MV)
            label = f"{final:.2f} V, {start * 1e9:.0f} ns" if run is found[0] else None
            moved = np.nonzero(np.abs(source[inside] - source[inside][0]) > 0.01)[0]
            if len(moved):
                steps.append((time[inside][moved[0]] - start) * 1e9)
            axis.semilogy((time[inside] - start) * 1e9, error, style, color=COLOURS[index % len(COLOURS)],
                          label=label)
        errors = np.abs(post.settling_errors(time, out, phase, run.vdd)) * 1e3
        worst[run.corner] = errors.max()

    bar = limit("settling", "max")
    read = post.HOLD_READ * 1e9
    axis.axhline(bar, color="tab:red", linewidth=0.8, linestyle="--")
    axis.text(150, bar * 1.3, f"{bar:g} mV", color="tab:red", fontsize=6)
    axis.axvline(read, color="0.3", linewidth=0.8, linestyle="--")
    axis.text(read + 2, 3e2, f"read at {read:g} ns", fontsize=6)
    # the bench moves its input to the next level halfway through each stretched hold
    if steps:
        axis.text(min(steps) + 3, 3, "input steps to the next level", fontsize=6)
    axis.set_xlim(0, post.STRETCH_READ * 1e9)
    axis.set_ylim(SETTLE_FLOOR_MV, 2e3)
    axis.set_xlabel("time into hold (ns)")
    axis.set_ylabel("|out - out at 200 ns| (mV)")
    axis.grid(True, which="major", linewidth=0.3)
    from matplotlib.lines import Line2D
    handles, _ = axis.get_legend_handles_labels()
    handles += [Line2D([], [], color="0.3", linestyle=CORNER_STYLES.get(corner, "-."), label=corner)
                for corner in worst]
    axis.legend(handles=handles, fontsize=6, loc="upper right", ncol=2, title="held value, corner",
                title_fontsize=6)
    read_errors = ", ".join(f"{corner} {value:.3f} mV" for corner, value in worst.items())
    axis.set_title(f"Settling of each stretched hold; worst error at {read:g} ns: {read_errors}")
    save(figure, path, footer(found, "step"))


def plot_linearity(records, path):
    found = runs(records, "linearity")
    figure, (axis,) = new_figure()

    # the residuals are far inside the limit, so an inset shows their shape
    zoom = axis.inset_axes([0.06, 0.56, 0.91, 0.3])
    worst = {}
    for index, run in enumerate(found):
        table = run.table("linearity.txt")
        samples = post.held_samples(post.column(table, "time"), post.column(table, "out"),
                                    post.column(table, "p2"), run.vdd)
        if len(samples) < LINEARITY_COUNT:
            raise MeasureError(f"{run.folder}: {len(samples)} held samples, {LINEARITY_COUNT} needed")
        samples = samples[-LINEARITY_COUNT:]
        residuals, _ = post.sine_residuals(samples, LINEARITY_CYCLES)
        for target in (axis, zoom):
            target.plot(samples - residuals, residuals * 1e3, "o", markersize=2.5 if target is axis else 1.5,
                        color=COLOURS[index % len(COLOURS)], label=run.corner)
        worst[run.corner] = np.abs(residuals).max() * 1e3

    bar = limit("linearity", "max")
    for sign in (1, -1):
        axis.axhline(sign * bar, color="tab:red", linewidth=0.8, linestyle="--")
    axis.text(0.02, 0.12, f"limit \u00b1{bar:g} mV", transform=axis.transAxes, color="tab:red", fontsize=6)
    axis.axhline(0, color="0.5", linewidth=0.5)
    axis.set_ylim(-1.25 * bar, 1.25 * bar)
    axis.set_xlabel("input level, fitted sine (V)")
    axis.set_ylabel("held sample - fitted sine (mV)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, loc="lower right")
    span = 1.3 * max(worst.values())
    zoom.set_ylim(-span, span)
    zoom.set_xlim(axis.get_xlim())
    zoom.axhline(0, color="0.5", linewidth=0.5)
    zoom.tick_params(labelsize=5)
    zoom.set_xticklabels([])
    zoom.grid(True, linewidth=0.3)
    zoom.set_title(f"zoom to {span:.2g} mV", fontsize=6, pad=2)
    worst_text = ", ".join(f"{corner} {value:.3f} mV" for corner, value in worst.items())
    axis.set_title(f"Residuals of {LINEARITY_COUNT} held samples against a fitted sine; worst {worst_text}")
    save(figure, path, footer(found, "linearity"))


def plot_spectrum(samples_path, path):
    record = read_samples(samples_path)
    samples, cycles = record["samples"], record["cycles"]
    count = len(samples)
    sndr, sfdr = model.sndr(samples, cycles), model.sfdr(samples, cycles)
    level = spectrum_dbfs(samples)
    frequency = np.arange(len(level)) * record["rate"] / count
    figure, (axis,) = new_figure()
    axis.plot(frequency / 1e6, np.maximum(level, SPECTRUM_FLOOR), linewidth=0.6)
    for order in range(2, 6):
        index = harmonic_bin(order, cycles, count)
        axis.annotate(str(order), (frequency[index] / 1e6, max(level[index], SPECTRUM_FLOOR)),
                      xytext=(0, 4), textcoords="offset points", ha="center", fontsize=6, color="tab:red")
    axis.set_xlim(0, record["rate"] / 2e6)
    axis.set_ylim(SPECTRUM_FLOOR, 10)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel(f"dBFS ({FULL_SCALE:g} V peak)")
    axis.grid(True, linewidth=0.3)
    axis.set_title(f"{count} held samples, fin {record['frequency'] / 1e6:.4g} MHz: "
                   f"SNDR {sndr:.1f} dB, SFDR {sfdr:.1f} dB")
    save(figure, path, f"model, held samples of {samples_path}, "
                       f"corner {record['corner']}, fs {record['rate'] / 1e6:g} MHz, no window")


def main(arguments):
    parser = argparse.ArgumentParser(description="Datasheet plots from signoff sim records")
    parser.add_argument("--records", default="build/plots")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--spectrum", default="build/spectra/tt/samples.txt")
    parser.add_argument("plots", nargs="*", help="loop, settling, linearity or spectrum (default: all)")
    options = parser.parse_args(arguments)
    every = ["loop", "settling", "linearity", "spectrum"]
    chosen = options.plots or every
    unknown = [name for name in chosen if name not in every]
    if unknown:
        parser.error(f"no plot named {unknown[0]}")
    os.makedirs(options.out, exist_ok=True)
    makers = {"loop": plot_loop, "settling": plot_settling, "linearity": plot_linearity}
    try:
        for name in chosen:
            target = os.path.join(options.out, f"{name}.png" if name != "loop" else "loop_gain.png")
            if name != "spectrum":
                makers[name](options.records, target)
            elif os.path.isfile(options.spectrum):
                plot_spectrum(options.spectrum, target)
            else:
                print(f"plots: no held samples at {options.spectrum}, so no spectrum plot")
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
