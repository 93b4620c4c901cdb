* Static hold-phase fixture for the loop benches

* supply and references
vsupply vdd 0 {vdd}
vground vss 0 0
iref_source vdd iref dc 10u
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 50

* static hold phase: clk low, enabled, not calibrating, trim at mid-code
vlow low 0 0
vhigh high 0 {vdd}
rclk low clk 50
ren high en 1k
rcal low cal 1k
rrst low rst 1k
rstrobe low strobe 1k
rpreset low preset 1k
rtrim5 high trim5 1k
rtrim4 low trim4 1k
rtrim3 low trim3 1k
rtrim2 low trim2 1k
rtrim1 low trim1 1k
rtrim0 low trim0 1k
rinp vcm vinp 50
rinn vcm vinn 50
rcmp cmp vss 1meg

* ADC load
xload_p voutp vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_n voutn vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2

xth vinp vinn voutp voutn ota_p ota_n cmfb cmfb_gate vcm iref clk en cal rst strobe preset trim5 trim4 trim3 trim2 trim1 trim0 cmp vdd vss lahsh_th_loops

* DC stand-ins for the charge on floating nodes. Each drives its node through
* 1e9 ohm, a conductance far above gmin, so it sets the operating point and is gone above a few kHz. The
* sampling capacitors put beta times the output on each top plate, and the
* CMFB's sense capacitors hold the output CM less (vcm - cmfb_ref).
etop_p top_p_dc 0 vol='v(xth.vcmx) + 0.9*(v(voutp) - v(vcm))'
etop_n top_n_dc 0 vol='v(xth.vcmx) + 0.9*(v(voutn) - v(vcm))'
rtop_p top_p_dc xth.top_p 1e9
rtop_n top_n_dc xth.top_n 1e9
ecmfb cmfb_dc 0 vol='v(xth.cmfb_ref) + (v(voutp) + v(voutn))/2 - v(vcm)'
rcmfb cmfb_dc cmfb 1e9

* The boost capacitors of the closed flip switches hold their charge only in a
* transient. Their stand-ins put the top plate 0.70 vdd above the bottom plate,
* a little below the 0.72 to 0.73 vdd that the switch stress bench shows over
* the corners, so Ron is not flattered.
eboost_p boost_p_dc 0 vol='v(xth.xflip_p.cb) + 0.70*{vdd}'
eboost_n boost_n_dc 0 vol='v(xth.xflip_n.cb) + 0.70*{vdd}'
rboost_p boost_p_dc xth.xflip_p.ct 1e9
rboost_n boost_n_dc xth.xflip_n.ct 1e9
