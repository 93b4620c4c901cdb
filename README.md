# LAHSH

LAHSH is a fully differential track-and-hold for the receive ADC of a wearable
ultrasound patch, in SKY130 at 1.8 V (1.7 to 1.9 V, -10 to 70 C). It samples at
10 MS/s and holds a flip-around output that settles to 0.1% of a 1 Vpp step
within 40 ns. At enable it trims its own OTA offset with a latch and a
successive-approximation search in SystemVerilog.

## Blocks

```
              +----------------------- lahsh_th --------------------------------+
 vinp --[boot phi1s]--+-- Cs 1 pF --+-- top_p --+                               |
                      +-[boot phi2f]-------+    |   +---------------+           |
                                           |    +---| lahsh_ota     |--+------- voutp
                      [boot phi1e] vcmx ---+        | folded cascode|  | [phir] |
                                           |    +---| 4 boosted     |--+------- voutn
 vinn --[boot phi1s]--+-- Cs 1 pF --+-- top_n --+   | cascodes      |           |
                      +-[boot phi2f]-------+        +---------------+           |
                                                     ^ cmfb     ^ trimp, trimn  |
   lahsh_cmfb (phi1, phi2, preset) ------------------+          |               |
   lahsh_trimdac <-- trim[5:0] ---------------------------------+               |
   lahsh_bias <-- iref, en         lahsh_clkgen <-- clk, en, cal, rst, strobe   |
   lahsh_latch (voutp, voutn) --> cmp                                           |
              +-----------------------------------------------------------------+
   lahsh_cal (rtl/lahsh_cal.sv): clk, en, cmp --> trim[5:0], cal, rst, strobe, preset, done
```

## Results

Every figure below comes from the clean-clone CI run of 2026-12-25 (`signoff
run signoff/lahsh.toml` at tt, ss_cold, ss_hot and ff_cold, which ended
SIGNOFF PASS; its run folders are the ones that `make datasheet_plots` drew
from). The OTA is simulated from its drawn layout (`parasitics = "c"`) and
every other block from its schematic with estimated wire loads; `sndr` and
`model_agreement` come from the model, fed by block simulations with the same
netlists. The worst column names the corner where the worst figure falls.
`offset_trimmed` is the worst of the 16 mismatch samples that `signoff run`
draws at tt.

| Row | Limit | tt | Worst | Bench |
|---|---|---|---|---|
| hold_typical, hold_corners | at most 0.1 %FS | 0.0227 %FS | 0.0243 %FS, ss_hot | th_run |
| startup | at most 10 us | 7.05 us | 7.15 us, ss_hot | th_run |
| supply_current | at most 2.4 mA (tt) | 0.758 mA | | th_run |
| settling | at most 40 ns | 14.7 ns | 18.4 ns, ss_hot | settle |
| switch_stress | at least 0 mV | 133.3 mV | 122.8 mV, ss_cold | settle |
| ota_gain | at least 80 dB | 95.6 dB | 91.5 dB, ss_hot | ota_ac |
| ota_gain_stretch | at least 90 dB (tt) | 95.6 dB | | ota_ac |
| hold_loop_pm | at least 60 deg | 83.9 deg | 82.9 deg, ff_cold | hold_loop |
| cmfb_loop_pm | at least 55 deg | 93.7 deg | 90.5 deg, ss_cold | cmfb_loop |
| booster_n_pm | at least 60 deg | 66.7 deg | 65.6 deg, ff_cold | booster_loop |
| booster_p_pm | at least 60 deg | 66.0 deg | 62.6 deg, ff_cold | booster_loop |
| offset_trimmed | at most 1.5 mV | 0.719 mV | | calib |
| offset_untrimmed | reported | -4.70 to 5.34 mV | | calib |
| sndr | at least 58 dB | 62.8 dB | 62.6 dB, ss_hot | model |
| model_agreement | at most 0.05 %FS (tt) | 0.0020 %FS | | model_agree |
| logic_bench, logic_reset | 0 | 0, 0 | | logic |
| flow_setup, flow_hold | at least 0 ns | 43.5 ns, 0.195 ns | | flow |
| flow_violations | 0 | 0 | | flow |
| switch_stress_cal_end (project row) | at least 0 mV | 126.4 mV | 95.5 mV, ss_cold | cal_end |
| switch_off_current (project row) | at most 0.1 uA | 0.0056 uA | 0.0094 uA, ff_cold | bootstrap_off |
| bottom_plate_margin (project row) | at least 0.3 ns | 0.605 ns | 0.445 ns, ff_cold | bootstrap_off |
| powerdown_current (project row) | at most 1 uA | 0.043 uA | 0.059 uA, ff_cold | powerdown |
| powerdown_stress_entry, _off (project rows) | at least 0 mV | 155.5 mV, 361.6 mV | 151.4 mV, 325.1 mV, ss_cold | powerdown |
| powerdown_stress_exit, _op (project rows) | at least 0 mV | 136.3 mV, 330.7 mV | 126.6 mV, 285.6 mV, ss_hot | powerdown |

