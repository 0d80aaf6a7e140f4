Operating point fails at ss_cold
================================

At ss_cold the whole track-and-hold often had no DC solution: gmin and source stepping failed and
ngspice stopped with "timestep too small". In the step bench the run was void. In the loop bench it
failed at some held values and passed at others, and a .nodeset that helped at one corner hurt at
another.

Cause: in hold, X has no DC path but the bench's inductor, and several inner nodes (plate A with all
switches off, the cascode nodes of the bias) are nearly floating at -40 C, where the switch leakage is
lowest.

Fix: the loop bench sets ``.option rshunt=1e12``, a 1 Tohm shunt on every node, which leaks under a
picoampere and moves no figure. With the gain-boosted OTA, and with the planted feedback-switch fault,
the shunt alone still failed at ss_cold with a held value of 0.55 V, so the bench also starts the
clock lines at their hold levels (``.nodeset``). The clock input forces the generator's state, so the
track-phase operating point that follows still converges to the track levels, and every figure at tt
and ss_cold came out unchanged to the last printed digit. The transient benches start from the
track-phase levels (``.nodeset`` on out and X at vcm), which are right for a clock that starts low.
All of these use top-level nets only, so that they still apply to the extracted core.

With the extracted core and mismatch, 2 of the 20 step runs at ss_cold again found no operating point,
after gmin and source stepping had both failed. Each remedy of the loop bench alone converged both
samples, and the held values agreed within 2 uV either way. The transient benches that start in
track now use both: the clock lines start at their track levels and every node has the 1 Tohm shunt.
