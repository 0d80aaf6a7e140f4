Hold and track margins at ss with bcs capacitors
================================================

The lower-noise OTA with 2.1 pF on out met every row at the four corners on the extracted core, with
61.2 deg of hold margin and 61.9 deg of track margin at ss_cold. At the crossing ss, 1.08 V, -40 C
with bcs capacitors (records/crossings.toml, extracted core) it had 57.4 and 58.8 deg.

Cause: the load is now mostly MIM, so the UGF follows the capacitor corner nearly in full. At
ss_bcs_cold the loop crosses at 241 MHz against 157 MHz at ss_hot, where the UGF row sets the load.
The mirror pole sat at 4.0 times that UGF and the fold1 pole at 7.1 times, with 64 fF of extracted
wiring on each folding node.

Fix: the mirror devices went from 0.5 to 0.25 um at the same w/l, which halves their gate area on the
mirror node (2.8 deg at the crossing on the schematic, and 3 uVrms less noise at tt), and S_fb is 1.5 times
as wide (30 um NMOS, 45 um PMOS), which lifts the switch's pole in the hold loop (2.5 deg, and 2 uVrms
less of its own noise). The boosted output keeps the gain at 71.7 dB at ss_hot with out at 0.75 V.
The p2 drivers grew with S_fb (doc/notes/noise-clock-drivers.rst).
