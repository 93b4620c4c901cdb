Short transistor hold of the whole track-and-hold, for the model's agreement
* Body of the model_agree bench: benches/model_agree.py puts the kit header and
* the cells in front. Trim fixed at mid-code, no search. Ten cycles of
* alternating full-scale levels after enable, then six measured samples of
* both signs at two levels: +0.5, -0.5, +0.25, -0.25, +0.5, -0.5 V.
.include $ROOT/cells/lahsh_th.spice
.include $ROOT/benches/th_fixture.inc

* controls: enabled, preset for the first 0.5 us, not calibrating
ven en_source 0 pwl(0 0 10n 0 10.1n {vdd})
ren en_source en 1k
vpreset preset_source 0 pwl(0 {vdd} 500n {vdd} 500.1n 0)
rpreset preset_source preset 1k
vcal cal_source 0 0
rcal cal_source cal 1k
vrst rst_source 0 0
rrst rst_source rst 1k
vstrobe strobe_source 0 0
rstrobe strobe_source strobe 1k
vtrim_high trim_high 0 {vdd}
vtrim_low trim_low 0 0
rtrim5 trim_high trim5 1k
rtrim4 trim_low trim4 1k
rtrim3 trim_low trim3 1k
rtrim2 trim_low trim2 1k
rtrim1 trim_low trim1 1k
rtrim0 trim_low trim0 1k
rcmp cmp vss 1meg

* clock at 10 MHz: track while high, hold from each falling edge
vclk clk_source 0 pulse(0 {vdd} 0 0.1n 0.1n 49.9n 100n)

* input: alternating levels to 1060 ns, then the measured levels, each moving 10 ns into a hold;
* a pulse ends on its first level, so each tail adds 0.25 V to the p side's -0.25 V
vin_run_p in_run_p vcm_pin pulse(-0.25 0.25 60n 1n 1n 99n 200n 5)
vin_tail_p vinp_source in_run_p pwl(0 0 1060n 0 1061n 0.5 1160n 0.5 1161n 0 1260n 0 1261n 0.375
+ 1360n 0.375 1361n 0.125 1460n 0.125 1461n 0.5 1560n 0.5 1561n 0)
vin_run_n in_run_n vcm_pin pulse(0.25 -0.25 60n 1n 1n 99n 200n 5)
vin_tail_n vinn_source in_run_n pwl(0 0 1060n 0 1061n -0.5 1160n -0.5 1161n 0 1260n 0 1261n -0.375
+ 1360n -0.375 1361n -0.125 1460n -0.125 1461n -0.5 1560n -0.5 1561n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd) v(vinp) v(vinn) v(voutp) v(voutn)
tran 0.1n 1705n 0 0.2n
let clk = v(clk)
let vdd = v(vdd)
let vind = v(vinp) - v(vinn)
let voutd = v(voutp) - v(voutn)
wrdata hold.txt clk vdd vind voutd
.endc
.end
