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
picoampere and moves no figure. The transient benches start from the track-phase levels
(``.nodeset`` on out and X at vcm), which are right for a clock that starts low. Both use top-level
nets only, so that they still apply to the extracted core.
