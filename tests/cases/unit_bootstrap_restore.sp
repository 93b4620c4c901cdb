known restore time constant for bootstrap_restore
* An ideal RC: the top plate reaches in = 1.0 V through tau / 1 pF, and the bottom plate steps
* from 0.9 V to high in 0.1 ns at 100 ns, on the node names of bootstrap_restore.sp.

.param tau=2n high=1.4

vlevel in 0 1.0
rswitch in top {tau / 1p}
csample top bottom 1p
vstep bottom 0 pwl(0 0.9 100n 0.9 100.1n {high})

.include ../../benches/unit/measure/bootstrap_restore.meas
.end
