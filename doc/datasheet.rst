Karsett track-and-hold
======================

Karsett is a 25 MS/s single-ended track-and-hold on IHP SG13G2, built as the input stage of a 10-bit
SAR ADC. It samples a 0.35 to 0.75 V input through a bootstrapped switch onto a 1 pF MIM capacitor
with bottom-plate sampling, flips the capacitor around a gain-boosted folded-cascode OTA and drives the
ADC's 0.5 pF sampling capacitor.
The held output settles to within 0.5 mV 18 ns into each hold phase. It runs from one 1.2 V supply and
a 20 uA reference current and draws 1.02 mA at 25 MS/s. Its output noise is 142 to 180 uVrms over the
corners (an estimate from .noise plus kT/C, extracted core), and with that noise its model gives 57.8
to 59.9 dB of SNDR near Nyquist.

There is no synthesised logic in Karsett. The specification asks for a transistor-level clock
generator, so no Verilog of the logic, reset test or OpenROAD flow applies. The only Verilog is the
real-number model of the whole track-and-hold (model/karsett.sv).

Block diagram
-------------

::

   vin --100R-- S_in(p1) --A--||Cs 1 pF||--X--------------+-- inn
                           |                              |        ota --+-- out --+--> 0.5 pF, the ADC's
                           |            S_bp(p1a) --------+--------------|         |
                           +----------- S_fb(p2) ----------------------- +         +-- S_tl(p1b) --||0.5 pF||-- vss
                                                 vcm ---------------- inp
   clk --> clkgen --> p1 p1b p1a p1ab p2 p2b          iref --> bias --> vbn vbnc vbp vbpc --> ota

In track (clk low) S_in and S_bp are closed. Cs charges to the input while the OTA is closed around
itself through S_bp, so X and out sit at vcm plus the OTA's offset. The falling edge of p1a opens S_bp
first and fixes the charge on X, and p1 then opens S_in, so the charge that S_in injects lands on plate
A and not on the summing node. In hold (clk high) S_fb connects plate A to out and the OTA restores X
to vcm, so out equals the sampled input. The OTA's offset was stored on X in track and cancels. Out
returns to vcm in every track phase. The ADC releases its sampling capacitor for the track phase, so
S_tl, a PMOS on p1b, puts a 0.5 pF track load on out in its place, which keeps the track loop's
crossing down where the mirror and folding-node poles leave it its margin. S_tl opens as p1 falls,
before p2 rises, so the hold loop does not see the track load.

.. list-table:: Blocks
   :header-rows: 1
   :widths: 16 84

   * - Block
     - Contents
   * - ota
     - NMOS input pair on a plain tail, PMOS folding sources and cascodes, wide-swing cascode NMOS
       mirror, and the two output cascodes gain-boosted by small folded-cascode amplifiers; 2.1 pF
       on out beside the ADC's 0.5 pF, and 2 pF decoupling vcm at the OTA's input
   * - bias
     - wide-swing cascode bias lines from the 20 uA reference, a start-up device and 0.6 pF of
       decoupling on each line
   * - bootstrap
     - the input switch S_in, a 40 um NMOS whose gate a 1.35 pF cap_cmim holds one boost above vin in
       track, with the devices that keep every terminal pair within the supply and a start-up sense
       pair
   * - sampler
     - 1 pF cap_cmim, the bootstrapped S_in, transmission gates S_bp (40 um NMOS, 35 um PMOS) and S_fb
       (30 um NMOS, 45 um PMOS), and the track load S_tl (a 5 um PMOS) with its 0.5 pF cap_cmim
   * - clkgen
     - non-overlapping phases from clk, p1a advanced for the bottom-plate switch, true and complement
       drivers matched to within 30 ps

The OTA and its bias generator form the drawn core (156.6 um by 55.0 um, layout/core.py). The sampler
with the bootstrap and the clock generator are schematics.

Ports and operating conditions
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 12 12 36 40

   * - Port
     - Direction
     - Level
     - Use
   * - vin
     - input
     - 0.35 to 0.75 V
     - signal, from a source of 100 ohm or less that takes a kick of up to 2.2 mA for about 200 ps
       (0.46 pC) at each sampling edge
   * - vcm
     - input
     - 0.75 V
     - OTA common mode and output level in track, high impedance, decoupled by 2 pF at the OTA, to be
       driven through 1.1 kohm or less (Noise; 1 kohm source in the benches)
   * - out
     - output
     - 0.35 to 0.75 V held, vcm in track
     - to the ADC's 0.5 pF sampling capacitor, with 15 fF of wire, connected within the load window
       (Timing)
   * - clk
     - input
     - 0 / vdd, 25 MHz, 50 % duty
     - high requests hold, low requests track (100 ps edges through 100 ohm in the benches)
   * - iref
     - input
     - 20 uA into the pin
     - bias reference
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, 0 V
     - junction temperature -40 to 85 C

