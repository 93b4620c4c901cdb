OTA open-loop AC response at the output common mode
.param vdd=1.8

* supply and reference
vsupply vdd 0 {vdd}
vground vss 0 0
iref vdd iref dc 10u
ven en_source 0 {vdd}
ren en_source en 1k
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 50

xbias iref en vss vcmx cmfb_ref trim_bias vbp vbn vtail vcasn vcasp refn refp cal_start vdd vss lahsh_bias
xota inp inn outp outn cmfb trimp trimn vbp vbn vtail vcasn vcasp refn refp vdd vss lahsh_ota

* trim DAC at mid-code 100000, bits through 1 kohm
vcode_high code_high 0 {vdd}
rtrim5 code_high trim5 1k
rtrim4 0 trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k
xtrim trim5 trim4 trim3 trim2 trim1 trim0 trim_bias trimp trimn vdd vss lahsh_trimdac

* loads: 1 pF sampling capacitor and 0.35 pF hold stage per output
xload_p outp vss sky130_fd_pr__cap_mim_m3_1 W=22.36 L=22.36
xload_n outn vss sky130_fd_pr__cap_mim_m3_1 W=22.36 L=22.36
xhold_p outp vss sky130_fd_pr__cap_mim_m3_1 W=13.23 L=13.23
xhold_n outn vss sky130_fd_pr__cap_mim_m3_1 W=13.23 L=13.23

* differential DC feedback through a 1e9 s low-pass, open loop above 1 mHz
edm dm_error 0 outp outn 0.5
rdm dm_error dm_low 1e9
cdm dm_low 0 1
einp inp_dc vcmx dm_low 0 -1
einn inn_dc vcmx dm_low 0 1
vacp inp_source inp_dc dc 0 ac 0.5
vacn inn_source inn_dc dc 0 ac -0.5
rinp inp_source inp 50
rinn inn_source inn 50

* CMFB held in its hold phase (phi2 closed, phi1 open), with a DC stand-in for
* the charge on its floating control node through 1e9 ohm: the sense
* capacitors hold the output CM less (vcm - cmfb_ref), as in the loop benches
vphase_high phase_high 0 {vdd}
rphi1 0 phi1 1k
rphi1_b phase_high phi1_b 1k
rphi2 phase_high phi2 1k
rphi2_b 0 phi2_b 1k
rpreset 0 preset 1k
xcmfb outp outn vcm cmfb_ref cmfb phi1 phi1_b phi2 phi2_b preset vdd vss lahsh_cmfb
ecmfb cmfb_dc 0 vol='v(cmfb_ref) + (v(outp) + v(outn))/2 - v(vcm)'
rcmfb cmfb_dc cmfb 1e9

.save v(outp) v(outn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1 10g
let gain = v(outp) - v(outn)
let gain_db = db(gain)
let phase_deg = 180/pi*cph(gain)
meas ac dc_gain_db find gain_db at=1
meas ac ugf find frequency when gain_db=0 fall=1
meas ac phase_ugf find phase_deg when gain_db=0 fall=1
let gbw_mhz = ugf/1e6
let pm_open_deg = 180 + phase_ugf
print gbw_mhz pm_open_deg
wrdata ota_ac.txt gain
.endc
.end
