Design notes
============

Each entry is a design failure met while LAHSH was built, with its cause and
the fix that was taken. Figures come from ``signoff sim`` runs on the
schematic unless an entry says otherwise.

OTA and bias
------------

Bias references
   The cascode, tail and CMFB references first came from single diode
   devices and did not follow the OTA's devices over the corners. Each
   reference now comes from a replica stack at the current density of the
   devices that it biases (fold-source, booster-cascode, tail and sink
   densities).

Width binning
   Wide devices drawn as one instance took their models from another width
   bin than the sized unit. Each large device is now a number of units of
   one binned width, written as the kit device's ``m`` and ``mult``.

DC gain
   The first boosted core gave 72 dB. With the booster gains raised (gm·ro
   of 64 and 123 in their output devices) the OTA gives 95.6 dB at tt and
   91.4 dB at ss_hot (``ota_ac``). The plan's 100 dB is not a row of the
   specification, which asks 80 dB and a 90 dB stretch.

Booster compensation
   Each booster's crossover is set by a kit MIM capacitor on its output
   (15 fF in the N booster, 50 fF in the P booster), which keeps it at 120
   to 210 MHz over the corners, below the fold pole.

Booster loop bench
   The booster loops were first measured with the OTA in another
   configuration than the hold phase. ``booster_loop`` now holds the OTA in
   the hold configuration with its real loads.

P cascode headroom
   At ss_cold the P cascodes had too little headroom with their bulk at vdd.
   Each P cascode has its bulk at its source, which lowers its threshold.

CMFB load
   The CMFB devices of the OTA load the ``cmfb`` node. Four units of
   W=1.6 L=1 keep that load near 75 fF, which keeps the CMFB loop's second
   pole high.

Whole macro and its benches
---------------------------

Floating common-mode reference
   In the first whole-macro fixture the vcm source was placed between two
   pins and had no ground reference, so vcm floated. The output common mode
   sat at 1.45 V through calibration, the P booster railed and the
   integration gain at the latch was about 17 instead of about 350. The
   source now drives vcm from ground through its 50 ohm. After the fix the
   LSB decision sees 155 to 168 mV at the latch (``calib`` at tt).

Loop stand-ins below gmin
   The loop benches first set the floating top plates and CMFB sense nodes
   through 1e12 ohm, which is below the simulator's gmin. The node voltages
   were then set by gmin and not by the stand-in. The stand-ins now drive
   through 1e9 ohm, which is far above gmin and is gone above a few kHz.

Boost charge in the loop benches
   The AC loop benches have no transient history, so the boost capacitors of
   the closed flip switches held no charge. The operating point put their
   gates at 1.55 V at ss_cold, a gate drive of 0.64 V, and the flip switch
   became a 20 kohm resistor with a pole at 3 MHz. ``hold_loop`` read
   12.2 degrees at ss_cold. Each closed flip switch now has a 1e9 ohm
   stand-in that puts its boost capacitor 0.85 vdd above its bottom plate,
   a little less than the 0.87 vdd seen in ``settle``. The margin is then
   83.3 degrees at ss_cold.

Device names in ngspice loops
   An ngspice variable's name takes in a following dot, so ``$switch.xs``
   named an empty variable and the stress bench saved nothing. The device
   names in its ``foreach`` lists now carry the leading dot.

Settling tail from the CMFB refresh switches
   The ``settle`` record at ss_cold had a slow component after the flip:
   about 0.1% of the step 21 ns into the hold, decaying with a 14 ns time
   constant, which set the 0.1% time (21.5 ns). Short runs of the ``settle``
   deck at ss_cold with one part changed at a time found its source. Ideal
   bias lines, half the compensation of either booster, and either pair of
   boosters replaced by fixed gate voltages left the tail unchanged. A step
   of a tenth of full scale gave a tenth of the tail, so it is linear and not
   a common-mode effect. Four times wider CMFB switches removed it. In every
   hold each output charges its refresh capacitor (0.1 pF) through two
   switches of about 30 kohm at ss_cold, where both their sides sit near
   0.9 V, and the differential part of that current loads the hold loop
   with a 14 ns time constant. The phi2 switches are now four times wider
   (7.5 kohm), and ``settle`` at ss_cold gives 16.5 ns. The phi1 switches
   keep their size, since their time constant ends within the track phase.

Common-mode reference below ground at enable
   With ``cal`` low at enable (as in ``settle``), the macro began switching
   while vcmx and the OTA were still unbiased. The first hold pushed a top
   plate below ground, the off top-plate switch conducted, and vcmx went
   26 mV below ground 51 to 100 ns after enable. ``lahsh_bias`` now senses
   vcmx and drives ``cal_start``, which is ``cal`` or vcmx below about
   0.6 V, into the clock generator, so the top plates stay on vcmx and the
   flip switches stay open until vcmx is up. Two smaller dips were left and
   mended: the gate of ``xp_vcmx`` couples vcmx 0.5 mV below ground as vbp
   falls, so an NMOS pre-charge lifts vcmx from enable until the sense trips,
   and the channel charge of the vcmx clamp took it 0.1 mV below ground, so
   the clamp now lets go over about 4 ns. An NMOS pre-charge was chosen
   because its gates rise at enable and kick vcmx up, where a PMOS one kicked
   it 0.14 mV down. ``vcmx_min_mv`` in ``settle`` is +0.03 mV at ss_cold and
   +0.04 mV at ff_cold, at the enable edge itself.

