Clock generator phases with their real loads
* 10 MHz clk. Normal operation to 1 us, then calibration (cal high) to 2 us with rst
* high to 1.3 us and one strobe cycle from 1.6 us. Each phase drives its real cells.

* supply
vsupply vdd 0 {vdd}
vground vss 0 0

* clk rises at 0 and every 100 ns, falls 50 ns later
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 49.9n 100n)
rclk clk_source clk 50

* controls change just after a rising clk edge, as from the calibration logic
vcal cal_source 0 pwl(0 0 1000.5n 0 1000.6n {vdd} 2000.5n {vdd} 2000.6n 0)
vrst rst_source 0 pwl(0 0 1000.5n 0 1000.6n {vdd} 1300.5n {vdd} 1300.6n 0)
vstrobe strobe_source 0 pwl(0 0 1600.5n 0 1600.6n {vdd} 1700.5n {vdd} 1700.6n 0)
rcal cal_source cal 1k
rrst rst_source rst 1k
rstrobe strobe_source strobe 1k
ven en_source 0 {vdd}
ren en_source en 1k

xclock clk en cal rst strobe phi1 phi1_b phi1e phi1e_b phi1s phi1s_b phi2 phi2_b phi2f phi2f_b
+ phir phir_b latch_clk vdd vss lahsh_clkgen

* loads: top-plate, sampling and flip switches, two each
vlevel level 0 0.9
rlevel level switch_in 50
xtop_p switch_in top_p phi1e phi1e_b vdd vss lahsh_bootstrap
xtop_n switch_in top_n phi1e phi1e_b vdd vss lahsh_bootstrap
xsample_p switch_in bottom_p phi1s phi1s_b vdd vss lahsh_bootstrap
xsample_n switch_in bottom_n phi1s phi1s_b vdd vss lahsh_bootstrap
xflip_p switch_in bottom_p phi2f phi2f_b vdd vss lahsh_bootstrap
xflip_n switch_in bottom_n phi2f phi2f_b vdd vss lahsh_bootstrap
ctop_p top_p 0 1p
ctop_n top_n 0 1p
cbottom_p bottom_p 0 1p
cbottom_n bottom_n 0 1p

* loads: CMFB, reset switch, latch
xcmfb outp outn switch_in cmfb_ref cmfb phi1 phi1_b phi2 phi2_b preset vdd vss lahsh_cmfb
vpreset preset 0 0
vcmfb_ref cmfb_ref 0 0.65
ccmfb cmfb 0 0.5p
xhold bottom_p bottom_n top_p top_n outp outn phir phir_b vdd vss lahsh_hold
routp outp switch_in 10k
routn outn switch_in 10k
xlatch outp outn latch_clk cmp vdd vss lahsh_latch

* measurement
.include measure/clkgen_phases.meas
.end
