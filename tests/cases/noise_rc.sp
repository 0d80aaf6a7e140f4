one-pole noise case: 1 kohm into 1 pF, read through a gain of 3
v1 a 0 dc 0 ac 1
r1 a b 1k
c1 b 0 1p
e1 c 0 b 0 3
.control
set filetype=ascii
noise v(c) v1 dec 20 1k 100g 1
setplot previous
write noise_rc.raw all
.endc
.end
