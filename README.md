# Karsett

Karsett is a 25 MS/s single-ended track-and-hold on IHP SG13G2, the input stage of a 10-bit SAR ADC.
From one 1.2 V supply it samples a 0.35 to 0.75 V input through a bootstrapped switch onto a 1 pF MIM
capacitor with bottom-plate sampling, flips the capacitor around a single-stage folded-cascode OTA and
drives the ADC's 0.5 pF sampling capacitor. The output must settle to within 0.5 mV by the end of each 18 ns hold phase.

```
 vin --100R-- S_in(p1) --A--||Cs 1 pF||--X--------------+-- inn
                         |                              |        ota --+-- out --+--> 0.5 pF, the ADC's
                         |            S_bp(p1a) --------+--------------|         |
                         +----------- S_fb(p2) ----------------------- +         +-- S_tl(p1b) --||0.5 pF||-- vss
                                               vcm ---------------- inp
 clk --> clkgen --> p1 p1b p1a p1ab p2 p2b          iref --> bias --> vbn vbnc vbp vbpc --> ota
```

In track (clk low) S_in and S_bp are closed: Cs charges to the input while the OTA is closed around
itself, so X and out sit at vcm plus the OTA's offset. p1a opens S_bp first, which fixes the charge on X,
and p1 then opens S_in. In hold (clk high) S_fb connects plate A to out, and the OTA restores X to vcm,
so out equals the sampled input and the OTA's offset cancels. Out returns to vcm in every track phase.
The ADC releases its capacitor for the track phase, and S_tl puts a 0.5 pF track load on out in its
place, so that the track loop keeps its margin; S_tl opens before p2 rises, out of the hold loop.

## Blocks

Each block is one hand-written SPICE subcircuit in spice/, with the reason for each size beside the
device.

