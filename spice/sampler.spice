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

* wire and well loads
xload_x x vss cparasitic c=5f  $ top plate vias and wire to the ota
xload_a a vss cparasitic c=15f  $ metal5 bottom plate about 8f, wire to three switches
xwell_fb out vss cparasitic c=15f  $ n-well of xfb_p

.ends sampler
