CMFB settling with a transistor stand-in for the OTA
* Each output is a PMOS source into an NMOS sink copy driven by cmfb, with the 1.35 pF
* load of the hold stage. Preset for the first 0.5 us; at 2.02 us the PMOS sources step
* by 2 uA (5%), a common-mode disturbance that the CMFB must remove.

* supply
vsupply vdd 0 {vdd}
vground vss 0 0

* references through bench resistors
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 100
ireference_n vdd cmfb_ref 10u
xreference cmfb_ref cmfb_ref vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
ccmfb_ref cmfb_ref 0 0.5p

* PMOS sources, 40 uA each, stepped by 2 uA
xsource_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
isource pbias 0 40u
xsource_p outp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource_n outn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
istep_p vdd outp pwl(0 0 2020n 0 2021n 2u)
istep_n vdd outn pwl(0 0 2020n 0 2021n 2u)

* NMOS sinks on cmfb, four copies of the reference each
xsink_p outp cmfb vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 m=4 ad=0.928 as=0.928 pd=6.98 ps=6.98
xsink_n outn cmfb vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 m=4 ad=0.928 as=0.928 pd=6.98 ps=6.98

* loads: 1 pF sampling capacitor and 0.35 pF of hold-stage parasitics per side
xload_p outp vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xload_n outn vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
cparasitic_p outp 0 0.35p
cparasitic_n outn 0 0.35p

* 10 MHz phases, 1.5 ns non-overlap, 100 ps edges, through 100 ohm
vphi1 phi1_source 0 pulse(0 {vdd} 1.5n 100p 100p 47n 100n)
vphi1_b phi1_b_source 0 pulse({vdd} 0 1.5n 100p 100p 47n 100n)
vphi2 phi2_source 0 pulse(0 {vdd} 51.5n 100p 100p 47n 100n)
vphi2_b phi2_b_source 0 pulse({vdd} 0 51.5n 100p 100p 47n 100n)
rphi1 phi1_source phi1 100
rphi1_b phi1_b_source phi1_b 100
rphi2 phi2_source phi2 100
rphi2_b phi2_b_source phi2_b 100
vpreset preset_source 0 pwl(0 {vdd} 500n {vdd} 500.1n 0)
rpreset preset_source preset 1k

xcmfb outp outn vcm cmfb_ref cmfb phi1 phi1_b phi2 phi2_b preset vdd vss lahsh_cmfb

* measurement
.include measure/cmfb_error.meas
.end
