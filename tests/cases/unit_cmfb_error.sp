known common-mode error for cmfb_settle and cmfb_ota
* The outputs of both CMFB benches carry a differential part of +-0.1 V and a common mode of
* vcm + offset, plus a jump of first at 2.02 us that decays with decay, and a triangle of second
* peaking at 2.6 us.

.param offset=5m first=10m decay=200n second=4m

vvcm vcm 0 0.9
bcm cm 0 v = {offset} + {first} * u(time - 2020n) * exp(-(time - 2020n) / {decay})
vsecond second 0 pwl(0 0 2590n 0 2600n {second} 2610n 0)
boutp outp 0 v = 0.9 + 0.1 + v(cm) + v(second)
boutn outn 0 v = 0.9 - 0.1 + v(cm) + v(second)

* nodes that the benches save
vcmfb cmfb 0 0.6
vcmfb_ref cmfb_ref 0 0.6

.include ../../benches/unit/measure/cmfb_error.meas
.end
