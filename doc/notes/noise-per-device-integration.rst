Integrated noise per device
===========================

The first noise record named xclkgen.xp2_out_p as the largest contributor, with 3.95 mV at out, while
the whole circuit gave 267 uV.

Cause: ngspice's integrated noise per device (the noise2 plot) is wrong for the kit's OSDI devices.
Their spectral densities in the noise1 plot are consistent and add up to the total.

Fix: bench/post.py integrates every device's spectrum itself (a power law between frequency points)
and fails unless the devices add up to the total within 1 %. tests/test_noise.py checks the
integration on a one-pole white density and on exact 1/f noise.
