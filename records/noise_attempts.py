#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import collect  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OTA, BIAS, SAMPLER, CLKGEN = "spice/ota.spice", "spice/bias.spice", "spice/sampler.spice", "spice/clkgen.spice"
ALL = "tt,ss_cold,ss_hot,ff_hot"
HELD = "vheld=0.35,0.55,0.6,0.75"

# the design as it stood before the noise work, as edits of today's
PREVIOUS = {
    OTA: {
        "xm0": "xm0 tail vbn vss vss sg13_lv_nmos w=85.5u l=0.5u ng=19",
        "xm1": "xm1 fold1 inp tail vss sg13_lv_nmos w=18u l=0.3u ng=8",
        "xm2": "xm2 fold2 inn tail vss sg13_lv_nmos w=18u l=0.3u ng=8",
        "xm3": "xm3 fold1 vbp vdd vdd sg13_lv_pmos w=110u l=0.3u ng=22",
        "xm4": "xm4 fold2 vbp vdd vdd sg13_lv_pmos w=110u l=0.3u ng=22",
        "xm5": "xm5 mir vbpc fold1 vdd sg13_lv_pmos w=66u l=0.2u ng=12",
        "xm6": "xm6 out pcas fold2 vdd sg13_lv_pmos w=66u l=0.13u ng=12",
        "xm7": "xm7 mir vbnc src1 vss sg13_lv_nmos w=66u l=0.5u ng=12",
        "xm8": "xm8 out ncas src2 vss sg13_lv_nmos w=66u l=0.3u ng=12",
        "xm9": "xm9 src1 mir vss vss sg13_lv_nmos w=42u l=0.5u ng=12",
        "xm10": "xm10 src2 mir vss vss sg13_lv_nmos w=42u l=0.5u ng=12",
        "xm22": "xm22 ttail vbn vss vss sg13_lv_nmos w=9u l=0.5u ng=2",
        "xm25": "xm25 tfold1 vbp vdd vdd sg13_lv_pmos w=15u l=0.3u ng=3",
        "xm26": "xm26 tfold2 vbp vdd vdd sg13_lv_pmos w=15u l=0.3u ng=3",
        "xccomp": "xccomp vdd pcas cap_cmim w=4.5u l=4.5u",
        "xccompb": None, "xcload": None, "xcvcm": None,
    },
    SAMPLER: {
        "xbp_n": "xbp_n x p1a out vss sg13_lv_nmos w=10u l=0.13u ng=2",
        "xbp_p": "xbp_p x p1ab out vdd sg13_lv_pmos w=10u l=0.13u ng=2",
        "xfb_n": "xfb_n a p2 out vss sg13_lv_nmos w=20u l=0.3u ng=2",
        "xfb_p": "xfb_p a p2b out out sg13_lv_pmos w=30u l=0.13u ng=6",
        "xwell_fb": "xwell_fb out vss cparasitic c=10f",
    },
    BIAS: {
        "xmpdb": "xmpdb pd vbpc vdd vdd sg13_lv_pmos w=5.25u l=1u ng=1",
    },
    CLKGEN: {
        "xdelay1_n": "xdelay1_n delay1 clock vss vss sg13_lv_nmos w=0.3u l=0.55u",
        "xdelay1_p": "xdelay1_p delay1 clock vdd vdd sg13_lv_pmos w=0.6u l=0.55u",
        "xdelay2_n": "xdelay2_n delay2 delay1 vss vss sg13_lv_nmos w=0.3u l=0.55u",
        "xdelay2_p": "xdelay2_p delay2 delay1 vdd vdd sg13_lv_pmos w=0.6u l=0.55u",
        "xp2_out_n": "xp2_out_n p2 p2_true1 vss vss sg13_lv_nmos w=2.8u l=0.13u",
        "xp2_out_p": "xp2_out_p p2 p2_true1 vdd vdd sg13_lv_pmos w=5.2u l=0.13u",
        "xp2b_out_n": "xp2b_out_n p2b p2_comp1 vss vss sg13_lv_nmos w=1.7u l=0.13u",
        "xp2b_out_p": "xp2b_out_p p2b p2_comp1 vdd vdd sg13_lv_pmos w=5.2u l=0.13u",
        "xadvance_na": "xadvance_na advance_n clock_n advance_stack vss sg13_lv_nmos w=1.1u l=0.13u",
        "xadvance_nb": "xadvance_nb advance_stack p1 vss vss sg13_lv_nmos w=1.1u l=0.13u",
        "xp1a_out_n": "xp1a_out_n p1a p1a_true0 vss vss sg13_lv_nmos w=0.7u l=0.13u",
        "xp1a_out_p": "xp1a_out_p p1a p1a_true0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u",
        "xp1ab_out_n": "xp1ab_out_n p1ab p1a_comp0 vss vss sg13_lv_nmos w=1.5u l=0.13u",
        "xp1ab_out_p": "xp1ab_out_p p1ab p1a_comp0 vdd vdd sg13_lv_pmos w=2.1u l=0.13u",
    },
}

