Trim DAC codes and step
* trim_bias from one diode-connected unit carrying 0.25 uA; both outputs held at 0.3 V.

* supply
vsupply vdd 0 {vdd}
vground vss 0 0

* bias diode, a copy of the unit
xdiode trim_bias trim_bias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
ibias trim_bias 0 0.25u

* outputs held at 0.3 V, currents read from the holding sources
vtrimp trimp 0 0.3
vtrimn trimn 0 0.3

* code bits through 1 kohm
.param msb=0 lsbs=0
vb5 c5 0 {msb*vdd}
vb4 c4 0 {lsbs*vdd}
vb3 c3 0 {lsbs*vdd}
vb2 c2 0 {lsbs*vdd}
vb1 c1 0 {lsbs*vdd}
vb0 c0 0 {lsbs*vdd}
rb5 c5 b5 1k
rb4 c4 b4 1k
rb3 c3 b3 1k
rb2 c2 b2 1k
rb1 c1 b1 1k
rb0 c0 b0 1k
xdac b5 b4 b3 b2 b1 b0 trim_bias trimp trimn vdd vss lahsh_trimdac

* measurement
.include measure/trimdac_step.meas
.end
