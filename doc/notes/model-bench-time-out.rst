Time-out of the model bench
===========================

The model bench's runs took 14 to 17 minutes of their 20 on an 8-core machine that ran the whole
check, and a landing's machine stopped three of its four corners at 20 minutes, so the rows
model_agreement and model_agreement_sine had no value there.

Cause: the 64-sample tone on the transistors is a 2.7 us transient of the whole circuit, about 8 of
those minutes, and nine tenths of ngspice's time is the devices' evaluation at each Newton
iteration. The step and sine runs also kept every node of the circuit, and their largest time step
was the print step, 100 ps, which the plateaus between edges do not need.

Fix: the step and sine runs save only out and p2, and their largest time step is 250 ps. On the
first 0.6 us of the sine run at tt the held values moved by 25 uV or less, and the run took 113 s
against 153 s. The whole bench at tt, alone on the machine, took 871 s (``signoff sim
signoff/karsett.toml model --corner tt``). In the whole check, beside its other runs, the bench's
runs took 992 to 1096 s in one fresh-clone ``.ci/run`` and 1080 to 1204 s in the next, against 925
to 1043 s before the change (the same 8-core machine, whose load from outside differs), so the trims
do not carry the margin under load, and the bench's time-out is now 45 minutes.
