Sampling network: charge left on the top plates at each level
* Body of a model block. The blocks of the track-and-hold as in use, less the
* flip switches, with the output reset held closed so that the OTA stays
* balanced. The model reads the top plates' charge as phi1s falls, once the
* top-plate switches are open and before the input switches open. Trim at
* mid-code. Ten cycles of alternating full-scale levels, then five sampled
* levels: +0.5, -0.5, +0.25, -0.25 and 0 V.
.param vdd=1.8

* supply and references
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.05
vground vss 0 0
iref_source vdd iref dc 10u
vvcm vcm_pin 0 0.9
rvcm vcm_pin vcm 50

* controls: enabled at 10 ns, preset for 0.5 us, not calibrating, reset held closed
vlow low 0 0
vhigh high 0 {vdd}
ven en_source 0 pwl(0 0 10n 0 10.1n {vdd})
ren en_source en 1k
vpreset preset_source 0 pwl(0 {vdd} 500n {vdd} 500.1n 0)
rpreset preset_source preset 1k
rcal low cal 1k
rrst low rst 1k
rstrobe low strobe 1k
rreset high reset 1k
rreset_b low reset_b 1k

* clock at 10 MHz through 50 ohm: track while high
vclk clk_source 0 pulse(0 {vdd} 0 0.1n 0.1n 49.9n 100n)
rclk clk_source clk 50

* input through 50 ohm on each side; levels move 10 ns into each hold, and a
* pulse ends on its first level, so each tail adds 0.25 V to the p side's -0.25 V
vin_run_p in_run_p vcm_pin pulse(-0.25 0.25 60n 1n 1n 99n 200n 5)
vin_tail_p vinp_source in_run_p pwl(0 0 1060n 0 1061n 0.5 1160n 0.5 1161n 0 1260n 0 1261n 0.375
+ 1360n 0.375 1361n 0.125 1460n 0.125 1461n 0.25)
vin_run_n in_run_n vcm_pin pulse(0.25 -0.25 60n 1n 1n 99n 200n 5)
vin_tail_n vinn_source in_run_n pwl(0 0 1060n 0 1061n -0.5 1160n -0.5 1161n 0 1260n 0 1261n -0.375
+ 1360n -0.375 1361n -0.125 1460n -0.125 1461n -0.25)
rinp vinp_source vinp 50
rinn vinn_source vinn 50

* blocks
xbias iref en cal vcmx cmfb_ref trim_bias vbp vbn vtail vcasn vcasp refn refp cal_start vdd vss lahsh_bias
xclock clk en cal_start rst strobe phi1 phi1_b phi1e phi1e_b phi1s phi1s_b phi2 phi2_b phi2f phi2f_b phir phir_b latch_clk vdd vss lahsh_clkgen
xsample_p vinp bottom_p phi1s phi1s_b vdd vss lahsh_bootstrap
xsample_n vinn bottom_n phi1s phi1s_b vdd vss lahsh_bootstrap
xtop_p vcmx top_p phi1e phi1e_b vdd vss lahsh_bootstrap
xtop_n vcmx top_n phi1e phi1e_b vdd vss lahsh_bootstrap
xhold bottom_p bottom_n top_p top_n voutp voutn reset reset_b vdd vss lahsh_hold
xota top_n top_p voutp voutn cmfb trimp trimn vbp vbn vtail vcasn vcasp refn refp vdd vss lahsh_ota
xcmfb voutp voutn vcm cmfb_ref cmfb phi1 phi1_b phi2 phi2_b preset vdd vss lahsh_cmfb
xtrim high low low low low low trim_bias trimp trimn vdd vss lahsh_trimdac
xlatch voutp voutn latch_clk cmp vdd vss lahsh_latch
rcmp cmp vss 1meg

* ADC load and wire estimates, as in the track-and-hold
xload_p voutp vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_n voutn vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
cwire_top_p top_p vss 4f
cwire_top_n top_n vss 4f
cwire_bottom_p bottom_p vss 10f
cwire_bottom_n bottom_n vss 10f
cwire_voutp voutp vss 20f
cwire_voutn voutn vss 20f
cwire_vcmx vcmx vss 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd) v(vinp) v(vinn) v(phi1s) v(top_p) v(top_n) v(bottom_p) v(bottom_n)
tran 0.1n 1560n 0 0.2n
let clk = v(clk)
let vdd = v(vdd)
let vind = v(vinp) - v(vinn)
let phi1s = v(phi1s)
let top_p = v(top_p)
let top_n = v(top_n)
let bottom_p = v(bottom_p)
let bottom_n = v(bottom_n)
wrdata sampler.txt clk vdd vind phi1s top_p top_n bottom_p bottom_n
.endc
.end
