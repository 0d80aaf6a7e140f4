Bias generator stays off after power-up
=======================================

The first bias generator, with cascoded current sinks, had a stable state with no current: vbnc stayed
near 0.07 V, iref was pulled up to the rail and the supply drew only the 20 uA reference. A vdd ramp
from 0 to 1.2 V in 100 ns left it there.

Cause: nothing forces current into the cascoded reference branch when vbnc starts low.

Fix: a start-up NMOS (``xmst`` in spice/bias.spice) from vdd to vbnc, gated by the iref node. It lifts
vbnc while the reference branch is off and sits at a gate-source voltage near -0.15 V once the bias
runs. The core then comes up at every corner (power-up transient, schematic).
