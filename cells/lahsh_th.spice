* LAHSH track-and-hold macro

.subckt lahsh_th vinp vinn voutp voutn vcm iref clk en cal rst strobe preset trim5 trim4 trim3 trim2 trim1 trim0 cmp vdd vss

* bias and clocks
xbias iref en cal vcmx cmfb_ref trim_bias vbp vbn vtail vcasn vcasp refn refp cal_start vdd vss lahsh_bias
xclock clk en cal_start rst strobe phi1 phi1_b phi1e phi1e_b phi1s phi1s_b phi2 phi2_b phi2f phi2f_b phir phir_b latch_clk vdd vss lahsh_clkgen

* sampling switches, vin to bottom plates
xsample_p vinp bottom_p phi1s phi1s_b vdd vss lahsh_bootstrap
xsample_n vinn bottom_n phi1s phi1s_b vdd vss lahsh_bootstrap

* top-plate switches, vcmx to top plates; closed through calibration
xtop_p vcmx top_p phi1e phi1e_b vdd vss lahsh_bootstrap
xtop_n vcmx top_n phi1e phi1e_b vdd vss lahsh_bootstrap

* flip switches, outputs to bottom plates of the same side
xflip_p voutp bottom_p phi2f phi2f_b vdd vss lahsh_bootstrap
xflip_n voutn bottom_n phi2f phi2f_b vdd vss lahsh_bootstrap

* sampling capacitors and reset
xhold bottom_p bottom_n top_p top_n voutp voutn phir phir_b vdd vss lahsh_hold

* OTA; the top plate of the p side feeds the inverting input
xota top_n top_p voutp voutn cmfb trimp trimn vbp vbn vtail vcasn vcasp refn refp vdd vss lahsh_ota
xcmfb voutp voutn vcm cmfb_ref cmfb phi1 phi1_b phi2 phi2_b preset vdd vss lahsh_cmfb
xtrim trim5 trim4 trim3 trim2 trim1 trim0 trim_bias trimp trimn vdd vss lahsh_trimdac

* offset latch
xlatch voutp voutn latch_clk cmp vdd vss lahsh_latch

* wire load estimates
cwire_top_p top_p vss 4f $ short route, switch to OTA gate
cwire_top_n top_n vss 4f
cwire_bottom_p bottom_p vss 10f $ three switches and the capacitor
cwire_bottom_n bottom_n vss 10f
cwire_voutp voutp vss 20f $ OTA, flip, CMFB, latch and pin
cwire_voutn voutn vss 20f
cwire_vcmx vcmx vss 10f
.ends lahsh_th