Gain and the boosters
---------------------

The held value is set by charge conservation on X. With A the OTA's open-loop gain and
beta = Cs / (Cs + Cx) the feedback factor in hold (Cx is the OTA's input and the wiring at X),

    out = vcm + (vs - vcm) A beta / (1 + A beta) + Vres

where vs is the sampled input and Vres the residual offset and charge injection. The gain error is
referred to vcm, so it vanishes at the top of the range and is largest at 0.35 V. Because A falls
towards the ends of the output range, the A in this expression is the average gain between vcm and
the held output, the integral of dvout / A(vout) over that span.

The OTA's gain is gm1 Rout with

    Rout = [gm6 ro6 (1 + Atop) (ro4 || ro2)] || [gm8 ro8 (1 + Abot) ro10]

where M1 is the input device, M4 the folding source, M6 and M8 the output cascodes, M10 the mirror
device under M8, and Atop and Abot the gains of the boosters that drive the gates of M6 (pcas) and M8
(ncas). At the drain-source voltages that a 1.08 V supply leaves, a single device reaches a gm ro of
only 13 to 22, and the first, unboosted OTA had 34 to 44.5 dB on the schematic
(doc/notes/ota-dc-gain.rst). The boosters raise it to 70 to 85 dB over the 0.35 to 0.75 V output range
at every corner (the model bench's gain tables on the extracted core, below). Each booster compares its
cascode's source with the matching node of the diode side (fold2 with fold1, src2 with src1), so it also
holds the output side's currents to the diode side's.

Input switch
------------

S_in is a bootstrapped NMOS switch (spice/bootstrap.spice). In hold, a 1.35 pF cap_cmim is charged to
vdd while the switch's gate is held at vss. In track, the capacitor is placed between vin and the gate,
so the gate sits 91 to 93 % of vdd above the input and the switch's resistance barely follows the
signal. The capacitor's bottom plate takes p1ab and stays grounded until p1a rises, so the gate charges
from the top plate without pulling the bottom plate below vss. A cascode on vdd in the gate pull-down,
and a PMOS charger and a PMOS top-plate switch with their n-wells on the top plate, keep every terminal
pair within the supply. The switch's bulk stays on vss.

.. list-table:: On-resistance of S_in alone, vin 0.3 to 0.8 V (``make switch-ron``, schematic)
   :header-rows: 1
   :widths: 40 30 30

   * - Switch
     - ss_cold
     - ff_hot
   * - bootstrapped NMOS, 40 um
     - 24.0 to 30.4 ohm
     - 18.3 to 20.0 ohm
   * - earlier transmission gate
     - 92 to 453 ohm
     - 72 to 77 ohm

The body effect still raises the resistance by 27 % over the range at ss_cold, which moves the tracking
delay (Rsrc + Ron) Cs by 6.4 ps. Near Nyquist the SNDR of 64 held samples of a 12.1 MHz tone of 200 mV
peak on the transistors is 77.7 dB or more at every corner (nyquist_sndr). The transient is noiseless,
so that figure is distortion alone; the noise is under Noise and in the model.

.. list-table:: Near-Nyquist SNDR on the transistors, noiseless (``make switch-sndr``, extracted core)
   :header-rows: 1
   :widths: 20 40 40

   * - Corner
     - Bootstrapped S_in (dB)
     - Earlier transmission gate (dB)
   * - tt
     - 83.9
     - 60.0
   * - ss_cold
     - 77.7
     - 40.4
   * - ss_hot
     - 78.2
     - 52.0
   * - ff_hot
     - 86.9
     - 78.8

The SG13G2 Process Specification (NMOS and PMOS sections) allows at most 1.65 V of VGS at 125 C on the
thin-oxide devices. The kit's model cards carry no safe-operating-area check, so the near-Nyquist bench
measures the largest |Vgs|, |Vgd| and |Vds| of every bootstrap device over its run (bootstrap_stress).
The largest is the request line of the start-up pair (xrequest_off, Vds), which overshoots vdd by about
0.16 V at turn-on. The switch's gate-to-bulk voltage is given beside it. Its channel is inverted
whenever the gate is boosted, so its oxide sees Vgs and Vgd, which stay at 1.2 V or less.

.. list-table:: Bootstrap terminal voltages (V), extracted core
   :header-rows: 1
   :widths: 20 26 28 26

   * - Corner
     - Largest Vgs, Vgd or Vds, near-Nyquist run (bootstrap_stress)
     - Largest Vgs, Vgd or Vds, input at 0 V and at vdd (``make overrange``)
     - Boosted gate to vss, near-Nyquist run (the switch's gate to bulk, xoff_cascode's drain junction)
   * - tt
     - 1.35
     - not run
     - 1.85
   * - ss_cold
     - 1.21
     - 1.44
     - 1.75
   * - ss_hot
     - 1.22
     - not run
     - 1.75
   * - ff_hot
     - 1.48
     - 1.53
     - 1.95
   * - ss, 1.32 V, -40 C
     - not run
     - 1.67
     - not run

Two figures are open (Known limits). With the input at the supply at ss, 1.32 V and -40 C,
xoff_cascode's Vds reaches 1.67 V for about 1 ns at the start of every track (``make overrange``).
xoff_cascode's drain junction on the boosted gate sees up to 1.95 V to vss within the rated range
(junction_v of the near-Nyquist bench) and about 2.5 V with the input at the supply, while the kit
documents a drain breakdown of 2.0 V or more at VGS = VBS = 0 and nothing above it. Until both are
closed, vin should not be driven to the supply when the supply is above 1.2 V.

At the sampling edge, for about 200 ps between p1a falling and p1b rising, xbottom grounds the
capacitor's bottom plate while xinput still ties it to vin. The input source then carries up to
2.2 mA (0.37 to 0.46 pC a sample at ff), and vin dips by up to 217 mV behind 100 ohm (review runs at
ff, extracted core). S_bp has opened 10 to 20 ps earlier, but the dip still lowers the held value
slightly, by an amount that grows with the source resistance and does not follow the input.

The sampler stays linear over a wider range than the rated 0.35 to 0.75 V. The widest range around
0.55 V in which the held values lie within 2 mV of a line and settle to 0.5 mV is below
(``make input-range``, 50 mV steps, extracted core). The OTA's output swing sets its ends, and the
earlier transmission gate gave about the same ranges on the earlier OTA.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Corner
     - Linear input range
   * - tt
     - 0.20 to 1.00 V (1.00 V is the end of the staircase)
   * - ss_cold
     - 0.15 to 0.90 V
   * - ss_hot
     - 0.20 to 0.85 V
   * - ff_hot
     - 0.25 to 1.00 V (1.00 V is the end of the staircase)

After a sample at 0 V or at the supply the next sample is within 0.12 mV of the same level's sample
far from the overrange at ss_cold and ff_hot (``make overrange``, extracted core). X then peaks at
1.34 V and out clips down to 0.007 V.

Timing
------

clk is the only timing input. A rising edge opens p1a, then p1, then raises p2 (hold). A falling edge
lowers p2, then raises p1 and p1a (track). The delays from the clk edges to the phases at each corner
are the model's timing parameters (table under Model). At tt, S_bp stops taking charge 0.44 ns after
clk rises, 0.08 ns before p1a crosses vdd/2 (the model bench's ramps on the transistors, extracted
core), and the hold starts 1.17 ns after clk rises.

At every corner and at the crossings of the specification's ranges, p1a falls at least 173 ps ahead
of p1, the switch's gate falls through vdd/2 at least 228 ps before p2 rises, p1 rises at least 220 ps
after p2 falls, every gap is 0.8 ns or less, and the true and complement edges of each phase lie within
24 ps (step bench, ``make crossings``, extracted core, doc/records/crossings.txt). The held value is
read 18 ns after p2 rises.

After the supply comes up in a 100 ns ramp with the clock low, the first hold 120 ns later is within
1.21 mV of a 0.45 V input at every corner, the worst at ff_hot (startup row, extracted core; most of it
is S_bp's charge residue, an offset of every held value), so the bias generator and the boosters start
by themselves within 120 ns. That row covers the fast ramp alone: after a slower ramp the first held
value can be far off. The boost capacitor is charged only in hold. In the first track after power-up
the start-up sense pair gives it a partial charge, which passes low inputs but not high ones: at
ss_cold the first held value is up to 54.7 mV off with inputs of 0.70 to 0.75 V, and erratic there
(within 0.34 mV at 0.70 and 0.72 V, 54.7 mV at 0.74 V, 6.7 mV at 0.75 V; ``make overrange``,
extracted core). Whatever the ramp, the first valid sample after power-up must therefore follow at
least one hold phase.

Load window
~~~~~~~~~~~

The 0.5 pF on out is the ADC's sampling capacitor, which arrives charged to what its last conversion
left. Its charge must not reach out before S_bp opens, because it would then reach X, and out leaves the
held value when p2 falls. The window in clk terms at 25 MS/s with a 50 % clock holds at every corner
and crossing (``make load-timing``, extracted core, doc/records/load_timing.txt).

.. list-table::
   :header-rows: 1
   :widths: 16 34 50

   * - Edge
     - Limit
     - Basis
   * - Connect
     - 1.8 ns after clk rises
     - not earlier, since p1a falls at most 0.80 ns after clk rises (ss with bcs passives, -40 C),
       plus 1 ns for the ADC's switch edge and clock skew; the settling figures below are for this
       connect, and a connect late in the hold does not settle
   * - Release
     - from 0.19 ns before clk falls up to clk's fall
     - out is settled 18 ns after p2 rises, at most 19.81 ns after clk rises (ss_hot), and p2 falls
       at least 0.245 ns after clk falls (ff_cold)

A 0.5 pF cap_cmim precharged to 0 V or to the supply and connected through 100 ohm 1.8 ns after clk
rises settles to within 0.115 mV of its 200 ns value 18 ns into hold, at ss_cold and ff_hot with held
values of 0.35, 0.55 and 0.75 V (bench/load.sp). The held value is then 0.52 to 0.62 mV above the
input at ss_cold and 1.33 to 1.48 mV at ff_hot, most of it S_bp's charge residue, which the startup
row sees as well. A later connect is not covered. Connected 16 ns after clk rises at ss_hot, with a
held value of 0.35 V and the capacitor left at the supply, out is 8.4 mV off its 200 ns value 18 ns
into hold, against the 0.5 mV that the hold must meet (``signoff sim signoff/karsett.toml load
--corner ss_hot --at vheld=0.35 --at connect=16n``, extracted core).

Karsett has no hold-valid output. The window is given in clk terms, which the ADC already has, and a
buffered p2 would load p2, whose edges set the non-overlap, while it would need the same margin for its
own delay.

Results
-------

Every row below is the worst value at each corner from ``signoff run signoff/karsett.toml`` and
``signoff run signoff/core.toml`` in ``.ci/run``. The core (OTA, boosters and bias generator) is
simulated from its extracted layout with Magic's wiring capacitance, and the sampler with the
bootstrap and the clock generator from their schematics with junction areas and estimated wire loads; signoff labels the
karsett rows "on the schematic" for that reason. The model rows come from the real-number model with
parameters from block simulations on the same netlists, and output noise is an estimate from .noise
plus kT/C. A stretch row gates nothing. Rows of signoff/core.toml run on the core alone after DRC and
LVS.

.. tables written by doc/tables.py from signoff run values.csv; do not edit by hand (rows)

.. list-table::
   :header-rows: 1
   :widths: 34 12 14 10 10 10 10

   * - Row
     - Limit
     - From
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Loop unity-gain frequency, hold phase, 0.5 pF load, held value 0.35, 0.55 and 0.75 V
     - at least 150 MHz
     - extracted core, sampler and clkgen schematics
     - 198.8
     - 207.3
     - 155.5
     - 196.6
   * - Phase margin, hold phase, 0.5 pF load, held value 0.35, 0.55 and 0.75 V
     - at least 60 deg
     - extracted core, sampler and clkgen schematics
     - 68.87
     - 67.08
     - 70.48
     - 67.68
   * - Phase margin of the unity-gain loop in the track phase, input at 0.35, 0.55 and 0.75 V
     - at least 60 deg
     - extracted core, sampler and clkgen schematics
     - 72.04
     - 68.42
     - 72.64
     - 75.04
   * - Held value 18 ns into hold against a 200 ns hold, 0.35 V to 0.75 V step and back, then 0.55 V, whole circuit
     - at most 0.5 mV
     - extracted core, sampler and clkgen schematics
     - 0.04260
     - 0.02535
     - 0.02210
     - 0.06335
   * - Held samples against a straight-line fit, 100 cycles at 25 MS/s, 200 mV-peak sine at 0.55 V
     - at most 2 mV
     - extracted core, sampler and clkgen schematics
     - 0.01549
     - 0.01305
     - 0.01232
     - 0.01160
   * - Held samples against a straight-line fit, typical corner alone
     - at most 2 mV
     - extracted core, sampler and clkgen schematics
     - 0.01549
     - 
     - 
     - 
   * - Untrimmed input-referred offset, mean and 3 sigma of fixed-seed mismatch at typical
     - at least -8, at most 8 mV
     - extracted core, sampler and clkgen schematics
     - 0.9502
     - 
     - 
     - 
   * - Supply current at 25 MS/s
     - at most 1.1 mA
     - extracted core, sampler and clkgen schematics
     - 1.022
     - 
     - 
     - 
   * - Real-number model against the transistors, held value on the step bench
     - at most 1 mV
     - model, parameters from the extracted core
     - 0.04827
     - 0.03442
     - 0.03791
     - 0.05813
   * - SNDR on the model, 1024 samples, near-Nyquist tone (stretch)
     - at least 54 dB
     - model, parameters from the extracted core
     - 
     - 59.94
     - 58.42
     - 
   * - Integrated output noise, an estimate from .noise plus kT/C (stretch)
     - at most 150 uVrms
     - estimate from .noise plus kT/C, extracted core
     - 158.6
     - 141.6
     - 168.6
     - 180.5
   * - Phase margin of the unity-gain loop in the track phase with the ADC's capacitor released, input at 0.35, 0.55 and 0.75 V
     - at least 60 deg
     - extracted core, sampler and clkgen schematics
     - 70.54
     - 66.85
     - 71.54
     - 73.58
   * - Settling, 18 ns against 200 ns of hold, every one of 10 fixed-seed mismatch samples
     - at most 0.5 mV
     - extracted core, sampler and clkgen schematics
     - 
     - 0.06855
     - 0.04414
     - 
   * - Held values 18 ns into hold against a line through the step bench's five input levels, every one of 10 mismatch samples
     - at most 2 mV
     - extracted core, sampler and clkgen schematics
     - 
     - 0.02997
     - 0.02903
     - 
   * - Loop unity-gain frequency in hold at the held value where the switches are most resistive
     - at least 150 MHz
     - extracted core, sampler and clkgen schematics
     - 198.8
     - 208.2
     - 159.0
     - 196.8
   * - Phase margin in hold at the held value where the switches are most resistive
     - at least 60 deg
     - extracted core, sampler and clkgen schematics
     - 69.16
     - 66.19
     - 70.37
     - 67.83
   * - Phase margin of the booster loop around the output NMOS cascode, hold phase
     - at least 45 deg
     - extracted core, sampler and clkgen schematics
     - 65.15
     - 64.38
     - 67.37
     - 65.06
   * - Phase margin of the booster loop around the output PMOS cascode, hold phase
     - at least 45 deg
     - extracted core, sampler and clkgen schematics
     - 54.19
     - 55.71
     - 58.39
     - 51.16
   * - First held value, 120 ns after a 100 ns supply ramp, against the input
     - at least -2, at most 2 mV
     - extracted core, sampler and clkgen schematics
     - 0.1711
     - -0.2061
     - -0.3020
     - 1.206
   * - Model against the transistors, largest difference over 64 held samples of a 12.1 MHz tone, no fitted delay
     - at most 1 mV
     - model, parameters from the extracted core
     - 0.02281
     - 0.1268
     - 0.1123
     - 0.09061
   * - SNDR of 64 held samples of a 12.1 MHz tone on the transistors, noiseless transient, so distortion only
     - at least 60 dB
     - extracted core, sampler and clkgen schematics
     - 83.86
     - 77.70
     - 78.21
     - 86.93
   * - Largest |Vgs|, |Vgd| and |Vds| of any device of the bootstrapped switch over the near-Nyquist run (SG13G2 Process Specification, NMOS and PMOS sections)
     - at most 1.65 V
     - extracted core, sampler and clkgen schematics
     - 1.347
     - 1.211
     - 1.222
     - 1.482
   * - Loop unity-gain frequency, hold phase, 0.5 pF load, held value 0.35, 0.55 and 0.75 V, extracted core
     - at least 150 MHz
     - extracted core alone
     - 198.8
     - 207.3
     - 155.5
     - 196.6
   * - Largest distance from N+ active outside an n-well to a substrate tie (LU.b), own measurement
     - at most 20 um
     - drawn core
     - 14.35
     - 14.35
     - 14.35
     - 14.35
   * - N+ pieces farther than 20 um from a substrate tie, own measurement
     - at most 0 pieces
     - drawn core
     - 0
     - 0
     - 0
     - 0
   * - Places closer to a wide line than its spacing rule allows, Metal1 to Metal5 and TopMetal2, own measurement
     - at most 0 places
     - drawn core
     - 0
     - 0
     - 0
     - 0
   * - Smallest space beside a wide line less the space its rule requires, own measurement
     - at least 0 um
     - drawn core
     - 0
     - 0
     - 0
     - 0

.. end of tables written by doc/tables.py

Headroom
--------

Vds less Vdsat in mV of the devices with the least margin, out held at 0.35 and 0.75 V, from
``make headroom`` (schematic, since device operating points need it; the OTA's node voltages on the
extracted core are within 1 uV of these, doc/records/headroom_nodes.txt). Negative values are below
Vdsat.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Device
     - ss_cold, 0.35 V
     - ss_cold, 0.75 V
     - ss_hot, 0.35 V
     - ss_hot, 0.75 V
   * - M3, M4 (folding sources)
     - 23.9
     - 23.9
     - 32.3
     - 32.3
   * - M6 (output PMOS cascode, boosted)
     - 456
     - 52.1
     - 358
     - -46.7
   * - M8 (output NMOS cascode, boosted)
     - 105
     - 510
     - 2.9
     - 409
   * - M9, M10 (mirror)
     - 16.4
     - 16.6
     - 31.5
     - 31.6
   * - M7 (diode-side NMOS cascode)
     - 281
     - 281
     - 111
     - 111
   * - xm30 (top booster's output cascode)
     - 94.1
     - 69.2
     - 0.1
     - -28.7
   * - M0 (tail)
     - 135
     - 135
     - 159
     - 159
   * - Input common mode below vcm before the tail leaves saturation
     - 161
     - 161
     - 195
     - 195

Over 30 mismatch samples at each slow corner (``make headroom-mismatch``, schematic) M3, M4, M9 and
M10 keep 0.67 mV or more (M10) and M4 4.7 mV or more, and the gain stays at 64.2 dB or more. M6 falls
to -67 mV at ss_hot with out at 0.75 V and M8 to -7.2 mV at ss_hot with out at 0.35 V. Both are
boosted (Known limits).

Poles
-----

Non-dominant poles of the OTA in the hold network, from ``make poles`` on the extracted core, as
frequencies and as ratios to the loop UGF of the same run, at a held value of 0.55 V. A node's pole is
where its capacitive admittance equals its conductance. The doublets are estimated as each booster
loop's unity-gain frequency.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Node
     - ss_cold (UGF 207.7 MHz)
     - ss_hot (UGF 159.0 MHz)
   * - mir (mirror)
     - 1735 MHz, 8.35
     - 1387 MHz, 8.72
   * - fold1
     - 1575 MHz, 7.58
     - 1255 MHz, 7.89
   * - fold2
     - 2059 MHz, 9.91
     - 1614 MHz, 10.15
   * - src1
     - 3359 MHz, 16.17
     - 2609 MHz, 16.41
   * - src2
     - 3573 MHz, 17.20
     - 2888 MHz, 18.16
   * - bottom booster doublet (estimate)
     - 285 MHz, 1.37
     - 201 MHz, 1.26
   * - top booster doublet (estimate)
     - 266 MHz, 1.28
     - 211 MHz, 1.33

The folding node fold1 is the lowest non-dominant pole, at about 7.6 times the UGF, and the mirror node
follows at 8.4 times, since its devices are 0.25 um long (doc/notes/noise-margins-at-crossings.rst).
The doublets sit just above the UGF, where the booster loops settle about as fast as the main loop, and
the step bench settles to within 0.07 mV 18 ns into hold at every corner.
doc/records/poles.txt has the held values 0.35 and 0.75 V too.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so the output noise
is an estimate from .noise plus kT/C (``make noise``, bench/noise.sp, extracted core). The hold part is
every device's noise at out in hold above 4.47 MHz, since the track phase stores the OTA's slow noise
on X and the hold phase subtracts it. The track part is every device's noise except the switches'
channels at the charge that p1a freezes on X, referred to out. kT/C (k T (Cs + Cx) / Cs^2) stands for
the sampled switch noise. The three add in power.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - uVrms at out
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - hold
     - 111
     - 104
     - 121
     - 126
   * - track
     - 90
     - 77
     - 94
     - 102
   * - kT/C
     - 68
     - 57
     - 71
     - 79
   * - total (estimate)
     - 159
     - 142
     - 169
     - 180
   * - vcm source of 1 kohm, not in the total
     - 61
     - 52
     - 62
     - 70

The estimate is above the 150 uVrms of the stretch row at every corner but ss_cold. The folding
sources M3 and M4 give 34 % of the noise power, the input pair 18 %, the mirror 8 % and the top
booster's folding sources 7 % (schematic run at tt, which names the devices). The kit gives its PMOS
1.8 times an NMOS's thermal noise per gm at any length, so the folding sources carry 1.86 times the
drain noise of an input device. The input pair runs at 255 uA a side at 0.2 um, and out carries 2.1 pF
of the OTA's own beside the ADC's 0.5 pF, which halves the noise of the earlier design (292 to
369 uVrms) at 0.35 mA more supply current. doc/noise.rst gives the analysis, what each lever buys,
three recorded attempts and the floor of the topology at the supply row, about 165 uVrms at ff_hot.
Against a 200 mV-peak input the total alone limits the SNR to 57.9 to 60.0 dB.

The vcm input is the OTA's non-inverting input, so the noise of the source that drives it reaches out
like the OTA's own input noise. The 2 pF on vcm at the OTA filters it, and the benches' 1 kohm source
is counted apart (the last line, in hold and in track alike). Its noise equals kT/C at out at 1.20 kohm
(ss_cold) to 1.32 kohm (ss_hot), so the ADC's reference must drive vcm through 1.1 kohm or less.

Model
-----

model/karsett.sv is a real-number SystemVerilog model of the whole track-and-hold with the ports of
spice/karsett.spice. It runs in Icarus Verilog (``iverilog -g2012``). In track, plate A follows vin
through the source and the input network with a time constant (Rsrc + Ron(vin)) Cs, so a sample
carries the signal-dependent tracking delay. The sample is taken at the instant at which S_bp stops
taking charge on the transistors, with kT/C noise from a seeded generator. In hold, out slews at the
slew rate and then settles as a loop with the measured UGF and phase margin (an integrator and a second
pole) towards the held value of the expression above, with A averaged from the OTA's gain table, plus
the rest of the noise estimate (the OTA in hold and track and the switches) from a second seeded
generator. Out stops at the levels where the transistors' output stops. In track, out returns to vcm
through the track loop.

Its parameters come from block simulations that bench/model.py makes at the corner:

- the OTA's gain against output level (10 Hz AC with out held by a DC path);
- the input network's resistance against vin (10 MHz AC of plate A against X in track);
- the sampling capacitor alone, and the loop's UGF and margins in hold and track with beta = X / out;
- the phase delays and slew rates from a large step;
- the sampling instant from input ramps of 10 mV/ns through 0.45 V in both directions against 0.45 V
  held as DC, with the input network's lag taken out, and the residual offset from that DC sample,
  a level that the step bench does not hold;
- the output limits from held values with vin at vss and at vdd;
- both noise terms from the noise bench's .noise runs at the corner, which the model bench makes
  itself.

The loop's beta (0.887 at tt) and the noise bench's 1/(noise gain) (0.885) agree within 0.3 %. They
are taken in two ways because the OTA's inverting input can load X differently when X moves against a
quiet vcm and when vcm drives both inputs (doc/notes/model-feedback-factors.rst). The model takes kT/C
with the noise gain and uses beta only in the gain error. ``make spectra``
writes the parameters for each corner into model/params/.

.. tables written by doc/tables.py from model/params; do not edit by hand (model)

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Sampling capacitance (pF)
     - 0.9999
     - 1.099
     - 1.100
     - 0.9005
   * - Feedback factor in hold
     - 0.8872
     - 0.8913
     - 0.8942
     - 0.8782
   * - Loop UGF in hold, 0.55 V (MHz)
     - 198.8
     - 207.7
     - 159.0
     - 196.9
   * - Phase margin in hold (deg)
     - 69.29
     - 67.08
     - 70.48
     - 67.87
   * - Loop UGF in track (MHz)
     - 164.1
     - 166.9
     - 125.6
     - 166.4
   * - Phase margin in track (deg)
     - 72.05
     - 68.45
     - 72.66
     - 75.05
   * - Slew rate in hold (falling) (V/us)
     - 208.6
     - 184.4
     - 193.3
     - 221.6
   * - Slew rate in track (rising) (V/us)
     - 412.7
     - 197.2
     - 240.6
     - 523.3
   * - Residual offset with charge injection, at 0.45 V (mV)
     - 0.5169
     - 0.4879
     - 0.02855
     - 1.261
   * - Held value, input at vss (V)
     - 0.02666
     - 0.02328
     - 0.03237
     - 0.03244
   * - Held value, input at vdd (V)
     - 1.145
     - 1.033
     - 1.018
     - 1.257
   * - kT/C noise at out (uVrms)
     - 68.42
     - 57.22
     - 70.93
     - 79.23
   * - OTA and other switches' noise at out (uVrms)
     - 143.1
     - 129.5
     - 153.0
     - 162.1
   * - clk rise to the sampling instant (S_bp off) (ns)
     - 0.4413
     - 0.6978
     - 0.6901
     - 0.2734
   * - clk rise to p2 rise (hold start) (ns)
     - 1.173
     - 1.641
     - 1.806
     - 0.9409
   * - clk fall to p2 fall (ns)
     - 0.3532
     - 0.5039
     - 0.5332
     - 0.2726
   * - clk fall to p1a rise (ns)
     - 0.8639
     - 1.270
     - 1.326
     - 0.6523
   * - Input network resistance, vin 0.35 to 0.75 V (ohm)
     - 239.3 to 240.8
     - 220.1 to 223.1
     - 280.9 to 283.6
     - 257.4 to 258.3
   * - OTA gain, out 0.35 to 0.75 V (dB)
     - 84.19 to 84.79
     - 82.62 to 84.85
     - 70.49 to 79.50
     - 82.27 to 84.37

.. end of tables written by doc/tables.py

The model bench runs the step bench's stimulus on the transistors and on the model and compares the
held values at 18 ns and at 200 ns of every stretched hold (model_agreement, at most 1 mV), and then
64 held samples of a 12.1 MHz tone of 200 mV peak, with no fitted delay (model_agreement_sine, at most
1 mV). The noise is off in both comparisons, since the transistors are silent in transient. The worst
differences are 0.058 mV on the step bench (ff_hot) and 0.13 mV on the tone (ss_cold). The model's
input network is one pole fitted to the phase at 10 MHz. The model leaves out the bootstrap's own
distortion, so its noiseless SNDR on the tone runs 6 to 9 dB above the transistors'
(doc/records/model_sine.txt).

.. list-table:: Model spectra with the whole noise, 4096 samples, 200 mV peak at 0.55 V, from ``make spectra``
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - fin (MHz)
     - tt SNDR (dB)
     - ss_cold SNDR (dB)
     - ss_hot SNDR (dB)
     - ff_hot SNDR (dB)
   * - 0.4089
     - 58.96
     - 59.94
     - 58.43
     - 57.83
   * - 3.3020
     - 58.95
     - 59.94
     - 58.42
     - 57.83
   * - 6.2317
     - 58.96
     - 59.94
     - 58.42
     - 57.84
   * - 9.3445
     - 58.95
     - 59.93
     - 58.41
     - 57.83
   * - 12.4451
     - 58.95
     - 59.93
     - 58.41
     - 57.83

With the bootstrapped input switch the SNDR no longer falls towards Nyquist. The noise estimate sets it
at every frequency and corner, and the SFDR stays at 81.9 dB or more (doc/records/spectra.txt). The
stretch row's 54 dB at the slow corners is met. The plan's aim of 62 dB at every corner is not, since
it needs about 110 uVrms of noise (doc/noise.rst).

To use the model in the ADC's own simulation, compile model/karsett.sv with the ADC's testbench and
give the parameter file of the corner:

::

   karsett #(.PARAMETERS("model/params/ss_cold.par"), .SEED(7)) th (
     .vin(vin), .vcm(vcm), .out(out), .clk(clk), .iref(iref), .vdd(vdd), .vss(vss));

vin, vcm, out, iref, vdd and vss are reals, clk is a logic signal. The model warns if vdd or iref
differ by more than 1 % from the values at which the parameters were taken, and stops on a missing or
garbled parameter. NOISE = 0 turns both noise terms off, and STEP (ns, default 0.05) is its time step.
model/pwl_tb.sv and model/sine_tb.sv are the two testbenches that the model bench uses.

Known limits
------------

These are the entries of signoff/pending, with their figures.

- Output noise (stretch): 142 to 180 uVrms against 150 uVrms, as above. Three recorded attempts and the
  analysis in doc/noise.rst put the floor of this topology at the 1.1 mA supply row at about 145 uVrms
  at tt and 165 uVrms at ff_hot, with no margin left on the loop UGF row.
- SNDR near Nyquist on the model: the stretch row's 54 dB at the slow corners is met (59.9 and
  58.4 dB), but the plan's aim of 62 dB at every corner is not (57.8 to 59.9 dB). The noise alone sets
  these figures; the bootstrapped switch's distortion on the transistors is 77.7 dB or more.
- After a power-up with the clock low, the first held value is up to 54.7 mV off with inputs of 0.70 to
  0.75 V at ss_cold, against the 2 mV that the startup row allows at its 0.45 V input. One hold phase before the
  first sample charges the boost capacitor.
- With the input at the supply at ss, 1.32 V and -40 C, xoff_cascode's Vds reaches 1.67 V for about
  1 ns in every track, against the kit's 1.65 V.
- xoff_cascode's drain junction on the boosted gate sees up to 1.95 V within the rated range and about
  2.5 V with the input at the supply, where the kit documents 2.0 V at VGS = VBS = 0.
- At the sampling edge the bootstrap draws up to 2.2 mA from vin for about 200 ps, and S_bp opens only
  10 to 20 ps ahead of the dip that this leaves on vin.
- The plan asked for S_in's resistance to be flat within 10 % over 0.3 to 0.8 V at ss_cold. It rises
  by 27 %, because of the body effect, while the tracking delay that the budget stands for moves by
  6.4 ps against 10 ps.
- M6 at ss_hot with out at 0.75 V sits 47 mV below Vdsat (67 mV at worst over 30 mismatch samples).
  M4 and M6 need more Vdsat than the 0.33 V left, which three recorded attempts showed out of reach
  (doc/records/headroom_attempts.txt). The top booster's output cascode xm30 sits 29 mV below Vdsat
  there, and M8 falls 7.2 mV below it over the mismatch samples at ss_hot with out at 0.35 V. M6 and M8
  are boosted, and the gain holds at 64.2 dB or more.
- At ff_hot the diode-side cascodes M7, xm18 and xm29 sit 8 to 57 mV below Vdsat. The boosters hold
  the output side to the diode side, and the gain is 82.3 dB or more there.
- The sampler with its bootstrap and the clock generator are schematics with estimated wire loads;
  they are not drawn yet.

Curves
------

Each plot says in its footer which run made it. doc/plots.py draws them (``make plots``). The
spectrum is the model's near-Nyquist tone at tt with the whole noise, from ``make spectra``. The others
are from the extracted core. In the settling plot the error jumps about 100 ns into each stretched
hold, where the step bench moves its input to the next level.

.. image:: plots/loop_gain.png

.. image:: plots/settling.png

.. image:: plots/linearity.png

.. image:: plots/spectrum.png

.. image:: layout.png
