Bootstrapped input switch sizing
================================

S_in is one NMOS, xswitch (40 um, 0.13 um), whose gate is driven from a 1.35 pF cap_cmim (xboost). The
capacitor is charged to vdd between its top plate and ground in hold, and in track its bottom plate
is tied to vin and its top plate to the gate, so the gate sits a near-constant boost above the input.
Its top plate, the TopMetal1 side with the small parasitic, faces the boosted side. The bulk stays on
vss, so the switch keeps its body effect.

.. list-table::
   :header-rows: 1

   * - Phase
     - Role in the bootstrap
   * - p1
     - starts the boost (xstart pulls xtop's gate to the bottom plate) and turns xtop off in hold
       (xrelease)
   * - p1b
     - pulls the gate down through a cascode in hold
   * - p1ab
     - grounds the bottom plate from p1a falling to p1a rising

On-resistance
-------------
The budget asks for Rsrc + Ron of at most 200 ohm at ss_cold, with Ron flat within 10 % over 0.3 to
0.8 V. The flatness is out of reach with the bulk on vss: even an ideal boost of 1.05 V, held exactly,
gives a 0.13 um NMOS 18 % more resistance at 0.8 V than at 0.3 V at ss_cold, and 0.3 um devices 12 %
(scratch bench, ideal gate source). The switch is sized to the reason behind the budget instead, the
variation of the tracking delay: 40 um gives 24.0 to 30.4 ohm at ss_cold (6.4 ps on 1 pF) and 18.3 to
20.0 ohm at ff_hot (doc/records/switch_ron.txt), and Rsrc + Ron is at most 131 ohm. Longer channels
are flatter but give less conductance per unit of gate.

Boost capacitor
---------------
The budget's 5 to 10 times the gate capacitance was not enough. The switch's body effect takes gate
charge from the boosted island as vin rises, so the boost falls with vin and Ron rises faster than
the body effect alone would make it. On the first cut (ss_cold, bottom plate on p1b) Ron over 0.3 to
0.8 V came out as follows.

.. list-table::
   :header-rows: 1

   * - Switch
     - Capacitor
     - Ratio to the gate in inversion
     - Ron
   * - 28 um
     - 0.49 pF
     - 11
     - 53 to 94 ohm
   * - 28 um
     - 1.01 pF
     - 23
     - 38 to 52 ohm
   * - 40 um
     - 1.01 pF
     - 16
     - 27 to 38 ohm
   * - 40 um
     - 1.35 pF
     - 22
     - 25 to 34 ohm
   * - 56 um
     - 1.35 pF
     - 15
     - 19 to 25 ohm

40 um with 1.35 pF met the delay budget with the least area. The boost in track is 91 to 93 % of vdd.
xcharge brings the top plate back within 1 mV of vdd 6 ns into the hold at ss_cold, 3.5 ns at ff_hot.

Sequence
--------
At turn-on the gate charges from the top plate, and the return current needs a path to the bottom
plate. p1ab keeps the bottom plate grounded until p1a rises, about 50 ps (ff) to 110 ps (ss_cold)
after the gate passes vdd/2, and xinput then lifts it to vin. At the sampling edge p1a falls first,
and xbottom pulls the bottom plate to about 0.2 V, which takes the top plate and the gate to within
0.07 V of vdd while xtop is still on; p1b then pulls the gate down. For those 200 ps xinput still ties
the bottom plate to vin, so xbottom and xinput draw up to 2.2 mA from the input source
(doc/design_review.rst, R29). Both orders keep the top plate from standing at vin plus vdd
above a grounded gate, which would put 1.67 V across xtop and xcharge at ff_hot
(doc/notes/bootstrap-first-cut.rst).

The gate falls through vdd/2 44 ps after p1 at ff_cold and 96 ps after at ss_cold, so the clock
generator's p1-to-p2 gap was lengthened to keep 200 ps between the gate falling and p2 rising
(doc/notes/clkgen-bootstrap-load.rst).

Terminal voltages
-----------------
The near-Nyquist bench records the largest magnitude of every bootstrap device's Vgs, Vgd and Vds over
its run, start-up from the operating point included. The largest of the three, per device, is below
(nyquist bench, extracted core). The request line of the start-up pair overshoots vdd by about 0.16 V
at turn-on, when the gate and the bottom plate rise under the overlaps of xsense and xempty, and that
sets the largest figure at ff_hot.

.. list-table::
   :header-rows: 1

   * - Device
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - xswitch
     - 1.10 V
     - 1.00 V
     - 1.00 V
     - 1.20 V
   * - xtop, xkeep, xstart, xcharge
     - 1.27 V
     - 1.18 V
     - 1.15 V
     - 1.38 V
   * - xbottom, xinput, xoff, xoff_cascode, xrelease
     - 1.26 V
     - 1.15 V
     - 1.14 V
     - 1.40 V
   * - xsense, xsense_cascode
     - 1.26 V
     - 1.14 V
     - 1.13 V
     - 1.37 V
   * - xempty, xrequest_off
     - 1.35 V
     - 1.21 V
     - 1.22 V
     - 1.48 V

The switch's gate-to-bulk voltage reaches 1.75 V at the slow corners and 1.95 V at ff_hot. Its channel
is inverted whenever the gate is boosted, so the oxide sees Vgs and Vgd.
