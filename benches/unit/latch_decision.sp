Latch decision time and sign
* Inputs alternate +d, -d, +d, -d around cm; clk rises every 20 ns. Three cases:
* 0.9 V with 1 mV, 0.3 V and 1.5 V with 100 mV.

* supply
vsupply vdd 0 {vdd}
vground vss 0 0

.param cm=0.9 d=1m

* clock through 50 ohm, 100 ps edges, rises at 5, 25, 45, 65 ns
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk clk_source clk 50

* inputs through 1 kohm into the 1.35 pF output loads of the OTA
vinp inp_source 0 pwl(0 {cm+d/2} 20n {cm+d/2} 20.1n {cm-d/2} 40n {cm-d/2} 40.1n {cm+d/2} 60n {cm+d/2} 60.1n {cm-d/2})
vinn inn_source 0 pwl(0 {cm-d/2} 20n {cm-d/2} 20.1n {cm+d/2} 40n {cm+d/2} 40.1n {cm-d/2} 60n {cm-d/2} 60.1n {cm+d/2})
rinp inp_source inp 1k
rinn inn_source inn 1k
cinp inp 0 1.35p
cinn inn 0 1.35p

xlatch inp inn clk out vdd vss lahsh_latch
cout out 0 5f

* measurement
.include measure/latch_decision.meas
.end
