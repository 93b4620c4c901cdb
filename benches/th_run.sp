Whole track-and-hold from enable, with its calibration logic
* en rises at 250 ns, between clk edges, with every bias node off. lahsh_cal runs in d_cosim and
* calibrates; full-scale levels of alternating sign are applied all along, so
* every track phase after done sees a full-scale step.
.include $ROOT/cells/lahsh_th.spice
.include $ROOT/benches/th_fixture.inc
.include $ROOT/benches/cal_cosim.inc

* enable and clock
ven en_source 0 pwl(0 0 250n 0 250.1n {vdd})
ren en_source en 1k
vclk clk_source 0 pulse(0 {vdd} 0 0.1n 0.1n 49.9n 100n)

* calibration logic
vforce force_mid 0 0
xcal clk en cmp force_mid trim5 trim4 trim3 trim2 trim1 trim0 cal rst strobe preset done vdd lahsh_cal_cosim

* input: levels alternate every cycle, moving 10 ns into each hold
vin_p vinp_source vcm_pin pulse(-0.25 0.25 60n 1n 1n 99n 200n)
vin_n vinn_source vcm_pin pulse(0.25 -0.25 60n 1n 1n 99n 200n)

* Time steps: trtol=1, as XSPICE sets it once d_cosim is in, resolves the switch
* edges while the step grows to 2 ns in quiet stretches; KLU is the solver.
.options trtol=1 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(en) v(done) v(vdd) v(vinp) v(vinn) v(voutp) v(voutn) i(vsupply)
save v(xth.vcmx) v(xth.cmfb_ref) v(xth.trim_bias) v(xth.vbp) v(xth.vbn) v(xth.vtail) v(xth.vcasn) v(xth.vcasp) v(xth.refn) v(xth.refp)
tran 0.1n 8200n 0 2n
rusage time traniter tranpoints accept rejected
let clk = v(clk)
let en = v(en)
let done = v(done)
let vdd = v(vdd)
let vind = v(vinp) - v(vinn)
let voutd = v(voutp) - v(voutn)
let idd = -i(vsupply)
let bias_vcmx = v(xth.vcmx)
let bias_cmfb_ref = v(xth.cmfb_ref)
let bias_trim_bias = v(xth.trim_bias)
let bias_vbp = v(xth.vbp)
let bias_vbn = v(xth.vbn)
let bias_vtail = v(xth.vtail)
let bias_vcasn = v(xth.vcasn)
let bias_vcasp = v(xth.vcasp)
let bias_refn = v(xth.refn)
let bias_refp = v(xth.refp)
wrdata th_run.txt clk en done vdd vind voutd idd bias_vcmx bias_cmfb_ref bias_trim_bias bias_vbp bias_vbn bias_vtail bias_vcasn bias_vcasp bias_refn bias_refp
.endc
.end
