LAHSH datasheet
===============

LAHSH is a fully differential track-and-hold for the receive ADC of a
wearable ultrasound patch, in SKY130 at 1.8 V. It samples at 10 MS/s on two
1 pF MIM capacitors through bootstrapped switches, and holds the sample with
a flip-around stage around a folded-cascode OTA whose four cascodes are each
regulated by their own booster amplifier. The held output settles to 0.1%
of full scale within the first half of the hold phase at every corner. At
enable the macro trims the offset of its own OTA with a latch, a six-bit
current DAC and a successive-approximation search (``lahsh_cal``) before it
starts to track and hold.

This datasheet gives the figures of the design as it stands. Each figure
names the run that made it and whether it comes from the model, the
schematic or the extracted layout of the OTA. What is not characterised yet
is listed at the end (`Not yet characterised`_).

Design
------

While clk is high, the input switches put vinp and vinn on the bottom plates
of the sampling capacitors, and the top plates are held at the OTA input
common mode vcmx, which the bias block sets near 1.0 V. The top-plate
switches open first, so the sampled charge is set by a switch at a fixed
voltage. While clk is low, each bottom plate flips onto the output of the
same side and the OTA drives the held difference with a feedback factor of
about 0.9. The outputs are shorted together while the macro tracks, so every
hold phase starts from zero differential output.

A switched-capacitor common-mode feedback circuit sets the output common
mode to vcm. The six switches of the signal path are bootstrapped, with the
gate lifted about 0.73 vdd above the input, and no device of any switch sees
more than the supply. The block diagram and the cell of each block are in
the LAHSH README (Design).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Condition
     - Value
     - Note
   * - Supply vdd
     - 1.7 to 1.9 V
     -
   * - Temperature
     - -10 to 70 C
     -
   * - Sample rate
     - 10 MS/s
     - clk at 50% duty cycle
   * - Input range
     - 1 Vpp differential
     - 0.25 V each side about vcm
   * - Output load
     - 1 pF each side
     - the ADC's sampling capacitor
   * - Input source impedance
     - 50 ohm each side
     - as simulated
   * - clk edges
     - 0.1 ns through 50 ohm
     - as simulated

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 28 12 20 40

   * - Port
     - Direction
     - Level
     - Description
   * - vdd, vss
     - supply
     - analog
     - one analog supply
   * - vinp, vinn
     - input
     - 0.9 V common mode
     - differential input
   * - voutp, voutn
     - output
     - 0.9 V common mode
     - held output, valid in the hold phase
   * - vcm
     - input
     - 0.9 V
     - output common-mode reference, from the ADC
   * - iref
     - input
     - 10 uA
     - bias reference current, sourced into the pin
   * - clk
     - input
     - digital
     - sample clock, high tracks and low holds
   * - en
     - input
     - digital
     - low powers the macro down and clears the search
   * - cal, rst, strobe, preset, trim[5:0]
     - input
     - digital
     - from ``lahsh_cal``
   * - cmp
     - output
     - digital
     - latch decision to ``lahsh_cal``

Keep en low until vdd is within its range. Drive cal, rst, strobe, preset
and trim[5:0] from ``lahsh_cal``, clocked by the same clk, and feed cmp back
to it.

Timing
------

The hold phase starts at the falling clk edge at the pin. The flip switches
close a few nanoseconds after that edge (see `Block figures`_), and the
settling time below includes that delay. Sample the output at the end of
the hold phase, just before the rising clk edge.

At enable, ``lahsh_bias`` holds the clock generator in its calibration state
until vcmx is up, and ``lahsh_cal`` runs the sequence below. The hold, from
either, starts at once and ends only at the rising edge of a delayed copy of
clk, 10 to 14 ns into a track phase, so no switch phase is cut short. Every count is a
parameter of ``lahsh_cal``, given here at its default.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Step
     - Cycles
     - What the macro does
   * - Synchroniser
     - 2
     - en passes two flip-flops
   * - Start-up wait
     - 16
     - biases, boosters and CMFB start at mid-code 100000; preset is high
       for the first 8 cycles
   * - Each of six bits
     - 8
     - 2 cycles with the trial code and the outputs reset, 5 cycles of
       open-loop integration with the OTA inputs shorted at vcmx, 1 cycle in
       which the latch fires at the falling clk edge
   * - Final code
     - 2
     - the code settles with the outputs reset, then done rises

The sequence takes 68 cycles (6.8 us at 10 MS/s) from en to done. If en
falls at any time, the macro powers down and the search starts over when en
returns.

Electrical characteristics
--------------------------

