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

.save v(outp) v(outn) v(vcm) v(cmfb) v(cmfb_ref)
.control
set num_threads=1
tran 0.1n 3u
let cm_error = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3
meas tran error_before find cm_error at=2000n
meas tran error_peak max cm_error from=2000n to=3000n
meas tran error_cycle1 find cm_error at=2100n
meas tran error_cycle2 find cm_error at=2200n
meas tran error_cycle3 find cm_error at=2300n
meas tran error_cycle5 find cm_error at=2500n
meas tran error_cycle9 find cm_error at=2900n
echo "cm_error_before_mv = $&error_before"
echo "cm_error_peak_mv = $&error_peak"
echo "cm_error_cycle1_mv = $&error_cycle1"
echo "cm_error_cycle2_mv = $&error_cycle2"
echo "cm_error_cycle3_mv = $&error_cycle3"
echo "cm_error_cycle5_mv = $&error_cycle5"
echo "cm_error_cycle9_mv = $&error_cycle9"
.endc
.end
