source noise case: a 1 kohm source and a 3 kohm shunt on 1 pF, read through a gain of 3
v1 a 0 dc 0 ac 1
rref a b 1k
r2 b 0 3k
c1 b 0 1p
e1 c 0 b 0 3
.control
set filetype=ascii
noise v(c) v1 dec 20 1k 100g 1
setplot previous
write noise_source.raw all
.endc
.end
