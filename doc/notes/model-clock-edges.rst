Model clock edges on the time grid
==================================

On the first near-Nyquist comparison (``make model-sine``) the model gave 53.8 dB at ff_hot against the
transistors' 75.8 dB, and 52.9 against 59.8 dB at tt, while the slow corners agreed.

Cause: model/pwl_tb.sv set clk from the clock's level at each 50 ps step of the model, so an edge that
fell on a step could land one step early or late, depending on the rounding of a level equal to
vdd/2. The samples then carried up to 50 ps of jitter, which a 12 MHz tone turns into about 0.5 mV.
The input was also written at the same instants as the model read it.

Fix: the testbench now schedules each clk edge at the exact time its level crosses vdd/2, carrying the
level from one step to the next so that every crossing is seen once, and writes vin half a step ahead
of the model's steps. model/sine_tb.sv writes vin the same way. The model then gives 81.0 dB at ff_hot
and agrees with the transistors within 0.6 dB at the other corners.
