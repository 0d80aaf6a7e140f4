#!/usr/bin/env python3
import argparse
import glob
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from collect import figures  # noqa: E402

PHASES = ("p1a_fall_after_clk_ns", "p2_rise_after_clk_ns", "p2_fall_after_clk_ns")
LOAD = re.compile(r"^(held|settle|error|lag)_(zero|supply)_(v|mv)$")

# after the sampling edge's midpoint: its tail, the adc's own switch edge and the skew between
# the adc's copy of clk and ours
MARGIN_NS = 1.0

# out is settled 18 ns after p2 rises, in a 20 ns clk-high phase
HOLD_READ_NS = 18.0
HALF_PERIOD_NS = 20.0


class RecordError(Exception):
    pass


def phases(folder):
    # the step bench's clock phases at each corner, relative to the clk edges
    found = {}
    for run in sorted(glob.glob(os.path.join(folder, "spec", "step", "*", ""))):
        corner = os.path.basename(run.rstrip("/"))
        printed = figures(run)
        try:
            found[corner] = {name: float(printed[name]) for name in PHASES}
        except KeyError as missing:
            raise RecordError(f"step {corner}: {missing} not printed") from None
        except ValueError:
            raise RecordError(f"step {corner}: unparsed phase figure") from None
    if not found:
        raise RecordError(f"no step runs found in {folder}")
    return found


def window(by_corner, margin=MARGIN_NS):
    # the adc connects after the latest sampling edge plus the margin, in 0.1 ns steps, and
    # releases once out is settled and by clk's fall, which every corner's p2 fall must follow
    if not by_corner:
        raise RecordError("no corner to take a window from")
    rows = {}
    for corner, values in by_corner.items():
        if set(values) != set(PHASES) or not all(math.isfinite(value) for value in values.values()):
            raise RecordError(f"{corner}: the phases are not all there")
        sample, hold, end = (values[name] for name in PHASES)
        if not 0 < sample < hold:
            raise RecordError(f"{corner}: p1a falls {sample:.3f} ns and p2 rises {hold:.3f} ns after clk")
        if end <= 0:
            raise RecordError(f"{corner}: p2 falls {end:.3f} ns after clk falls, not after it")
        rows[corner] = {"sample_ns": sample, "hold_ns": hold, "connect_ns": sample + margin,
                        "settled_ns": hold + HOLD_READ_NS - HALF_PERIOD_NS, "release_ns": end}
    connect = math.ceil(round(max(row["connect_ns"] for row in rows.values()) * 10, 6)) / 10
    settled = max(row["settled_ns"] for row in rows.values())
    release_margin = min(row["release_ns"] for row in rows.values())
    return rows, connect, settled, release_margin


def deck_connect(path):
    # the connect time that the load bench uses, in ns
    with open(path) as handle:
        match = re.search(r"^\.param connect=([0-9.]+)n\s*$", handle.read(), re.MULTILINE)
    if not match:
        raise RecordError(f"{path}: no .param connect in ns")
    return float(match.group(1))


def main():
    parser = argparse.ArgumentParser(description="the adc's load window from the step bench's phases")
    parser.add_argument("title")
    parser.add_argument("phases", help="out folder of the step runs")
    parser.add_argument("load", help="out folder of the load runs")
    parser.add_argument("--deck", default="bench/load.sp")
    arguments = parser.parse_args()
    try:
        rows, connect, settled, release_margin = window(phases(arguments.phases))
        bench_connect = deck_connect(arguments.deck)
        if bench_connect < connect:
            raise RecordError(f"{arguments.deck} connects {bench_connect} ns after clk rises, before {connect} ns")
        print(arguments.title)
        print(f"== window, times after the clk edge through vdd/2, margin {MARGIN_NS} ns after p1a falls")
        print("p1a_fall, p2_rise and connect_from after clk rises; release_from (p2 rise plus 18 ns) and")
        print("release_by (p2 fall) against clk's fall")
        print(f"{'corner':12} {'p1a_fall_ns':>11} {'p2_rise_ns':>10} {'connect_from_ns':>15} {'release_from_ns':>15} {'release_by_ns':>13}")
        for corner, row in sorted(rows.items()):
            print(f"{corner:12} {row['sample_ns']:11.3f} {row['hold_ns']:10.3f} {row['connect_ns']:15.3f} "
                  f"{row['settled_ns']:15.3f} {row['release_ns']:13.3f}")
        print(f"connect_ns = {connect:g}")
        print(f"release_from_ns = {settled:.3f}")
        print(f"release_margin_ns = {release_margin:.3f}")
        print(f"bench_connect_ns = {bench_connect:g}")
        runs = sorted(glob.glob(os.path.join(arguments.load, "spec", "load", "*", "")))
        if not runs:
            raise RecordError(f"no load runs found in {arguments.load}")
        for run in runs:
            print(f"== load {os.path.basename(run.rstrip('/'))}")
            printed = figures(run)
            kept = {name: value for name, value in printed.items() if LOAD.match(name)}
            if len(kept) != 8:
                raise RecordError(f"{run}: {len(kept)} of the 8 load figures printed")
            for name, value in kept.items():
                print(f"{name} = {value}")
    except (RecordError, OSError) as error:
        print(f"load_timing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