# the booster, vcm and compensation changes that attempts 1 and 2 share with today's design
SHARED = {"xm22", "xm25", "xm26", "xccomp", "xccompb", "xcvcm"}


def previous_but(keep=(), ota=None, sampler=None, bias=None):
    # the previous design with some of today's devices kept and some lines of its own
    edits = {name: {key: line for key, line in lines.items() if key not in keep}
             for name, lines in PREVIOUS.items()}
    edits[OTA].update(ota or {})
    edits[SAMPLER].update(sampler or {})
    edits[BIAS].update(bias or {})
    return edits


def ota_line(name, nodes, model, width, length, fingers):
    return f"{name} {nodes} {model} w={width}u l={length}u ng={fingers}"


def folding(fingers, cascode, mirror, length=0.3):
    # folding sources of 5 um fingers, cascodes and mirror at the given widths
    width = round(5 * fingers * length / 0.3, 2)
    return {
        "xm3": ota_line("xm3", "fold1 vbp vdd vdd", "sg13_lv_pmos", width, length, fingers),
        "xm4": ota_line("xm4", "fold2 vbp vdd vdd", "sg13_lv_pmos", width, length, fingers),
        "xm5": ota_line("xm5", "mir vbpc fold1 vdd", "sg13_lv_pmos", cascode, 0.2, 12),
        "xm6": ota_line("xm6", "out pcas fold2 vdd", "sg13_lv_pmos", cascode, 0.13, 12),
        "xm7": ota_line("xm7", "mir vbnc src1 vss", "sg13_lv_nmos", cascode, 0.5, 12),
        "xm8": ota_line("xm8", "out ncas src2 vss", "sg13_lv_nmos", cascode, 0.3, 12),
        "xm9": ota_line("xm9", "src1 mir vss vss", "sg13_lv_nmos", mirror, 0.5, 12),
        "xm10": ota_line("xm10", "src2 mir vss vss", "sg13_lv_nmos", mirror, 0.5, 12),
    }


def input_stage(tail_fingers, width, fingers, length):
    return {
        "xm0": ota_line("xm0", "tail vbn vss vss", "sg13_lv_nmos", round(4.5 * tail_fingers, 2), 0.5, tail_fingers),
        "xm1": ota_line("xm1", "fold1 inp tail vss", "sg13_lv_nmos", width, length, fingers),
        "xm2": ota_line("xm2", "fold2 inn tail vss", "sg13_lv_nmos", width, length, fingers),
    }


def bypass(width):
    fingers = max(2, round(width / 5))
    return {"xbp_n": f"xbp_n x p1a out vss sg13_lv_nmos w={width}u l=0.13u ng={fingers}",
            "xbp_p": f"xbp_p x p1ab out vdd sg13_lv_pmos w={width}u l=0.13u ng={fingers}"}


LOAD_1P6 = {"xcload": "xcload out vss cap_cmim w=32.66u l=32.66u"}

