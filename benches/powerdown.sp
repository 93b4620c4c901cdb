Power-down entry, power-down and exit of the track-and-hold
* Controls as lahsh_cal drives them around en, trim fixed at mid-code and no search: enabled at
* 10 ns, preset, rst and cal end just after rising clk edges, then full-scale levels of
* alternating sign. en falls at 1425 ns, in a track phase, and cal, rst and preset rise with it.
* clk runs to 2500 ns and stops low. A reference is left on into iref from 3450 to 4050 ns. clk
* starts again at 4100 ns, en rises at 4125 ns, and the start-up runs with cal and rst high and
* preset high for ten cycles, to 5200 ns. The transient's own operating point at 0 is the
* operating point with en low.
.include $ROOT/cells/lahsh_th.spice

* supply; the macro alone draws from vdd
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.05
vground vss 0 0

* reference from the chip around the macro, off while en is low, on its own supply
vref_supply ref_supply 0 {vdd}
iref_source ref_supply ref_out pwl(0 0 10n 0 20n 10u 1425n 10u 1435n 0 4125n 0 4135n 10u)
iref_left ref_supply ref_out pwl(0 0 3450n 0 3460n 10u 4040n 10u 4050n 0)
vref_meter ref_out iref 0

* common-mode reference
vvcm vcm_pin 0 0.9
rvcm vcm_pin vcm 50

* ADC load, 1 pF on each output
xload_p voutp vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xload_n voutn vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2

* enable
ven en_source 0 pwl(0 0 10n 0 10.1n {vdd} 1425n {vdd} 1425.1n 0 4125n 0 4125.1n {vdd})
ren en_source en 1k

* calibration controls: high while en is low, as lahsh_cal clears them
vpreset preset_source 0 pwl(0 {vdd} 400.3n {vdd} 400.4n 0 1425n 0 1425.1n {vdd} 5100.3n {vdd} 5100.4n 0)
rpreset preset_source preset 1k
vrst rst_source 0 pwl(0 {vdd} 500.3n {vdd} 500.4n 0 1425n 0 1425.1n {vdd})
rrst rst_source rst 1k
vcal cal_source 0 pwl(0 {vdd} 600.3n {vdd} 600.4n 0 1425n 0 1425.1n {vdd})
rcal cal_source cal 1k
vstrobe strobe_source 0 0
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

* latch output into a flip-flop input of lahsh_cal, about 8 fF; a resistive load would draw from vdd
xcmp_load cmp vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2

* clock: 25 cycles, stopped low from 2500 to 4100 ns, then 11 cycles
vclk_run clk_run 0 pulse(0 {vdd} 0 0.1n 0.1n 49.9n 100n 25)
vclk_restart clk_source clk_run pulse(0 {vdd} 4100n 0.1n 0.1n 49.9n 100n 11)
rclk clk_source clk 50

* input: levels alternate every cycle, moving 10 ns into each hold
vinp vinp_source vcm_pin pulse(-0.25 0.25 60n 1n 1n 99n 200n)
vinn vinn_source vcm_pin pulse(0.25 -0.25 60n 1n 1n 99n 200n)
rinp vinp_source vinp 50
rinn vinn_source vinn 50

* the macro
xth vinp vinn voutp voutn vcm iref clk en cal rst strobe preset trim5 trim4 trim3 trim2 trim1 trim0 cmp vdd vss lahsh_th

* The latch's set-reset pair holds either state with clk and strobe low. A nodeset is lost in
* gmin stepping, and the operating point then lands on the balanced point between the two states,
* where the pair draws tens of uA (157 uA at ff_cold). The initial condition pins one state while
* the transient's operating point is solved, and the post script checks that it held.
.ic v(xth.xlatch.q)=0 v(xth.xlatch.q_b)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(en) v(vdd) i(vsupply) i(vref_meter) v(iref) v(xth.vcmx) v(xth.top_p) v(xth.top_n)
save v(xth.xlatch.q) v(xth.xlatch.q_b)
save v(xth.xclock.rail_high) v(xth.xclock.rail_low) v(xth.phi1e) v(voutp) v(voutn)
save @m.xth.xclock.xkeep_mid1.msky130_fd_pr__nfet_01v8[id]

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

* transient through entry, power-down and exit; its operating point at 0 has en low
echo "powerdown: operating point with en low"
tran 0.1n 5200n 0 0.2n
echo "powerdown: operating point done"
let clk = v(clk)
let en = v(en)
let vdd = v(vdd)
let idd = -i(vsupply)
let reference_current = i(vref_meter)
let reference_pin = v(iref)
let vcmx = v(xth.vcmx)
let rail_high = v(xth.xclock.rail_high)
let rail_low = v(xth.xclock.rail_low)
let keeper = @m.xth.xclock.xkeep_mid1.msky130_fd_pr__nfet_01v8[id]
let latch_q = v(xth.xlatch.q)
let latch_q_b = v(xth.xlatch.q_b)
let top_p = v(xth.top_p)
let top_n = v(xth.top_n)
let voutp = v(voutp)
let voutn = v(voutn)
let phi1e = v(xth.phi1e)
wrdata powerdown.txt clk en vdd idd reference_current reference_pin vcmx rail_high rail_low keeper latch_q latch_q_b phi1e top_p top_n voutp voutn
wrdata stress.txt $columns
.endc
.end
