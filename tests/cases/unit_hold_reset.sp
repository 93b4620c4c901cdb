known reset resistance for hold_reset
* An ideal resistor from outp to outn of ron0 + slope (v(outn) - 0.9) ohm, with the test current
* of hold_reset.sp.

.param ron0=500 slope=1000 current=10u

voutn outn 0 0.9
itest 0 outp {current}
breset outp outn i = (v(outp) - v(outn)) / ({ron0} + {slope} * (v(outn) - 0.9))

.include ../../benches/unit/measure/hold_reset.meas
.end