Each figure comes from the bench named in the clean-clone CI run of
2026-12-25 (``signoff run signoff/lahsh.toml``) at the four sign-off
corners: tt at 1.8 V and 27 C, ss at 1.7 V and -10 C (ss_cold) and 70 C
(ss_hot), ff at 1.9 V and -10 C (ff_cold), with
high passives at ss and low passives at ff. In these runs the OTA is
simulated from its extracted layout (capacitance only) and every other block
from its schematic with estimated wire loads. The worst column names the
corner where the worst figure falls. The limits are the specification's.

.. list-table::
   :header-rows: 1
   :widths: 30 14 20 14 22

   * - Parameter
     - tt
     - Worst
     - Limit
     - Bench
   * - Settling to 0.1% of a 1 V differential step
     - 14.7 ns
     - 18.4 ns, ss_hot
     - at most 40 ns
     - ``settle``
   * - Switch stress margin (supply less the largest device voltage)
     - 133.3 mV
     - 122.8 mV, ss_cold
     - at least 0 mV
     - ``settle``
   * - Switch stress margin through a 6.8 us calibration and its end
     - 126.4 mV
     - 95.5 mV, ss_cold
     - at least 0 mV (project row)
     - ``cal_end``
   * - Top-plate residual at the end of track
     - 0.012 mV
     - 0.021 mV, ss_hot
     -
     - ``settle``
   * - Held-sample error after calibration
     - 0.0227 %FS
     - 0.0243 %FS, ss_hot
     - at most 0.1 %FS
     - ``th_run``
   * - Start-up, enable to every bias settled and done
     - 7.05 us
     - 7.15 us, ss_hot
     - at most 10 us
     - ``th_run``
   * - Supply current at 10 MS/s
     - 0.758 mA
     - 0.789 mA, ff_cold
     - at most 2.4 mA at tt
     - ``th_run``
   * - OTA DC gain at the output common mode
     - 95.6 dB
     - 91.5 dB, ss_hot
     - at least 80 dB (90 dB at tt, stretch)
     - ``ota_ac``
   * - OTA unity-gain frequency, 1.35 pF a side and the CMFB
     - 96 MHz
     - 77 MHz, ss_hot
     -
     - ``ota_ac``
   * - Hold loop phase margin
     - 83.9 deg
     - 82.9 deg, ff_cold
     - at least 60 deg
     - ``hold_loop``
   * - Hold loop crossover
     - 96 MHz
     - 79 MHz, ss_hot
     -
     - ``hold_loop``
   * - CMFB loop phase margin, hold phase
     - 93.7 deg
     - 90.5 deg, ss_cold
     - at least 55 deg
     - ``cmfb_loop``
   * - N booster loop phase margin
     - 66.7 deg
     - 65.6 deg, ff_cold
     - at least 60 deg
     - ``booster_loop``
   * - P booster loop phase margin
     - 66.0 deg
     - 62.6 deg, ff_cold
     - at least 60 deg
     - ``booster_loop``
   * - SNDR, full-scale 4.890 MHz input (model)
     - 62.8 dB
     - 62.6 dB, ss_hot
     - at least 58 dB
     - ``model``
   * - Output noise, differential rms (model, from ``.noise``)
     - 255 uV
     - 260 uV, ss_hot
     -
     - ``model``
   * - Settled hold error, model against transistors
     - 0.0020 %FS
     -
     - at most 0.05 %FS at tt
     - ``model_agree``
   * - OTA offset after calibration, worst of 16 mismatch samples
     - 0.719 mV
     -
     - at most 1.5 mV
     - ``calib``
   * - OTA offset at mid-code, same samples
     - -4.70 to 5.34 mV
     -
     - reported
     - ``calib``

The offsets are referred to the OTA input as the held output times the
feedback factor of each sample's own stage capacitances (0.921 at tt), so
they also hold the differential charge injection of the top-plate switches. The ``calib`` run draws 16 mismatch samples at tt
only. The extracted OTA names its devices otherwise than its schematic, so
its mismatch draws are not those of a schematic run.

Error and noise model
---------------------

The model (``model/lahsh_model.py``) predicts the held differential output for
a record of input samples, one function for each error. Its parameters come
from block simulations that it runs itself at the corner that ``signoff``
gives it, with the OTA extracted (``model/blocks.py``, decks in
``benches/model/``):

