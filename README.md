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

Every figure below is the worst over the four corners (tt; ss, 1.08 V, -40 C; ss, 1.08 V, 85 C;
ff, 1.32 V, 85 C) and comes from `signoff run signoff/karsett.toml`, with every block simulated from its
schematic (junction areas and estimated wire loads, no layout yet). The limits are the specification's,
except the rows marked as the project's own.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Loop UGF, hold, held values 0.35, 0.55, 0.75 V | at least 150 MHz | 194.9 MHz | ss_hot, 0.35 V |
| Phase margin, hold | at least 60 deg | 67.2 deg | ss_cold, 0.55 V |
| Phase margin, track | at least 60 deg | 69.0 deg | ss_cold, 0.35 V |
| Settling, 18 ns against 200 ns of hold | at most 0.5 mV | 0.012 mV | ff_hot |
| Linearity, held samples against a fit, every corner | at most 2 mV | 0.38 mV | ss_cold |
| Linearity at tt | at most 2 mV | 0.034 mV | tt |
| Untrimmed offset, 3 sigma of 30 samples at tt | within 8 mV | -0.14 to 0.11 mV | tt |
| Supply current at 25 MS/s, with iref | at most 1.1 mA | 0.668 mA | tt |
| Loop UGF at 0.6 V, where the switches are most resistive (own) | at least 150 MHz | 196.3 MHz | ss_hot |
| Phase margin at 0.6 V (own) | at least 60 deg | 66.3 deg | ss_cold |
| Booster loop margin, output NMOS cascode (own) | at least 45 deg | 50.9 deg | ss_cold, 0.75 V |
| Booster loop margin, output PMOS cascode (own) | at least 45 deg | 54.8 deg | ff_hot, 0.35 V |
| First held value after power-up, 120 ns after a 100 ns supply ramp (own) | within 2 mV | 0.18 mV | ff_hot |
| Model against transistors | at most 1 mV | not built | |
| SNDR on the model (stretch) | at least 54 dB | not built | |
| Output noise, estimate (stretch) | at most 150 uVrms | not built | |

Rows that are not met, blocks that are not built yet and budgets of the plan that are missed are
listed in signoff/pending, which `make test` prints. The OTA's output cascodes are gain-boosted,
because a plain folded cascode reaches only about 45 dB in this kit at 1.08 V (doc/notes/ota-dc-gain.rst).
The design review and its coverage are in doc/design_review.rst.

## Use

The project needs `signoff`, the sign-off command installed on the design machine, together with
ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that every failure is listed in signoff/pending.

    make sim     # step and linearity benches at tt, with held values and figures
    make test    # measurement tests, then signoff run on each configuration, then signoff/pending

`make headroom` and `make smallstep` write the records in doc/records/. `.ci/run` installs the Python
packages, checks for the tools and runs `make test`. On the 8-core design machine a whole `.ci/run` in a
fresh clone took 330 s. signoff runs the simulations in parallel, and a 2-core machine is estimated, not measured, to take about
four times as long.
