Bootstrap after a power-up in track
===================================

The startup bench ramps the supply in 100 ns with the clock low and reads the first hold 120 ns later.
With the first cut of the bootstrap the first held value was 319 mV off at ss_cold and 268 mV at
ff_hot (startup bench, extracted core), and every later one was right.

Cause: the boost capacitor is charged only in a hold phase, and this power-up has none before the
first track. With no charge the bottom plate rides up with the top plate as xcharge pulls the top
plate to vdd, so the gate sat near 0.5 V and S_in stayed open through the first track.

Fix: a sense pair (xsense and its cascode) pulls a request line up while the gate is below vdd less a
PMOS threshold in track, and xempty then grounds the bottom plate. The capacitor takes the charge that
xcharge can give it as a diode, the gate rises to the top plate, and xinput lifts the bottom plate to
vin once the request falls. The first held value is then within 0.19 mV at ss_cold and ff_hot.

The charge in track is partial, vdd less about one threshold, and it does not close the switch at
every input. At ss_cold with the input at 0.75 V the first held value is still 18.5 mV off (startup
bench with vdc at 0.75 V, extracted core), while the row's 0.45 V is right. Two other versions were
tried first, on scratch benches (schematic, ss_cold):

- the cascode gated by the bottom plate: the detector stayed off, because the bottom plate sits near
  vdd in exactly the state it must find;
- wider, 0.3 um long sense devices, a weaker pull-down on request and a small p1-gated device from
  the bottom plate to vin: the request still reached only 0.27 V with the input at 0.75 V.

A full charge in track needs the gate held low while the top plate charges, which only the hold
phase's xrelease gives. Clocking the track-and-hold through one hold before the first sample avoids
the case.
