Bootstrapped switch on-resistance
* Ron against the input level while the switch stays on for 8 us.

* supply
vsupply vdd 0 {vdd}
vground vss 0 0

* phase, high from 20 ns to the end
vphi phi_source 0 pwl(0 0 20n 0 20.1n {vdd})
vphi_b phi_b_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rphi phi_source phi 50
rphi_b phi_b_source phi_b 50

* input ramp 0.65 to 1.15 V, then 1.0 V for the rest of the 8 us
vin in 0 pwl(0 0.65 100n 0.65 1100n 1.15 1200n 1.0 8100n 1.0)
xswitch in out phi phi_b vdd vss lahsh_bootstrap

* test current, applied once the switch is on
iload out 0 pwl(0 0 30n 0 31n 100u)

* measurement
.include measure/bootstrap_ron.meas
.end
