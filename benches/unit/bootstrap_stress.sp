Bootstrapped switch stress, boost and turn-off order
* The clock generator drives the switches as in use: a top-plate pair at vcmx on phi1e, a sampling
* pair with a full-scale input on phi1s and a flip pair on phi2f, all on the same bottom plates.

* supply
vsupply vdd 0 {vdd}
vground vss 0 0

* 10 MHz clk through 50 ohm; track from 20 ns, hold from 70 ns in every 100 ns
vclk clk_source 0 pulse(0 {vdd} 20n 100p 100p 49.9n 100n)
rclk clk_source clk 50
vcontrol control 0 0
xclock clk control control control phi1 phi1_b phi1e phi1e_b phi1s phi1s_b phi2 phi2_b phi2f phi2f_b
+ phir phir_b latch_clk vdd vss lahsh_clkgen

* input 0.9 V +- 0.25 V through 50 ohm
vsignal signal 0 sin(0.9 0.25 1.37e6)
rsignal signal in 50
xsample in bottom phi1s phi1s_b vdd vss lahsh_bootstrap
xsample_partner in partner_bottom phi1s phi1s_b vdd vss lahsh_bootstrap

* top-plate switches at vcmx: 1.18 V, the top of its range over the corners, behind the 13 kohm
* of the bias diode and its 3.2 pF
vlevel level 0 1.18
rlevel level vcmx 13k
cdecouple vcmx 0 3.2p
xtop vcmx top phi1e phi1e_b vdd vss lahsh_bootstrap
xtop_partner vcmx partner_top phi1e phi1e_b vdd vss lahsh_bootstrap

* flip switches from an output held at 0.9 V
voutput output_level 0 0.9
routput output_level output 50
xflip output bottom phi2f phi2f_b vdd vss lahsh_bootstrap
xflip_partner output partner_bottom phi2f phi2f_b vdd vss lahsh_bootstrap

* sampling capacitors
xcap top bottom sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcap_partner partner_top partner_bottom sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* operating point guess: boost capacitors charged, as after an off phase
* Without it the operating point needs true gmin stepping at ss_hot.
.nodeset v(xsample.ct)={vdd} v(xsample.gp)={vdd} v(xsample_partner.ct)={vdd} v(xsample_partner.gp)={vdd} v(xtop.ct)={vdd} v(xtop.gp)={vdd} v(xtop_partner.ct)={vdd} v(xtop_partner.gp)={vdd}
+ v(xflip.ct)={vdd} v(xflip.gp)={vdd} v(xflip_partner.ct)={vdd} v(xflip_partner.gp)={vdd}

.control
set num_threads=1
set devices = ( xs xin xground xpgate_keep xoff xcharge xtop xpgate_down xpgate_up xpgate_top )
set nmos_model = ".msky130_fd_pr__nfet_01v8"
set pmos_model = ".msky130_fd_pr__pfet_01v8"
save v(vdd) v(clk) v(in) v(vcmx) v(output) v(phi1e) v(phi1s) v(phi2f)
foreach switch xsample xtop xflip
  save v({$switch}.g) v({$switch}.ct) v({$switch}.cb) v({$switch}.gp)
  let count = 0
  foreach device $devices
    let count = count + 1
    set model = $nmos_model
    if count > 5
      set model = $pmos_model
    end
    save @m.{$switch}.{$device}{$model}[vgs] @m.{$switch}.{$device}{$model}[vds]
  end
end
save @m.xtop.xs{$nmos_model}[vgs] @m.xtop.xs{$nmos_model}[vth]
tran 20p 1.52u

* edge windows after 0.3 us: 10 ns from each clk edge at the pin
let supply = v(vdd)[0]
let cycle = (time - 20n) / 100n
let phase = cycle - floor(cycle)
let settled = time gt 300n
let rising = settled * (phase lt 0.1)
let falling = settled * (phase ge 0.5) * (phase lt 0.6)
echo "bootstrap_stress: clk rises at 20 ns + k 100 ns, windows of 10 ns from 0.3 us"

