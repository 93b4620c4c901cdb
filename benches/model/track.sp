Track phase: sampling delay against level, and sampled noise
* Body of a model block. The track-and-hold's blocks held statically in the
* track phase. sampled is the top plates' differential charge over Cs:
* (top - bottom) + top_share x top on each side, with top_share the top plate's
* other capacitance over Cs. AC runs at 4.9 MHz give the delay
* of sampled from a differential input at each level (the p side at vcm +
* level, the n side at vcm - level; vcmx carries no differential current); a
* .noise run at level 0 gives the charge noise that the top-plate switches sample.
.include $ROOT/benches/th_loops.inc
.param level=0

* supply and references
vsupply vdd 0 {vdd}
vground vss 0 0
iref_source vdd iref dc 10u
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 50

* static track phase: clk high, enabled, not calibrating, trim at mid-code
vlow low 0 0
vhigh high 0 {vdd}
rclk high clk 50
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
rcmp cmp vss 1meg

* input through 50 ohm on each side, a unit differential AC
vsignal_p signal_p 0 dc {0.9 + level} ac 0.5
vsignal_n signal_n 0 dc {0.9 - level} ac 0.5 180
rinp signal_p vinp 50
rinn signal_n vinn 50

* ADC load
xload_p voutp vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_n voutn vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2

xth vinp vinn voutp voutn ota_p ota_n cmfb cmfb_gate vcm iref clk en cal rst strobe preset trim5 trim4 trim3 trim2 trim1 trim0 cmp vdd vss lahsh_th_loops
vshort_p voutp ota_p 0
vshort_n voutn ota_n 0
vcmfb_short cmfb_gate cmfb 0

* DC stand-ins through 1e9 ohm, gone above a few kHz: the CMFB's sense
* capacitors hold the output CM less (vcm - cmfb_ref), and the boost capacitors
* of the closed sampling and top-plate switches put their top plates 0.70 vdd
* above their bottom plates, as in the loop benches
ecmfb cmfb_dc 0 vol='v(xth.cmfb_ref) + (v(voutp) + v(voutn))/2 - v(vcm)'
rcmfb cmfb_dc cmfb 1e9
eboost_sample_p boost_sample_p_dc 0 vol='v(xth.xsample_p.cb) + 0.70*{vdd}'
eboost_sample_n boost_sample_n_dc 0 vol='v(xth.xsample_n.cb) + 0.70*{vdd}'
eboost_top_p boost_top_p_dc 0 vol='v(xth.xtop_p.cb) + 0.70*{vdd}'
eboost_top_n boost_top_n_dc 0 vol='v(xth.xtop_n.cb) + 0.70*{vdd}'
rboost_sample_p boost_sample_p_dc xth.xsample_p.ct 1e9
rboost_sample_n boost_sample_n_dc xth.xsample_n.ct 1e9
rboost_top_p boost_top_p_dc xth.xtop_p.ct 1e9
rboost_top_n boost_top_n_dc xth.xtop_n.ct 1e9

* The clock generator's start-up release is a flip-flop that keeps its state
* while clk is high, so a nodeset alone left some operating points in the
* calibration state. 1 kohm holds its master in the released state against the
* weak keeper; the node is digital and carries no signal.
rsteer xth.xclock.hold_master 0 1k

* sampled charge over Cs, differential
esampled sampled 0 vol='v(xth.top_p) - v(xth.bottom_p) - v(xth.top_n) + v(xth.bottom_n) + {top_share}*(v(xth.top_p) - v(xth.top_n))'

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* noise first: plots share one counter, so noise1 is the first noise run
noise v(sampled) vsignal_p dec 20 1k 100g 1
setplot noise1
wrdata track_noise.txt onoise_spectrum onoise_rcmfb onoise_rboost_sample_p onoise_rboost_sample_n onoise_rboost_top_p onoise_rboost_top_n
foreach value -0.3 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.3
  alterparam level = $value
  reset
  ac lin 3 4.9meg 5.1meg
  let sampled_d = v(sampled)
  * a variable name takes in a following dot, so the file has no extension
  wrdata track_level_$value sampled_d
end
.endc
.end