| File | Subcircuit | Contents |
|---|---|---|
| ota.spice | ota inp inn out vbn vbnc vbp vbpc vdd vss | folded cascode: NMOS pair on a plain tail, PMOS folding sources and cascodes, wide-swing cascode NMOS mirror, output cascodes gain-boosted by two small folded-cascode amplifiers, 2.1 pF on out and 2 pF on vcm |
| bias.spice | bias iref vbn vbnc vbp vbpc vdd vss | wide-swing cascode bias from a 20 uA reference, start-up device, 0.6 pF decoupling on each line |
| core.spice | core inp inn out iref vdd vss | ota and bias, the cell to be drawn |
| bootstrap.spice | bootstrap vin a p1 p1b p1ab vdd vss | S_in: a 40 um NMOS whose gate a 1.35 pF cap_cmim holds one boost above vin in track, the devices that keep every terminal pair within the supply, a start-up sense pair |
| sampler.spice | sampler vin x out p1 p1b p1a p1ab p2 p2b vdd vss | 1 pF cap_cmim, the bootstrapped S_in, transmission gates S_bp and S_fb, the track load S_tl (0.5 pF on out in track, in place of the ADC's capacitor), wire loads |
| clkgen.spice | clkgen clk p1 p1b p1a p1ab p2 p2b vdd vss | non-overlapping phases, p1a advanced for the bottom-plate switch, matched true and complement drivers |
| karsett.spice | karsett vin vcm out clk iref vdd vss | top level |

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| vin | input | 0.35 to 0.75 V | signal (benches: 100 ohm source); takes up to 2.2 mA for 200 ps at each sampling edge |
| vcm | input | 0.75 V | OTA common mode, decoupled by 2 pF at the OTA, driven through 1.1 kohm or less (benches: 1 kohm source) |
| out | output | 0.35 to 0.75 V held, vcm in track | to the ADC's 0.5 pF sampling capacitor, connected 1.8 ns after clk rises and released by clk's fall |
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
| Loop UGF, hold, held values 0.35, 0.55, 0.75 V | at least 150 MHz | 155.5 MHz | ss_hot, 0.75 V |
| Phase margin, hold | at least 60 deg | 67.1 deg | ss_cold, 0.55 V |
| Phase margin, track, the ADC's capacitor kept on out | at least 60 deg | 68.4 deg | ss_cold, 0.35 V |
| Phase margin, track, the ADC's capacitor released as in the ADC (own) | at least 60 deg | 66.8 deg | ss_cold, 0.35 V |
| Settling, 18 ns against 200 ns of hold | at most 0.5 mV | 0.063 mV | ff_hot |
| Linearity, held samples against a fit, every corner | at most 2 mV | 0.015 mV | tt |
| Linearity at tt | at most 2 mV | 0.015 mV | tt |
| Untrimmed offset, 3 sigma of 30 samples at tt | within 8 mV | -0.02 to 0.95 mV | tt |
| Supply current at 25 MS/s, with iref | at most 1.1 mA | 1.023 mA | tt |
| Settling over 10 mismatch samples at ss_cold and ss_hot (own) | at most 0.5 mV | 0.069 mV | ss_cold |
| Step bench's held values against a line through its five input levels, 10 mismatch samples at ss_cold and ss_hot (own) | at most 2 mV | 0.030 mV | ss_cold |
| Loop UGF at 0.6 V, where the switches are most resistive (own) | at least 150 MHz | 159.0 MHz | ss_hot |
| Phase margin at 0.6 V (own) | at least 60 deg | 66.2 deg | ss_cold |
| Booster loop margin, output NMOS cascode (own) | at least 45 deg | 64.4 deg | ss_cold, 0.75 V |
| Booster loop margin, output PMOS cascode (own) | at least 45 deg | 51.2 deg | ff_hot, 0.35 V |
| First held value, 120 ns after a 100 ns supply ramp (own) | within 2 mV | 1.21 mV | ff_hot |
| SNDR of 64 held samples of a 12.1 MHz tone on the transistors, noiseless, so distortion only (own) | at least 60 dB | 77.7 dB | ss_cold |
| Largest Vgs, Vgd or Vds of a bootstrap device over that run (own) | at most 1.65 V | 1.48 V | ff_hot |
| Model against transistors, held values of the step bench | at most 1 mV | 0.058 mV | ff_hot |
| Model against transistors, 64 held samples of the 12.1 MHz tone, no fitted delay (own) | at most 1 mV | 0.13 mV | ss_cold |
| SNDR on the model with the whole noise, 1024 samples, 12.4 MHz (stretch) | at least 54 dB | 58.4 dB, met | ss_hot |
| Output noise, estimate from .noise plus kT/C (stretch) | at most 150 uVrms | 180 uVrms, unmet | ff_hot |

The datasheet, with every row at every corner, the headroom, poles, noise and model tables and the
curves, is doc/datasheet.rst. Rows that are not met and budgets of the plan that are missed are
listed in signoff/pending, which `make test` prints. The OTA's output cascodes are gain-boosted,
because a plain folded cascode reaches only about 45 dB in this kit at 1.08 V (doc/notes/ota-dc-gain.rst).
The design review and its coverage are in doc/design_review.rst, and the records made outside the
check (crossings of the specification's ranges, headroom, junctions, the input switch, the ADC's load
window, the input range and overrange) in doc/records/.

The input switch S_in is bootstrapped (spice/bootstrap.spice), which keeps the transistors' SNDR near
Nyquist above 77 dB at every corner (nyquist_sndr, extracted core), against 40.4 dB at ss_cold for the
earlier transmission gate (`make switch-sndr`, doc/records/switch_sndr.txt). The output noise, which
sets the near-Nyquist SNDR, is 142 to 180 uVrms (`make noise`, extracted core), half of what it was
before the OTA was reworked for it: the input pair runs at 2.3 times its current at 0.2 um, out
carries 2.1 pF of the OTA's own beside the ADC's 0.5 pF, the top booster is rebalanced and vcm is
decoupled by 2 pF at the OTA. doc/noise.rst gives the analysis, the levers and three recorded attempts
(`make device-noise`, `make noise-attempts`). The supply current rose from 0.67 to 1.02 mA. With its
whole noise the model gives 57.8 to 59.9 dB near Nyquist (`make spectra`), so the stretch row sndr is
met. The 150 uVrms stretch row is not: the floor of this topology at the supply row is about
165 uVrms at ff_hot. The ADC connects its sampling capacitor 1.8 ns after clk rises (a connect late
in the hold does not settle) and must release it by clk's fall; the vcm source must be 1.1 kohm or less; and the first valid sample
after power-up follows one hold phase (doc/datasheet.rst). Eleven open items stand in signoff/pending:
among them the three of the bootstrap's found by its review (a 1.67 V stress with the input at a
1.32 V supply at -40 C, the 1.95 V drain junction on the boosted gate and a 2.2 mA kick into vin at
each sampling edge), and the sampler and the clock generator, which are not drawn yet.

## Model

