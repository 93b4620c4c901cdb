known latch offset for latch_offset
* The ramps of latch_offset.sp, and an ideal output that rises once, at flip.

.param vdd=1.8 flip=2505n

vsupply vdd 0 {vdd}
vinp inp_source 0 pwl(0 0.88 4010n 0.92)
vinn inn_source 0 pwl(0 0.92 4010n 0.88)
vout out 0 pwl(0 0 {flip - 50p} 0 {flip + 50p} {vdd})

.include ../../benches/unit/measure/latch_offset.meas
.end
