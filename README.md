# Karsett

Karsett is a 25 MS/s single-ended track-and-hold on IHP SG13G2, the input stage of a 10-bit SAR ADC.
From one 1.2 V supply it samples a 0.35 to 0.75 V input on a 1 pF MIM capacitor with bottom-plate
sampling, flips the capacitor around a single-stage folded-cascode OTA and drives the ADC's 0.5 pF
sampling capacitor. The output must settle to within 0.5 mV by the end of each 18 ns hold phase.

```
 vin --100R-- S_in(p1) --A--||Cs 1 pF||--X--------------+-- inn
                         |                              |        ota --+-- out --> 0.5 pF
                         |            S_bp(p1a) --------+--------------|
                         +----------- S_fb(p2) ----------------------- +
                                               vcm ---------------- inp
 clk --> clkgen --> p1 p1b p1a p1ab p2 p2b          iref --> bias --> vbn vbnc vbp vbpc --> ota
```

In track (clk low) S_in and S_bp are closed: Cs charges to the input while the OTA is closed around
itself, so X and out sit at vcm plus the OTA's offset. p1a opens S_bp first, which fixes the charge on X,
and p1 then opens S_in. In hold (clk high) S_fb connects plate A to out, and the OTA restores X to vcm,
so out equals the sampled input and the OTA's offset cancels. Out returns to vcm in every track phase.

## Blocks

Each block is one hand-written SPICE subcircuit in spice/, with the reason for each size beside the
device.

| File | Subcircuit | Contents |
|---|---|---|
| ota.spice | ota inp inn out vbn vbnc vbp vbpc vdd vss | folded cascode: NMOS pair on a plain tail, PMOS folding sources and cascodes, wide-swing cascode NMOS mirror, output cascodes gain-boosted by two small folded-cascode amplifiers |
| bias.spice | bias iref vbn vbnc vbp vbpc vdd vss | wide-swing cascode bias from a 20 uA reference, start-up device, 0.6 pF decoupling on each line |
| core.spice | core inp inn out iref vdd vss | ota and bias, the cell to be drawn |
| sampler.spice | sampler vin x out p1 p1b p1a p1ab p2 p2b vdd vss | 1 pF cap_cmim, transmission gates S_in, S_bp and S_fb, wire loads |
| clkgen.spice | clkgen clk p1 p1b p1a p1ab p2 p2b vdd vss | non-overlapping phases, p1a advanced for the bottom-plate switch, matched true and complement drivers |
| karsett.spice | karsett vin vcm out clk iref vdd vss | top level |

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| vin | input | 0.35 to 0.75 V | signal (benches: 100 ohm source) |
| vcm | input | 0.75 V | OTA common mode (benches: 1 kohm source) |
| out | output | 0.35 to 0.75 V held, vcm in track | to the ADC's 0.5 pF sampling capacitor |
| clk | input | 0 / vdd, 25 MHz, 50 % | high requests hold (benches: 100 ps edges through 100 ohm) |
| iref | input | 20 uA into the pin | bias reference |
| vdd, vss | supply | 1.08 to 1.32 V, 0 V | -40 to 85 C |

## Results

The figures below are the worst over the four corners (tt; ss, 1.08 V, -40 C; ss, 1.08 V, 85 C;
ff, 1.32 V, 85 C) from `signoff run signoff/karsett.toml`. In every bench the core (OTA, boosters and
bias generator) is simulated from its extracted layout, with Magic's wiring capacitance, and the
sampler and the clock generator from their schematics, with junction areas and estimated wire loads.
signoff labels these rows "met on the schematic" because part of the circuit is still a schematic.
The limits are the specification's, except the rows marked as the project's own.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Loop UGF, hold, held values 0.35, 0.55, 0.75 V | at least 150 MHz | 188.2 MHz | ss_hot, 0.35 V |
| Phase margin, hold | at least 60 deg | 66.1 deg | ss_cold, 0.55 V |
| Phase margin, track | at least 60 deg | 68.7 deg | ss_cold, 0.35 V |
| Settling, 18 ns against 200 ns of hold | at most 0.5 mV | 0.011 mV | ff_hot |
| Linearity, held samples against a fit, every corner | at most 2 mV | 0.38 mV | ss_cold |
| Linearity at tt | at most 2 mV | 0.035 mV | tt |
| Untrimmed offset, 3 sigma of 30 samples at tt | within 8 mV | -0.13 to 0.053 mV | tt |
| Supply current at 25 MS/s, with iref | at most 1.1 mA | 0.667 mA | tt |
| Settling over 10 mismatch samples at ss_cold and ss_hot (own) | at most 0.5 mV | 0.011 mV | ss_cold |
| Step bench's held values against a line through its five input levels, 10 mismatch samples at ss_cold and ss_hot (own) | at most 2 mV | 0.016 mV | ss_cold |
| Loop UGF at 0.6 V, where the switches are most resistive (own) | at least 150 MHz | 190.0 MHz | ss_hot |
| Phase margin at 0.6 V (own) | at least 60 deg | 65.2 deg | ss_cold |
| Booster loop margin, output NMOS cascode (own) | at least 45 deg | 51.4 deg | ss_cold, 0.75 V |
| Booster loop margin, output PMOS cascode (own) | at least 45 deg | 55.5 deg | ff_hot, 0.35 V |
| First held value, 120 ns after a 100 ns supply ramp (own) | within 2 mV | 0.18 mV | ff_hot |
| Model against transistors, held values of the step bench | at most 1 mV | 0.012 mV | ss_cold |
| SNDR on the model, 1024 samples, 12.4 MHz (stretch) | at least 54 dB | 40.8 dB, unmet | ss_cold |
| Output noise, estimate from .noise plus kT/C (stretch) | at most 150 uVrms | 366 uVrms, unmet | ff_hot |

