Model agreement read with kT/C noise
====================================

The first model bench at tt put the model 0.2 mV off the transistors in the second normal hold of the
step bench, and within 0.02 mV in the first.

Cause: the model added its kT/C noise (66 uVrms at tt) to every sample, while ngspice's devices are
silent in transient. The second sample drew a 3 sigma value, and the comparison read the noise as a
model error.

Fix: bench/model.py runs the model with NOISE = 0 on the step bench's stimulus, so model_agreement
compares the deterministic parts alone. The sine runs for sndr keep the noise on.
tests/test_karsett_model.py checks the noise's sigma against k T / (beta Cs) on its own.
