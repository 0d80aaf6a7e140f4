Model bench scripts on their first runs
=======================================

Two runs of bench/model.py stopped before they measured anything. The first ``make spectra`` gave
FAILED on every tone, with "iverilog failed on sine". The first ``make model-sine`` ran its block
simulations and then stopped with "TSTOP is invalid".

Cause: the runner handed iverilog an output path relative to the run folder, then ran iverilog inside
that folder, so the path pointed nowhere. In the sine check the stop time was a numpy value, and its
repr (np.float64(...)) went into the deck's tran line.

Fix: the runner works with the run folder's absolute path, and the stop time is written as a plain
float. The spectra record was then run again, and so was the sine check.
