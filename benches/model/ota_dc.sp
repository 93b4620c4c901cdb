OTA static transfer and output drive
* Body of a model block: the model bench puts the kit header and the cells in
* front. Run 1: a servo holds the differential output at each target and the
* input that it needs is read. Runs 2 and 3: outputs held at vcm, the output
* current 2 mV either side of zero gives the transconductance, and at 0.2 V
* either side the slewing current.
.param vdd=1.8 hold=0
vtarget target 0 0
vdrive drive 0 0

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

* servo to the target output, off while the outputs are held
edm dm_error 0 vol='(1-{hold})*0.5*(v(outp) - v(outn) - v(target))'
rdm dm_error dm_low 1e9
cdm dm_low 0 1
einp inp_dc vcmx vol='{hold}*v(drive)/2 - v(dm_low)'
einn inn_dc vcmx vol='v(dm_low) - {hold}*v(drive)/2'
rinp inp_dc inp 50
rinn inn_dc inn 50

* output holders: 1e-3 ohm at vcm when held, 1e12 ohm otherwise
vout_level out_level 0 0.9
rhold_p outp hold_p r='1e12 - {hold}*(1e12 - 1e-3)'
rhold_n outn hold_n r='1e12 - {hold}*(1e12 - 1e-3)'
vsense_p out_level hold_p 0
vsense_n out_level hold_n 0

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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn) i(vsense_p) i(vsense_n)
* run 1: static transfer
dc vtarget -0.8 0.8 0.02
let output_d = v(outp) - v(outn)
let input_d = v(inp) - v(inn)
wrdata ota_transfer.txt output_d input_d
* run 2: drive with the outputs held, about zero for the transconductance
alterparam hold=1
reset
dc vdrive -0.002 0.002 0.002
let input_d = v(inp) - v(inn)
let current_d = i(vsense_p) - i(vsense_n)
wrdata ota_drive.txt input_d current_d
* run 3: full drive of either sign for the slewing current
dc vdrive -0.2 0.2 0.4
let input_d = v(inp) - v(inn)
let current_d = i(vsense_p) - i(vsense_n)
wrdata ota_slew.txt input_d current_d
.endc
.end
