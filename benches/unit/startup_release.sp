Start-up hold release across one clk period
* en is high and vcmx is held at 0.3 V, below the sense of lahsh_bias, so cal_start holds the
* clock generator in its calibration state. vcmx then steps to 1.0 V at one instant of the clk
* period starting at 100 ns, once a run, and benches/post/unit_startup_release.py reads each run.

* supply, enable and reference
vsupply vdd 0 {vdd}
vground vss 0 0
iref_source vdd iref dc 10u
ven en_source 0 {vdd}
ren en_source en 1k
rcal vss cal 1k

* clk rises at 0 and every 100 ns, falls 50 ns later
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 49.9n 100n)
rclk clk_source clk 50

* vcmx below the sense until the step
.param step=100.1n
vforce force 0 pwl(0 0.3 {step} 0.3 {step+0.1n} 1.0)
rforce force vcmx 50

xbias iref en cal vcmx cmfb_ref trim_bias vbp vbn vtail vcasn vcasp refn refp cal_start vdd vss lahsh_bias
xclock clk en cal_start vss vss phi1 phi1_b phi1e phi1e_b phi1s phi1s_b phi2 phi2_b phi2f phi2f_b
+ phir phir_b latch_clk vdd vss lahsh_clkgen

* loads: top-plate, sampling and flip switches, two each
vlevel level 0 0.9
rlevel level switch_in 50
xtop_p switch_in top_p phi1e phi1e_b vdd vss lahsh_bootstrap
xtop_n switch_in top_n phi1e phi1e_b vdd vss lahsh_bootstrap
xsample_p switch_in bottom_p phi1s phi1s_b vdd vss lahsh_bootstrap
xsample_n switch_in bottom_n phi1s phi1s_b vdd vss lahsh_bootstrap
xflip_p switch_in bottom_p phi2f phi2f_b vdd vss lahsh_bootstrap
xflip_n switch_in bottom_n phi2f phi2f_b vdd vss lahsh_bootstrap
ctop_p top_p 0 1p
ctop_n top_n 0 1p
cbottom_p bottom_p 0 1p
cbottom_n bottom_n 0 1p

* loads: CMFB, reset switch, latch
xcmfb outp outn switch_in cmfb_ref cmfb phi1 phi1_b phi2 phi2_b preset vdd vss lahsh_cmfb
vpreset preset 0 0
ccmfb cmfb 0 0.5p
xhold bottom_p bottom_n top_p top_n outp outn phir phir_b vdd vss lahsh_hold
routp outp switch_in 10k
routn outn switch_in 10k
xlatch outp outn latch_clk cmp vdd vss lahsh_latch

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd) v(cal_start) v(xclock.cal_b) v(phi1s) v(phi1e) v(phi2f)

* step instants: around each clk edge, so that cal_start falls within 1 ns after it, and across both phases
compose steps values 98.9n 99.3n 99.7n 100.1n 105n 115n 125n 135n 148.9n 149.3n 149.7n 150.1n 160n 175n 190n
let count = length(steps)
let k = 0
while k < count
  let instant = steps[k]
  alterparam step = $&instant
  reset
  echo "startup_release: run $&k, vcmx steps at $&instant s"
  tran 0.1n 420n
  let clk = v(clk)
  let vdd = v(vdd)
  let request = v(cal_start)
  let let_go = v(xclock.cal_b)
  let phi1s = v(phi1s)
  let phi1e = v(phi1e)
  let phi2f = v(phi2f)
  wrdata release_$&k clk vdd request let_go phi1s phi1e phi2f
  let k = k + 1
end
echo "startup_release: $&count runs written"
.endc
.end
