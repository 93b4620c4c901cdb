Top-plate restore through the bootstrapped switch
* The switch holds a 1 pF top plate at 1.0 V while the bottom plate steps by 0.5 V.

* supply
vsupply vdd 0 {vdd}
vground vss 0 0

* phase, on from 20 ns
vphi phi_source 0 pwl(0 0 20n 0 20.1n {vdd})
vphi_b phi_b_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rphi phi_source phi 50
rphi_b phi_b_source phi_b 50

* common-mode level with its decoupling
vlevel level 0 1.0
rlevel level in 20
cdecouple in 0 10p

xswitch in top phi phi_b vdd vss lahsh_bootstrap

* sampling capacitor, bottom plate stepped at 100 ns
xsample top bottom sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
vstep step 0 pwl(0 0.9 100n 0.9 100.1n 1.4)
rstep step bottom 50

* measurement
.include measure/bootstrap_restore.meas
.end
