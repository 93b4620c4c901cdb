Bias start-up from enable
* en rises at 200 ns with every bias node off. Each node's settling time is
* the last time it was more than 2 mV from its value at 4 us.

* supply and reference
vsupply vdd 0 {vdd}
vground vss 0 0
vreference reference 0 {vdd}
iref reference iref dc 10u

* enable, low until 200 ns
ven en_source 0 pwl(0 0 200n 0 200.1n {vdd})
ren en_source en 1k

xbias iref en vss vcmx cmfb_ref trim_bias vbp vbn vtail vcasn vcasp refn refp cal_start vdd vss lahsh_bias

* OTA with its inputs shorted to vcmx, as in calibration
xota vcmx vcmx outp outn cmfb trimp trimn vbp vbn vtail vcasn vcasp refn refp vdd vss lahsh_ota
xload_p outp vss sky130_fd_pr__cap_mim_m3_1 W=26.5 L=26.5
xload_n outn vss sky130_fd_pr__cap_mim_m3_1 W=26.5 L=26.5

* trim DAC at mid-code 100000, bits through 1 kohm
vcode_high code_high 0 {vdd}
rtrim5 code_high trim5 1k
rtrim4 0 trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k
xtrim trim5 trim4 trim3 trim2 trim1 trim0 trim_bias trimp trimn vdd vss lahsh_trimdac

* common-mode fixture standing for the CMFB: (output CM - 0.9 V) x 10 onto cmfb_ref, 10 ns
ecm cmfb_drive 0 vol='v(cmfb_ref) + 10*((v(outp)+v(outn))/2 - 0.9)'
rcm cmfb_drive cmfb 10k
ccm cmfb 0 1p

.save v(en) v(vbp) v(vbn) v(vtail) v(vcasn) v(vcasp) v(refn) v(refp) v(vcmx) v(cmfb_ref) v(trim_bias) i(vsupply)
.control
set num_threads=1
tran 1n 4u

* idle current with en low, and running current
meas tran supply_off avg i(vsupply) from=100n to=190n
meas tran supply_on avg i(vsupply) from=3.8u to=4u
let idd_off_ua = -supply_off*1e6
let idd_on_ua = -supply_on*1e6
print idd_off_ua idd_on_ua

* every bias node off while en is low
foreach node vbn vtail vcasn refn vcmx cmfb_ref
  meas tran off_$node max v($node) from=100n to=190n
end
foreach node vbp vcasp refp trim_bias
  meas tran off_$node min v($node) from=100n to=190n
end

* settling of each bias node
let worst = 0
foreach node vbp vbn vtail vcasn vcasp refn refp vcmx cmfb_ref trim_bias
  meas tran settled_$node find v($node) at=4u
  let error_$node = abs(v($node) - settled_$node)
  meas tran last_$node when error_$node=2m cross=last
  let t_$node = (last_$node - 200n)*1e9
  print t_$node
  if t_$node > worst
    let worst = t_$node
  end
end
let t_start_ns = worst
print t_start_ns
.endc
.end
