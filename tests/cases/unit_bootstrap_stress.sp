known switch stress for bootstrap_stress
* Stand-ins for the switches xsample, xtop and xflip of bootstrap_stress.sp. Ideal sources set
* their nodes g, ct, cb and gp, and each device name holds a probe transistor whose vgs and vds
* are ideal sources. A probe's vds rests at rest (0.3 V) and peaks at rise 3 ns after each
* rising clk edge, at fall 3 ns after each falling edge and at mid 23 ns after each rising edge,
* and at 2.5 V once at 150 ns, before the measured windows. clk rises at 20 ns + k 100 ns.

.param vdd=1.8 level=1.05 droop=20m input=1.0
.param sample_boost=0.73 top_boost=0.70 flip_boost=0.72 sample_delay=1n
.param top1=0.3n top2=0.5n top3=0.2n top4=0.6n top5=0.4n
.param sample_xs_rise=1.5 sample_xpgate_top_rise=1.4 sample_xin_fall=1.25 sample_xcharge_fall=1.2
.param top_xground_rise=1.1 top_xpgate_down_fall=1.2 top_xpgate_up_fall=1.15
.param flip_xoff_fall=1.3 flip_xoff_rise=1.1 flip_xcharge_mid=-0.75 flip_xcharge_gate=1.0
.param sample_xpgate_keep_mid=0.9 flip_xs_rest=0.3 flip_xs_gate=0.2 flip_xs_peak=0.9

* probe transistors, one model for both kinds, since only vgs and vds are read; the top-plate
* main device needs vth too, which only the BSIM4 probe gives
.model probe nmos level=1 vto=0.45
.model probe_vth nmos level=54 vth0=0.45
.subckt probe_n d g s b gate=0.2 rest=0.3 rise=0.9 fall=0.9 mid=0.9
msky130_fd_pr__nfet_01v8 drain gate_node 0 0 probe l=1u w=1u
vgate gate_node 0 {gate}
vrest drain rise_node {rest}
vrise rise_node fall_node pulse(0 {rise - rest} 22n 1n 1n 2n 100n)
vfall fall_node mid_node pulse(0 {fall - rest} 72n 1n 1n 2n 100n)
vmid mid_node early_node pulse(0 {mid - rest} 42n 1n 1n 2n 100n)
vearly early_node 0 pwl(0 0 149n 0 150n 2.2 151n 0)
.ends probe_n
.subckt probe_p d g s b gate=0.2 rest=0.3 rise=0.9 fall=0.9 mid=0.9
msky130_fd_pr__pfet_01v8 drain gate_node 0 0 probe l=1u w=1u
vgate gate_node 0 {gate}
vrest drain rise_node {rest}
vrise rise_node fall_node pulse(0 {rise - rest} 22n 1n 1n 2n 100n)
vfall fall_node mid_node pulse(0 {fall - rest} 72n 1n 1n 2n 100n)
vmid mid_node early_node pulse(0 {mid - rest} 42n 1n 1n 2n 100n)
vearly early_node 0 pwl(0 0 149n 0 150n 2.2 151n 0)
.ends probe_p

* top-plate main device: gate 1.0 V in track, falling in 0.1 ns at top1 to top5 after the
* falling clk edges at 1070 to 1470 ns
.subckt probe_top_switch d g s b
msky130_fd_pr__nfet_01v8 drain gate_node 0 0 probe_vth l=1u w=1u
vgate gate_node 0 pwl(0 1 {1070n + top1} 1 {1070.1n + top1} 0 1120n 0 1120.1n 1
+ {1170n + top2} 1 {1170.1n + top2} 0 1220n 0 1220.1n 1 {1270n + top3} 1 {1270.1n + top3} 0 1320n 0 1320.1n 1
+ {1370n + top4} 1 {1370.1n + top4} 0 1420n 0 1420.1n 1 {1470n + top5} 1 {1470.1n + top5} 0 1520n 0)
vrest drain rise_node 0.3
vrise rise_node fall_node pulse(0 0.6 22n 1n 1n 2n 100n)
vfall fall_node mid_node pulse(0 0.6 72n 1n 1n 2n 100n)
vmid mid_node early_node pulse(0 0.6 42n 1n 1n 2n 100n)
vearly early_node 0 pwl(0 0 149n 0 150n 2.2 151n 0)
.ends probe_top_switch

