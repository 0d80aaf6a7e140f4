Small-step transient through the hold DC path
=============================================

The first small-step bench held the circuit in hold from t = 0 with the loop bench's DC path (1 TH in
series with a source from out to X). At the first time step X fell 75 mV and out settled 23 mV away
from the operating point, so the overshoot read 0.2 %.

Cause: the transient did not start from the operating point at X. With the inductor open on a
nanosecond scale, X floats, and the jump at t = 0 was kept as charge.

Fix: bench/smallstep.sp runs one real track phase, holds from 40 ns on, and steps vcm by 1 mV at
100 ns, well into the hold. The DC path stays in the AC loop bench only, where no transient runs.
