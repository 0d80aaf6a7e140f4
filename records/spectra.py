#!/usr/bin/env python3
import argparse
import glob
import math
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))

import model  # noqa: E402
from post import MeasureError  # noqa: E402

COUNT = 4096
# coherent tones, prime numbers of cycles, from 0.4 MHz to near nyquist at 25 MS/s
CYCLES = [67, 541, 1021, 1531, 2039]
RATE = 25e6


def tone(folder, parameters, cycles, seed):
    # one coherent tone on the model at one corner
    os.makedirs(folder, exist_ok=True)
    shutil.copy(parameters, os.path.join(folder, "karsett.par"))
    values = read_parameters(parameters)
    runner = model.Runner(folder, None, None, {})
    runner.verilog("sine", model.MODEL + [model.SINE_BENCH], "sine_tb", {
        "PARAMETERS": '"karsett.par"', "RECORD": '"samples.txt"', "VDD": values["vdd_v"], "SEED": seed,
        "FS": RATE, "FIN": cycles * RATE / COUNT, "CENTRE": model.SNDR_CENTRE,
        "AMPLITUDE": model.SNDR_AMPLITUDE, "COUNT": COUNT, "READ": values["hold_ns"] + 18})
    samples = model.read_samples(os.path.join(folder, "samples.txt"))
    if len(samples) != COUNT:
        raise MeasureError(f"{len(samples)} samples, {COUNT} expected")
    sndr = model.sndr(samples, cycles)
    return {"sndr_db": sndr, "sfdr_db": model.sfdr(samples, cycles), "enob": (sndr - 1.76) / 6.02}


def read_parameters(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 2 and not words[0].startswith("#"):
                values[words[0]] = float(words[1])
    for name in ("vdd_v", "hold_ns"):
        if name not in values:
            raise MeasureError(f"{path} has no {name}")
    return values


def main():
    parser = argparse.ArgumentParser(description="long spectra of the model at each corner")
    parser.add_argument("runs", help="out folder of signoff sim of the model bench")
    parser.add_argument("out", help="folder for the spectra")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()
    corners = sorted(glob.glob(os.path.join(arguments.runs, "spec", "model", "*", "karsett.par")))
    if not corners:
        print(f"no model runs with parameters in {arguments.runs}", file=sys.stderr)
        return 1
    jobs = []
    for parameters in corners:
        corner = os.path.basename(os.path.dirname(parameters))
        for cycles in CYCLES:
            jobs.append((corner, cycles, parameters))

    def work(job):
        corner, cycles, parameters = job
        folder = os.path.join(arguments.out, corner, f"tone_{cycles}")
        try:
            return job, tone(folder, parameters, cycles, arguments.seed), None
        except (MeasureError, OSError) as error:
            return job, None, str(error)

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(work, jobs))

    print(f"Model spectra, {COUNT} samples at {RATE / 1e6:g} MS/s, {model.SNDR_AMPLITUDE * 1e3:g} mV peak at "
          f"{model.SNDR_CENTRE} V, with the whole noise estimate (kT/C plus the OTA and switches from .noise, "
          f"seed {arguments.seed}), parameters from the model bench on the extracted core, written by make spectra")
    print(f"{'corner':10} {'fin_mhz':>9} {'sndr_db':>8} {'sfdr_db':>8} {'enob':>6}")
    failed = 0
    for (corner, cycles, _), figures, error in results:
        frequency = cycles * RATE / COUNT / 1e6
        if error:
            failed += 1
            print(f"{corner:10} {frequency:9.4f} FAILED: {error}")
        else:
            print(f"{corner:10} {frequency:9.4f} {figures['sndr_db']:8.2f} {figures['sfdr_db']:8.2f} "
                  f"{figures['enob']:6.2f}")
    # the near-nyquist tone of each corner is kept where the plot script looks for it
    for parameters in corners:
        corner = os.path.basename(os.path.dirname(parameters))
        source = os.path.join(arguments.out, corner, f"tone_{CYCLES[-1]}", "samples.txt")
        if os.path.isfile(source):
            with open(source) as handle:
                text = handle.read()
            with open(os.path.join(arguments.out, corner, "samples.txt"), "w") as handle:
                handle.write(f"# corner = {corner}\n" + text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
