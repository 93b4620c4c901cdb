Booster local loops of the drawn OTA, Tian probes on the positive side
* benches/booster_loop.py puts this deck behind the corner's header and the extracted OTA, and
* adds lahsh_ota_probed: the extracted OTA with each cascode gate of the positive side moved
* onto a probe (node gate_cut_n or gate_cut_p), so every wire and device capacitance of the drawn booster loops is in the loop.
.param vac_n=0 iac_n=0 vac_p=0 iac_p=0
.include $ROOT/cells/lahsh_bias.spice
.include $ROOT/cells/lahsh_trimdac.spice

* supply and reference
vsupply vdd 0 {vdd}
vground vss 0 0
iref vdd iref dc 10u
ven en_source 0 {vdd}
ren en_source en 1k
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 50

xbias iref en vss vcmx cmfb_ref trim_bias vbp vbn vtail vcasn vcasp refn refp cal_start vdd vss lahsh_bias
xota inp inn outp outn cmfb trimp trimn vbp vbn vtail vcasn vcasp refn refp vdd vss lahsh_ota_probed

* trim DAC at mid-code 100000, bits through 1 kohm
vcode_high code_high 0 {vdd}
rtrim5 code_high trim5 1k
rtrim4 0 trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k
xtrim trim5 trim4 trim3 trim2 trim1 trim0 trim_bias trimp trimn vdd vss lahsh_trimdac

* loads: 1 pF ADC input and 0.35 pF hold stage per output
xload_p outp vss sky130_fd_pr__cap_mim_m3_1 W=22.36 L=22.36
xload_n outn vss sky130_fd_pr__cap_mim_m3_1 W=22.36 L=22.36
xhold_p outp vss sky130_fd_pr__cap_mim_m3_1 W=13.23 L=13.23
xhold_n outn vss sky130_fd_pr__cap_mim_m3_1 W=13.23 L=13.23

* hold-phase feedback: 1 pF sampling capacitors flipped around the OTA, beta near 0.9
xflip_p outp inn sky130_fd_pr__cap_mim_m3_1 W=22.36 L=22.36
xflip_n outn inp sky130_fd_pr__cap_mim_m3_1 W=22.36 L=22.36

* differential DC operating point through 1e12 ohm, which the capacitors override above 1 Hz
edm dm_error 0 outp outn 0.5
rdm dm_error dm_low 1e9
cdm dm_low 0 1
einp inp_dc vcmx dm_low 0 -1
einn inn_dc vcmx dm_low 0 1
rinp inp_dc inp 1e12
rinn inn_dc inn 1e12

* stands for the charge that the clocked CMFB sets up: (output CM - vcm) x 10 onto cmfb_ref
ecm cmfb_drive 0 vol='v(cmfb_ref) + 10*((v(outp)+v(outn))/2 - v(vcm))'
rcm cmfb_drive cmfb 1e12
ccm cmfb 0 1

.save v(xota.gate_cut_n) v(xota.gate_cut_p) v.xota.vprobe_n#branch v.xota.vprobe_p#branch
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* N booster, voltage then current injection
alterparam vac_n=1
reset
ac dec 40 1k 20g
let probe_v = v(xota.gate_cut_n)
let probe_i = i(v.xota.vprobe_n)
wrdata loop_n_v.txt probe_v probe_i
alterparam vac_n=0
alterparam iac_n=1
reset
ac dec 40 1k 20g
let probe_v = v(xota.gate_cut_n)
let probe_i = i(v.xota.vprobe_n)
wrdata loop_n_i.txt probe_v probe_i

* P booster, voltage then current injection
alterparam iac_n=0
alterparam vac_p=1
reset
ac dec 40 1k 20g
let probe_v = v(xota.gate_cut_p)
let probe_i = i(v.xota.vprobe_p)
wrdata loop_p_v.txt probe_v probe_i
alterparam vac_p=0
alterparam iac_p=1
reset
ac dec 40 1k 20g
let probe_v = v(xota.gate_cut_p)
let probe_i = i(v.xota.vprobe_p)
wrdata loop_p_i.txt probe_v probe_i
echo "booster_loop: wrote loop_n_v.txt loop_n_i.txt loop_p_v.txt loop_p_i.txt"
.endc
.end
