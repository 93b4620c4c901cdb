known switch resistance for bootstrap_ron
* An ideal resistor from in to out of ron0 + slope (v(in) - 0.65) ohm, plus late ohm after 4 us,
* on the node names of bootstrap_ron.sp.

.param ron0=30 slope=20 late=5 load=100u

vin in 0 pwl(0 0.65 100n 0.65 1100n 1.15 1200n 1.0 8100n 1.0)
bswitch in out i = (v(in) - v(out)) / ({ron0} + {slope} * (v(in) - 0.65) + {late} * u(time - 4u))
iload out 0 pwl(0 0 30n 0 31n {load})

.include ../../benches/unit/measure/bootstrap_ron.meas
.end