DESIGNS = {
    "previous": ("the design before the noise work (for reference)", PREVIOUS),
    "attempt1": ("cascode branches cut from 115 to about 70 uA at the same tail and load (levers b, d, e): "
                 "folding sources of 18 fingers, cascodes 39.6 um, mirror 25.2 um, with the top booster, "
                 "both booster compensations and the vcm capacitor of today's design",
                 previous_but(SHARED, ota=folding(18, 39.6, 25.2))),
    "attempt2": ("input pair at twice the current with 1.6 pF on out (lever c, with b, d and e as in attempt 1): "
                 "tail of 38 fingers, pair 72 um at 0.2 um, folding sources of 34 fingers, cascodes 66 um, "
                 "mirror 42 um, S_bp 30 um, the clock generator as before",
                 previous_but(SHARED, ota={**input_stage(38, 72, 24, 0.2), **folding(34, 66, 42), **LOAD_1P6},
                              sampler=bypass(30))),
    "attempt3": ("today's design: tail of 44 fingers, pair 96 um at 0.2 um, folding sources of 38 fingers, "
                 "cascodes 78 um, mirror 24.6 um at 0.25 um, 2.1 pF on out, S_bp 40 um and S_fb 1.5 times as wide, "
                 "with the clock generator's drivers retrimmed for them, and xmpdb 5.0 um",
                 {}),
}

LEVERS = {
    "previous": DESIGNS["previous"],
    "a_lengths": ("(a) folding sources at 0.5 um and mirror at 1 um, the same w/l and current; the bias copy of "
                  "the folding sources and the boosters' sources on vbp go to 0.5 um with them",
                  previous_but(ota={**folding(22, 66, 84, length=0.5),
                                    "xm9": ota_line("xm9", "src1 mir vss vss", "sg13_lv_nmos", 84, 1.0, 12),
                                    "xm10": ota_line("xm10", "src2 mir vss vss", "sg13_lv_nmos", 84, 1.0, 12),
                                    "xm11": ota_line("xm11", "btail vbp vdd vdd", "sg13_lv_pmos", 25, 0.5, 3),
                                    "xm25": ota_line("xm25", "tfold1 vbp vdd vdd", "sg13_lv_pmos", 25, 0.5, 3),
                                    "xm26": ota_line("xm26", "tfold2 vbp vdd vdd", "sg13_lv_pmos", 25, 0.5, 3)},
                               bias={"xmpr": "xmpr pr vbp vdd vdd sg13_lv_pmos w=16.67u l=0.5u ng=2"})),
    "b_branches": ("(b) cascode branches from 115 to about 65 uA: folding sources of 17 fingers, cascodes and "
                   "mirror at 0.55 of their width",
                   previous_but(ota=folding(17, 36.3, 23.1))),
    "c_load": ("(c) input pair at twice the current with 1.6 pF on out: tail of 38 fingers, pair 72 um at 0.2 um, "
               "folding sources of 34 fingers, S_bp 30 um for the track loop",
               previous_but(ota={**input_stage(38, 72, 24, 0.2), **folding(34, 66, 42), **LOAD_1P6},
                            sampler=bypass(30))),
    "d_booster": ("(d) top booster pair at 27 uA a side and its folding sources at 41 uA, 90 fF on its output",
                  previous_but({"xm22", "xm25", "xm26", "xccomp"})),
    "e_vcm": ("(e) 2 pF from vcm to vss at the ota", previous_but({"xcvcm"})),
    "e_today": ("(e) on today's design: without its 2 pF on vcm", {OTA: {"xcvcm": None}}),
    "f_track": ("(f) S_bp at half its width, for a narrower track-phase bandwidth at x",
                previous_but(sampler=bypass(5))),
    "floor": ("today's design pushed to the supply row and to the loop ugf row, with no margin left for the "
              "extraction: tail of 48 fingers, pair 120 um, folding sources of 40 fingers, 2.8 pF on out",
              {OTA: {**input_stage(48, 120, 40, 0.2),
                     "xm3": ota_line("xm3", "fold1 vbp vdd vdd", "sg13_lv_pmos", 200, 0.3, 40),
                     "xm4": ota_line("xm4", "fold2 vbp vdd vdd", "sg13_lv_pmos", 200, 0.3, 40),
                     "xcload": "xcload out vss cap_cmim w=43.2u l=43.2u"}}),
}

# levers that edit today's design rather than the earlier one
FROM_TODAY = ("e_today", "floor")

