known clock phases for clkgen_phases
* The clk of clkgen_phases.sp and ideal phases whose edges cross half the supply at set delays
* from the clk edges (crossings at 50.05 ns + k 100 ns falling and 0.05 ns + k 100 ns rising). In
* calibration (1.0006 to 2.0006 us) phi1e is high, phi1s and phi2f are low, phir follows rst and
* latch_clk rises once, latch after the falling clk edge at 1.65 us. A dip of glitch volts
* in phi1e at 1.5 us stands for a wrong calibration level.

.param vdd=1.8
.param phi1e_fall=0.3n phi1_fall=1.0n phi1s_fall=1.1n phi2_rise=3.4n phi2f_rise=3.3n
.param phi2_fall=0.4n phi2f_fall=0.5n phi1_rise=2.6n phi1e_rise=2.5n phi1s_rise=2.7n
.param latch=0.25n glitch=0

vsupply vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 100p 100p 49.9n 100n)
vcal cal 0 pwl(0 0 1000.5n 0 1000.6n {vdd} 2000.5n {vdd} 2000.6n 0)
vrst rst 0 pwl(0 0 1000.5n 0 1000.6n {vdd} 1300.5n {vdd} 1300.6n 0)

* running phases: track phases high while clk is high, hold phases while it is low
vrun1 run1 0 pulse(0 {vdd} {phi1_rise} 100p 100p {50n + phi1_fall - phi1_rise - 100p} 100n)
vrun1e run1e 0 pulse(0 {vdd} {phi1e_rise} 100p 100p {50n + phi1e_fall - phi1e_rise - 100p} 100n)
vrun1s run1s 0 pulse(0 {vdd} {phi1s_rise} 100p 100p {50n + phi1s_fall - phi1s_rise - 100p} 100n)
vrun2 run2 0 pulse(0 {vdd} {50n + phi2_rise} 100p 100p {50n + phi2_fall - phi2_rise - 100p} 100n)
vrun2f run2f 0 pulse(0 {vdd} {50n + phi2f_rise} 100p 100p {50n + phi2f_fall - phi2f_rise - 100p} 100n)
vdip dip 0 pwl(0 0 1500n 0 1500.1n {glitch} 1501n {glitch} 1501.1n 0)

* phases, with their calibration levels
bphi1 phi1 0 v = v(run1)
bphi2 phi2 0 v = v(run2)
bphi1e phi1e 0 v = v(cal) > {vdd / 2} ? {vdd} - v(dip) : v(run1e)
bphi1s phi1s 0 v = v(cal) > {vdd / 2} ? 0 : v(run1s)
bphi2f phi2f 0 v = v(cal) > {vdd / 2} ? 0 : v(run2f)
vphir phir 0 pwl(0 0 1001n 0 1001.1n {vdd} 1301n {vdd} 1301.1n 0)
vlatch latch_clk 0 pwl(0 0 {1650n + latch} 0 {1650.1n + latch} {vdd} {1652n + latch} {vdd} {1652.1n + latch} 0)

* complements
bphi1_b phi1_b 0 v = {vdd} - v(phi1)
bphi1e_b phi1e_b 0 v = {vdd} - v(phi1e)
bphi1s_b phi1s_b 0 v = {vdd} - v(phi1s)
bphi2_b phi2_b 0 v = {vdd} - v(phi2)
bphi2f_b phi2f_b 0 v = {vdd} - v(phi2f)
bphir_b phir_b 0 v = {vdd} - v(phir)

.include ../../benches/unit/measure/clkgen_phases.meas
.end