* sampling switch: gate boosted above in, falling over 1 ns sample_delay after each falling edge
.subckt stand_in_sample in out phi phi_b vdd vss
vboost g in pwl(0 {sample_boost*vdd} {1070n + sample_delay} {sample_boost*vdd} {1071n + sample_delay} 0
+ 1120n 0 1120.1n {sample_boost*vdd} {1170n + sample_delay} {sample_boost*vdd} {1171n + sample_delay} 0
+ 1220n 0 1220.1n {sample_boost*vdd} {1270n + sample_delay} {sample_boost*vdd} {1271n + sample_delay} 0
+ 1320n 0 1320.1n {sample_boost*vdd} {1370n + sample_delay} {sample_boost*vdd} {1371n + sample_delay} 0
+ 1420n 0 1420.1n {sample_boost*vdd} {1470n + sample_delay} {sample_boost*vdd} {1471n + sample_delay} 0)
vct ct 0 1.7
vcb cb 0 0.4
vgp gp 0 0.4
xs 0 0 0 0 probe_n rise={sample_xs_rise}
xin 0 0 0 0 probe_n fall={sample_xin_fall}
xground 0 0 0 0 probe_n
xpgate_keep 0 0 0 0 probe_n mid={sample_xpgate_keep_mid}
xoff 0 0 0 0 probe_n
xcascode 0 0 0 0 probe_n
xpgate_pass 0 0 0 0 probe_n
xpull_keep 0 0 0 0 probe_n
xcharge 0 0 0 0 probe_p fall={sample_xcharge_fall}
xtop 0 0 0 0 probe_p
xpgate_down 0 0 0 0 probe_p
xpgate_up 0 0 0 0 probe_p
xpgate_top 0 0 0 0 probe_p rise={sample_xpgate_top_rise}
.ends stand_in_sample

* top-plate switch on vcmx
.subckt stand_in_top in out phi phi_b vdd vss
vboost g in {top_boost*vdd}
vct ct 0 1.7
vcb cb 0 0.4
vgp gp 0 0.4
xs 0 0 0 0 probe_top_switch
xin 0 0 0 0 probe_n
xground 0 0 0 0 probe_n rise={top_xground_rise}
xpgate_keep 0 0 0 0 probe_n
xoff 0 0 0 0 probe_n
xcascode 0 0 0 0 probe_n
xpgate_pass 0 0 0 0 probe_n
xpull_keep 0 0 0 0 probe_n
xcharge 0 0 0 0 probe_p
xtop 0 0 0 0 probe_p
xpgate_down 0 0 0 0 probe_p fall={top_xpgate_down_fall}
xpgate_up 0 0 0 0 probe_p fall={top_xpgate_up_fall}
xpgate_top 0 0 0 0 probe_p
.ends stand_in_top

* flip switch, its boost capacitor at flip_boost
.subckt stand_in_flip in out phi phi_b vdd vss
vg g 0 1.6
vplate ct cb {flip_boost*vdd}
vcb cb 0 0.9
vgp gp 0 0.9
xs 0 0 0 0 probe_n rest={flip_xs_rest} gate={flip_xs_gate} rise={flip_xs_peak} fall={flip_xs_peak} mid={flip_xs_peak}
xin 0 0 0 0 probe_n
xground 0 0 0 0 probe_n
xpgate_keep 0 0 0 0 probe_n
xoff 0 0 0 0 probe_n fall={flip_xoff_fall} rise={flip_xoff_rise}
xcascode 0 0 0 0 probe_n
xpgate_pass 0 0 0 0 probe_n
xpull_keep 0 0 0 0 probe_n
xcharge 0 0 0 0 probe_p gate={flip_xcharge_gate} mid={flip_xcharge_mid}
xtop 0 0 0 0 probe_p
xpgate_down 0 0 0 0 probe_p
xpgate_up 0 0 0 0 probe_p
xpgate_top 0 0 0 0 probe_p
.ends stand_in_flip

* supply, clock and levels; vcmx droops by droop after the falling edge at 1070 ns
vsupply vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 20n 100p 100p 49.9n 100n)
vin in 0 {input}
vvcmx vcmx 0 pwl(0 {level} 1070n {level} 1072n {level - droop} 1085n {level})
voutput output 0 0.9
vphi1e phi1e 0 0
vphi1s phi1s 0 0
vphi2f phi2f 0 0

xsample in 0 0 0 vdd 0 stand_in_sample
xtop vcmx 0 0 0 vdd 0 stand_in_top
xflip output 0 0 0 vdd 0 stand_in_flip

.include ../../benches/unit/measure/bootstrap_stress.meas
.end
