Hold-phase output noise
* Body of a model block. The static hold phase of the loop benches, loop
* closed, and a .noise run at the outputs from 1 kHz to 100 GHz. ngspice has no
* periodic noise analysis, so this is the noise of the hold phase held for ever;
* the model takes out the share of the fixture's 1e9 ohm DC stand-ins.
.include $ROOT/benches/th_loops.inc
.include $ROOT/benches/loop_fixture.inc
.include $ROOT/benches/loop_nodeset.inc

* loop closed at the OTA outputs and the CMFB gate
vshort_p voutp ota_p 0
vshort_n voutn ota_n 0
vcmfb_short cmfb_gate cmfb 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the noise input source needs an AC value; the gain to the outputs is not used
alter @vvcm[acmag] = 1
noise v(voutp, voutn) vvcm dec 20 1k 100g 1
setplot noise1
wrdata hold_noise.txt onoise_spectrum onoise_rtop_p onoise_rtop_n onoise_rcmfb onoise_rboost_p onoise_rboost_n
.endc
.end
