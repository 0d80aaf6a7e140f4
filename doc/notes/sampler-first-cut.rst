Sampler first cut
=================

These were met while sizing spice/sampler.spice with an ideal stand-in for the OTA (scratch benches,
schematic, ss_cold unless named).

Feedback switch too small
-------------------------
A 16/24 um S_fb (NMOS/PMOS) put its pole at only 5.4 times a 300 MHz loop at a held value of 0.6 V,
where S_fb is most resistive. Widening it to 20/30 um raised the pole to 6.8 times for about 2 % less
UGF.

Bypass switch injection
-----------------------
A 5 um NMOS beside the 10 um PMOS of S_bp left +2.2 mV on X when S_bp opened. With equal widths the
two charges cancel to within 0.06 mV at ss_cold and 0.26 mV at ff_hot.

Wide PMOS fingers
-----------------
A 20 um single-finger PMOS showed a threshold 65 mV higher than a 10 um one and conducted worse. Every
PMOS finger in the switches is now 5 um or less.

Wire loads named as capacitors
------------------------------
A cparasitic instance named ``c...`` stops ngspice, because the kit's wire load is a subcircuit. The
wire loads are named ``x...``.
