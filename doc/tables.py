#!/usr/bin/env python3
import argparse
import csv
import glob
import math
import os
import re
import sys
import tomllib

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
BEGIN = ".. tables written by doc/tables.py from {source}; do not edit by hand"
END = ".. end of tables written by doc/tables.py"
MODEL_NAMES = [
    ("cs_f", "Sampling capacitance", "pF", 1e12),
    ("beta", "Feedback factor in hold", "", 1),
    ("ugf_hold_hz", "Loop UGF in hold, 0.55 V", "MHz", 1e-6),
    ("pm_hold_deg", "Phase margin in hold", "deg", 1),
    ("ugf_track_hz", "Loop UGF in track", "MHz", 1e-6),
    ("pm_track_deg", "Phase margin in track", "deg", 1),
    ("slew_hold_v_per_s", "Slew rate in hold (falling)", "V/us", 1e-6),
    ("slew_track_v_per_s", "Slew rate in track (rising)", "V/us", 1e-6),
    ("offset_v", "Residual offset with charge injection, at 0.45 V", "mV", 1e3),
    ("out_low_v", "Held value, input at vss", "V", 1),
    ("out_high_v", "Held value, input at vdd", "V", 1),
    ("noise_ktc_v", "kT/C noise at out", "uVrms", 1e6),
    ("noise_rest_v", "OTA and other switches' noise at out", "uVrms", 1e6),
    ("sample_ns", "clk rise to the sampling instant (S_bp off)", "ns", 1),
    ("hold_ns", "clk rise to p2 rise (hold start)", "ns", 1),
    ("hold_end_ns", "clk fall to p2 fall", "ns", 1),
    ("track_ns", "clk fall to p1a rise", "ns", 1),
]


class TableError(Exception):
    pass


def rows_of(configuration):
    # every [[spec]] row with its limits, the locked include first
    with open(configuration, "rb") as handle:
        data = tomllib.load(handle)
    rows = []
    if "include" in data:
        with open(data["include"], "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows + data.get("spec", [])


def values_of(path):
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file; run signoff run first")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{path}: unexpected columns {reader.fieldnames}")
        values = {}
        for record in reader:
            corner = record["where"].split(",")[0].split()[0]
            try:
                value = float(record["value"])
            except ValueError:
                raise TableError(f"{path}: unparsed value {record['value']}") from None
            values.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    return values


def worst(row, values):
    # the value nearest its limit, or beyond it
    if "min" in row and "max" in row:
        return max(values, key=lambda value: max(row["min"] - value, value - row["max"]))
    if "min" in row:
        return min(values)
    return max(values)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) + f" {row.get('unit', '')}".rstrip()


def number(value):
    if value == 0:
        return "0"
    return f"{value:.0f}" if abs(value) >= 1000 else f"{value:#.4g}".rstrip(".")


def list_table(header, lines, widths):
    text = [".. list-table::", "   :header-rows: 1", "   :widths: " + " ".join(str(w) for w in widths), ""]
    for line in [header] + lines:
        text.append("   * - " + line[0])
        text += ["     - " + cell for cell in line[1:]]
    return "\n".join(text)


def row_table(configurations):
    lines = []
    for configuration, results in configurations:
        values = values_of(results)
        for row in rows_of(configuration):
            # a row with samples and no corners of its own runs at the typical corner
            corners = row.get("corners", ["tt"] if "samples" in row else CORNERS)
            cells = []
            for corner in CORNERS:
                if corner not in corners:
                    cells.append("")
                elif corner not in values.get(row["name"], {}):
                    cells.append("not measured")
                else:
                    cells.append(number(worst(row, values[row["name"]][corner])))
            title = row.get("about", row["name"]) + (" (stretch)" if row.get("stretch") else "")
            lines.append([title, limit_text(row), source_of(row, configuration)] + cells)
    return list_table(["Row", "Limit", "From"] + CORNERS, lines, [34, 12, 14, 10, 10, 10, 10])


def source_of(row, configuration):
    # what a row's figure is measured on
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model, parameters from the extracted core"
    if bench == "noise":
        return "estimate from .noise plus kT/C, extracted core"
    if configuration.endswith("core.toml"):
        return "drawn core" if bench == "rules" else "extracted core alone"
    return "extracted core, sampler and clkgen schematics"


def parameters_of(path):
    values, tables = {}, {"ron_ohm": [], "gain": []}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            try:
                numbers = [float(word) for word in words[1:]]
            except ValueError:
                raise TableError(f"{path}: unparsed line {line.strip()}") from None
            if words[0] in tables and len(numbers) == 2:
                tables[words[0]].append(numbers)
            elif len(numbers) == 1:
                values[words[0]] = numbers[0]
            else:
                raise TableError(f"{path}: unparsed line {line.strip()}")
    return values, tables


def model_table(folder):
    found = {os.path.basename(path)[:-4]: parameters_of(path) for path in glob.glob(os.path.join(folder, "*.par"))}
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise TableError(f"{folder} has no parameters for {', '.join(missing)}; run make spectra")
    lines = []
    for name, title, unit, scale in MODEL_NAMES:
        lines.append([title + (f" ({unit})" if unit else "")] + [number(found[c][0][name] * scale) for c in CORNERS])
    ranges = {"Input network resistance, vin 0.35 to 0.75 V (ohm)": "ron_ohm",
              "OTA gain, out 0.35 to 0.75 V (dB)": "gain"}
    for title, table in ranges.items():
        cells = []
        for corner in CORNERS:
            points = [value for level, value in found[corner][1][table] if 0.345 <= level <= 0.755]
            if not points:
                raise TableError(f"{corner}: no {table} points in 0.35 to 0.75 V")
            if table == "gain":
                points = [20 * math.log10(value) for value in points]
            cells.append(f"{number(min(points))} to {number(max(points))}")
        lines.append([title] + cells)
    return list_table(["Parameter"] + CORNERS, lines, [40, 15, 15, 15, 15])


def splice(document, name, table, source):
    begin = BEGIN.format(source=source) + f" ({name})"
    pattern = re.compile(re.escape(BEGIN.split("{")[0]) + r"[^\n]*\(" + name + r"\)\n.*?" + re.escape(END) + r"\n",
                         re.S)
    if not pattern.search(document):
        raise TableError(f"the datasheet has no place for the {name} table")
    return pattern.sub(lambda match: f"{begin}\n\n{table}\n\n{END}\n", document)


def main():
    parser = argparse.ArgumentParser(description="writes the datasheet's result and model tables")
    parser.add_argument("--datasheet", default="doc/datasheet.rst")
    parser.add_argument("--runs", default="build/signoff")
    parser.add_argument("--params", default="model/params")
    arguments = parser.parse_args()
    try:
        with open(arguments.datasheet) as handle:
            document = handle.read()
        configurations = [("signoff/karsett.toml", os.path.join(arguments.runs, "karsett", "spec", "values.csv")),
                          ("signoff/core.toml", os.path.join(arguments.runs, "core", "spec", "values.csv"))]
        document = splice(document, "rows", row_table(configurations), "signoff run values.csv")
        document = splice(document, "model", model_table(arguments.params), "model/params")
    except (TableError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    with open(arguments.datasheet, "w") as handle:
        handle.write(document)
    return 0


if __name__ == "__main__":
    sys.exit(main())