* worst device at each edge, turn-on and turn-off as the switch sees them
let least_margin = supply * 1e3
foreach switch xsample xtop xflip
  let on_window = rising
  let off_window = falling
  strcmp flip_switch $switch "xflip"
  if $flip_switch = 0
    let on_window = falling
    let off_window = rising
  end
  let on_least = supply * 1e3
  let off_least = supply * 1e3
  set on_worst = none
  set off_worst = none
  let count = 0
  foreach device $devices
    let count = count + 1
    set model = $nmos_model
    if count > 5
      set model = $pmos_model
    end
    let gate = abs(@m.{$switch}.{$device}{$model}[vgs])
    let drain = abs(@m.{$switch}.{$device}{$model}[vds])
    let across = abs(@m.{$switch}.{$device}{$model}[vgs] - @m.{$switch}.{$device}{$model}[vds])
    let larger = (gate + drain + abs(gate - drain)) / 2
    let stress = (larger + across + abs(larger - across)) / 2
    let on_margin = (supply - vecmax(stress * on_window)) * 1e3
    let off_margin = (supply - vecmax(stress * off_window)) * 1e3
    let device_margin = (supply - vecmax(stress * settled)) * 1e3
    echo "{$switch}_{$device}_on_mv = $&on_margin"
    echo "{$switch}_{$device}_off_mv = $&off_margin"
    if on_margin < on_least
      let on_least = on_margin
      set on_worst = $device
    end
    if off_margin < off_least
      let off_least = off_margin
      set off_worst = $device
    end
    if device_margin < least_margin
      let least_margin = device_margin
    end
  end
  echo "{$switch}_turn_on_margin_mv = $&on_least"
  echo "{$switch}_turn_off_margin_mv = $&off_least"
  echo "bootstrap_stress: $switch worst at turn-on {$on_worst}, at turn-off {$off_worst}"
end
echo "stress_margin_mv = $&least_margin"

* boost while on, mid-track for the sampling and top-plate switches, mid-hold for the flip switch
meas tran sample_gate find v(xsample.g) at=1045n
meas tran sample_level find v(in) at=1045n
meas tran top_gate find v(xtop.g) at=1045n
meas tran flip_plate find v(xflip.ct) at=1095n
meas tran flip_bottom find v(xflip.cb) at=1095n
let boost_fraction = (sample_gate - sample_level) / supply
let top_boost_fraction = (top_gate - 1.18) / supply
let flip_boost_fraction = (flip_plate - flip_bottom) / supply
echo "boost_fraction = $&boost_fraction"
echo "top_boost_fraction = $&top_boost_fraction"
echo "flip_boost_fraction = $&flip_boost_fraction"

* bottom-plate order at five falling edges: the top-plate switch below threshold before the
* sampling switch's gate falls 20 mV from its on level
let top_drive = @m.xtop.xs{$nmos_model}[vgs] - @m.xtop.xs{$nmos_model}[vth]
let sample_boost = v(xsample.g) - v(in)
let order_least = 1e3
foreach edge 1070 1170 1270 1370 1470
  let start = $edge * 1e-9
  meas tran boost_before find sample_boost at=$&start
  let boost_edge = boost_before - 0.02
  meas tran top_off when top_drive=0 fall=1 td=$&start
  meas tran sample_falls when sample_boost=$&boost_edge fall=1 td=$&start
  let order = (sample_falls - top_off) * 1e9
  echo "bootstrap_stress: edge at $edge ns, top-plate switch off $&top_off, sampling gate falls $&sample_falls"
  if order < order_least
    let order_least = order
  end
end
echo "bottom_plate_margin_ns = $&order_least"

* vcmx droop at the top-plate turn-off
meas tran vcmx_before find v(vcmx) at=1069n
meas tran vcmx_least min v(vcmx) from=1069n to=1090n
let vcmx_droop_mv = (vcmx_before - vcmx_least) * 1e3
echo "vcmx_droop_mv = $&vcmx_droop_mv"
.endc
.end
