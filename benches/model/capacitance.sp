Top-plate capacitances at the hold operating point
* Body of a model block. Every switch is open, the OTA is biased with its
* outputs held at vcm, and each top plate is held at vcmx through a probe
* source. Three runs drive, differentially, the bottom plates, the outputs
* and the top plates in turn (1 to 3 MHz, the first is read); the probes' current gives Cs, the coupling of a
* top plate to its own output less that to the other, and the total.
.param vdd=1.8 bottom_ac=0 output_ac=0 top_ac=0

* supply and reference
vsupply vdd 0 {vdd}
vground vss 0 0
iref vdd iref dc 10u
ven en_source 0 {vdd}
ren en_source en 1k
vlow low 0 0
vhigh high 0 {vdd}

xbias iref en vss vcmx cmfb_ref trim_bias vbp vbn vtail vcasn vcasp refn refp cal_start vdd vss lahsh_bias
xota top_n top_p voutp voutn cmfb trimp trimn vbp vbn vtail vcasn vcasp refn refp vdd vss lahsh_ota
xtrim high low low low low low trim_bias trimp trimn vdd vss lahsh_trimdac
vcmfb cmfb cmfb_ref 0

* switches open, as in the hold phase for the top plates
xsample_p vcm_level bottom_p low high vdd vss lahsh_bootstrap
xsample_n vcm_level bottom_n low high vdd vss lahsh_bootstrap
xtop_p vcmx top_p low high vdd vss lahsh_bootstrap
xtop_n vcmx top_n low high vdd vss lahsh_bootstrap
xflip_p voutp bottom_p low high vdd vss lahsh_bootstrap
xflip_n voutn bottom_n low high vdd vss lahsh_bootstrap
xhold bottom_p bottom_n top_p top_n voutp voutn low high vdd vss lahsh_hold
cwire_top_p top_p vss 4f
cwire_top_n top_n vss 4f

* drives: top plates at vcmx, bottom plates and outputs at vcm
vvcm vcm_level 0 0.9
ecopy top_copy 0 vcmx 0 1
vtop_p top_p top_copy dc 0 ac {top_ac/2}
vtop_n top_n top_copy dc 0 ac {-top_ac/2}
vbottom_p bottom_p vcm_level dc 0 ac {bottom_ac/2}
vbottom_n bottom_n vcm_level dc 0 ac {-bottom_ac/2}
voutput_p voutp vcm_level dc 0 ac {output_ac/2}
voutput_n voutn vcm_level dc 0 ac {-output_ac/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vtop_p) i(vtop_n)
alterparam bottom_ac=1
reset
ac lin 3 1meg 3meg
let current_d = i(vtop_p) - i(vtop_n)
wrdata capacitance_bottom.txt current_d
alterparam bottom_ac=0
alterparam output_ac=1
reset
ac lin 3 1meg 3meg
let current_d = i(vtop_p) - i(vtop_n)
wrdata capacitance_output.txt current_d
alterparam output_ac=0
alterparam top_ac=1
reset
ac lin 3 1meg 3meg
let current_d = i(vtop_p) - i(vtop_n)
wrdata capacitance_top.txt current_d
.endc
.end
