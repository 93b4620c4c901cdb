Clock generator phases for the hold window
* Body of a model block. 10 MHz clk through 50 ohm; each phase drives the cells
* that it drives in the track-and-hold.
.param vdd=1.8

* supply
vsupply vdd 0 {vdd}
vground vss 0 0

* clk rises at 0 and every 100 ns, falls 50 ns later
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 49.9n 100n)
rclk clk_source clk 50
vlow low 0 0
ven en_source 0 {vdd}
ren en_source en 1k
rcal low cal 1k
rrst low rst 1k
rstrobe low strobe 1k
xclock clk en cal rst strobe phi1 phi1_b phi1e phi1e_b phi1s phi1s_b phi2 phi2_b phi2f phi2f_b
+ phir phir_b latch_clk vdd vss lahsh_clkgen

* loads: top-plate, sampling and flip switches, two each, on 1 pF plates
vlevel level 0 0.9
rlevel level switch_in 50
xtop_p switch_in top_p phi1e phi1e_b vdd vss lahsh_bootstrap
xtop_n switch_in top_n phi1e phi1e_b vdd vss lahsh_bootstrap
xsample_p switch_in bottom_p phi1s phi1s_b vdd vss lahsh_bootstrap
xsample_n switch_in bottom_n phi1s phi1s_b vdd vss lahsh_bootstrap
xflip_p switch_in bottom_p phi2f phi2f_b vdd vss lahsh_bootstrap
xflip_n switch_in bottom_n phi2f phi2f_b vdd vss lahsh_bootstrap
xhold bottom_p bottom_n top_p top_n outp outn phir phir_b vdd vss lahsh_hold

* loads: CMFB with its OTA gate, about 0.5 pF, and latch
xcmfb outp outn switch_in cmfb_ref cmfb phi1 phi1_b phi2 phi2_b low vdd vss lahsh_cmfb
vcmfb_ref cmfb_ref 0 0.65
xcmfb_load cmfb vss sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
routp outp switch_in 10k
routn outn switch_in 10k
xlatch outp outn latch_clk cmp vdd vss lahsh_latch

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd) v(phi2f) v(phi1e)
tran 20p 220n
let clk = v(clk)
let vdd = v(vdd)
let phi2f = v(phi2f)
let phi1e = v(phi1e)
wrdata clock.txt clk vdd phi2f phi1e
.endc
.end
