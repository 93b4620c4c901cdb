* Track-and-hold with its loops brought out
* Wired as lahsh_th, except that the OTA outputs (ota_p, ota_n) and the OTA's
* common-mode input (cmfb_gate) are ports apart from the nets that they drive,
* so that a bench can break the hold loop or the CMFB loop with a probe.

.subckt lahsh_th_loops vinp vinn voutp voutn ota_p ota_n cmfb cmfb_gate vcm iref clk en cal rst strobe preset trim5 trim4 trim3 trim2 trim1 trim0 cmp vdd vss

* bias and clocks
xbias iref en cal vcmx cmfb_ref trim_bias vbp vbn vtail vcasn vcasp refn refp cal_start vdd vss lahsh_bias
xclock clk en cal_start rst strobe phi1 phi1_b phi1e phi1e_b phi1s phi1s_b phi2 phi2_b phi2f phi2f_b phir phir_b latch_clk vdd vss lahsh_clkgen

* switches
xsample_p vinp bottom_p phi1s phi1s_b vdd vss lahsh_bootstrap
xsample_n vinn bottom_n phi1s phi1s_b vdd vss lahsh_bootstrap
xtop_p vcmx top_p phi1e phi1e_b vdd vss lahsh_bootstrap
xtop_n vcmx top_n phi1e phi1e_b vdd vss lahsh_bootstrap
xflip_p voutp bottom_p phi2f phi2f_b vdd vss lahsh_bootstrap
xflip_n voutn bottom_n phi2f phi2f_b vdd vss lahsh_bootstrap

* capacitors, OTA, CMFB, trim and latch
xhold bottom_p bottom_n top_p top_n voutp voutn phir phir_b vdd vss lahsh_hold
xota top_n top_p ota_p ota_n cmfb_gate trimp trimn vbp vbn vtail vcasn vcasp refn refp vdd vss lahsh_ota
xcmfb voutp voutn vcm cmfb_ref cmfb phi1 phi1_b phi2 phi2_b preset vdd vss lahsh_cmfb
xtrim trim5 trim4 trim3 trim2 trim1 trim0 trim_bias trimp trimn vdd vss lahsh_trimdac
xlatch voutp voutn latch_clk cmp vdd vss lahsh_latch

* wire load estimates, as in lahsh_th
cwire_top_p top_p vss 4f
cwire_top_n top_n vss 4f
cwire_bottom_p bottom_p vss 10f
cwire_bottom_n bottom_n vss 10f
cwire_voutp voutp vss 20f
cwire_voutn voutn vss 20f
cwire_vcmx vcmx vss 10f
.ends lahsh_th_loops
