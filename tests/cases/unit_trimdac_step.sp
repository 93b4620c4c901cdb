known trim DAC for trimdac_step
* Ideal current sources steer code x unit into trimn and (63 - code) x unit into trimp, with the
* code read from the bits of trimdac_step.sp. polarity -1 swaps the sides, and a flat DAC ignores
* the code.

.param vdd=1.8 unit=0.25u polarity=1 flat=0
.param msb=0 lsbs=0

* code bits through 1 kohm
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

* outputs held at 0.3 V
vtrimp trimp 0 0.3
vtrimn trimn 0 0.3

* ideal DAC
bcode code 0 v = (1 - {flat}) * (32*v(b5) + 16*v(b4) + 8*v(b3) + 4*v(b2) + 2*v(b1) + v(b0)) / {vdd} + {flat} * 20
rcode code 0 1meg
bn 0 trimn i = {unit} * (31.5 + {polarity} * (v(code) - 31.5))
bp 0 trimp i = {unit} * (31.5 - {polarity} * (v(code) - 31.5))

.include ../../benches/unit/measure/trimdac_step.meas
.end
