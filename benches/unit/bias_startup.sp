Bias start-up from enable
* en rises at 200 ns with every bias node off. Each node's settling time is
* the last time it was more than 2 mV from its value at 4 us.

* supply and reference
vsupply vdd 0 {vdd}
vground vss 0 0
vreference reference 0 {vdd}
iref reference iref dc 10u

* enable, low until 200 ns
ven en_source 0 pwl(0 0 200n 0 200.1n {vdd})
ren en_source en 1k

xbias iref en vss vcmx cmfb_ref trim_bias vbp vbn vtail vcasn vcasp refn refp cal_start vdd vss lahsh_bias

* OTA with its inputs shorted to vcmx, as in calibration
xota vcmx vcmx outp outn cmfb trimp trimn vbp vbn vtail vcasn vcasp refn refp vdd vss lahsh_ota
xload_p outp vss sky130_fd_pr__cap_mim_m3_1 W=26.5 L=26.5
xload_n outn vss sky130_fd_pr__cap_mim_m3_1 W=26.5 L=26.5

* trim DAC at mid-code 100000, bits through 1 kohm
vcode_high code_high 0 {vdd}
rtrim5 code_high trim5 1k
rtrim4 0 trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k
xtrim trim5 trim4 trim3 trim2 trim1 trim0 trim_bias trimp trimn vdd vss lahsh_trimdac

* CMFB in its preset state, as through the first cycles after enable: outputs
* on vcm, control node on cmfb_ref
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 50
vphase_high phase_high 0 {vdd}
rphi1 phase_high phi1 1k
rphi1_b 0 phi1_b 1k
rphi2 0 phi2 1k
rphi2_b phase_high phi2_b 1k
rpreset phase_high preset 1k
xcmfb outp outn vcm cmfb_ref cmfb phi1 phi1_b phi2 phi2_b preset vdd vss lahsh_cmfb

* measurement
.include measure/bias_startup.meas
.end
