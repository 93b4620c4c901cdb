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

.subckt lahsh_clkgen clk en cal rst strobe phi1 phi1_b phi1e phi1e_b phi1s phi1s_b phi2 phi2_b phi2f phi2f_b
+ phir phir_b latch_clk vdd vss

* power-down: en low stops the clock in its hold state, forces the calibration request, holds
* phi1e low and cuts every static path; the phase rails then rest on the keeper below
* en_b has light loads, so that it holds phi1e low before the calibration request reaches it.
xin_en en en_b vdd vss lahsh_clkgen_inv
xin_en2 en_b en_t vdd vss lahsh_clkgen_inv wn=0.84 wp=1.68 $ rail NMOS switches, a NAND and the enable delay
xin_en3 en_t en_bb vdd vss lahsh_clkgen_inv wn=0.84 wp=1.68 $ rail PMOS switch and quiet charger, about 0.1 pF

* clock and phi1e wait about 20 ns after en rises, so that the rails leave their keeper levels first
* The delay holds no static current: the RC is driven by an inverter and ends on one gate. While
* it runs, the calibration request holds phi1s and phi2f low, so a shortened first phase reaches
* only phi1 and phi2.
xen_delay_r en_t en_slow vss sky130_fd_pr__res_high_po_0p35 l=64 $ about 60 kohm
xen_delay_c en_slow vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.5 pF, 0.69 RC near 20 ns
xen_delay_clear en_slow en_b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties the delay within a few ns as en falls
xen_ready en_slow en_ready_b vdd vss lahsh_clkgen_inv
xen_ready2 en_ready_b en_ready vdd vss lahsh_clkgen_inv wn=0.84 wp=1.68 $ clock NAND and phi1e gate

* input gates
* clk sits on the upper NMOS of each NAND, so with en low a running clk only charges the stack node.
xin_clk clk en_ready ck_b vdd vss lahsh_clkgen_nand
xin_clk2 ck_b ck vdd vss lahsh_clkgen_inv wn=0.84 wp=1.68
xin_cal cal en_b request_b vdd vss lahsh_clkgen_nor
xin_cal2 request_b request vdd vss lahsh_clkgen_inv
xin_rst rst rst_b vdd vss lahsh_clkgen_inv
xin_rst2 rst_b rst_t vdd vss lahsh_clkgen_inv
xin_strobe strobe strobe_b vdd vss lahsh_clkgen_inv

* delayed clock, 10 to 14 ns behind clk
xdelay_drive clk en_t delay_drive vdd vss lahsh_clkgen_nand $ stopped high with en low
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
xquiet_charge quiet en_bb vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 0.6 uA while enabled; W=0.42 has no valid ss model at L=20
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
* en low opens the divider at both ends and in the middle, and the keeper then holds each rail a
* few hundred mV inside its supply; leakage between the rails only pulls them towards each other.
xrail_top rail_top en_bb vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ about 50 ohm, moves rail_high about 5 mV
xrail_high rail_top rail_high vss sky130_fd_pr__res_high_po_0p69 l=2 $ about 1.4 kohm
xrail_mid rail_high rail_mid vss sky130_fd_pr__res_high_po_0p69 l=32 $ about 15 kohm
xrail_cut rail_mid en_t rail_low vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 0.2 kohm against 15 kohm
xrail_low rail_low rail_bottom vss sky130_fd_pr__res_high_po_0p69 l=2 $ about 1.4 kohm
xrail_bottom rail_bottom en_t vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ about 50 ohm, moves rail_low about 5 mV

* rail keeper, diode-connected devices from vdd to vss
* With the divider open every device here runs in weak inversion on picoamperes, and each rail
* rests where the drivers' leakage meets a wide end diode, a diode drop inside its supply: 1.70 and
* 0.33 V at tt, 1.46 and 0.35 V at ss_cold, in the operating point with en low (powerdown). Right
* after entry the decoupling holds the rails near the divider's levels. Enabled, the middle devices
* see 0.5 V each and carry well under 1 nA.
xkeep_high rail_high rail_high vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ wide, so rail_high stays near vdd
xkeep_mid1 rail_high rail_high rail_keep1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long, keeps the keeper's own current at picoamperes
xkeep_mid2 rail_keep1 rail_keep1 rail_keep2 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long, keeps the keeper's own current at picoamperes
xkeep_mid3 rail_keep2 rail_keep2 rail_low vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long, keeps the keeper's own current at picoamperes
xkeep_low rail_low rail_low vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, so rail_low stays a few hundred mV above vss
xdecouple_high rail_high vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, supplies the phase edges
xdecouple_low rail_low vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, takes the charge of six switch gates

* phi1e: early track, forced high in calibration while enabled; phase falls before its complement rises
* en_b reaches xe_cal one inverter after en falls, two gates ahead of the calibration request,
* so phi1e does not rise at power-down entry. After en rises it waits for en_ready.
xe_cal cal_b en_b cal_e vdd vss lahsh_clkgen_nor
xe_ready cal_e en_ready cal_ready_b vdd vss lahsh_clkgen_nand
xe_ready2 cal_ready_b cal_ready vdd vss lahsh_clkgen_inv
xe_gate track1 cal_ready phi1e_pre vdd vss lahsh_clkgen_nor wn=0.84 wp=3.36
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
