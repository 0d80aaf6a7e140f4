#!/usr/bin/env python3
import argparse
import glob
import os
import re
import sys

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
TROUBLE = re.compile(r"error|failed|too small|abort", re.IGNORECASE)


def figures(run):
    # every "name = number" line that the deck or its script printed
    found = {}
    for log in sorted(glob.glob(os.path.join(run, "*.log"))):
        with open(log, errors="replace") as handle:
            for line in handle:
                match = FIGURE.match(line.strip())
                if match:
                    try:
                        float(match.group(2))
                    except ValueError:
                        continue
                    found[match.group(1)] = match.group(2)
    return found


def trouble(run):
    for log in sorted(glob.glob(os.path.join(run, "*.log"))):
        with open(log, errors="replace") as handle:
            lines = [line.strip() for line in handle if TROUBLE.search(line)]
        if lines:
            return f"{os.path.basename(log)}: {lines[-1]}"
    return "no figure printed"


def main():
    parser = argparse.ArgumentParser(description="lists the figures of signoff sim runs for a record")
    parser.add_argument("title")
    parser.add_argument("folders", nargs="+", help="out folders of signoff sim")
    parser.add_argument("--only", default="", help="regular expression of the figure names to keep")
    arguments = parser.parse_args()
    keep = re.compile(arguments.only) if arguments.only else None
    print(arguments.title)
    runs = 0
    for folder in arguments.folders:
        for run in sorted(glob.glob(os.path.join(folder, "spec", "*", "*", ""))):
            runs += 1
            bench, name = run.rstrip("/").split("/")[-2:]
            print(f"== {bench} {name}")
            found = figures(run)
            if not found:
                print(f"FAILED: {trouble(run)}")
            for key, value in found.items():
                if keep is None or keep.search(key):
                    print(f"{key} = {value}")
    if runs == 0:
        print("no runs found in " + " ".join(arguments.folders), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
