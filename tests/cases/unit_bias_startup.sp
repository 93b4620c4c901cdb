known bias start-up for bias_startup
* Each bias node of bias_startup.sp is an ideal ramp from its off level, starting at enable
* (200 ns), to its settled level at its own time. The supply draws idle before enable and run
* after it.

.param vdd=1.8 idle=1u run=100u
.param off_low=5m off_high=12m
.param t_vbp=300n t_vbn=350n t_vtail=400n t_vcasn=450n t_vcasp=500n
.param t_refn=550n t_refp=600n t_vcmx=1200n t_cmfb_ref=700n t_trim_bias=250n

* supply and its load
vsupply vdd 0 {vdd}
iload vdd 0 pwl(0 {idle} 200n {idle} 201n {run})

* enable
ven en 0 pwl(0 0 200n 0 200.1n {vdd})

* low-side nodes, off near vss
vvbn vbn 0 pwl(0 {off_low} 200n {off_low} {t_vbn} 0.7)
vvtail vtail 0 pwl(0 0 200n 0 {t_vtail} 0.6)
vvcasn vcasn 0 pwl(0 0 200n 0 {t_vcasn} 0.9)
vrefn refn 0 pwl(0 0 200n 0 {t_refn} 0.35)
vvcmx vcmx 0 pwl(0 0 200n 0 {t_vcmx} 1.0)
vcmfb_ref cmfb_ref 0 pwl(0 0 200n 0 {t_cmfb_ref} 0.65)

* high-side nodes, off near vdd
vvbp vbp 0 pwl(0 {vdd} 200n {vdd} {t_vbp} 1.1)
vvcasp vcasp 0 pwl(0 {vdd} 200n {vdd} {t_vcasp} 0.8)
vrefp refp 0 pwl(0 {vdd} 200n {vdd} {t_refp} 1.5)
vtrim_bias trim_bias 0 pwl(0 {vdd - off_high} 200n {vdd - off_high} {t_trim_bias} 1.2)

.include ../../benches/unit/measure/bias_startup.meas
.end
