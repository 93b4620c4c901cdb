* LAHSH bias generator

.subckt lahsh_bias iref en cal vcmx cmfb_ref trim_bias vbp vbn vtail vcasn vcasp refn refp cal_start vdd vss
* enable inverters
xen_bn en_b en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xen_bp en_b en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xen_on en_on en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xen_op en_on en_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter

* slow release of the vcmx clamp
* The clamp lets go over a few ns while the pre-charge already drives vcmx, so its channel charge
* drains to ground and vcmx never dips below it at enable.
xen_slow_p en_b_slow en_on vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamps at once when disabled
xen_slow_n en_b_slow en_on vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 20 uA, slow fall
xen_slow_c en_b_slow vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 50 fF, fall of about 4 ns

* reference diode and its gate line
xref iref iref vss vss sky130_fd_pr__nfet_01v8 W=2.7 L=1 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ 10 uA, gm/ID 10
xref_pass iref en_on nref vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries no DC current
xfilter_nref nref vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 0.2 pF keeps supply steps off the gate line

* NMOS mirror from the reference
xn_vbp vbp nref vss vss sky130_fd_pr__nfet_01v8 W=2.7 L=1 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ 10 uA into the vbp stack
xn_vcasp vcasp nref vss vss sky130_fd_pr__nfet_01v8 W=1.35 L=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ 5 uA into the vcasp diode
xn_trim trim_bias nref vss vss sky130_fd_pr__nfet_01v8 W=2.7 L=1 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ 10 uA into forty trim units

* cascode gate references
xd_vcasp vcasp vcasp vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 5 uA, gm/ID 6, its Vsg puts the fold sources at Vsd 0.42 V
xd_vcasn vcasn vcasn vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 5 uA, gm/ID 2.7, its Vgs puts the sinks at Vds 0.32 V
xp_vcasn vcasn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA into the vcasn diode

* vbp stack: fold-source replica under its cascode, refp between them
xrs_p refp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fold-source density, 10 uA gm/ID 7, same Vsd as the fold sources
xrc_p vbp vcasp refp refp sky130_fd_pr__pfet_01v8 W=3.4 L=0.18 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ P booster cascode density

* trim unit diode
xd_trim trim_bias trim_bias vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 m=40 mult=40 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ forty copies of the trim unit, 0.25 uA each

* PMOS copies of 10 uA, cascoded so that their Vsd matches the fold sources
xp_vtail copy_vtail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fold-source density
xpc_vtail vtail vcasp copy_vtail copy_vtail sky130_fd_pr__pfet_01v8 W=3.4 L=0.18 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ P booster cascode density
xp_vbn copy_vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fold-source density
xpc_vbn vbn vcasp copy_vbn copy_vbn sky130_fd_pr__pfet_01v8 W=3.4 L=0.18 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ P booster cascode density
xp_cmfb copy_cmfb vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fold-source density
xpc_cmfb cmfb_ref vcasp copy_cmfb copy_cmfb sky130_fd_pr__pfet_01v8 W=3.4 L=0.18 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ P booster cascode density
xp_vcmx vcmx vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA into the vcmx diode

* vtail stack: tail replica under an input-device replica, so the tail Vds is copied
xrt tail_copy vtail vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ tail density, 10 uA gm/ID 10
xri vtail vcmx tail_copy vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input-pair density, 5 uA/um

* vbn stack: sink replica under its cascode, refn between them
xrs_n refn vbn vss vss sky130_fd_pr__nfet_01v8 W=3.2 L=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ sink density, 10 uA gm/ID 8.5, same Vds as the sinks
xrc_n vbn vcasn refn vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ refn = vcasn - Vgs, 0.28 to 0.37 V over the corners (th_run), the sinks' Vds

* cmfb_ref stack: CMFB-unit replica under its cascode
xcs_n cmfb_copy cmfb_ref vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ CMFB unit of the OTA, 10 uA gm/ID 8, same Vds as the sinks
xcc_n cmfb_ref vcasn cmfb_copy vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as xrc_n, so cmfb_copy sits at refn

* input common mode
xd_vcmx vcmx vcmx vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 20 uA, gm/ID 3.7, vcmx 1.03 to 1.18 V over the corners leaves the tail 80 mV of margin

* power-down clamps
xoff_nref nref en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off-state clamp, minimum size
xoff_vtail vtail en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off-state clamp, minimum size
xoff_vbn vbn en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off-state clamp, minimum size
xoff_vcasn vcasn en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off-state clamp, minimum size
xoff_cmfb cmfb_ref en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off-state clamp, minimum size
xoff_vcmx vcmx en_b_slow vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off-state clamp, minimum size
xoff_refn refn en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off-state clamp, minimum size
xoff_vbp vbp en_on vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off-state clamp, minimum size
xoff_vcasp vcasp en_on vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off-state clamp, minimum size
xoff_trim trim_bias en_on vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off-state clamp, minimum size
xoff_refp refp en_on vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off-state clamp, minimum size

* start-up hold: cal_start follows cal, and stays high until vcmx is up
* The clock generator keeps the top plates on vcmx and the flip switches open while cal_start is
* high, so no top plate is pushed below ground before the OTA and vcmx are biased.
xstart_reset vcmx_low en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets vcmx_low while disabled
xstart_source vcmx_low vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.25 uA once vbp is up
xstart_sense vcmx_low vcmx vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trips near Vth, 0.5 to 0.7 V, below vcmx's 1.03 V

* NMOS pre-charge lifts vcmx off ground at enable, before vbp falls; without it vbp couples vcmx
* about 0.5 mV below ground through the gate overlap of xp_vcmx. Its gates rise, so their edges
* kick vcmx up and never down.
xprecharge_enable precharge_mid en_on vdd vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off while disabled
xprecharge vcmx vcmx_low precharge_mid vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tens of uA into vcmx until it trips the sense

* cal_start = cal or vcmx_low
xstart_norpa start_mid cal vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=4.0 ps=4.0 $ NOR, stacked pull-up
xstart_norpb cal_start_b vcmx_low start_mid vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=4.0 ps=4.0 $ NOR, stacked pull-up
xstart_norna cal_start_b cal vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down
xstart_nornb cal_start_b vcmx_low vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down
xstart_outp cal_start cal_start_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xstart_outn cal_start cal_start_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter

* decoupling
xdecap_vcmx vcmx vss sky130_fd_pr__cap_mim_m3_1 W=40 L=40 $ about 3.2 pF holds vcmx against top-plate kicks
xdecap_cmfb cmfb_ref vss sky130_fd_pr__cap_mim_m3_1 W=15 L=15 $ about 0.5 pF against refresh-cap charging
.ends lahsh_bias
