#!/usr/bin/env python3
import argparse
import glob
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from collect import figures  # noqa: E402

RON = re.compile(r"^ron_(bootstrap|transmission)_(\d+)mv_ohm$")
SWITCHES = {"bootstrap": "bootstrapped switch", "transmission": "transmission gate"}
FLAT_FROM, FLAT_TO = 0.3, 0.8
SPECTRUM = ("sndr_db", "sfdr_db")
STRESS = ("stress_v", "gate_bulk_v")


class RecordError(Exception):
    pass


def runs(folder, bench):
    # each corner's figures from one signoff sim out folder
    found = {}
    for run in sorted(glob.glob(os.path.join(folder, "spec", bench, "*", ""))):
        found[os.path.basename(run.rstrip("/"))] = figures(run)
    if not found:
        raise RecordError(f"no {bench} runs in {folder}")
    return found


def resistances(values):
    # on-resistance of each switch against vin, from one run's figures
    table = {}
    for name, value in values.items():
        match = RON.match(name)
        if match:
            table.setdefault(match.group(1), {})[int(match.group(2)) / 1000] = float(value)
    if set(table) != set(SWITCHES):
        raise RecordError("the run lacks one of the two switches")
    if table["bootstrap"].keys() != table["transmission"].keys():
        raise RecordError("the two switches were measured at different levels")
    return table


def flatness(curve):
    # lowest and highest on-resistance over the signal range, and their ratio
    inside = [value for level, value in curve.items() if FLAT_FROM - 1e-9 <= level <= FLAT_TO + 1e-9]
    if len(inside) < 3 or min(inside) <= 0:
        raise RecordError(f"fewer than three positive values from {FLAT_FROM} to {FLAT_TO} V")
    return min(inside), max(inside), max(inside) / min(inside)


def ron_record(title, folder):
    corners = runs(folder, "ron")
    tables = {corner: resistances(values) for corner, values in corners.items()}
    levels = sorted(next(iter(tables.values()))["bootstrap"])
    if any(sorted(table["bootstrap"]) != levels for table in tables.values()):
        raise RecordError("the corners were measured at different levels")
    columns = [(corner, switch) for corner in tables for switch in SWITCHES]
    lines = [title, "on-resistance in ohm against vin"]
    lines.append("vin_v  " + " ".join(f"{switch}_{corner}".rjust(24) for corner, switch in columns))
    for level in levels:
        lines.append(f"{level:5.2f}  " + " ".join(f"{tables[corner][switch][level]:24.1f}"
                                                 for corner, switch in columns))
    lines.append(f"from {FLAT_FROM} to {FLAT_TO} V")
    for corner, switch in columns:
        low, high, ratio = flatness(tables[corner][switch])
        lines.append(f"{corner} {SWITCHES[switch]}: {low:.1f} to {high:.1f} ohm, "
                     f"highest {100 * (ratio - 1):.1f} % above lowest")
    return "\n".join(lines)


def sndr_record(title, bootstrap, gate):
    ours, theirs = runs(bootstrap, "nyquist"), runs(gate, "nyquist")
    if set(ours) != set(theirs):
        raise RecordError("the two switches ran at different corners")
    names = ("bootstrap_sndr_db", "bootstrap_sfdr_db", "transmission_sndr_db", "transmission_sfdr_db",
             "stress_v", "gate_bulk_v")
    lines = [title, "corner     " + " ".join(name.rjust(20) for name in names)]
    for corner in sorted(ours):
        row = []
        for values, names in ((ours[corner], SPECTRUM), (theirs[corner], SPECTRUM), (ours[corner], STRESS)):
            for name in names:
                if name not in values:
                    raise RecordError(f"{corner} has no {name}")
                row.append(float(values[name]))
        lines.append(f"{corner:10} " + " ".join(f"{value:20.2f}" for value in row))
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="tables of the input switch against the earlier transmission gate")
    commands = parser.add_subparsers(dest="command", required=True)
    ron = commands.add_parser("ron")
    ron.add_argument("title")
    ron.add_argument("folder", help="out folder of signoff sim with the ron bench")
    sndr = commands.add_parser("sndr")
    sndr.add_argument("title")
    sndr.add_argument("bootstrap", help="out folder of the nyquist bench on the product")
    sndr.add_argument("gate", help="out folder of the nyquist bench on the transmission-gate copy")
    arguments = parser.parse_args()
    try:
        if arguments.command == "ron":
            print(ron_record(arguments.title, arguments.folder))
        else:
            print(sndr_record(arguments.title, arguments.bootstrap, arguments.gate))
    except RecordError as error:
        print(f"switches: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
