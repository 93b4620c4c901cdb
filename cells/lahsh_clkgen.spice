* LAHSH clock generator

* inverter, size by parameter
.subckt lahsh_clkgen_inv in out vdd vss wn=0.42 wp=0.84 l=0.15
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ 2x the NMOS for equal edges
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ sized by its load
.ends lahsh_clkgen_inv

.subckt lahsh_clkgen_drive in out high low vdd vss wn=4 wp=8
xp out in high vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ 2x the NMOS for equal edges
xn out in low vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ sinks the bootstrap gate charge
.ends lahsh_clkgen_drive

.subckt lahsh_clkgen_nand a b out vdd vss wn=0.84 wp=0.84
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ parallel pull-up
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ parallel pull-up
xna out a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ stacked, 2x width
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ stacked, 2x width
.ends lahsh_clkgen_nand

.subckt lahsh_clkgen_nor a b out vdd vss wn=0.42 wp=1.68
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ stacked, 2x width
xpb out b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ stacked, 2x width
xna out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ parallel pull-down
xnb out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ parallel pull-down
.ends lahsh_clkgen_nor

.subckt lahsh_clkgen clk cal rst strobe phi1 phi1_b phi1e phi1e_b phi1s phi1s_b phi2 phi2_b phi2f phi2f_b
+ phir phir_b latch_clk vdd vss

* input inverters
xin_clk clk ck_b vdd vss lahsh_clkgen_inv
xin_clk2 ck_b ck vdd vss lahsh_clkgen_inv wn=0.84 wp=1.68
xin_cal cal request_b vdd vss lahsh_clkgen_inv
xin_cal2 request_b request vdd vss lahsh_clkgen_inv
xin_rst rst rst_b vdd vss lahsh_clkgen_inv
xin_rst2 rst_b rst_t vdd vss lahsh_clkgen_inv
xin_strobe strobe strobe_b vdd vss lahsh_clkgen_inv

* delayed clock, 10 to 14 ns behind clk
xdelay_drive clk delay_drive vdd vss lahsh_clkgen_inv
xdelay_r delay_drive delay_rc vss sky130_fd_pr__res_high_po_0p69 l=64 $ about 30 kohm
xdelay_c delay_rc vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.5 pF, 0.69 RC near 10 ns
xdelay_out delay_rc delayed vdd vss lahsh_clkgen_inv
xdelay_out2 delayed delayed_b vdd vss lahsh_clkgen_inv

* calibration request, held until the delayed clock rises
* The request of cal (cal_start of lahsh_bias, which may fall at any instant) ends the hold only
* at the next rising edge of the delayed clock, 10 to 14 ns into a track phase, so no phase is cut
* short near a clk edge. The master is driven whenever the delayed clock is low, and its keeper
* works only while it is high. The slave holds while the delayed clock is low, and a leaker clears
* it once the request has been low for 0.5 us or more, so in DC with clk low every node of the
* release is driven and its state follows cal alone.
xmaster_set hold_master request_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ overrides the keeper
xmaster_clear hold_master delayed_b master_mid vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, overrides the keeper
xmaster_clear2 master_mid request_b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, overrides the keeper
xmaster_inv hold_master hold_master_b vdd vss lahsh_clkgen_inv
xkeep_p keep_pmid hold_master_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, resolves a request at the edge
xkeep_pc hold_master delayed_b keep_pmid vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only while the delayed clock is high
xkeep_nc hold_master delayed keep_nmid vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only while the delayed clock is high
xkeep_n keep_nmid hold_master_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, resolves a request at the edge
xslave_pa slave_pmid hold_master_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocked inverter, stacked
xslave_pb hold_extend delayed_b slave_pmid vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocked inverter, stacked
xslave_nb hold_extend delayed slave_nmid vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked inverter, stacked
xslave_na slave_nmid hold_master_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked inverter, stacked
xslave_set hold_extend request_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, for little leakage while off
xslave_c hold_extend vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, droops well under 0.1 V in one clk low phase
xquiet_charge quiet vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 0.6 uA, always on; W=0.42 has no valid ss model at L=20
xquiet_reset quiet request vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties quiet while requested
xquiet_c quiet vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, quiet reaches the leaker's threshold 0.5 us or more after the request falls
xslave_leak hold_extend quiet vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the slave once quiet is up
xhold_gate request hold_extend cal_b vdd vss lahsh_clkgen_nor
xhold_t cal_b cal_t vdd vss lahsh_clkgen_inv

* track chain: early (phi1e), main (phi1), late (phi1s)
* The long inverter (l=1.5) puts 0.77 ns between phi1e and phi1s falling at tt (0.58 ns at
* ff_cold), so each top-plate switch is off before its sampling switch starts to open.
xtrack ck_b hold_done track0 vdd vss lahsh_clkgen_nor
xtrack1 track0 track1_b vdd vss lahsh_clkgen_inv
xtrack2 track1_b track1 vdd vss lahsh_clkgen_inv
xtrack3 track1 track2_b vdd vss lahsh_clkgen_inv l=1.5
xtrack4 track2_b track2 vdd vss lahsh_clkgen_inv
xtrack5 track2 track3_b vdd vss lahsh_clkgen_inv
xtrack6 track3_b track3 vdd vss lahsh_clkgen_inv

