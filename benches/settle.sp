Hold-phase settling of the whole track-and-hold
* Trim fixed at mid-code. Ten cycles of alternating full-scale levels after
* start-up, then two holds stretched to 200 ns: the first holds -0.5 V after
* +0.5 V, the second +0.5 V after -0.5 V.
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

* clock: 20 cycles at 10 MHz, then track 50 ns, hold 200 ns, track 50 ns, hold 200 ns, one short cycle
vclk_run clk_run 0 pulse(0 {vdd} 0 0.1n 0.1n 49.9n 100n 20)
vclk_tail clk_source clk_run pwl(0 0 2000n 0 2000.1n {vdd} 2050n {vdd} 2050.1n 0 2250n 0 2250.1n {vdd}
+ 2300n {vdd} 2300.1n 0 2500n 0 2500.1n {vdd} 2550n {vdd} 2550.1n 0)

* input: levels alternate every cycle, moving 10 ns into each hold
vin_run_p in_run_p vcm_pin pulse(-0.25 0.25 60n 1n 1n 99n 200n 10)
vin_tail_p vinp_source in_run_p pwl(0 0 2060n 0 2061n 0.5 2310n 0.5 2311n 0)
vin_run_n in_run_n vcm_pin pulse(0.25 -0.25 60n 1n 1n 99n 200n 10)
vin_tail_n vinn_source in_run_n pwl(0 0 2060n 0 2061n -0.5 2310n -0.5 2311n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(en) v(vdd) v(voutp) v(voutn) v(xth.top_p) v(xth.top_n) v(xth.vcmx) v(xth.xclock.rail_high) v(xth.xclock.rail_low)

* device voltages of every bootstrapped switch
set nmos_vgs = ".msky130_fd_pr__nfet_01v8[vgs]"
set nmos_vds = ".msky130_fd_pr__nfet_01v8[vds]"
set pmos_vgs = ".msky130_fd_pr__pfet_01v8[vgs]"
set pmos_vds = ".msky130_fd_pr__pfet_01v8[vds]"
set columns = ( vdd )
* A variable's name takes in a following dot, so the dots lead the device names.
foreach switch xsample_p xsample_n xtop_p xtop_n xflip_p xflip_n
  set prefix = "@m.xth.$switch"
  foreach device .xs .xin .xground .xpgate_keep .xoff .xcascode .xpgate_pass .xpull_keep
    save $prefix$device$nmos_vgs $prefix$device$nmos_vds
    set columns = ( $columns $prefix$device$nmos_vgs $prefix$device$nmos_vds )
  end
  foreach device .xcharge .xtop .xpgate_down .xpgate_up .xpgate_top
    save $prefix$device$pmos_vgs $prefix$device$pmos_vds
    set columns = ( $columns $prefix$device$pmos_vgs $prefix$device$pmos_vds )
  end
end

tran 0.1n 2600n 0 0.2n
let clk = v(clk)
let en = v(en)
let vdd = v(vdd)
let voutd = v(voutp) - v(voutn)
let top_p = v(xth.top_p)
let top_n = v(xth.top_n)
let vcmx = v(xth.vcmx)
let rail_high = v(xth.xclock.rail_high)
let rail_low = v(xth.xclock.rail_low)
wrdata settle.txt clk en vdd voutd top_p top_n vcmx rail_high rail_low
wrdata stress.txt $columns
.endc
.end
