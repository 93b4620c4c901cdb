Latch offset by a slow input ramp
* The difference ramps from -40 mV to +40 mV over 200 decisions (0.4 mV each) at 0.9 V
* common mode. The offset is the difference at the first decision for inp > inn. Run
* with the mismatch models, one seed a run.

* supply
vsupply vdd 0 {vdd}
vground vss 0 0

* clock, 50 MHz, rises at 5 ns and every 20 ns after
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk clk_source clk 50

* ramped difference through 1 kohm into the 1.35 pF output loads of the OTA
vinp inp_source 0 pwl(0 0.88 4010n 0.92)
vinn inn_source 0 pwl(0 0.92 4010n 0.88)
rinp inp_source inp 1k
rinn inn_source inn 1k
cinp inp 0 1.35p
cinn inn 0 1.35p

xlatch inp inn clk out vdd vss lahsh_latch
cout out 0 5f

* measurement
.include measure/latch_offset.meas
.end
