Hold-stage reset switch
* On-resistance of the output reset with both outputs near 0.9 V.

* supply
vsupply vdd 0 {vdd}
vground vss 0 0

* reset phase on
vphir phir 0 {vdd}
vphir_b phir_b 0 0

* outn swept over the output range, test current from outp to outn
voutn outn 0 0.9
itest 0 outp 10u
rbleed outp outn 1g

* sampling capacitors grounded on the bottom plates
vbottom bottom 0 0.9
xhold bottom bottom top_p top_n outp outn phir phir_b vdd vss lahsh_hold
rtop_p top_p 0 1g
rtop_n top_n 0 1g

* measurement
.include measure/hold_reset.meas
.end
