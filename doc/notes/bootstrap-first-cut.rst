Bootstrap first cut
===================

These were met while sizing spice/bootstrap.spice in scratch benches with the real clock generator, a
12.1 MHz tone through 100 ohm and the sampler's capacitor and feedback switch (schematic).

Bottom plate below vss at turn-on
---------------------------------
With the bottom-plate switch on p1b, the boost capacitor's bottom plate fell to -0.41 V at every
turn-on at ss_cold, and xstart saw 1.49 V between gate and source. The gate's charge comes from the
top plate, and its return current has to reach the bottom plate, which floated for the first
100 ps: xbottom was already off and xinput, gated by the still low gate, not yet on. The bottom-plate
switch now takes p1ab, which falls only after p1 is up and the gate has charged with the bottom plate
held. The dip is 40 mV at ss_cold and 80 mV at ff.

Bottom plate lifted ahead of the gate
-------------------------------------
A p1-gated NMOS from vin to the bottom plate stopped the dip, but at ff_hot it lifted the bottom
plate by 0.3 V before xtop had turned on. The top plate rose to vdd plus that, with the gate still
low, and xcharge and xtop saw 1.64 V. It was dropped for the p1ab switch above.

Gate lifted from vdd
--------------------
An NMOS from vdd to the gate, gated by p1, charged the gate to vdd less a threshold without drawing on
the capacitor. At the end of track p1 fell to 0 V while the gate was still at vin plus the boost, so
the device's gate saw up to 1.69 V at ss_cold. It was dropped.

Boost lost to the switch's body effect
--------------------------------------
With a 28 um switch and a 0.49 pF capacitor (11 times the 44 fF gate) Ron ran from 53 to 94 ohm over
0.3 to 0.8 V at ss_cold. The boost fell by 0.12 V per volt of vin, because the body effect takes gate
charge from the island as the source rises, and the island's loads to ground take their share. The
switch is now 40 um and the capacitor 1.35 pF, about 20 times the 62 fF gate, for 24 to 30 ohm.
