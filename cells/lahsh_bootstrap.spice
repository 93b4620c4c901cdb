* LAHSH bootstrapped switch

* Internal nodes: g switch gate, ct and cb boost capacitor top and bottom, gp gate of the top
* transfer PMOS, pull the node between the two devices of its turn-off pull-up, middle and
* discharge the inner and outer ends of the gate discharge path. While on, g = in + about 0.73 vdd.
* The phases swing about 0.14 V inside the rails (lahsh_clkgen), so that no device here sees the
* whole supply while the switch is off.
.subckt lahsh_bootstrap in out phi phi_b vdd vss

* main switch
xs in g out vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ Ron over full scale at most 35.4 ohm tt, 41.5 ss_cold, 51.3 ss_hot, 19.4 ff_cold (bootstrap_ron); ss_hot is 1.3 ohm over the 50 ohm input budget

* input to capacitor bottom while on
xin in g cb vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ cb follows in within 1 ns

* boost capacitor, MIM bottom plate on the driven node cb
xcap ct cb sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7 $ 0.32 pF, about 3x the gate load of xs, xin and xcascode (0.1 pF); a boost of 0.73 vdd keeps xoff within the supply at ss_cold

* recharge to vdd while off
xcharge vdd g ct ct sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ restores 0.32 pF within 5 ns
xground cb phi_b phi vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cb to the low phase within 15 ns; weak, so that it draws little from in while xin is still on

* capacitor top to switch gate while on
xtop g gp ct ct sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ charges g (70 fF) in about 0.3 ns, small gate load on gp

* gate of xtop: ct while off, cb while on
* The pull-up to ct is released by g itself, so no phase edge races another for gp. No device
* here ends at vdd or vss: in can sit near 0 V (vcmx while the bias starts), and cb rests at the
* low phase level, about 0.14 V. At turn-off phi's falling edge pulls gp towards phi_b through
* xpgate_up and xpgate_pass, so xtop lets go of g at once; once g has fallen xpgate_pass is off
* and gp's off level comes from ct alone, with no path from ct into the phase rail. At turn-on
* phi's rising edge releases xpgate_up and starts xpull_keep, which takes pull to cb before phi_b
* falls: left floating at the high phase level, pull stood 1.78 V above phi_b at ss_cold.
xpgate_top gp g ct ct sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up, released as g rises
xpgate_down gp phi_b cb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ starts the turn-on, 3x xpgate_top
xpgate_keep gp phi cb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ with xpgate_down a gate from gp to cb while on, pulls gp to cb where phi_b is too high for the PMOS
xpgate_up pull phi phi_b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns xtop off at turn-off, so xoff discharges g and not the boost capacitor; 93 uA at |Vgs| 1.5 V (gm/ID table, tt)
xpgate_pass gp g pull vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on while g is high; 84 uA at Vgs 1.0 V (gm/ID table, tt), near the 93 uA of xpgate_up; w=2 loaded g and raised Ron by 0.6 ohm at ss_hot
xpull_keep pull phi cb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 84 uA at Vgs 1.0 V (gm/ID table, tt) moves pull (about 3 fF) by 1.5 V in about 0.05 ns

* switch gate discharge, cascoded and current-limited
* The resistor keeps discharge near vdd - Vth while g falls. Straight into phi xoff would see
* g - phi, above vdd. A switch left on while in sits near 0 V (at power-up, before vcmx
* starts) charges its boost capacitor to the high phase level through xcharge and xoff, so at
* its first turn-off g can stand 0.3 V above its steady level. xcascode, gated by ct, keeps
* middle below ct - Vth and shares that drop with xoff.
xcascode g ct middle vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ as wide as xoff, so xlimit still sets the discharge current
xoff middle vdd discharge vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ wide, so its Vth sets discharge
xlimit discharge phi vss sky130_fd_pr__res_high_po_0p69 l=3 $ about 1.9 kohm

* wire load estimates
cwire_g g vss 3f
cwire_ct ct vss 2f
.ends lahsh_bootstrap
