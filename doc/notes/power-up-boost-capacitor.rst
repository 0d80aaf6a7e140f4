Boost capacitor empty at power-up
=================================

With the bootstrapped input switch the first held value after power-up was 319 mV off at ss_cold and
268 mV off at ff_hot (startup bench, extracted core), against 2 mV allowed by the startup row. The
next held values were within 0.2 mV.

Cause: the boost capacitor is charged only in hold, when p1ab grounds its bottom plate. The startup
bench, like a system that starts its clock with the supply, begins in track, so during the first
track phase the capacitor still holds almost nothing. At ss_cold its top plate sits at vdd and its
bottom plate 40 mV below, the switch's gate reaches only 0.52 V and plate A stays near vcm (0.77 V)
instead of following the 0.45 V input. The first sample is then the track level of out, not the
input.

Fix: a start-up sense pair in the bootstrap (xsense, xrequest_off and xempty in
spice/bootstrap.spice) grounds the bottom plate while the gate stays below vdd less a threshold,
so the capacitor takes a partial charge in the first track phase. The first held value is then
-0.06 mV off at ss_cold and 0.19 mV off at ff_hot (startup bench, extracted core).
