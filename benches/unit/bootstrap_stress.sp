Bootstrapped switch stress, boost and turn-off order
* The clock generator drives the switches as in use: a top-plate pair at vcmx on phi1e, a sampling
* pair with a full-scale input on phi1s and a flip pair on phi2f, all on the same bottom plates.

* supply
vsupply vdd 0 {vdd}
vground vss 0 0

* 10 MHz clk through 50 ohm; track from 20 ns, hold from 70 ns in every 100 ns
vclk clk_source 0 pulse(0 {vdd} 20n 100p 100p 49.9n 100n)
rclk clk_source clk 50
vcontrol control 0 0
ven en_source 0 {vdd}
ren en_source en 1k
xclock clk en control control control phi1 phi1_b phi1e phi1e_b phi1s phi1s_b phi2 phi2_b phi2f phi2f_b
+ phir phir_b latch_clk vdd vss lahsh_clkgen

* input 0.9 V +- 0.25 V through 50 ohm
vsignal signal 0 sin(0.9 0.25 1.37e6)
rsignal signal in 50
xsample in bottom phi1s phi1s_b vdd vss lahsh_bootstrap
xsample_partner in partner_bottom phi1s phi1s_b vdd vss lahsh_bootstrap

* top-plate switches at vcmx: 1.18 V, the top of its range over the corners, behind the 13 kohm
* of the bias diode and its 3.2 pF
vlevel level 0 1.18
rlevel level vcmx 13k
cdecouple vcmx 0 3.2p
xtop vcmx top phi1e phi1e_b vdd vss lahsh_bootstrap
xtop_partner vcmx partner_top phi1e phi1e_b vdd vss lahsh_bootstrap

* flip switches from an output held at 0.9 V
voutput output_level 0 0.9
routput output_level output 50
xflip output bottom phi2f phi2f_b vdd vss lahsh_bootstrap
xflip_partner output partner_bottom phi2f phi2f_b vdd vss lahsh_bootstrap

* sampling capacitors
xcap top bottom sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcap_partner partner_top partner_bottom sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* operating point guess: boost capacitors charged, as after an off phase
* Without it the operating point needs true gmin stepping at ss_hot.
.nodeset v(xsample.ct)={vdd} v(xsample.gp)={vdd} v(xsample_partner.ct)={vdd} v(xsample_partner.gp)={vdd} v(xtop.ct)={vdd} v(xtop.gp)={vdd} v(xtop_partner.ct)={vdd} v(xtop_partner.gp)={vdd}
+ v(xflip.ct)={vdd} v(xflip.gp)={vdd} v(xflip_partner.ct)={vdd} v(xflip_partner.gp)={vdd}

* measurement
.include measure/bootstrap_stress.meas
.end
