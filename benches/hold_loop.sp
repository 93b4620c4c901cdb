Hold-loop phase margin
* Static hold phase with every switch as transistors. A differential Tian probe
* breaks the loop at the OTA outputs.
.include $ROOT/benches/th_loops.inc
.include $ROOT/benches/loop_fixture.inc
.include $ROOT/benches/loop_nodeset.inc

* probe: OTA outputs drive, the output nets are injected; CMFB loop closed
vprobe_p voutp ota_p dc 0 ac {vac/2}
vprobe_n voutn ota_n dc 0 ac {-vac/2}
iprobe_p 0 voutp dc 0 ac {iac/2}
iprobe_n 0 voutn dc 0 ac {-iac/2}
vcmfb_short cmfb_gate cmfb 0
.param vac=1 iac=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(voutp) v(voutn) i(vprobe_p) i(vprobe_n)
ac dec 40 10 10g
let probe_v = v(voutp) - v(voutn)
let probe_i = i(vprobe_p) - i(vprobe_n)
wrdata loop_loop_v.txt probe_v probe_i
alterparam vac=0
alterparam iac=1
reset
ac dec 40 10 10g
let probe_v = v(voutp) - v(voutn)
let probe_i = i(vprobe_p) - i(vprobe_n)
wrdata loop_loop_i.txt probe_v probe_i
.endc
.end