* non-overlap delay after the last track phase
* Inverters with l=1.6 set the non-overlap, 2.16 ns at tt and 1.66 ns at ff_cold.
xtrack_delay1 track3 track_delay_b vdd vss lahsh_clkgen_inv l=1.6
xtrack_delay2 track_delay_b track_done vdd vss lahsh_clkgen_inv l=1.6

* hold chain
xhold ck track_done hold0 vdd vss lahsh_clkgen_nor
xhold1 hold0 hold1_b vdd vss lahsh_clkgen_inv
xhold2 hold1_b hold1 vdd vss lahsh_clkgen_inv
xhold_delay1 hold1 hold_delay_b vdd vss lahsh_clkgen_inv l=1.6
xhold_delay2 hold_delay_b hold_done vdd vss lahsh_clkgen_inv l=1.6

* switch phase rails, about 0.14 V inside vdd and vss
* The bootstrapped switches see their phases against vdd and vss, so a phase that reached a rail
* would put the whole supply across their devices while they are off. The divider current is
* 0.1 mA. Each rail is decoupled to its own supply so that it follows supply steps.
xrail_high vdd rail_high vss sky130_fd_pr__res_high_po_0p69 l=2 $ about 1.4 kohm
xrail_mid rail_high rail_low vss sky130_fd_pr__res_high_po_0p69 l=32 $ about 15 kohm
xrail_low rail_low vss vss sky130_fd_pr__res_high_po_0p69 l=2 $ about 1.4 kohm
xdecouple_high rail_high vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, supplies the phase edges
xdecouple_low rail_low vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, takes the charge of six switch gates

* phi1e: early track, forced high in calibration; phase falls before its complement rises
xe_gate track1 cal_t phi1e_pre vdd vss lahsh_clkgen_nor wn=0.84 wp=3.36
xe_drive phi1e_pre phi1e rail_high rail_low vdd vss lahsh_clkgen_drive wn=4 wp=8 $ sinks the bootstrap gate charge
xe_drive_b phi1e phi1e_b rail_high rail_low vdd vss lahsh_clkgen_drive wn=4 wp=8 $ holds the complement against the kick of its own phase

* phi1: main track, for the CMFB
xm_drive_b track2 phi1_b vdd vss lahsh_clkgen_inv wn=1 wp=2
xm_drive phi1_b phi1 vdd vss lahsh_clkgen_inv wn=1 wp=2

* phi1s: late track, held low in calibration
xs_gate track3 cal_b phi1s_pre vdd vss lahsh_clkgen_nand wn=1.68 wp=1.68
xs_drive phi1s_pre phi1s rail_high rail_low vdd vss lahsh_clkgen_drive wn=4 wp=8 $ sinks the bootstrap gate charge
xs_drive_b phi1s phi1s_b rail_high rail_low vdd vss lahsh_clkgen_drive wn=4 wp=8 $ holds the complement against the kick of its own phase

* phi2: hold, runs in calibration
xh_drive_b hold1 phi2_b vdd vss lahsh_clkgen_inv wn=1 wp=2
xh_drive phi2_b phi2 vdd vss lahsh_clkgen_inv wn=1 wp=2

* phi2f: hold, held low in calibration
xf_gate hold1 cal_b phi2f_pre vdd vss lahsh_clkgen_nand wn=1.68 wp=1.68
xf_drive phi2f_pre phi2f rail_high rail_low vdd vss lahsh_clkgen_drive wn=4 wp=8 $ sinks the bootstrap gate charge
xf_drive_b phi2f phi2f_b rail_high rail_low vdd vss lahsh_clkgen_drive wn=4 wp=8 $ holds the complement against the kick of its own phase

* phir: rst in calibration, else phi1
xr_cal cal_t rst_t reset_cal_b vdd vss lahsh_clkgen_nand
xr_track cal_b track2 reset_track_b vdd vss lahsh_clkgen_nand
xr_gate reset_cal_b reset_track_b phir_pre vdd vss lahsh_clkgen_nand
xr_drive_b phir_pre phir_b vdd vss lahsh_clkgen_inv wn=2 wp=4 $ reset PMOS gate, 60 fF
xr_drive phir_b phir vdd vss lahsh_clkgen_inv wn=2 wp=4 $ reset NMOS gate, 30 fF

* latch clock: strobe and clk low, rises at the falling clk edge
xl_gate strobe_b ck latch_raw vdd vss lahsh_clkgen_nor
xl_drive_b latch_raw latch_raw_b vdd vss lahsh_clkgen_inv
xl_drive latch_raw_b latch_clk vdd vss lahsh_clkgen_inv wn=1 wp=2

* wire load estimates, about 60 um of route on each phase
cwire_phi1 phi1 vss 6f
cwire_phi1_b phi1_b vss 6f
cwire_phi1e phi1e vss 6f
cwire_phi1e_b phi1e_b vss 6f
cwire_phi1s phi1s vss 6f
cwire_phi1s_b phi1s_b vss 6f
cwire_phi2 phi2 vss 6f
cwire_phi2_b phi2_b vss 6f
cwire_phi2f phi2f vss 6f
cwire_phi2f_b phi2f_b vss 6f
cwire_phir phir vss 6f
cwire_phir_b phir_b vss 6f
cwire_latch_clk latch_clk vss 6f
.ends lahsh_clkgen
