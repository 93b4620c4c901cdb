* LAHSH boosted folded-cascode OTA

* N booster, PMOS input, regulates an NMOS cascode source near 0.3 V
.subckt lahsh_boost_n in ref out vbp vbn vcasn vdd vss
* tail
xtail common vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one fold-source unit on vbp, 10 uA gm/ID 7
* input pair, bulk at the common source
xin fold_out in common common sky130_fd_pr__pfet_01v8 W=3.4 L=0.3 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ gm/ID 13, gm 66 uS, L 0.3 for gm*ro 60
xref fold_mirror ref common common sky130_fd_pr__pfet_01v8 W=3.4 L=0.3 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ matches xin
* fold sinks
xsink_out fold_out vbn vss vss sky130_fd_pr__nfet_01v8 W=3.2 L=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ one sink unit on vbn, 10 uA gm/ID 8.5
xsink_mirror fold_mirror vbn vss vss sky130_fd_pr__nfet_01v8 W=3.2 L=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ one sink unit, 10 uA
* cascodes
xcas_out out vcasn fold_out vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 5 uA, gm/ID 11, gm*ro 40, small so the booster fold pole stays high
xcas_mirror mirror vcasn fold_mirror vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xcas_out
* mirror load
xload_mirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA, gm/ID 11, L 0.3 puts the mirror pole near 1 GHz
xload_out out mirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm*ro 64 sets the booster gain, 37 dB
* compensation
xcomp out vss sky130_fd_pr__cap_mim_m3_1 W=2.7 L=2.7 $ 15 fF, loop crossover 150 to 210 MHz over the corners
.ends lahsh_boost_n

* P booster, NMOS input, regulates a PMOS cascode source near vdd - 0.4 V
.subckt lahsh_boost_p in ref out vbp vtail vcasp vdd vss
* tail
xtail common vtail vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ one tail unit on vtail, 10 uA gm/ID 10
* input pair
xin fold_out in common vss sky130_fd_pr__nfet_01v8 W=1.2 L=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ gm/ID 15, gm 80 uS, L 0.3 for gm*ro 64
xref fold_mirror ref common vss sky130_fd_pr__nfet_01v8 W=1.2 L=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ matches xin
* fold sources
xsource_out fold_out vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one fold-source unit on vbp, 10 uA gm/ID 7
xsource_mirror fold_mirror vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one fold-source unit, 10 uA
* cascodes, bulk at source
xcas_out out vcasp fold_out fold_out sky130_fd_pr__pfet_01v8 W=1.7 L=0.18 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ 5 uA, gm/ID 12, density of the refp follower
xcas_mirror mirror vcasp fold_mirror fold_mirror sky130_fd_pr__pfet_01v8 W=1.7 L=0.18 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ 5 uA, gm/ID 12
* mirror load
xload_mirror mirror mirror vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA, gm/ID 16, Vdsat 0.1 V lets out reach 0.2 V at ss_cold
xload_out out mirror vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm*ro 123 sets the booster gain, 42 dB
* compensation
xcomp out vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 50 fF, loop crossover 120 to 205 MHz over the corners
.ends lahsh_boost_p

* Main devices, with the cascode gates and booster sense nodes brought out
.subckt lahsh_ota_core inp inn outp outn cmfb trimp trimn fold_p fold_n ngate_p ngate_n pgate_p pgate_n vbp vbn vtail vdd vss
* tail
xtail tail vtail vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=0.5 m=17 mult=17 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 17 tail units, 170 uA, gm/ID 9.5, Vdsat 0.17 V
* input pair; inp drains into the outn side
xinp fold_n inp tail vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 85 uA, gm/ID 12, gm1 1 mS for 118 MHz into 1.35 pF
xinn fold_p inn tail vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 85 uA, gm/ID 12, gm1 1 mS
* fold sources
xsource_p fold_p vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 m=23 mult=23 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 23 fold-source units, 230 uA = 1.25 tail + trim, gm/ID 7, Vdsat 0.25 V at Vsd 0.42 V
xsource_n fold_n vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 m=23 mult=23 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 23 fold-source units, 230 uA
* PMOS cascodes, bulk at source to lower Vth
xpcas_p outp pgate_p fold_p fold_p sky130_fd_pr__pfet_01v8 W=4.625 L=0.3 m=16 mult=16 ad=1.341 as=1.341 pd=9.83 ps=9.83 $ 16 fingers, 74 um, 145 uA, gm/ID 12, gm*ro 45, L 0.3 keeps the gate above 0.2 V at ss_cold
xpcas_n outn pgate_n fold_n fold_n sky130_fd_pr__pfet_01v8 W=4.625 L=0.3 m=16 mult=16 ad=1.341 as=1.341 pd=9.83 ps=9.83 $ 16 fingers, 74 um, 145 uA, gm/ID 12
* NMOS cascodes
xncas_p outp ngate_p trimp vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 m=6 mult=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 6 fingers, 24 um, 145 uA, gm/ID 12, gm*ro 81
xncas_n outn ngate_n trimn vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 m=6 mult=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 6 fingers, 24 um, 145 uA, gm/ID 12
* sinks, fixed share on vbn and common-mode share on cmfb
xsink_p trimp vbn vss vss sky130_fd_pr__nfet_01v8 W=3.2 L=2 m=11 mult=11 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 11 sink units, 110 uA, gm/ID 8.5, Vdsat 0.2 V at Vds 0.32 V
xsink_n trimn vbn vss vss sky130_fd_pr__nfet_01v8 W=3.2 L=2 m=11 mult=11 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 11 sink units, 110 uA
xcmfb_p trimp cmfb vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=1 m=4 mult=4 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 4 CMFB units, 40 uA at cmfb = cmfb_ref, L 1 keeps the load on cmfb near 75 fF
xcmfb_n trimn cmfb vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=1 m=4 mult=4 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 4 CMFB units, 40 uA
.ends lahsh_ota_core

* OTA: core and four boosters
.subckt lahsh_ota inp inn outp outn cmfb trimp trimn vbp vbn vtail vcasn vcasp refn refp vdd vss
xcore inp inn outp outn cmfb trimp trimn fold_p fold_n ngate_p ngate_n pgate_p pgate_n vbp vbn vtail vdd vss lahsh_ota_core
xboost_np trimp refn ngate_p vbp vbn vcasn vdd vss lahsh_boost_n
xboost_nn trimn refn ngate_n vbp vbn vcasn vdd vss lahsh_boost_n
xboost_pp fold_p refp pgate_p vbp vtail vcasp vdd vss lahsh_boost_p
xboost_pn fold_n refp pgate_n vbp vtail vcasp vdd vss lahsh_boost_p
.ends lahsh_ota
