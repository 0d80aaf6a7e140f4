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
| ota.spice | ota inp inn out vbn vbnc vbp vbpc vdd vss | folded cascode: NMOS pair on a plain tail, PMOS folding sources and cascodes, wide-swing cascode NMOS mirror |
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

RESULTS

## Use

The project needs `signoff`, the sign-off command installed on the design machine, together with
ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that every failure is listed in signoff/pending.

    make sim     # step and linearity benches at tt, with held values and figures
    make test    # measurement tests, then signoff run on each configuration, then signoff/pending

`make headroom` and `make smallstep` write the records in doc/records/. `.ci/run` installs the Python
packages, checks for the tools and runs `make test`.
