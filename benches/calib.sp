Offset calibration from enable, one mismatch sample
* en rises at 250 ns, between clk edges, with every bias node off. A full-scale 1 MHz input runs
* through the search and stops at a zero crossing at 7 us, before done. After
* done the stage holds a zero differential input with the searched code, then
* with force_mid high from 7.42 us, in the track phase before the hold at 7.45 us, with the
* trim forced to mid-code.
* The run stops 5 ns after the rising clk edge at 7.9 us, which ends the last hold that is read.
.include $ROOT/cells/lahsh_th.spice
.include $ROOT/benches/th_fixture.inc
.include $ROOT/benches/cal_cosim.inc

* enable and clock
ven en_source 0 pwl(0 0 250n 0 250.1n {vdd})
ren en_source en 1k
vclk clk_source 0 pulse(0 {vdd} 0 0.1n 0.1n 49.9n 100n)

* calibration logic
vforce force_source 0 pwl(0 0 7420n 0 7420.1n {vdd})
rforce force_source force_mid 1k
xcal clk en cmp force_mid trim5 trim4 trim3 trim2 trim1 trim0 cal rst strobe preset done vdd lahsh_cal_cosim

* input: 1 MHz full scale during the search
bin_p vinp_source vcm_pin v = 0.25*sin(2*pi*1e6*time)*(time < 7e-6 ? 1 : 0)
bin_n vinn_source vcm_pin v = -0.25*sin(2*pi*1e6*time)*(time < 7e-6 ? 1 : 0)

* Time steps: trtol=1, as XSPICE sets it once d_cosim is in, resolves the switch
* edges while the step grows to 2 ns in quiet stretches; KLU is the solver.
.options trtol=1 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(en) v(done) v(vdd) v(force_mid) v(strobe) v(rst) v(voutp) v(voutn) v(vcm)
tran 0.1n 7905n 0 2n
rusage time traniter tranpoints accept rejected
let clk = v(clk)
let en = v(en)
let done = v(done)
let vdd = v(vdd)
let force = v(force_mid)
let strobe = v(strobe)
let rst = v(rst)
let voutd = v(voutp) - v(voutn)
let voutc = (v(voutp) + v(voutn))/2 - v(vcm)
wrdata calib.txt clk vdd en done force strobe rst voutd voutc
.endc
.end