The datasheet, with every row at every corner, the headroom, poles, noise and model tables and the
curves, is doc/datasheet.rst. Rows that are not met and budgets of the plan that are missed are
listed in signoff/pending, which `make test` prints. The OTA's output cascodes are gain-boosted,
because a plain folded cascode reaches only about 45 dB in this kit at 1.08 V (doc/notes/ota-dc-gain.rst).
The design review and its coverage are in doc/design_review.rst, and the records made outside the
check (crossings of the specification's ranges, headroom, junctions) in doc/records/.

## Model

model/karsett.sv is a real-number SystemVerilog model of the whole track-and-hold, run by Icarus
Verilog (`iverilog -g2012`). It covers the signal-dependent tracking delay, kT/C noise, slewing,
GBW-limited settling, the finite gain referred to vcm and the residual offset. Its parameters come
from block simulations that bench/model.py makes at each corner on the same netlists (the extracted
core), and the same bench compares it with the transistors on the step bench's stimulus
(model_agreement). model/params/ holds the parameter file of each corner, written by `make spectra`
with bench/model.py. The planted fault sampling_cap_length (a sampling capacitor drawn a tenth as long)
moves the model's capacitance, feedback factor and kT/C noise (1.00 to 0.10 pF, 0.943 to 0.629 and
66 to 254 uVrms at tt) and fails the loop_ugf row (138 MHz at ss_hot). Those figures are from the
model bench at tt and the loop bench at ss_hot, run by hand with signoff sim on a copy with the patch
applied (extracted core); signoff run's fault check shows the row failing.

There is no synthesised logic in Karsett. The clock generator is transistor-level by the
specification, so no logic bench, reset test or OpenROAD flow applies.

## Layout

![The drawn core](doc/layout.png)

The core is drawn by layout/core.py from the kit's PCells: the bias generator with its four 0.6 pF
decouplers on the left, the OTA's main stack in the middle and the two boosters on the right. The
input pair is a common centroid (ABBA BAAB with dummies), and the folding sources, both cascode pairs,
the mirror and each booster pair are interdigitated with dummies. `signoff run signoff/core.toml`
holds it to zero DRC errors, an LVS match and the loop UGF row on its own, and to the project's own
measurement of two of the kit's rules (layout/rules.py).

| Figure | Value |
|---|---|
| Size | 117.7 um by 55.0 um, 6474.6 um2 |
| Extracted wiring capacitance | 478.1 fF |
| Loop UGF, extracted core, worst corner | 188.2 MHz (ss_hot, 0.35 V) |
| Largest distance from N+ active to a substrate tie (LU.b, own) | 14.35 um, against 20 um |
| Wide-metal spacing, smallest margin (own) | 0 um, no violation |

The extracted folding and mirror nodes carry about 35 fF of wiring each, against the 5 fF that the
first schematic estimated. The hold loop keeps its margin, and the top booster got a 31 fF MIM on its
output to keep its own (doc/notes/top-booster-margin-drawn.rst). The headroom record
(doc/records/headroom.txt) reads device operating points, which the extracted netlist renumbers, so it
stays a schematic record. The OTA's node voltages at its operating points are the same on the
extracted core to within 1 uV (doc/records/headroom_nodes.txt).

## Use

The project needs `signoff`, the sign-off command installed on the design machine, together with
ngspice, KLayout, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is listed in signoff/pending.

    make layout  # draw the core into build/gds/core.gds
    make sim     # step and linearity benches at tt, with held values and figures
    make test    # layout, measurement tests, then signoff run on each configuration, then signoff/pending

`make crossings`, `make junctions`, `make headroom`, `make headroom-nodes`, `make headroom-mismatch`,
`make poles`, `make noise`, `make spectra`, `make model-sine` and `make smallstep` write the records in
doc/records/, and `make plots` the datasheet's curves in doc/plots/. `.ci/run` installs the Python
packages, checks for the tools and runs `make test`. On the 8-core design machine a whole `.ci/run` in a
fresh clone with an empty HOME took 586 s (72 CPU-minutes, most of them in the linearity, step, offset
and model benches on the extracted core), and both configurations gave SIGNOFF PASS, with the two
stretch rows printed as missed. A 2-core machine was not measured; at the same CPU time it would need
about 36 minutes.
