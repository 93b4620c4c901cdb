Bootstrapped switch stress at the end of a calibration
* Controls as lahsh_cal drives them, trim fixed at mid-code: cal high from enable until 0.3 ns
* after the rising clk edge of 6800 ns (68 cycles), then five cycles of full-scale levels.
.include $ROOT/cells/lahsh_th.spice
.include $ROOT/benches/th_fixture.inc

* enable and preset
ven en_source 0 pwl(0 0 10n 0 10.1n {vdd})
ren en_source en 1k
vpreset preset_source 0 pwl(0 {vdd} 1000.3n {vdd} 1000.4n 0)
rpreset preset_source preset 1k

* calibration: two synchroniser cycles, 16 waiting, 6 bits of 8, 2 final
vcal cal_source 0 pwl(0 {vdd} 6800.3n {vdd} 6800.4n 0)
rcal cal_source cal 1k

* output reset: waiting, the first 2 cycles of each bit, and the final 2
vrst rst_source 0 pwl(0 {vdd} 2000.3n {vdd} 2000.4n 0
+ 2600.3n 0 2600.4n {vdd} 2800.3n {vdd} 2800.4n 0
+ 3400.3n 0 3400.4n {vdd} 3600.3n {vdd} 3600.4n 0
+ 4200.3n 0 4200.4n {vdd} 4400.3n {vdd} 4400.4n 0
+ 5000.3n 0 5000.4n {vdd} 5200.3n {vdd} 5200.4n 0
+ 5800.3n 0 5800.4n {vdd} 6000.3n {vdd} 6000.4n 0
+ 6600.3n 0 6600.4n {vdd} 6800.3n {vdd} 6800.4n 0)
rrst rst_source rst 1k

* latch strobe: the last cycle of each bit
vstrobe strobe_source 0 pwl(0 0 2500.3n 0 2500.4n {vdd} 2600.3n {vdd} 2600.4n 0
+ 3300.3n 0 3300.4n {vdd} 3400.3n {vdd} 3400.4n 0
+ 4100.3n 0 4100.4n {vdd} 4200.3n {vdd} 4200.4n 0
+ 4900.3n 0 4900.4n {vdd} 5000.3n {vdd} 5000.4n 0
+ 5700.3n 0 5700.4n {vdd} 5800.3n {vdd} 5800.4n 0
+ 6500.3n 0 6500.4n {vdd} 6600.3n {vdd} 6600.4n 0)
rstrobe strobe_source strobe 1k

* trim at mid-code
vtrim_high trim_high 0 {vdd}
vtrim_low trim_low 0 0
rtrim5 trim_high trim5 1k
rtrim4 trim_low trim4 1k
rtrim3 trim_low trim3 1k
rtrim2 trim_low trim2 1k
rtrim1 trim_low trim1 1k
rtrim0 trim_low trim0 1k
rcmp cmp vss 1meg

* clock: 10 MHz, 73 cycles
vclk clk_source 0 pulse(0 {vdd} 0 0.1n 0.1n 49.9n 100n 73)

* input: levels alternate every cycle after the calibration, moving 10 ns into each hold
vinp vinp_source vcm_pin pulse(-0.25 0.25 6860n 1n 1n 99n 200n 3)
vinn vinn_source vcm_pin pulse(0.25 -0.25 6860n 1n 1n 99n 200n 3)

* Time steps: trtol=1, which XSPICE sets in the co-simulation benches, resolves the
* switch edges while the step grows to 2 ns in quiet stretches; KLU is the solver.
.options trtol=1 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd)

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

tran 0.1n 7300n 0 2n
rusage time traniter tranpoints accept rejected
let vdd = v(vdd)
wrdata stress.txt $columns
.endc
.end