Common-mode reference droop at start of switching
   When the clock starts, the bootstrap capacitors of the top-plate switches
   draw charge from ``vcmx`` and pull it down by 23 mV at tt. ``t_ready_us``
   therefore waits for the last bias to settle within 2 mV, which adds about
   0.3 us to the time at which ``done`` rises.

Bootstrapped switch stress
   ``switch_stress`` is missed: the least margin in ``settle`` is -56.8 mV at
   tt and -154.9 mV at ss_cold. While a switch is off, its internal nodes sit
   on the rails, so eight of its ten devices see exactly vdd and any edge that
   couples the wrong way takes the margin below zero. Two edges do: at turn-on
   phi rises about 0.1 ns before phi_b falls, so gp floats and is kicked about
   0.1 V above vdd, and at turn-off phi falls faster than g discharges
   through xoff, so xoff sees g - phi, up to vdd + 155 mV at ss_cold. The
   attempts below were run with ``settle`` and the unit benches and are not in
   the design.

   1. Phase driven by NOR(pre, phase_b), complement by NOR(early, phase), so
      the complement falls before the phase rises. The edge of pre then
      kicked phi 60 mV above vdd, and xground, with its source moved to phi,
      saw phi - phi_b.
   2. The same with a weak NMOS holding each phase's high level a few mV
      below vdd and a slower rising edge on early. Margin +0.9 mV at tt and
      +0.6 mV at ff_cold, but -117.8 mV at ss_cold and -78.9 mV at ss_hot,
      where g - phi at turn-off is left.
   3. Inverter output stages behind interlocking NAND gates. The complement
      fell 200 ps before the phase rose, xpgate_up and xpgate_down both
      conducted, and ct went 68 mV above vdd.
   4. A symmetric slow early inverter. At ss_cold phi_b rose late and g - phi
      reached vdd + 108 mV.

   The best of these (2, with weaker phase gates) gives +3.7 mV at tt and
   -125.1 mV at ss_cold, and cuts the non-overlap to 0.97 ns, so it was not
   taken. The next step is a discharge path for g and ct whose current is
   limited while g is above vdd, with the non-overlap rebalanced around it.

Layout of the boosted OTA
-------------------------

The figures in this section come from ``signoff extract`` and
``signoff sim`` runs on the extracted OTA (``parasitics = "c"``) unless an
entry says otherwise.

Cascode fingers
   The P cascodes (W=74) and N cascodes (W=24) were single devices in the
   schematic. They are drawn as 16 fingers of 4.625 um and 6 fingers of
   4 um, and the schematic gives them as m=16 and m=6, so that LVS and the
   models see the same finger width.

Row-end dummies
   The first dummies beside a lone drain (fold sources, sinks, the upper
   tail row and the input pair) shared that drain and had their gate on the
   rail. LVS kept them as extra devices (30 NMOS classes against 27), since a
   dummy is dropped only when its drain, gate and source are one net. Each
   such dummy now sits on its own diffusion island 0.27 um away with every
   terminal on the rail. Beside a rail the dummy shares the row's diffusion.

Strap collisions
   Offsetting the second fold-source row by half a pitch put one row's
   well-tap strap on the other row's drain strap and shorted fold_p to vdd.
   The script now checks met1 straps, met2 tracks and met3 spines of
   different nets for overlap before it writes the GDS.

Latch-up spacing
   Magic's LU.3 flagged fold-source diffusion more than 15 um from an N tap
   when the rows had taps only at their ends. A well tap strip now runs
   between the two rows, tied in li to the end taps.

Booster inner wiring
   With tracks at a 0.5 um pitch across the booster's width, each booster
   inner net carried 10 to 13 fF, and ``booster_loop`` at ff_cold with those
   added as lumped capacitors to the schematic loop gave 58.75 deg for the P
   booster. The booster tracks are now at a 0.7 um pitch and end at their
   last strap, the inner spines lie over their devices, and fingers carry
   met1 only over the half nearest their tracks. The inner nets are now 5 to
   7.5 fF and fold_p is 51 fF instead of 61 fF.

Booster loops on the drawn OTA
   Once the wire estimates left ``cells/lahsh_ota.spice``, a loop composed
   from the schematic would have had no wiring at all. ``booster_loop`` is
   now a command bench (``benches/booster_loop.py``) that copies the
   extracted OTA, moves every cascode finger's gate of the positive side
   onto a Tian probe, checks that the fingers cut add up to the cascode's
   width, and runs the loop with every drawn wire in it. The worst margins
   are 65.6 deg (N) and 62.7 deg (P) at ff_cold. The node names of the cut
   gates avoid the probe's own name, because ngspice 45 did not save the
   node ``xota.probe_n_gate`` by name next to a source ``vprobe_n`` in the
   same subcircuit.

Bench fixture cells
   ``ota_ac`` needs ``lahsh_bias`` and ``lahsh_trimdac``. Listed as cells
   without layout in the OTA's configuration, they made ``ota_gain`` count
   as met on the schematic only, so the row failed. They are given to that
   configuration as spice include files, and the row is judged on the
   extracted OTA.

Calibration logic
-------------------

Cycle counts
   The first search ended after 66 cycles. A reset of two cycles after the
   LSB decision is needed so that the trim code is stable before ``done``
   rises, which gives 68 cycles, and the cycle counts are parameters of
   ``lahsh_cal``.

Enable timing
   en is an asynchronous input. The flow times it as a false path, because
   its release passes a two-flop synchroniser, and benches change en between
   clk edges.

Simulator arguments
   ngspice lowers the case of a d_cosim model's ``sim_args``, so the
   compiled Icarus image is named in lower case under ``build/rtl``.