model/karsett.sv is a real-number SystemVerilog model of the whole track-and-hold, run by Icarus
Verilog (`iverilog -g2012`). It covers the signal-dependent tracking delay, slewing, GBW-limited
settling, the finite gain referred to vcm, the residual offset, the output's limits and the whole
noise estimate: kT/C at the sampling instant and the rest of the noise bench's estimate (the OTA in
hold and track and the switches) as a second seeded term. Its parameters come from block simulations
that bench/model.py makes at each corner on the same netlists (the extracted core), the sampling
instant among them, taken where S_bp stops taking charge on input ramps. The same bench compares the
model with the transistors on the step bench's stimulus (model_agreement) and on 64 held samples of a
12.1 MHz tone with no fitted delay (model_agreement_sine), with the noise off. model/params/ holds the
parameter file of each corner, written by `make spectra` with bench/model.py. The planted fault
sampling_cap_length (a sampling capacitor drawn 15.765 um long instead of 25.765 um) moves the model's
capacitance, feedback factor and noise at tt (1.00 to 0.61 pF, 0.887 to 0.828, kT/C from 68 to
91 uVrms and the whole noise from 159 to 182 uVrms, so its near-Nyquist SNDR falls from 59.0 to
57.8 dB) and fails the loop_ugf row (145.0 MHz at ss_hot). Those figures are from the model bench at
tt and the loop bench at ss_hot, run by hand with signoff sim on a copy with the patch applied
(extracted core); signoff run's fault check shows the row failing.

There is no synthesised logic in Karsett. The clock generator is transistor-level by the
specification, so no logic bench, reset test or OpenROAD flow applies.

## Layout

![The drawn core](doc/layout.png)

The core is drawn by layout/core.py from the kit's PCells: the bias generator with its four 0.6 pF
decouplers on the left, the OTA's main stack in the middle with its 2.1 pF load on out and its 2 pF
on vcm above it, and the two boosters on the right. The input pair is a common centroid (ABBA BAAB
repeated, with dummies), and the folding sources, both cascode pairs, the mirror and each booster pair
are interdigitated with dummies. `signoff run signoff/core.toml` holds it to zero DRC errors, an LVS
match and the loop UGF row on its own, and to the project's own measurement of two of the kit's rules
(layout/rules.py).

| Figure | Value |
|---|---|
| Size | 156.6 um by 55.0 um, 8610 um2 |
| Extracted wiring capacitance | 703 fF |
| Loop UGF, extracted core, worst corner | 155.4 MHz (ss_hot, 0.75 V) |
| Largest distance from N+ active to a substrate tie (LU.b, own) | 14.35 um, against 20 um |
| Wide-metal spacing, smallest margin (own) | 0 um, no violation |

The extracted folding nodes carry about 64 fF of wiring each and the mirror node 32 fF. Against the
schematic the extraction costs 2 % of the loop UGF, 2 deg of the hold margin and 5 deg of the top
booster's margin, which keeps 51.2 deg (doc/noise.rst). The headroom record (doc/records/headroom.txt)
reads device operating points, which the extracted netlist renumbers, so it stays a schematic record.
The OTA's node voltages at its operating points are the same on the extracted core to within 1 uV
(doc/records/headroom_nodes.txt).

## Use

The project needs `signoff`, the sign-off command installed on the design machine, together with
ngspice, KLayout, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is listed in signoff/pending.

    make layout  # draw the core into build/gds/core.gds
    make sim     # the layout, then the step and linearity benches at tt, with held values and figures
    make test    # layout, measurement tests, then signoff run on each configuration, then signoff/pending

`make crossings`, `make junctions`, `make headroom`, `make headroom-nodes`, `make headroom-mismatch`,
`make poles`, `make noise`, `make device-noise`, `make noise-attempts`, `make spectra`,
`make model-sine`, `make smallstep`, `make switch-ron`, `make switch-sndr`, `make load-timing`,
`make input-range` and `make overrange` write the records in doc/records/, and `make plots` the
datasheet's curves in doc/plots/ (doc/plots.py imports matplotlib, which .ci/run does not install,
since the check draws no plots). `.ci/run` installs the Python packages, checks for the tools and runs
`make test`. The last landing check passed in 2987 s on its machine. The one before it failed after
2844 s: it stopped the model bench at 20 minutes at three corners (doc/notes/model-bench-time-out.rst).
On the 8-core design machine a fresh-clone `.ci/run` of these circuits and benches, alone, took 2849
to 3008 s, and the model bench's runs took up to 1204 s of their 45 minutes, so the check needs the
machine to itself. A
2-core machine was not measured.
