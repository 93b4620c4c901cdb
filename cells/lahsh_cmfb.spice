* LAHSH switched-capacitor common-mode feedback

* transmission gate
.subckt lahsh_cmfb_switch a b on on_b vdd vss wn=1 wp=2
xn a on b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ sized by its capacitor
xp a on_b b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ 2x the NMOS
.ends lahsh_cmfb_switch

.subckt lahsh_cmfb outp outn vcm cmfb_ref cmfb phi1 phi1_b phi2 phi2_b preset vdd vss

* sense capacitors, MIM top plate on the high-impedance control node
xsense_p cmfb outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.2 pF; against the 71 fF of CMFB-unit gates and about 12 fF of wiring on cmfb, the node takes 0.83 of the output CM
xsense_n cmfb outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.2 pF

* refresh capacitors, bottom plate on the output side
xrefresh_p refresh_top_p refresh_bottom_p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 0.1 pF, takes 0.19 of the control-node error each cycle
xrefresh_n refresh_top_n refresh_bottom_n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 0.1 pF

* phi1: charge the refresh capacitors to vcm - cmfb_ref
* Switches are sized at ss_cold with 0.9 V on both sides, about 30 kohm, tau 3 ns with 0.1 pF.
xcharge_bottom_p refresh_bottom_p vcm phi1 phi1_b vdd vss lahsh_cmfb_switch
xcharge_top_p refresh_top_p cmfb_ref phi1 phi1_b vdd vss lahsh_cmfb_switch
xcharge_bottom_n refresh_bottom_n vcm phi1 phi1_b vdd vss lahsh_cmfb_switch
xcharge_top_n refresh_top_n cmfb_ref phi1 phi1_b vdd vss lahsh_cmfb_switch

* phi2: refresh capacitors across the sense capacitors
* Each output charges its refresh capacitor through two of these switches in every hold, and the
* differential part of that current is a load on the hold loop. At 30 kohm a switch, as in phi1,
* it left a 14 ns tail of 0.1% of the step at ss_cold; 7.5 kohm moves it under 2 ns.
xshare_bottom_p refresh_bottom_p outp phi2 phi2_b vdd vss lahsh_cmfb_switch wn=4 wp=8
xshare_top_p refresh_top_p cmfb phi2 phi2_b vdd vss lahsh_cmfb_switch wn=4 wp=8
xshare_bottom_n refresh_bottom_n outn phi2 phi2_b vdd vss lahsh_cmfb_switch wn=4 wp=8
xshare_top_n refresh_top_n cmfb phi2 phi2_b vdd vss lahsh_cmfb_switch wn=4 wp=8

* preset input inverters
xpreset1_p preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives three preset gates
xpreset1_n preset_b preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives three preset gates
xpreset2_p preset_t preset_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives three preset gates
xpreset2_n preset_t preset_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives three preset gates

* preset: outputs to vcm, control node to cmfb_ref
xpreset_p outp vcm preset_t preset_b vdd vss lahsh_cmfb_switch wn=4 wp=8
xpreset_n outn vcm preset_t preset_b vdd vss lahsh_cmfb_switch wn=4 wp=8
xpreset_cmfb cmfb cmfb_ref preset_t preset_b vdd vss lahsh_cmfb_switch

* wire load estimates
cwire_cmfb cmfb vss 5f
.ends lahsh_cmfb
