Model stimulus with coincident breakpoints
==========================================

The first near-Nyquist comparison on the transistors (``make model-sine``) ran ngspice to the end and
then stopped in the model testbench with "time goes back at line 805" at ss_cold.

Cause: bench/model.py merges the input's 50 ps grid with the clock's breakpoints. Points 1e-20 s
apart stayed separate in the merge but printed as equal times, which model/pwl_tb.sv rejects.

Fix: the merge rounds every breakpoint to 1 fs before it removes duplicates. tests/test_model.py keeps
a clock edge 1e-21 s from a grid point.