The project's own rows are in `signoff/lahsh.toml`. `switch_stress_cal_end`
holds the calibration state from enable for the 6.8 us of a search and ends
it just after a rising clk edge, as `lahsh_cal` does, so it records the first
turn-off of the top-plate switches after power-up. `switch_off_current` is
the largest current from vdd of an off bootstrapped switch at the end of a
stretched off phase, and `bottom_plate_margin` the time by which each
top-plate switch is off before its input switch starts to open.
`powerdown_current` is the macro's current from vdd with en low and clk
stopped, and the `powerdown_stress` rows the switch stress margin at entry,
with en low, at exit and in an operating point with en low; the power-down
state is in the `en` row of the port table. `make crossings` runs the
power-down bench at five crossings of the specification's ranges as well, and
the current misses 1 uA at the two fast hot ones (`signoff/pending`).

The model's figures at each corner, from the same CI's `model` runs (a full-scale
4.890 MHz sine, 4096 samples holding 2003 periods, noise drawn with seed 1):

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| sndr_db | 62.81 | 63.59 | 62.65 | 62.82 |
| snr_db, sfdr_db | 62.81, 87.5 | 63.59, 88.3 | 62.66, 87.4 | 62.85, 86.2 |
| hd2_db, hd3_db | -102.7, -95.1 | -108.9, -97.5 | -106.7, -90.6 | -98.0, -91.2 |
| sampled noise (kT/C of both sides), uV | 89.4 (91.0) | 78.6 (80.4) | 89.4 (91.8) | 87.5 (90.7) |
| hold-phase noise, uV | 238.9 | 219.5 | 243.9 | 236.6 |
| output noise, uV | 255.1 | 233.1 | 259.8 | 252.3 |
| beta, slew rate | 0.921, 98 V/us | 0.928, 94 V/us | 0.929, 84 V/us | 0.912, 115 V/us |
| settling of a full-scale hold by the model | 14.2 ns | 14.7 ns | 17.2 ns | 11.7 ns |