FULL = [("loop", ALL, HELD), ("boost", ALL, HELD), ("supply", "tt", None), ("noise", ALL, None),
        ("step", ALL, None), ("startup", ALL, None), ("nyquist", ALL, None), ("linearity", "ss_cold", None),
        ("offset", "tt", None)]
SHORT = [("noise", "tt,ss_hot,ff_hot", None), ("loop", "ss_cold,ss_hot", "vheld=0.35,0.6,0.75"), ("supply", "tt", None)]
NOISE = r"^(total|hold|track|ktc)_uvrms$|^idd_ma$"
TITLES = {
    "attempts": "Three attempts to cut the output noise, each on a copy of the project with its edits, schematic, "
                "written by make noise-attempts: noise bench and supply current, then every row that the loop, boost, "
                "step, startup, near-nyquist, linearity (ss_cold) and offset benches feed, at every corner",
    "levers": "Each noise lever alone on the design before the noise work, on a copy of the project, schematic, "
              "written by make noise-attempts: noise bench at tt, ss_hot and ff_hot, supply current, and the loop rows at "
              "ss_cold and ss_hot",
}


def apply(folder, edits):
    for path, lines in edits.items():
        full = os.path.join(folder, path)
        with open(full) as handle:
            text = handle.read()
        for name, line in lines.items():
            pattern = r"^%s .*\n" % re.escape(name)
            text, count = re.subn(pattern, "" if line is None else line + "\n", text, flags=re.MULTILINE)
            if count != 1:
                raise SystemExit(f"{path} has {count} lines of {name}")
        with open(full, "w") as handle:
            handle.write(text)


def copy(folder):
    if os.path.exists(folder):
        shutil.rmtree(folder)
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        os.makedirs(os.path.dirname(os.path.join(folder, name)), exist_ok=True)
        shutil.copy2(os.path.join(ROOT, name), os.path.join(folder, name))


def run(folder, benches):
    # every bench on the schematic; a failed run stays in the log
    logs = []
    for bench, corners, at in benches:
        command = ["signoff", "sim", "signoff/karsett.toml", bench, "--schematic", "--corner", corners,
                   "--out", f"runs/{bench}"]
        if at:
            command += ["--at", at]
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        logs.append(result.stdout + result.stderr)
    return "\n".join(logs)


def main():
    parser = argparse.ArgumentParser(description="runs the noise attempts or the single levers on copies")
    parser.add_argument("set", choices=("attempts", "levers"))
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "noise_attempts"))
    arguments = parser.parse_args()
    variants, benches = (DESIGNS, FULL) if arguments.set == "attempts" else (LEVERS, SHORT)
    print(TITLES[arguments.set])
    for name, (about, edits) in variants.items():
        folder = os.path.join(arguments.work, arguments.set, name)
        copy(folder)
        apply(folder, edits)
        log = run(folder, benches)
        print(f"== {name}: {about}")
        # a lever lists what it changes in the earlier design, an attempt what it changes in today's
        base = PREVIOUS if arguments.set == "levers" and name not in ("previous",) + FROM_TODAY else {}
        for path, lines in edits.items():
            for key, line in lines.items():
                if line is not None and base.get(path, {}).get(key) != line:
                    print(f"   {path}: {line}")
            removed = [key for key, line in lines.items() if line is None and key not in base.get(path, {})]
            if removed:
                print(f"   {path}: without " + ", ".join(removed))
        for run_folder in sorted(os.listdir(os.path.join(folder, "runs"))):
            spec = os.path.join(folder, "runs", run_folder, "spec")
            benches_run = [entry for entry in sorted(os.listdir(spec)) if os.path.isdir(os.path.join(spec, entry))]
            for bench in benches_run:
                for corner in sorted(os.listdir(os.path.join(spec, bench))):
                    found = collect.figures(os.path.join(spec, bench, corner))
                    kept = [f"{key} = {value}" for key, value in found.items() if re.search(NOISE, key)]
                    if kept:
                        print(f"   {bench} {corner}: " + ", ".join(kept))
        rows = [line for line in log.splitlines() if line.startswith("row ")]
        if not rows:
            print("   FAILED: no row printed")
        for line in rows:
            print("   " + line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
