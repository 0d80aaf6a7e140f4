Clock edges under the wider switches
====================================

S_bp at 40 um and S_fb at 1.5 times their width load p1a, p1ab, p2 and p2b several times more than
the clock generator was trimmed for. On the step bench (schematic) p1a then rose 0.86 ns after p2
fell at ss_cold (the budget is 0.8 ns), p2's rise trailed p2b's fall by 35 ps at ss with bcs
capacitors, 85 C (budget 30 ps), and p1a led p1 by only 130 ps at ff, 1.32 V, -40 C, against 175 ps
before.

Cause: the p1a and p2 output stages drove the larger gates with edges about twice as slow, and the
late clock's delay line, which sets the p1a advance, did not grow with them.

Fix: p1a's output stage and p1ab's are 1.5 times wider, the advance nand's NMOS pair 1.9 um, p2's
NMOS 4.2 um and PMOS 9.0 um against p2b's unchanged 1.7 um NMOS, and the delay line 0.65 um long.
Over ss_cold, ss with bcs capacitors at 85 C, ff at 1.32 V and -40 C, ff_hot and ff at 1.08 V and
85 C the gaps are 0.22 to 0.79 ns, the p1a advance is 173 ps or more and every true and complement
pair switches within 24 ps (schematic). Increasing only the output stages moved the p2-to-p1a gap by
24 ps, since the advance nand sets it.