The noise comes from `.noise` runs, since ngspice has no periodic noise
analysis: the sampled charge noise of the track phase and the output noise of
the hold phase held for ever, from 2.4 kHz (the record's bin) up. The model is
described in the [LAHSH datasheet](doc/datasheet.rst) (Error and noise model).

The drawn OTA has its own configuration, `signoff/lahsh_ota.toml`, which
checks its DRC (KLayout and Magic), its LVS match and `ota_gain` on the
extracted netlist at every corner. The net figures below are sums of the
capacitors on each net in the netlist that
`signoff extract signoff/lahsh_ota.toml lahsh_ota` writes:

| Figure | Value |
|---|---|
| lahsh_ota.area_um2 | 3786 um2 (70.6 um x 53.6 um) |
| lahsh_ota.wiring_fF | 522 fF |
| fold_p, fold_n | 51.3 fF, 51.7 fF |
| N cascode gates, P cascode gates | 13.4 fF, 18.5 fF each |
| trimp, trimn | 23.7 fF, 26.6 fF |
| ota_gain, extracted | 91.5 dB at ss_hot, 95.6 dB at tt (`ota_ac`, with the CMFB cell) |

Block figures at tt, from the unit runs of `make datasheet_runs` (`make
unit_one` at tt into `build/datasheet/unit`, latch offset over 16 mismatch
seeds) on the schematic, on 2026-12-25 after the last change to a cell:

| Figure | Value |
|---|---|
| input switch Ron, 0.65 to 1.15 V | 32.1 to 35.4 ohm |
| input switch boost | 0.731 vdd |
| top-plate restore time constant | 0.148 ns |
| top-plate switch off before the input switch starts to open | 0.607 ns |
| latch offset, sigma and worst of 16 | 6.85 mV, 13.2 mV |
| trim DAC step | 0.497 uA |
| last bias settled after enable | 389 ns |
| non-overlap, track to hold and hold to track | 2.25 ns, 2.13 ns |
| end of the start-up hold after the rising clk edge | 12.9 ns |

The last row is printed by `make unit_one CORNER=tt UNIT_NAME=startup_release`
(same date and build folder), which steps vcmx through its sense at 15
instants of one clk period. Every run ended the hold inside a track phase, and
the shortest phi1s pulse after it was 38.1 ns.

`cal_end` drives `cal`, `rst` and `strobe` as `lahsh_cal` does for a whole
search, ends `cal` 0.3 ns after a rising clk edge and then tracks five
full-scale levels. In the CI run its least margin falls at every corner in
the first hold phases after the search, 6.81 to 6.82 us after enable, on
xcharge of a flip switch (xpgate_top of an input switch at ss_cold):

| Corner | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| cal_end.stress_margin_mv | 126.4 | 95.45 | 117.4 | 136.5 |
| settle.stress_margin_mv | 133.3 | 122.8 | 123.1 | 133.4 |

Rows that are not met, and parts that are not built, are listed in
`signoff/pending`. The [LAHSH datasheet](doc/datasheet.rst) gives the
operating conditions, the timing and the curves behind these figures.

## Design

While clk is high the bootstrapped input switches (phase phi1s) put the input on
the bottom plates of two 1 pF MIM capacitors, whose top plates are held at the
OTA input common mode vcmx by bootstrapped switches (phi1e, which opens first).
While clk is low the bottom plates flip onto the outputs of the same side
(phi2f) and the OTA drives the held difference with a feedback factor of about
0.9. The OTA is an NMOS-input folded cascode whose four cascodes each have
their own booster. A switched-capacitor CMFB sets the output common mode to vcm.

Each bootstrapped switch lifts its gate about 0.73 vdd above its input while
on, and no device of it sees more than the supply: the clock generator drives
the switch phases between local rails about 0.14 V inside vdd and vss, and the
gate discharges through a cascoded, current-limited path. The pull-up that
turns the top transfer PMOS off passes a device gated by the switch gate
itself, so an off switch holds no path from vdd into a phase rail. The
cascode matters at the first turn-off after power-up. The top-plate switches
turn on about 20 to 35 ns after enable, with vcmx still at 0 V, and their
boost capacitors charge to the high phase level (about 0.94 vdd) instead of
0.73 vdd. At enable `lahsh_bias` holds
the clock generator in its calibration state (top plates on vcmx, flip
switches open) until vcmx is up, so no top plate is pushed below ground. The
clock generator ends that hold, and the one from `cal`, only at the next
rising edge of a copy of clk delayed by 10 to 14 ns, so the switch phases never
change near a clk edge.

At enable the biases start while `lahsh_cal` waits 18 cycles, with `preset`
charging the CMFB for the first 8. With `cal` high the top-plate switches stay
closed, the input and flip switches stay open and phi1 and phi2 keep running
for the CMFB. Each of six bits then takes eight cycles: the trial code and the
output reset, five cycles in which the open-loop OTA integrates its own offset,
and a decision of the latch at the falling clk edge. `done` rises 68 cycles
after enable.

With en low the macro is powered down. `lahsh_bias` clamps every bias node,
`lahsh_clkgen` stops the clock at its input, holds every bootstrapped switch
off and opens the divider of its phase rails onto a diode keeper that holds
them inside the supply, and `lahsh_cal` holds cal, rst and preset high, so
the outputs rest on vcm. The `en` row of the port table gives the state and
the current. On en rising the clock and phi1e wait about 20 ns for the rails,
and the search starts over.

`lahsh_cal` is clocked by the sample clock, and every output is a register, so
no glitch reaches the analog macro. en low clears every register at once, and
its release passes a synchroniser, so a search always starts over. The cycle
counts are parameters:

| Parameter | Default | Cycles |
|---|---|---|
| SYNC | 2 | synchroniser flops on en |
| WAIT | 16 | start-up wait at mid-code |
| PRESET | 8 | preset high, at the start of WAIT |
| RESET | 2 | each trial code with rst high, and the final code before done |
| INTEGRATE | 5 | open-loop integration of each bit |
| STROBE | 1 | strobe high; the bit is kept at the next rising edge when cmp is high |
| BITS | 6 | trim code width, offset binary with mid-code 100000 |

The defaults give 2 + 16 + 6 x 8 + 2 = 68 cycles from en to done.

Each block is one hand-written SPICE subcircuit in `cells/`, sized from the
gm/ID tables that `benches/gmid/gmid.py` generates (`make gmid`). Every MOS has
its junction areas, and every block that is not drawn carries estimated wire
loads. The boosted OTA is drawn by `layout/lahsh_ota.py` (`make layout`, into
`build/gds/lahsh_ota.gds`), and every bench of `signoff/lahsh.toml` simulates
its extracted netlist. The input pair is common-centroid, the tail, fold
sources, sinks and CMFB devices are interdigitated with dummies at both ends,
the two halves are mirror images, and each booster sits beside the cascode it
drives.

![OTA layout](doc/lahsh_ota_layout.png)
The plan review's faults and their fixes are in the [Design review](doc/design_review.rst),
and the design failures met while building are in the [Design notes](doc/design_notes.rst).

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| vdd, vss | supply | 1.8 V | analog supply |
| vinp, vinn | input | 0.9 V common mode | full scale 1 Vpp differential |
| voutp, voutn | output | 0.9 V common mode | valid in hold, 1 pF load each |
| vcm | input | 0.9 V | common-mode reference |
| iref | input | 10 uA | current into the pin |
| clk | input | 10 MHz | high tracks, low holds |
| en | input | digital | low powers the macro down and clears the search: every switch but the output reset open, phases inside the supply, bias off, outputs on vcm; 0.043 uA from vdd at tt with clk stopped, 0.059 uA at worst (`powerdown` at the four corners, schematic, 2026-12-25) |
| cal, rst, strobe, preset, trim[5:0] | input | digital | from `lahsh_cal` |
| cmp | output | digital | latch decision to `lahsh_cal` |

## Using it

You need the sign-off command `signoff`, ngspice 45 with d_cosim, Icarus
Verilog, Yosys, OpenROAD with its flow scripts in `$FLOW_HOME`, and SKY130 under
`$PDK_ROOT`. `.ci/setup` checks the tools, installs missing ones from apt, and
installs the Python packages in `requirements.txt`. Both commands below run it.

| Command | What it does |
|---|---|
| `make sim` | the whole track-and-hold at tt: enable, calibration, then held full-scale samples of alternating sign, with its figures printed |
| `make test` | tests of the measurement scripts, of the unit bench measurements and of the calibration logic |
| `make sim CORNER=ss_cold` | the same at another sign-off corner |
| `make unit CORNER=tt` | unit benches of the switches, clocks, CMFB, latch and trim DAC |
| `make layout` | the OTA's GDS |
| `make plots` | redraws every committed plot: the layout's from the GDS, and the datasheet's from the runs of `make datasheet_runs` |
| `signoff sim signoff/lahsh.toml model --corner tt` | the error and noise model at one corner: its block simulations, then the SNDR and the terms behind it |
| `make datasheet` | the runs behind the datasheet into `build/datasheet` (about 75 minutes, two simulations at a time), then its figures in `doc/`; `make datasheet_plots` redraws the figures from those runs |
| `make crossings` | every loop bench, `ota_ac`, `settle`, `powerdown` and unit bench at the five crossings of the supply, temperature, process and passive ranges, outside CI, with a table of every figure; it fails on a failed run or a missed row, and fails today on the power-down current at the two fast hot crossings |
| `make loop_nodeset` | rewrites `benches/loop_nodeset.inc`, the operating point guess of the loop benches, from `hold_loop` at ss_cold; run it after a change to a cell that the loop benches simulate |
| `.ci/run` | setup, build, tests, `signoff run` on each configuration, and the open items |

Each unit bench in `benches/unit/` takes its figures from a measurement file
in `benches/unit/measure/`, which `make test` also runs on decks of ideal
sources with known answers (`tests/cases/unit_*.sp`). A unit run fails on an
ngspice error, a failed measurement, an error line that a measurement prints
for a garbled input, or a figure without a value.

The logic bench (`tests/logic/run.sh`) runs `tests/logic/tb_lahsh_cal.sv` in
Icarus for the default counts and for two other sets (ten integration cycles
for 20 MS/s, and longer synchroniser, wait, reset and strobe counts), then the
reset test `tests/logic/tb_reset.sv`, and prints `failures` and
`unknown_outputs` summed over the runs. The flow script (`flow/run.sh`) takes
`rtl/lahsh_cal.sv` through the stock OpenROAD flow on sky130hd in `build/flow`,
times the routed block at the slow and the fast corner one at a time, and
prints the setup and hold slack and the count of routing, antenna, slew,
capacitance and fanout violations.

The sign-off of the project is `signoff run signoff/lahsh.toml`. Its last line
gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`.

## CI time

A clean clone's `.ci/run`, with an empty HOME, took 1475 s (24.6 minutes) on 8
cores on 2026-12-25, and ended green:

| Part | Wall time |
|---|---|
| setup, build (RTL, OTA layout) and `make test` | about 80 s |
| `signoff run signoff/lahsh.toml`: the specification's benches | 1032 s |
| `signoff run signoff/lahsh.toml`: the fault reruns | 350 s |
| `signoff run signoff/lahsh_ota.toml`: DRC, LVS, extraction, `ota_ac`, fault | 13 s |

The longest runs of that CI, as the first and last files written in each run
folder of `build/signoff/lahsh/spec` show (wall time, eight runs at a time):

| Run | Wall time |
|---|---|
| `calib`, the longest of the 16 mismatch samples at tt | 280 s (the others 190 to 254 s) |
| `model` at ff_cold | 270 s |
| `powerdown` at ff_cold | 250 s (209 to 229 s at the other corners) |
| `model_agree` at tt | 231 s |
| `model` at ss_hot | 223 s |

The fault rerun of `tail_replica_width` reruns `model` at the four corners
and takes most of the 350 s. The CPU time of each bench before and after it
was shortened, from single `signoff sim` runs, is in the
[Design notes](doc/design_notes.rst) (Bench run times).
