Bootstrapped switch current while off, and bottom-plate order
* The clock generator drives the switches as in use, each loaded by its neighbours as in the unit
* bench bootstrap_stress: a top-plate pair at vcmx on phi1e, a sampling pair with a full-scale
* input on phi1s and a flip pair on phi2f, all on the same bottom plates. Each switch takes vdd
* through its own 0 V source. Six clk cycles, then a hold and a track phase stretched to 250 ns:
* in a 10 MHz off phase the recharge of the boost capacitor and of the well junctions, through the
* body resistance of the models, still draws tenths of a uA at its end. The post script
* (benches/post/bootstrap_off.py) reads the currents at the end of the stretched phases and the
* order at the five falling clk edges from 170 to 570 ns.

* supply
vsupply vdd 0 {vdd}
vground vss 0 0

* supply of each switch, for its current
vfeed_sample vdd vdd_sample 0
vfeed_sample_partner vdd vdd_sample_partner 0
vfeed_top vdd vdd_top 0
vfeed_top_partner vdd vdd_top_partner 0
vfeed_flip vdd vdd_flip 0
vfeed_flip_partner vdd vdd_flip_partner 0

* 10 MHz clk through 50 ohm, track from 20 ns and hold from 70 ns in every 100 ns; then track from
* 620 ns, hold from 670 ns, track from 920 ns, hold from 1170 ns
vclk_run clk_run 0 pulse(0 {vdd} 20n 100p 100p 49.9n 100n 6)
vclk_tail clk_source clk_run pwl(0 0 620n 0 620.1n {vdd} 670n {vdd} 670.1n 0 920n 0 920.1n {vdd} 1170n {vdd} 1170.1n 0)
rclk clk_source clk 50
vcontrol control 0 0
ven en_source 0 {vdd}
ren en_source en 1k
xclock clk en control control control phi1 phi1_b phi1e phi1e_b phi1s phi1s_b phi2 phi2_b phi2f phi2f_b
+ phir phir_b latch_clk vdd vss lahsh_clkgen

* input 0.9 V +- 0.25 V through 50 ohm
vsignal signal 0 sin(0.9 0.25 1.37e6)
rsignal signal in 50
xsample in bottom phi1s phi1s_b vdd_sample vss lahsh_bootstrap
xsample_partner in partner_bottom phi1s phi1s_b vdd_sample_partner vss lahsh_bootstrap

* top-plate switches at vcmx: 1.18 V, the top of its range over the corners, behind the 13 kohm
* of the bias diode and its 3.2 pF
vlevel level 0 1.18
rlevel level vcmx 13k
cdecouple vcmx 0 3.2p
xtop vcmx top phi1e phi1e_b vdd_top vss lahsh_bootstrap
xtop_partner vcmx partner_top phi1e phi1e_b vdd_top_partner vss lahsh_bootstrap

* flip switches from an output held at 0.9 V
voutput output_level 0 0.9
routput output_level output 50
xflip output bottom phi2f phi2f_b vdd_flip vss lahsh_bootstrap
xflip_partner output partner_bottom phi2f phi2f_b vdd_flip_partner vss lahsh_bootstrap

* sampling capacitors
xcap top bottom sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcap_partner partner_top partner_bottom sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* operating point guess: boost capacitors charged, as after an off phase
.nodeset v(xsample.ct)={vdd} v(xsample.gp)={vdd} v(xsample_partner.ct)={vdd} v(xsample_partner.gp)={vdd} v(xtop.ct)={vdd} v(xtop.gp)={vdd} v(xtop_partner.ct)={vdd} v(xtop_partner.gp)={vdd}
+ v(xflip.ct)={vdd} v(xflip.gp)={vdd} v(xflip_partner.ct)={vdd} v(xflip_partner.gp)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd) v(in) v(phi1e) v(phi1s) v(phi2f) v(xsample.g)
save @m.xtop.xs.msky130_fd_pr__nfet_01v8[vgs] @m.xtop.xs.msky130_fd_pr__nfet_01v8[vth]
save i(vfeed_sample) i(vfeed_sample_partner) i(vfeed_top) i(vfeed_top_partner) i(vfeed_flip) i(vfeed_flip_partner)
tran 20p 1180n

* record: phases, currents from vdd, top-plate drive and sampling boost
let clk = v(clk)
let vdd = v(vdd)
let phi1e = v(phi1e)
let phi1s = v(phi1s)
let phi2f = v(phi2f)
let sample_current = i(vfeed_sample)
let sample_partner_current = i(vfeed_sample_partner)
let top_current = i(vfeed_top)
let top_partner_current = i(vfeed_top_partner)
let flip_current = i(vfeed_flip)
let flip_partner_current = i(vfeed_flip_partner)
let top_drive = @m.xtop.xs.msky130_fd_pr__nfet_01v8[vgs] - @m.xtop.xs.msky130_fd_pr__nfet_01v8[vth]
let sample_boost = v(xsample.g) - v(in)
wrdata bootstrap_off.txt clk vdd phi1e phi1s phi2f sample_current sample_partner_current top_current top_partner_current flip_current flip_partner_current top_drive sample_boost
.endc
.end
