CMFB loop phase margin
* Static hold phase with every switch as transistors. A Tian probe breaks the
* common-mode loop between the CMFB's control node and the OTA's sink gates.
.include $ROOT/benches/th_loops.inc
.include $ROOT/benches/loop_fixture.inc
.include $ROOT/benches/loop_nodeset.inc

* probe: CMFB drives, the OTA gate is injected; hold loop closed
vprobe cmfb_gate cmfb dc 0 ac {vac}
iprobe 0 cmfb_gate dc 0 ac {iac}
vshort_p voutp ota_p 0
vshort_n voutn ota_n 0
.param vac=1 iac=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cmfb_gate) i(vprobe)
ac dec 40 10 10g
let probe_v = v(cmfb_gate)
let probe_i = i(vprobe)
wrdata loop_loop_v.txt probe_v probe_i
alterparam vac=0
alterparam iac=1
reset
ac dec 40 10 10g
let probe_v = v(cmfb_gate)
let probe_i = i(vprobe)
wrdata loop_loop_i.txt probe_v probe_i
.endc
.end
