CMFB settling around the real OTA
* OTA and bias as in use, inputs at vcmx, outputs held together by the hold-stage reset
* switch. Preset for the first 0.5 us; at 2.02 us 2 uA steps into each output, a
* common-mode disturbance that the CMFB must remove.

* supply and reference
vsupply vdd 0 {vdd}
vground vss 0 0
vreference reference 0 {vdd}
iref reference iref dc 10u
ven en 0 {vdd}

xbias iref en vss vcmx cmfb_ref trim_bias vbp vbn vtail vcasn vcasp refn refp cal_start vdd vss lahsh_bias
xota vcmx vcmx outp outn cmfb trimp trimn vbp vbn vtail vcasn vcasp refn refp vdd vss lahsh_ota

* trim DAC at mid-code 100000, bits through 1 kohm
vcode_high code_high 0 {vdd}
rtrim5 code_high trim5 1k
rtrim4 0 trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k
xtrim trim5 trim4 trim3 trim2 trim1 trim0 trim_bias trimp trimn vdd vss lahsh_trimdac

* hold stage with its reset on; bottom plates at vcm
vreset_on phir 0 {vdd}
vreset_off phir_b 0 0
xhold vcm vcm top_p top_n outp outn phir phir_b vdd vss lahsh_hold
rtop_p top_p vcmx 1k
rtop_n top_n vcmx 1k

* output loads beyond the sampling capacitors, and the disturbance
cload_p outp 0 0.35p
cload_n outn 0 0.35p
istep_p 0 outp pwl(0 0 2020n 0 2021n 2u)
istep_n 0 outn pwl(0 0 2020n 0 2021n 2u)

* common-mode reference and 10 MHz phases through bench resistors
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 100
vphi1 phi1_source 0 pulse(0 {vdd} 1.5n 100p 100p 47n 100n)
vphi1_b phi1_b_source 0 pulse({vdd} 0 1.5n 100p 100p 47n 100n)
vphi2 phi2_source 0 pulse(0 {vdd} 51.5n 100p 100p 47n 100n)
vphi2_b phi2_b_source 0 pulse({vdd} 0 51.5n 100p 100p 47n 100n)
rphi1 phi1_source phi1 100
rphi1_b phi1_b_source phi1_b 100
rphi2 phi2_source phi2 100
rphi2_b phi2_b_source phi2_b 100
vpreset preset_source 0 pwl(0 {vdd} 500n {vdd} 500.1n 0)
rpreset preset_source preset 1k

xcmfb outp outn vcm cmfb_ref cmfb phi1 phi1_b phi2 phi2_b preset vdd vss lahsh_cmfb

* measurement
.include measure/cmfb_error.meas
.end