.. list-table::
   :header-rows: 1
   :widths: 28 40 32

   * - Error
     - Equation
     - Block simulation
   * - Finite gain and offset
     - V = g (U - q/Cs) - V_id(V) / beta
     - ``ota_dc``: the OTA's static transfer at mid-code, output -0.8 to
       +0.8 V
   * - Feedback factor and flip gain
     - beta = (Cs + Cc) / Ctop, g = Cs / (Cs + Cc)
     - ``capacitance``: top-plate currents at 1 MHz with the OTA biased
   * - Charge of the top-plate switches
     - q/Cs against the sampled level
     - ``sampler``: the sampling blocks as in use, five levels
   * - Sampling-time error
     - U_s = U - dU/dt x tau(U/2)
     - ``track``: delay at 4.9 MHz against level, differential drive
   * - Settling
     - slewing at SR above SR/wu, then the hold loop's two poles
     - ``hold_loop`` (crossover and margin), ``ota_dc`` (drive),
       ``clock`` (flip switches' delay)
   * - Noise
     - sigma^2 = (g sigma_track)^2 + sigma_hold^2
     - ``track`` and ``hold_noise``: ``.noise`` from 2.4 kHz up

ngspice has no periodic noise analysis, and its devices are silent in a
transient run, so the noise is an estimate: the sampled charge noise of the
track phase held for ever, and the output noise of the hold phase held for
ever, with the share of the benches' 1e9 ohm DC stand-ins taken out. The
model bench draws that noise with seed 1 onto 4096 samples of a full-scale
sine of 2003 periods (4.890 MHz at 10 MS/s) and takes the spectrum with no
window. Figures from the ``model`` runs of the clean-clone CI run of
2026-12-25:

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - SNDR
     - 62.81 dB
     - 63.59 dB
     - 62.65 dB
     - 62.82 dB
   * - SFDR, HD3
     - 87.5, -95.1 dB
     - 88.3, -97.5 dB
     - 87.4, -90.6 dB
     - 86.2, -91.2 dB
   * - Sampled noise, kT/C of both sides beside it
     - 89.4 (91.0) uV
     - 78.6 (80.4) uV
     - 89.4 (91.8) uV
     - 87.5 (90.7) uV
   * - Hold-phase noise
     - 239 uV
     - 219 uV
     - 244 uV
     - 237 uV
   * - Feedback factor, slew rate
     - 0.921, 98 V/us
     - 0.928, 94 V/us
     - 0.929, 84 V/us
     - 0.912, 115 V/us
   * - Settling of a full-scale hold, model (``settle`` on transistors)
     - 14.2 (14.7) ns
     - 14.7 (18.2) ns
     - 17.2 (18.4) ns
     - 11.7 (11.7) ns

The hold-phase noise is most of the total; a sixth of its power lies below
10 MHz, where the OTA's flicker noise is held like an offset that moves from
sample to sample. The distortion stays below -90 dBc at every corner: the
sampling delay changes by 0.3 ps over the input range, and the OTA's gain
hardly falls at full swing (95.2 dB at +-0.4 V, tt). The settling model
leaves out the booster and CMFB recovery, so at ss_cold it is 3.5 ns short of
the transistors; the hold window of about 45 ns leaves more than 25 ns
beyond either.

At tt, ``model_agree`` holds six levels of both signs (+-0.5 V and +-0.25 V)
on the whole track-and-hold, trim at mid-code and no search, and runs the
model on the same levels. In the CI run the transistors hold +0.5 V with
-0.219 mV and -0.5 V with +0.175 mV, the model with -0.232 mV and
+0.195 mV; the worst difference is 0.0020 %FS. Most of that hold error is the charge that the
top-plate switches leave, which follows the sampled level (0.35 mV/V); the
OTA's finite gain adds less than 0.01 mV.

.. figure:: datasheet_spectrum.png

   The model's output spectrum for a full-scale 4.890 MHz input at tt, with
   noise (``model``, model fed by block simulations with the extracted OTA,
   2026-12-25).

Block figures
-------------

These come from the unit benches, which simulate each block from its
schematic, run on 2026-12-25 at tt with ``make unit_one`` (``bootstrap_ron``
at the four corners too), into ``build/datasheet/unit`` on the design as
committed.

.. list-table::
   :header-rows: 1
   :widths: 50 30 20

   * - Figure
     - Value
     - Bench
   * - Input switch on-resistance, 0.65 to 1.15 V
     - 32.1 to 35.4 ohm (44.8 to 51.3 ohm at ss_hot)
     - ``bootstrap_ron``
   * - Gate boost of the input, top-plate and flip switches
     - 0.731, 0.729 and 0.731 vdd
     - ``bootstrap_stress``
   * - Top-plate switch below threshold before the input switch gate falls
     - 0.607 ns
     - ``bootstrap_stress``
   * - Top-plate restore time constant after a 125 mV kick
     - 0.148 ns
     - ``bootstrap_restore``
   * - Flip switches closed after the falling clk edge (phi2f)
     - 3.38 ns
     - ``clkgen_phases``
   * - Non-overlap, track to hold and hold to track
     - 2.25 ns and 2.13 ns
     - ``clkgen_phases``
   * - Last bias settled within 2 mV after en (vcmx)
     - 389 ns
     - ``bias_startup``
   * - Macro supply current with en low and clk stopped, reference off
     - 0.043 uA (0.059 uA at ff_cold, 0.054 uA with clk running), from
       ``powerdown`` at the four corners, schematic, 2026-12-25
     - ``powerdown``
   * - iref pin with a 10 uA reference left on while en is low
     - 10 uA into the reference diode at 0.753 V (0.747 to 0.785 V), none
       from vdd, from ``powerdown`` at the four corners, schematic,
       2026-12-25
     - ``powerdown``
   * - Trim DAC step, and its differential range
     - 0.497 uA, -15.9 to +15.4 uA
     - ``trimdac_step``
   * - Latch decision time, 1 mV at 0.9 V common mode
     - 0.58 ns
     - ``latch_decision``
   * - Latch offset, sigma and worst of 16 mismatch seeds
     - 6.85 mV and 13.2 mV
     - ``latch_offset``

Typical performance curves
--------------------------

Each plot is drawn by ``benches/post/datasheet.py`` (``make datasheet``) from
the runs named in its caption, and is committed with that script. The plots
of 2026-12-25 were drawn from the run folders of the clean-clone CI run and
from the unit runs of ``make datasheet_runs`` of that day.

.. figure:: datasheet_settling.png

   Hold-phase settling after full-scale input steps, both polarities, at the
   four corners (``settle``, extracted OTA, 2026-12-25). The output starts
   each hold from zero, since the outputs are shorted while the macro
   tracks. The shaded band is 0.1% of the 1 V step.

.. figure:: datasheet_ota_gain.png

   OTA open-loop differential gain and phase with 1.35 pF on each output, at
   the four corners (``ota_ac``, extracted OTA, 2026-12-25).

.. figure:: datasheet_loops.png

   Loop gain of the hold loop, the CMFB loop with its switches held in the
   hold phase, and the N and P booster loops, broken by Tian's probe at the
   four corners (``hold_loop``, ``cmfb_loop``, ``booster_loop``, extracted
   OTA, 2026-12-25). Each booster loop is broken at the gate of every
   cascode finger of the positive side of the drawn OTA.

.. figure:: datasheet_startup.png

   The whole track-and-hold with ``lahsh_cal`` from enable: bias nodes and
   differential output at tt, and the error of every held sample from the
   third after done at the four corners (``th_run``, extracted OTA,
   2026-12-25). The input alternates between full-scale levels of opposite
   sign, so every track phase sees a full-scale step. This run has no
   mismatch, so the trial of the first bit, at mid-code, integrates almost
   nothing. vcmx dips when the clock generator leaves its calibration state
   at done, and the last bias is back within 2 mV 0.2 to 0.4 us later.

.. figure:: datasheet_calibration.png

   The open-loop OTA output through the search, and the offset before and
   after the search, for 16 mismatch samples at tt (``calib``, extracted
   OTA, 2026-12-25).

.. figure:: datasheet_switch.png

   On-resistance of the bootstrapped input switch against its input level,
   with 100 uA through it, at the four corners (unit bench
   ``bootstrap_ron``, schematic, 2026-12-25).

Layout
------

The boosted OTA is drawn by ``layout/lahsh_ota.py`` and takes 70.6 um by
53.6 um (3786 um2). Its input pair is common-centroid, the tail, fold
sources, sinks and CMFB devices are interdigitated with dummies at both
ends, the two halves are mirror images, and each booster sits beside the
cascode that it drives. Every other block is a schematic with estimated wire
loads and is not drawn yet.

.. figure:: lahsh_ota_layout.png

   The boosted OTA as drawn (``make layout``, plotted by
   ``layout/plot_layout.py``).

Not yet characterised
---------------------

This datasheet gives no figure, or a partial one, for the following.

Offset at other corners
   The ``calib`` run draws its mismatch samples at tt alone. The search
   itself runs at every corner in ``th_run``, without mismatch.

20 MS/s
   The design is not simulated at 20 MS/s. At that rate the hold phase is
   25 ns and needs settling within 22 ns at the worst corner, which the
   worst settling time above (ss_hot, at 10 MS/s) meets by about 4 ns. The
   calibration needs ten integration cycles a bit there, which is the
   ``INTEGRATE`` parameter of ``lahsh_cal``. The shorter track phase, which
   must restore the top plates and track a full-scale step in 25 ns, is not
   checked.

Blocks not drawn
   Only the OTA is drawn. The switches, hold stage, CMFB, bias, trim DAC,
   latch and clock generator are simulated from their schematics with
   estimated wire loads.

Power-supply and common-mode rejection
   Not simulated.
