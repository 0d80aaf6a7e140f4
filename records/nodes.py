#!/usr/bin/env python3
import argparse
import glob
import os
import re
import sys

NODE = re.compile(r"^node_([a-z0-9_]+)_v = (\S+)\s*$")


class RecordError(Exception):
    pass


def node_voltages(run):
    # every node_NAME_v line that the deck printed, in the order printed
    found = {}
    for log in sorted(glob.glob(os.path.join(run, "*.log"))):
        with open(log, errors="replace") as handle:
            for line in handle:
                match = NODE.match(line.strip())
                if not match:
                    continue
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise RecordError(f"{log}: unparsed value in {line.strip()!r}") from None
    if not found:
        raise RecordError(f"{run}: no node voltage printed")
    return found


def runs(folder):
    found = {}
    for run in sorted(glob.glob(os.path.join(folder, "spec", "*", "*", ""))):
        bench, name = run.rstrip("/").split("/")[-2:]
        found[f"{bench} {name}"] = node_voltages(run)
    if not found:
        raise RecordError(f"no runs found in {folder}")
    return found


def table(schematic, extracted, limit_mv):
    # one block per run: each node on both netlists and extracted less schematic
    if set(schematic) != set(extracted):
        lonely = sorted(set(schematic) ^ set(extracted))
        raise RecordError(f"runs on one side only: {', '.join(lonely)}")
    lines, over, count = [], 0, 0
    for run in sorted(schematic):
        left, right = schematic[run], extracted[run]
        if list(left) != list(right):
            raise RecordError(f"{run}: the two runs printed different nodes")
        lines.append(f"== {run}")
        lines.append(f"{'node':8} {'schematic_v':>12} {'extracted_v':>12} {'difference_mv':>14}")
        for node in left:
            difference = (right[node] - left[node]) * 1e3
            mark = f"  over {limit_mv:g} mV" if abs(difference) > limit_mv else ""
            lines.append(f"{node:8} {left[node]:12.5f} {right[node]:12.5f} {difference:14.2f}{mark}")
            over += bool(mark)
            count += 1
    lines.append(f"{over} of {count} differences over {limit_mv:g} mV")
    return lines


def main():
    parser = argparse.ArgumentParser(description="tables the node voltages of schematic and extracted runs")
    parser.add_argument("title")
    parser.add_argument("schematic", help="out folder of the schematic runs")
    parser.add_argument("extracted", help="out folder of the extracted runs")
    parser.add_argument("--limit-mv", type=float, default=3.0, help="differences above this are marked")
    arguments = parser.parse_args()
    try:
        lines = table(runs(arguments.schematic), runs(arguments.extracted), arguments.limit_mv)
    except (RecordError, OSError) as error:
        print(f"nodes: {error}", file=sys.stderr)
        return 1
    print(arguments.title)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
