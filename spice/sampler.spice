* sampler

.subckt sampler vin x out p1 p1b p1a p1ab p2 p2b vdd vss

* sampling capacitor
xcs x a cap_cmim w=25.765u l=25.765u  $ 1.00 pF typical from 1.5 fF/um2 and 40 aF/um edge

* input switch, bootstrapped
* the bootstrap also takes p1ab, which grounds its capacitor's bottom plate until p1a rises
xin vin a p1 p1b p1ab vdd vss bootstrap

* bypass switch
* keep the pmos well on vdd: x is kicked to about 1.06 V at the p2 edge and must never see a forward junction
xbp_n x p1a out vss sg13_lv_nmos w=40u l=0.13u ng=8  $ 4 x the first cut for the track loop's margin under the larger ota gm
xbp_p x p1ab out vdd sg13_lv_pmos w=35u l=0.13u ng=8  $ trimmed against the nmos so their charge into x cancels

* feedback switch
xfb_n a p2 out vss sg13_lv_nmos w=30u l=0.3u ng=3  $ 1.5 x the first cut for the hold loop's margin under the larger ota gm
xfb_p a p2b out out sg13_lv_pmos w=45u l=0.13u ng=9  $ 5 um fingers, 1.5 x the nmos; well on out

* track load
* the adc releases its 0.5 pF by clk's fall, so without this branch the unity-gain track loop would
* cross 12 % higher than with it while the mirror and folding-node poles stay, leaving it under 60 deg
* at ss with bcs capacitors. the branch is on out in track alone: the hold loop sees only the open
* switch and its stub, which the ota's load capacitor gives back
xtl_p out p1b tl vdd sg13_lv_pmos w=5u l=0.13u ng=1  $ out sits near vcm in track, where a pmos alone conducts: about 1.8 kohm at ss_cold, whose zero with xctl near 180 mhz gives back phase at the track crossing; one finger keeps its off drain on out small
xctl tl vss cap_cmim w=18.2u l=18.2u  $ 0.5 pF, as the adc's capacitor

* wire and well loads
xload_x x vss cparasitic c=5f  $ top plate vias and wire to the ota
xload_a a vss cparasitic c=15f  $ metal5 bottom plate about 8f, wire to three switches
xwell_fb out vss cparasitic c=15f  $ n-well of xfb_p
xload_tl tl vss cparasitic c=5f  $ wire from xtl_p to its capacitor
xload_tlo out vss cparasitic c=2f  $ stub from out to xtl_p

.ends sampler
