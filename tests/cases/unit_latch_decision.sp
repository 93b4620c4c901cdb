known latch decisions for latch_decision
* The clock of latch_decision.sp and an ideal output that follows the sign of the input at each
* rising edge. Its falling delay is fall0 + fall1 cm and its rising delay rise0 + rise1 cm, so
* the three settings of cm in the measurement give three pairs; polarity -1 inverts the output.

.param cm=0.9 d=1m
.param vdd=1.8 fall0=0.2n fall1=0.5n rise0=1.0n rise1=-0.4n polarity=1
.param fall={fall0 + fall1 * cm} rise={rise0 + rise1 * cm}

vsupply vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)

* decision +d at 5 ns, -d at 25 ns, +d at 45 ns, -d at 65 ns; edges cross half at 5.05 ns + k 20 ns
vdecision decision 0 pwl(0 0 {5.05n + rise - 50p} 0 {5.05n + rise + 50p} {vdd}
+ {25.05n + fall - 50p} {vdd} {25.05n + fall + 50p} 0 {45.05n + rise - 50p} 0 {45.05n + rise + 50p} {vdd}
+ {65.05n + fall - 50p} {vdd} {65.05n + fall + 50p} 0)
bout out 0 v = {polarity} > 0 ? v(decision) : {vdd} - v(decision)

.include ../../benches/unit/measure/latch_decision.meas
.end
