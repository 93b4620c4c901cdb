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

Size comments
   Three size comments gave figures that no run printed. The CMFB sense
   capacitor's comment counted 0.46 pF of sink gates on cmfb; the CMFB
   units of the OTA put 71 fF there (their gate capacitance in an operating
   point at tt) and the extracted wiring about 12 fF, so cmfb takes 0.83 of
   the output common mode through the 0.2 pF sense capacitors. The bias
   block's xrc_n and xcc_n were called booster cascode densities, but they
   carry 10 uA in W=0.6 L=0.15, against 5 uA in W=0.42 L=0.3 in the N
   booster cascode: xrc_n sets refn, the sinks' Vds, at vcasn less its own
   Vgs: 0.324, 0.284, 0.370 and 0.293 V at tt, ss_cold, ss_hot and
   ff_cold (``th_run``, the clean-clone CI run of 2026-12-25). The switch's "below 50 ohm" gives way to the figures
   of ``bootstrap_ron`` (Input switch resistance at ss_hot). ``calib`` took
   the feedback factor as 0.9; it now computes it in each sample from the
   stage's own capacitances and prints it (0.9209 at tt).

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
   stand-in that puts its boost capacitor a fixed share of vdd above its
   bottom plate, a little less than the transistor switch gives, so the
   loop is judged on a flip switch no better than the real one. The share
   follows the switch: it is 0.70 vdd, and ``benches/unit/bootstrap_stress.sp``
   prints the transistor switch's ``flip_boost_fraction`` at each corner
   (0.721 to 0.731 over the four corners, ``make unit``).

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
   (7.5 kohm), and ``settle`` at ss_cold gave 16.5 ns with the switch of
   that time and gives 18.0 ns with the OTA extracted and the switch as it
   stands, whose phi2 edge comes later. The phi1 switches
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

   The hold first ended at the instant that the sense tripped, with no
   relation to clk. At the crossing ff_hot_low_supply it ended 0.8 ns after a
   falling clk edge, phi1s gave a runt pulse and ``switch_stress`` was
   -24.3 mV (Crossings below). ``lahsh_clkgen`` now takes a request on its
   ``cal`` input at once but ends it only at the next rising edge of a copy of
   clk delayed by an RC of about 30 kohm and 0.5 pF, 10 to 14 ns into a track
   phase. The end passes a master, cleared while the delayed clock is low and
   held by a clocked keeper while it is high, and a slave, which follows the
   master while the delayed clock is high. A request that ends within a few ps
   of that edge can leave the master undecided, and it resolves through its
   keeper far from either clk edge. The end of a calibration from
   ``lahsh_cal``, which comes just after a rising clk edge, moves 10 to 14 ns
   later in the same track phase, and nothing changes while ``cal`` is high.
   That end cut a runt of its own before: with ``cal`` falling 0.3 ns after a
   rising clk edge, phi1e fell below half supply from 0.68 to 2.67 ns after
   the edge, before the track chain rose, and reached 0.12 V. It now stays
   above 1.63 V (a deck of the clock generator alone at tt, run once on
   2026-12-25 with the cell before and after the change).
   The cost is about 11 uA of supply current at tt, most of it the delay
   capacitor.

   In DC with clk low the master is driven by its clear path and the slave by
   a leaker, which a node named quiet turns on 0.5 us or more after the
   request falls (0.6 uA into 1 pF), so the loop benches, with ``cal`` low and
   clk low, see the release without any stored state. Two attempts were run,
   each with ``settle`` at ff_hot_low_supply (configuration
   ``crossings/lahsh.toml``) and the loop benches at tt:

   1. The slave's DC state set by the leakage of an off NMOS, and an unclocked
      keeper. ``switch_stress`` was +90.13 mV at ff_hot_low_supply, and
      ``settle`` met its rows at the four corners. The operating point of
      ``hold_loop`` did not converge (gmin and source stepping failed), and the
      transient operating point left the slave high, so the flip switches
      stayed open and the loop gain never crossed unity. ``cmfb_loop`` read
      87.13 deg against 93.72 deg before. Failed.
   2. Taken: the quiet leaker and the clocked keeper. ``hold_loop`` and
      ``cmfb_loop`` print 83.89 deg and 93.72 deg at tt, as before, after a
      failed dynamic gmin step that true gmin stepping completes.
      ``switch_stress`` is +90.13 mV at ff_hot_low_supply. The quiet charger
      is W=0.5 L=20 because W=0.42 L=20 stops ngspice with a fatal model
      parameter at ss.

   ``signoff sim signoff/lahsh.toml settle`` at the four corners, before and
   after the change, with the OTA extracted:

   ================== ============= =============== ==============
   Corner             settling, ns  switch_stress,  least margin
                                    mV              after it
   ================== ============= =============== ==============
   tt                 14.42, 14.45  68.82, 93.37    at enable
   ss_cold            17.99, 17.89  92.66, 50.56    first phi1e fall
   ss_hot             18.11, 18.08  79.76, 79.09    first phi1e fall
   ff_cold            11.81, 11.76  91.83, 98.21    at enable
   ================== ============= =============== ==============

   Before the change the least margin at tt (68.82 mV) came from the hold
   ending in a hold phase at 164.7 ns. After it, the least margin at ss_cold
   comes from the first fall of phi1e after the hold, at the falling clk edge
   of 350 ns: xoff of a top-plate switch sees 1.649 V against 1.46 to 1.50 V
   at later turn-offs. The top-plate switches have been on since the
   operating point with vcmx near 0 V, and their gates have risen with vcmx,
   so the gate stands about 0.15 V above its steady level. Before the change
   the hold ended at the sense trip, with vcmx near 0.6 V, and the same
   turn-off came earlier and lower.

   The end of a calibration from ``lahsh_cal`` leaves the top-plate switches
   after a long on time in the same way, and no sign-off bench records stress
   there (``th_run`` and ``calib`` save no device voltages). The ``settle``
   deck with its ``cal`` source replaced by ``pwl(0 {vdd} 1000.3n {vdd}
   1000.4n 0)``, so that ``cal`` ends 0.3 ns after a rising clk edge as it
   does from ``lahsh_cal``, was run once at each corner on 2026-12-25 with
   the cell before and after the change:

   ================= ============== =================================
   Corner            switch_stress, where the least margin falls
                     mV, before and
                     after
   ================= ============== =================================
   tt                84.13, 93.37   phi1e runt before, enable after
   ss_cold           -63.31, 13.21  phi1e runt before, first fall after
   ss_hot            -129.3, -37.1  phi1e runt before, first fall after
   ff_cold           not run, 98.21 enable after
   ff_hot_low_supply not run, 90.13 enable after
   ================= ============== =================================

   Before the change phi1e fell for about 2 ns after the edge and rose again
   (the runt above). After it, xoff of a top-plate switch sees up to 1.737 V
   at ss_hot at the first fall of phi1e, 50 ns after the hold ends, where the
   top-plate gate stands about 0.23 V above its steady level.

   ``benches/cal_end.sp`` (bench ``cal_end`` in ``signoff/lahsh.toml``, its
   figure from ``benches/post/stress.py``) now records it. It is the
   ``settle`` deck with the controls that ``lahsh_cal`` gives: ``cal`` high
   from enable until 0.3 ns after the rising clk edge of 6800 ns, ``rst`` and
   ``strobe`` as in the search, the trim at mid-code, then five cycles of
   full-scale levels and no stretched hold (7.3 us, 5 to 6 CPU minutes). Its
   ``stress_margin_mv`` is on no row of the specification, because
   ``switch_stress`` reads ``settle``.

   A copy of that deck which also saved g, ct and cb of xtop_p was run once at
   ss_hot on 2026-12-25 with the cell as it stood:

   ============ ======= ====== ====== ====================
   Time, ns     vcmx, V g, V   cb, V  boost (ct - cb), V
   ============ ======= ====== ====== ====================
   0, en low    0.000   1.600  0.000  1.600
   300          1.044   2.594  1.044  1.551
   1000         1.176   2.720  1.176  1.544
   6800         1.176   2.714  1.176  1.537
   6849         1.073   2.615  1.073  1.542
   6949         1.113   2.366  1.113  1.253
   ============ ======= ====== ====== ====================

   The long on time does not raise the gate. The boost is set before enable.
   While en is low, vcmx is at 0 V and the top-plate switches are on, and with
   their input at 0 V the gate sits below vdd. Then xcharge (gate at g) and
   xoff (gate at vdd, its source at the high phase level) both conduct into
   the boost capacitor until g reaches about the high phase level, 1.60 V
   above the input, where an off phase leaves 1.25 V (ct charged to vdd with
   cb at the low phase level, then shared with the gate load). The capacitor
   then holds its charge: it loses 63 mV over the 6.8 us, and g rises with
   vcmx to vcmx + 1.54 V. At the first fall of phi1e after the calibration,
   discharge falls to vdd less the 0.91 V that xoff needs for the limited
   current, and xoff sees 1.731 V (g at 2.517 V, discharge at 0.784 V) at
   1.7 V. Every turn-off after it starts from the steady boost. In ``settle``
   the first turn-off comes at 350 ns, and its margin there is the one in
   the table above.

   The cell now has a cascode in its discharge path (attempt 3 below).
   ``cal_end`` at each corner, run on 2026-12-25 with the cell before the
   change and with each attempt. The ss_hot figure before is from the
   copy with the saved nodes, which is the same deck:

   ======= ====== ========= ========= ========= ========================
   Corner  Before Attempt 1 Attempt 2 Attempt 3 Least margin, before and
           mV     mV        mV        mV        after
   ======= ====== ========= ========= ========= ========================
   tt      93.37  93.37     93.37     93.37     at enable, both
   ss_cold 13.3   92.69     92.67     92.69     first phi1e fall, enable
   ss_hot  -30.78 89.8      89.8      89.8      first phi1e fall, enable
   ff_cold 98.21  98.21     98.21     98.21     at enable, both
   ======= ====== ========= ========= ========= ========================

   With attempt 3 the least margin of any device of a top-plate switch from
   5 ns before to 40 ns after the first fall of phi1e is 136.8 mV at ss_hot,
   145.1 mV at ss_cold, 150.2 mV at tt and 157.4 mV at ff_cold. The boost
   that the power-up leaves is not removed, and the first turn-off still
   starts from it.

   Attempts on the cell (``cells/lahsh_bootstrap.spice``), each run with
   ``cal_end`` and ``settle`` at the four corners (``signoff sim``, OTA
   extracted) and ``make unit_one`` at tt:

   1. A cascode in the discharge path. xcascode (W=12, nf=3, as wide as
      xoff) sits between g and xoff with its gate on ct. ct equals g while
      the switch is on and stays at vdd or above while it is off, so
      xcascode holds middle below ct - Vth while g falls and takes part of
      the drop that xoff saw alone. ``cal_end`` was met (table above), and
      ``settle`` gave 14.78, 18.18, 18.35 and 11.87 ns and 93.37, 92.67,
      89.8 and 98.21 mV at tt, ss_cold, ss_hot and ff_cold (16.94 ns and
      90.13 mV at ff_hot_low_supply, ``crossings/lahsh.toml``). Its load on
      ct took the boost from 0.729 to 0.718 vdd and the input switch
      resistance from 32.0 to 35.0 ohm to 32.6 to 36.2 ohm at tt
      (``bootstrap_ron``, ``bootstrap_stress``). Failed on the resistance.
   2. xcascode at W=6, nf=2, and the boost capacitor from 12 um to 12.3 um
      square (0.29 to 0.30 pF). Sizing runs of ``bootstrap_ron`` at tt gave
      32.2 to 35.5 ohm for W=6 with the old capacitor, 32.0 to 35.1 ohm with
      12.2 um, and 32.1 to 35.5 ohm for W=12 with 12.35 um. The cell gave
      31.8 to 34.9 ohm and a boost of 0.730 vdd, ``cal_end`` was met, and
      ``settle`` gave 14.60, 18.16, 18.26 and 11.83 ns and 93.37, 92.67,
      65.59 and 98.21 mV at tt, ss_cold, ss_hot and ff_cold. Failed on the
      ss_hot stress, which fell from 79.09 mV (see below).
   3. Taken: xcascode back at W=12, nf=3, and the boost capacitor at
      12.7 um square (0.32 pF). A sizing run with 12.6 um gave 31.8 to
      35.02 ohm at tt and 89.8 mV in ``settle`` at ss_hot. The boost is now
      0.734 vdd against 0.729 before, and the unit stress margin is
      unchanged. The figures of the cell as taken are in the next tables.

   The other candidates were weighed and not run. A path that keeps the
   boost capacitor from charging while on must stop xoff as well as
   xcharge, since either charges it while the input is near 0 V. A refresh
   of the top-plate switches after vcmx is up needs a new signal from
   ``lahsh_bias`` into the clock generator and a change to the calibration
   state.

   ``settle`` (``signoff sim``, OTA extracted) and the unit benches at tt
   (``make unit_one``, schematic), before and after attempt 3, run on
   2026-12-25. The settle figures before are those of the table in this
   entry:

   ======== ============== ===================
   Corner   settling, ns   switch_stress, mV
            before, after  before, after
   ======== ============== ===================
   tt       14.45, 14.70   93.37, 93.37
   ss_cold  17.89, 18.23   50.56, 92.67
   ss_hot   18.08, 18.33   79.09, 89.8
   ff_cold  11.76, 11.88   98.21, 98.21
   ======== ============== ===================

   ================================================ ============ ============
   Unit figure at tt                                Before       After
   ================================================ ============ ============
   input switch Ron, 0.65 to 1.15 V, ohm            32.0 to 35.0 31.7 to 34.8
   boost of the input switch, vdd                   0.729        0.734
   boost of the top-plate switch, vdd               0.728        0.732
   boost of the flip switch, vdd                    0.729        0.734
   top-plate switch off before the input gate falls 0.625 ns     0.630 ns
   stress margin (``bootstrap_stress``), mV         145.2        145.3
   top-plate restore time constant, ns              0.148        0.148
   ================================================ ============ ============

   ``bootstrap_ron`` at ss_hot was not run with attempt 3 (44.4 to 50.1 ohm
   before, 44.2 to 50.3 ohm with attempt 2).

   With attempt 2 the least margin of ``settle`` at ss_hot fell from 79.09
   to 65.59 mV. It is on xpgate_top of xtop_p (gate at g, source at ct) at
   the turn-on 4 ns after the rising clk edge of 500 ns, just after preset
   ends. From 700 ns to the end of that run the top-plate switches keep
   112.3 mV or more, and with attempt 1 they kept 135.5 mV or more from
   400 ns to the end. The two changes of attempt 2 were also run one at a
   time, as diagnostics of ``settle`` at ss_hot: W=6 with the old capacitor
   gives 88.94 mV and W=12 with the 12.3 um capacitor gives 89.8 mV. The drop comes from the two together at that
   one edge, and its cause has not been found. Attempt 3 keeps the cascode
   of attempt 1, which did not show it.

   ``benches/unit/startup_release.sp`` steps vcmx through the sense at 15
   instants of one clk period, at least two of them within 1 ns after each
   clk edge, and prints where the hold ended and the shortest phi1s, phi1e
   and phi2f pulses after it. The first column is the time from the rising
   clk edge to the end of the hold. The bench ran with
   ``make unit_one CORNER=C UNIT_NAME=startup_release`` on 2026-12-25, and
   every run ended the hold inside a track phase, with no partial pulse on
   any of the three phases:

   ================= =========== ====== ====== ======
   Corner            hold ends,  phi1s, phi1e, phi2f,
                     ns          ns     ns     ns
   ================= =========== ====== ====== ======
   tt                12.99       38.01  47.73  47.09
   ss_cold           13.92       37.41  47.13  46.21
   ss_hot            13.16       38.19  47.04  46.20
   ff_cold           13.07       37.66  48.25  47.73
   ff_hot_low_supply 10.38       40.57  47.67  47.00
   ================= =========== ====== ====== ======

Common-mode reference droop at start of switching
   When the clock starts, the bootstrap capacitors of the top-plate switches
   draw charge from ``vcmx`` and pull it down by 23 mV at tt. ``t_ready_us``
   therefore waits for the last bias to settle within 2 mV, which adds about
   0.3 us to the time at which ``done`` rises.

Bootstrapped switch stress
   ``switch_stress`` was missed by -56.8 mV at tt and -154.9 mV at ss_cold.
   With phases from rail to rail, every device gated by a phase sees exactly
   vdd while the switch is off, so any kick takes the margin below zero. Two
   edges did that. At turn-on gp floated and was kicked above vdd. At
   turn-off xoff (gate at vdd, source at phi) saw g - phi, because phi fell
   faster than g. Four attempts that kept the topology are listed first; the
   fix that was taken changes it in four ways.

   1. The six switch phases come from drivers on local rails about 0.14 V
      inside vdd and vss (a kit-resistor divider of 0.1 mA, decoupled to each
      supply).
   2. g discharges through xoff into a node that reaches phi through
      1.9 kohm, so that node stays near vdd - Vth while g falls.
   3. gp is pulled up to ct by a PMOS that g itself releases. While the
      switch is on, a transmission gate driven by phi and phi_b ties gp to cb,
      and xpgate_up ties gp to phi_b at turn-off.
   4. No device of the cell ends at vdd or vss. cb rests at the low phase
      level, and in can sit near 0 V while vcmx starts.

   The boost is 0.73 vdd (0.29 pF). The phi1e to phi1s gap is 0.77 ns at tt,
   and the top-plate switch is below threshold 0.44 to 0.92 ns before the
   sampling gate starts to fall (``bottom_plate_margin_ns`` in
   ``benches/unit/bootstrap_stress.sp``). The non-overlap is now at least
   1.66 ns at every corner. The cost is 0.1 mA of supply current and a phi2
   edge 3.4 ns after the clk edge at tt (4.4 ns at ss).

   Attempts that kept the topology, run with ``settle`` and the unit
   benches:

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
   4. A symmetric slow early inverter. At ss_cold phi_b rose late and
      g - phi reached vdd + 108 mV.

   Attempts on the way to the new topology, with ``settle`` and
   ``bootstrap_stress``:

   5. Phases inside the rails, a strong xground to vss, the gp devices at in,
      and a 5 kohm discharge. The cb pull-down ran while xin was still on, so
      it shorted vcmx to ground through xin and xground. vcmx fell from 0.98
      to 0.65 V, the OTA input common mode with it, and settling went to
      54.8 ns at tt. Stress was -80.2 mV at tt, -111.1 at ss_cold and -98.3 at
      ss_hot, because gp followed in to 0 V at start-up.
   6. A weak xground, 1.9 kohm and a wider xoff. Settling recovered (15.0 ns
      at tt), but stress was -127.5 mV at tt and -132.1 at ss_hot at
      start-up: with vcmx near 0 V, gp sat at in while ct sat at vdd.
   7. The gp devices moved to cb, cb resting at the low phase, xpgate_up from
      phi_b. The row was met (+23.6, +2.9, +20.4, +35.6 mV), but settling was
      35.4 ns at ss_cold. With phi_b low at 0.14 to 0.37 V, xpgate_down
      stopped gp near 1 V, xtop had only 0.6 V of drive, and the flip switch
      took 20 ns to turn on.
   8. A stronger xpgate_up (+90.1, +39.5, +39.1, +70.9 mV, vcmx droop 30 mV
      against 40 mV before). Settling at ss_cold was still 35.9 ns.
   9. The keeper gated by phi, making a transmission gate: settling 22.8 ns
      at ss_cold, but +4.5 mV at ss_hot. The rising phi kicked phi_b 75 mV
      above vdd through the wide xpgate_up, and gp lagged cb while ct rose.
   10. Taken: xpgate_up at w=1, a wider transmission gate, and complement
       drivers at wn=4 wp=8.

   Attempts 5 to 10 were run before the start-up hold of ``lahsh_bias`` and
   the faster CMFB switches; the figures of the design as it stands are in
   the README.

Input switch resistance at ss_hot
   With the boost at 0.73 vdd, ``bootstrap_ron`` gave 44.1 to 50.3 ohm over
   0.65 to 1.15 V at ss_hot, at the 50 ohm planning figure. The switch
   without a leak while off (Off switch leak, below) puts the gate of
   xpgate_pass on g, and g's extra load lowers the boost: 44.8 to 51.3 ohm
   at ss_hot, 32.1 to 35.4 ohm at tt, 35.9 to 41.5 ohm at ss_cold and 18.1
   to 19.4 ohm at ff_cold (``make unit_one UNIT_NAME=bootstrap_ron`` at each
   corner, schematic, 2026-12-25). xpgate_pass at twice the width gave
   52.0 ohm at ss_hot. The planning figure is no row: the track phase settles
   the sampling capacitor through 50 ohm in 45 ns with a time constant of
   about 0.05 ns. The distortion that the change of Ron with the input
   leaves at 4.9 MHz is a term of the model.

Crossings
   ``make crossings`` (configuration ``crossings/lahsh.toml``) runs every
   loop bench, ``ota_ac``, ``settle`` and unit bench once at four crossings
   of the specification's ranges, outside CI: ss at 1.9 V and -10 C with high
   passives (ss_cold_high_supply), ff at 1.7 V and 70 C with low passives
   (ff_hot_low_supply), ss at 1.7 V and -10 C with low passives
   (ss_cold_passives_low) and ff at 1.9 V and -10 C with high passives
   (ff_cold_passives_high). The run of 2026-12-25 (the OTA extracted in the
   sign-off benches, the unit benches on the schematic) took 1344 s with six
   runs at a time, and every run printed its figures. In the order of the
   crossings above:

   ================== ======== ======== ======== ========
   Figure             ss 1.9 V ff 1.7 V ss low C ff high C
   ================== ======== ======== ======== ========
   settling, ns       15.01    16.69    15.13    13.84
   switch_stress, mV  97.2     90.1     101.4    87.2
   ota_gain, dB       97.3     91.3     91.8     98.1
   hold_loop_pm, deg  84.1     79.2     81.9     84.5
   cmfb_loop_pm, deg  92.7     95.7     90.2     95.2
   booster_n_pm, deg  65.9     67.8     64.5     68.1
   booster_p_pm, deg  67.3     65.7     64.7     67.5
   non-overlap, ns    2.01     2.21     2.74     1.62
   ================== ======== ======== ======== ========

   Every row is met. The settling and switch_stress rows come from
   ``signoff sim crossings/lahsh.toml settle --corner CROSSING``, run at each
   crossing on 2026-12-25 after the end of the start-up hold was timed by the
   delayed clock (Common-mode reference below ground at enable); the other
   rows are from the ``make crossings`` run, which that change does not
   touch, and ``hold_loop`` and ``cmfb_loop`` print the same figures at tt
   before and after it.

   The ``make crossings`` run missed ``switch_stress`` at ff_hot_low_supply,
   with -24.3 mV (settling 16.67 ns, and 93.4, 101.3 and 77.0 mV at the other
   crossings). There the start-up hold of ``lahsh_bias`` let go 0.8 ns after
   the clk edge that starts a hold phase, before the track chain had fallen,
   so phi1s gave a runt pulse of about 0.5 ns (to 1.0 V). The input switch
   began to turn on and was turned off half-way, and xpgate_top saw 1.724 V
   between gp and ct at 1.7 V. The end of the hold was asynchronous to clk,
   so any corner could meet it when vcmx tripped close to a clk edge. The
   fix, its two attempts and the unit bench that sweeps the end of the hold
   across a clk period are in the start-up entry above. Other figures worth
   noting: the reset switch is 8.1 kohm at ss_cold_passives_low (as at
   ss_cold, the size set by review R2), and the top-plate switch, which
   stays on through the 6.8 us of calibration, rises to 61.6 ohm after 8 us
   at ff_hot_low_supply as its boost capacitor leaks, which only slows the
   top plates' settling to vcmx in calibration.

   A fifth crossing, ff at 1.9 V and 70 C (ff_hot_high_supply), where
   leakage is highest, came with the power-down, and ``make crossings`` now
   runs ``powerdown`` too. The table above predates both: the loop,
   ``settle`` and unit benches have not been run at ff_hot_high_supply, and
   the ``powerdown`` figures at all five crossings are in Power-down, below.

Loop fixture operating point
   With the switch without a leak (Off switch leak) and the power-down
   clock generator, the loop benches' operating point stopped converging by
   gmin stepping at some corners, and ngspice's transient fallback found
   states that no transient reaches: at ss_cold a closed flip switch with
   its boost capacitor's bottom plate at 1.62 V instead of the output's
   0.91 V, and at other corners an OTA with railed outputs. ``hold_loop``
   then failed at ss_hot and gave no crossover at ff_cold, and
   ``cmfb_loop`` read a loop gain of 2 to 3 at tt (the clean-clone CI run of
   2026-12-25). Stronger DC stand-ins (1e7 ohm), a larger gmin, stand-ins
   for the flip switches' bottom plates and a guess of a few switch nodes
   each mended some corners and broke others. The fix is a guess of every
   node of the macro, ``benches/loop_nodeset.inc``, written by
   ``benches/loop_nodeset.py`` (``make loop_nodeset``) from the converged
   operating point of ``hold_loop`` at ss_cold, each value a fraction of
   vdd; a guess taken at tt still let ss_cold fall into the wrong state.
   With it every loop bench converges at once at the four corners:
   ``hold_loop`` gives 83.94, 83.83, 85.06 and 82.91 deg at tt, ss_cold,
   ss_hot and ff_cold, within 0.05 deg of the design before the switch
   change, and ``cmfb_loop`` 93.74, 90.55, 92.61 and 95.33 deg (93.72 deg
   at tt before); schematic runs with the OTA extracted, 2026-12-25. Run the generator again after
   a change to a cell that the loop benches simulate.

Unit bench measurements
-----------------------

The measurement of each unit bench is in ``benches/unit/measure/``. The
decks of ideal sources in ``tests/cases/`` include the same files, and
``tests/test_unit_measures.py`` (``make test``) checks each figure against a
known answer, with the values that a worst is picked from in both orders,
and checks that a missing or garbled input fails the run. The figures below
come from ``make unit_one CORNER=tt`` before and after the change.

Top-plate boost
   ``top_boost_fraction`` in ``bootstrap_stress`` took the gate's lift above
   the 1.18 V source, which reaches vcmx through 13 kohm. The switches draw
   their charge from vcmx, and 25 ns into the track phase vcmx sits 53 mV
   below the source, so the figure read 0.699 vdd where the switch lifts its
   gate 0.728 vdd above its own input at tt. The figure is now taken against
   v(vcmx) at the same instant. The known-answer test holds vcmx at 1.05 V,
   where the old form reads 0.628 against 0.70. No other figure of the bench
   moved.

Plausible figures from garbled inputs
   Several measurements printed a plausible figure where the input was
   missing or wrong, and nothing read them as a failure. ``t_start_ns`` read
   0 when every bias node had settled before enable, since the search for
   the slowest node started at 0. Ron and the reset resistance read 0 ohm
   without the test current, the trim step read 0 for a DAC that ignores
   its code, and the restore time constant was divided by a kick near zero
   when the step fell. ``cal_errors`` and ``wrong_sign`` were counts that no
   check read, ``latch_offset_sigma_mv`` read 0 when every seed gave the
   same offset because no mismatch was applied, and the unit harness took a
   figure printed as nan. Each of these now prints an error line, which the
   harness reports as a failed run. ``bias_startup`` also measured each bias
   node's level while en is low and printed nothing, so it now prints the
   worst distance from the off rail, ``off_worst_mv`` (9.2e-6 mV at tt).
   ``nonoverlap_fall_ns`` now takes the latest of phi1e, phi1 and phi1s, and
   it is unchanged at tt (2.248 ns), where phi1e falls first.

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

Model
-----

The model (``model/lahsh_model.py``) takes its parameters from block decks in
``benches/model/`` that ``model/blocks.py`` runs at the corner signoff gives.
The figures in this section come from ``signoff sim`` runs of the ``model`` and
``model_agree`` benches on 2026-12-25, with the OTA extracted.

Hold error at tt
   The transistor hold of ``model_agree`` holds +0.5 V with -0.18 mV and
   -0.5 V with +0.14 mV: a gain error of 3.2e-4 and an offset of -0.02 mV.
   Finite gain would need 70 dB of loop gain for that, and the hold loop has
   94.7 dB at 10 Hz. Reading both plates through a hold showed the cause:
   the top-plate switches leave a differential charge that follows the
   sampled level, +0.18 mV over Cs at +0.5 V and -0.13 mV at -0.5 V, and the
   top-plate charge is conserved from then on to within 3 uV. The ``sampler``
   block gives this charge at five levels, and the model takes it off the
   sampled level. With it the model's hold errors lie within 0.008 mV of the
   transistors' at every level (``error_diff_pct`` 0.00082 %FS, before the
   switch's discharge was cascoded; 0.00042 %FS after it).

Track delay with one side driven
   The first ``track`` deck drove only the p input and read a delay of 3.06 ns
   at 4.9 MHz. The signal current through the p capacitor then returns
   through vcmx, which is 13 kohm with 3.2 pF, about 6 kohm at 4.9 MHz, and
   not a ground. With a differential drive the two currents cancel in vcmx and
   the delay is 172.8 ps at mid-scale and 173.1 ps at +-0.25 V a side. Only
   this even part of each side's delay reaches the differential sample.

Charge read after the input switches open
   The ``sampler`` deck has no flip switches, so both plates float once phi1s
   falls. Read 2 to 10 ns later, the top plates' charge had moved by 0.2 to
   0.3 mV at every level, 0 V included, where in the whole macro it holds to
   within 3 uV. The charge is now read as phi1s falls, once the top-plate
   switches are open and before the input switches open; 0.2 ns earlier it
   differs by less than 7 uV.

Track deck in the calibration state
   The ``track`` deck holds clk high, and the clock generator's start-up
   release is a flip-flop that keeps its state while clk is high, so each
   operating point of the level sweep chose a state of its own. At some
   levels it chose the calibration state, the input switches stayed open and
   the sampled charge followed the input by 1e-6: the delay read -42 ns, and
   the model then asked the OTA for 0.82 V. A ``.nodeset`` on the master
   and slave did not hold at ss_hot, where gmin stepping took over. The deck
   now holds the master at ground through 1 kohm, against a keeper that then
   carries no current (0.3 uV on the node), and a level whose switches pass
   less than 0.9 of the input fails the block.

Noise records in ngspice
   A ``.save`` line leaves ``.noise`` without its spectra, and the noise
   plots share one counter with the AC plots, so a noise run after 13 AC runs
   is ``noise13``. The noise decks save nothing and run their ``.noise``
   first. Poly resistors (the clock generator's rail dividers) appear in the
   noise records with thermal terms, so they make noise as they should.

Planted model fault
   ``tests/faults/tail_replica_width.patch`` types the bias generator's tail
   replica W=12 for W=1.2. The hand estimate in the patch gives an SNDR of
   about 20 to 30 dB; the model at tt on the patched copy gives 19.6 dB (slew
   rate 7.7 V/us, settling 114 ns, HD3 -19.7 dBc, OTA gain 52 dB), against
   58 dB. In the CI run of 2026-12-25 the patched copy's hold loop showed a
   margin of 103 deg at ss_cold and 92 deg at ss_hot, where the weakened
   boosters leave a zero below the crossover, and the model, which then
   took only margins below 90 deg, stopped with an error, so the fault check
   failed for want of a figure. A margin of 89 deg or more is now taken as
   one pole at the crossover. The model run again on that CI run's own block
   outputs gives 19.7, 9.7, 15.0 and 28.9 dB at tt, ss_cold, ss_hot and
   ff_cold for the patched copy, and the design's figures unchanged.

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

Bootstrapped switch
-------------------

Off switch leak
   An off ``lahsh_bootstrap`` conducted from vdd through xcharge, ct and
   xpgate_top into gp, and from gp through xpgate_up into phi_b. Four
   switches are off in every hold phase, and their current flowed into the
   high phase rail, a resistive divider in ``lahsh_clkgen``, and lifted it by
   36 to 43 mV. The turn-off pull-up of gp now ends on a node ``pull``:
   xpgate_up takes pull to phi_b while phi is low, and xpgate_pass, whose
   gate is g, joins pull to gp only while g is high. On phi's falling edge
   gp is pulled up through both, so xtop lets go of g at once and xoff
   discharges g and not the boost capacitor; once g has fallen, xpgate_pass
   is off and gp rests at ct through xpgate_top. On phi's rising edge the
   same edge releases xpgate_up and starts xpull_keep, which takes pull to
   cb. A first cut without xpull_keep left pull floating at the high phase
   level, 1.78 V above phi_b at ss_cold.

   Before is the landed switch and after the switch with ``pull``, both on
   the schematic, runs of 2026-12-25: ``signoff sim signoff/lahsh.toml
   BENCH --corner C`` of ``bootstrap_off`` (worst switch, mean over the last
   10 ns of a 250 ns off phase), ``settle`` (rail level and peak-to-peak
   droop over the last whole clk cycle before the stretched holds) and
   ``cal_end``:

   ============================== =============== =============== =============== ===============
   Figure, before / after         tt              ss_cold         ss_hot          ff_cold
   ============================== =============== =============== =============== ===============
   off current, uA                10.89 / 0.0051  8.286 / 0.0003  8.463 / 0.0055  13.85 / 0.0084
   bottom_plate_margin, ns        0.627 / 0.605   0.882 / 0.872   0.875 / 0.854   0.461 / 0.446
   high rail mean, V              1.690 / 1.650   1.591 / 1.557   1.594 / 1.558   1.785 / 1.742
   high rail droop, mV            153.5 / 168.0   134.6 / 137.4   131.9 / 139.8   173.0 / 178.0
   low rail mean, V               0.172 / 0.173   0.166 / 0.166   0.166 / 0.168   0.178 / 0.178
   low rail droop, mV             149.8 / 167.3   129.6 / 137.8   131.6 / 147.0   170.9 / 190.0
   settling, ns                   14.70 / 14.59   18.23 / 18.24   18.33 / 18.33   11.88 / 11.87
   switch_stress (settle), mV     93.4 / 117.3    92.7 / 124.1    89.8 / 86.0     98.2 / 143.0
   stress at cal_end, mV          93.4 / 128.4    92.7 / 123.0    89.8 / 99.9     98.2 / 141.0
   ============================== =============== =============== =============== ===============

   The landed switch's figures at the four corners were taken before it was
   changed. The least margin of ``settle`` at ss_hot moved from xground of a
   top-plate switch at enable to xpgate_top of a top-plate switch at its
   first turn-off after the start-up hold (250.7 ns), and fell by 3.8 mV
   there; at every other corner and in ``cal_end`` it rose. xpgate_pass at
   twice the width gave 127.0 mV at tt in ``settle``, but loaded g and cost
   0.6 ohm of input switch resistance at ss_hot (Input switch resistance at
   ss_hot, above), so it stays at the width of xpgate_up.

Bench run times
---------------

The CI run of a clean clone took 1558 s on 8 cores, 1156 s of it in the
specification's benches and 337 s in the fault reruns, and the drawn switch
will slow every macro bench. The benches below were shortened where their
figures do not need the time. Each time is the CPU time (user and system) of
one ``signoff sim signoff/lahsh.toml BENCH --corner C -j 1`` run, two runs at
a time on the 8-core machine, on 2026-12-25. Every block is simulated from
its schematic but the OTA, which is extracted (``parasitics = "c"``). Before
is the design as merged on 2026-12-25, after is the design with the changes
below.

Where the time goes
   The macro benches (``th_run``, ``calib``, ``cal_end``) take about 250
   accepted time points in each 100 ns clock cycle. About 70% of them fall
   within 5 ns after a clk edge, where the phase and switch edges set the
   step, and about a quarter of all steps are rejected (``rusage`` in each
   run's log). A step ceiling of 0.2 or 0.5 ns also held the step small
   through the quiet rest of each phase; with 2 ns those stretches take a
   few steps each. In the ``model`` bench the OTA drive sweep of 201 points
   took 95 of the 285 s at tt, and the model reads 5 of those points.

What was shortened
   ``th_run``, ``calib``, ``cal_end``: step ceiling 2 ns (from 0.5, 0.5 and
   0.2 ns), ``trtol=1`` and KLU. XSPICE sets ``trtol=1`` whenever d_cosim is
   in, so only ``cal_end`` runs at a tighter ``trtol`` than before (the
   default is 7). ``calib`` forces mid-code at 7.42 us, in the track phase
   before the hold at 7.45 us, and ends at 7.905 us, 5 ns after the rising
   clk edge that ends the last hold read (from 7.65 and 8.1 us); the search
   keeps every count of ``lahsh_cal`` and starts from en low. Done rises at
   7.0 us at tt; the trimmed offset is now the mean of the last two of four
   holds before force (of six before), and the raw offset the mean of the
   last two of five holds after it (of four before), each after the two
   holds that the measurement skips. Force_mid used to rise at the instant
   of a falling clk edge, so whether that hold was trimmed or not rested on
   two equal crossing times. The model's ``ota_dc`` block runs the
   drive sweep at the three points about zero and at the two full-drive
   points that the model uses. The ``clock`` block ends at 220 ns (the edges
   read lie between 150 and 200 ns) and the ``sampler`` block at 1560 ns,
   10 ns after the last edge read. ``model_agree`` collects its blocks
   without ``track`` and ``hold_noise``: the track delay multiplies the
   input's slope, which is zero at the held DC levels, and no noise is drawn,
   so the model's hold errors are the same (``tests/test_model.py`` holds
   this).

Tried and not taken
   A ``sampler`` step ceiling of 0.5 ns (from 0.2 ns) moved the charge left
   at -0.25 V from -63.9 to -55.9 uV and at +0.25 V from 108.7 to 104.6 uV,
   and the model's HD3 at tt from -98.4 to -106.1 dBc. A ``clock`` step
   ceiling of 0.1 ns (from the 20 ps print step) moved the flip delay from
   3.361 to 3.409 ns. The ``model_agree`` transistor deck at 0.5 ns (from
   0.2 ns) moved its hold error from 0.020336 to 0.019907 %FS and
   ``error_diff_pct`` from 0.00042 to 0.0021 %FS, 3.4% of its margin. All
   three keep their finer steps. (``model`` and ``model_agree`` at tt,
   2026-12-25, OTA extracted.)

Fault reruns
   Each planted fault reruns its row at every corner. ``bias_references_swapped``
   (``ota_gain``, on ``ota_ac``) and ``cal_sync_bypassed`` (``logic_bench``)
   already rerun the shortest bench that catches them. ``tail_replica_width``
   stays on ``sndr``, so its rerun is the ``model`` bench, now about 170 s a
   corner. Each rerun was run once on a patched copy on 2026-12-25 (``signoff
   run signoff/lahsh.toml --only spec``, the fault's row alone) and caught:
   ``sndr`` 19.65, 9.66, 14.96 and 28.93 dB at tt, ss_cold, ss_hot and
   ff_cold against at least 58 dB (156 to 177 s a corner); ``ota_gain`` 42.6
   to 61.9 dB against at least 80 dB; ``logic_bench`` 6779 failures. ``signoff
   run signoff/lahsh_ota.toml`` catches ``layout_output_open`` in LVS.

CPU time of one run, in seconds:

============  =============  ======  =====
Bench         Corner         Before  After
============  =============  ======  =====
th_run        tt             267     213
th_run        ss_hot         277     188
cal_end       tt             276     165
cal_end       ss_hot         268     160
calib         tt, a sample   338     190
model         tt             287     197
model         ss_hot         272     174
model_agree   tt             391     225
============  =============  ======  =====

The ``calib`` time is the mean of samples 1 and 2 of one ``--samples 2`` run.
The figures of the same runs that moved, before and after; every other figure
that they print is the same to the digits printed, every figure of ``model``
at tt and ss_hot and of ``model_agree`` at tt included:

=================================  ========  =====================
Figure, corner                     Before    After
=================================  ========  =====================
th_run.hold_error_pct, tt          0.02117   0.02123
th_run.hold_error_pct, ss_hot      0.02256   0.02275
cal_end.stress_margin_mv, tt       93.37     93.28
cal_end.stress_margin_mv, ss_hot   89.80     89.71
calib.offset_trimmed_mv, sample 1  0.4665    0.4655
calib.offset_trimmed_mv, sample 2  0.1129    0.1135
calib.offset_raw_mv, sample 1      1.957     1.956
calib.recovered_mv, sample 1       16.67     16.69
calib.recovered_mv, sample 2       36.15     36.14
calib.strobe_b*_mv, both samples   18 to     within 0.1 mV of
                                   1197 mV   before
=================================  ========  =====================

The largest move towards a limit is ``th_run.hold_error_pct`` at ss_hot,
0.00019 %FS of a 0.077 %FS margin (0.25%). ``model.sndr_db`` stays 62.806 dB
at tt and 62.642 dB at ss_hot, and ``model_agree.error_diff_pct`` 0.0004249
%FS at tt.

Power-down
----------

With en low the macro draws only leakage from vdd. ``lahsh_bias`` clamps
every bias node, ``lahsh_clkgen`` opens its phase-rail divider and stops its
clock, delay line and quiet charger, and ``lahsh_cal`` holds cal, rst and
preset high. Every bootstrapped switch is then off, with its phases inside
the supply.

================== ============================================================
Part               State with en low
================== ============================================================
Sampling switches  off: the calibration request holds phi1s at the low rail
Top-plate switches off: en_b holds phi1e at the low rail, one gate ahead of
                   the calibration request, so phi1e never rises at entry
Flip switches      off: the calibration request holds phi2f at the low rail
Output reset       on (phir follows rst in calibration), voutp tied to voutn
CMFB               preset on, so the outputs sit on vcm and cmfb on cmfb_ref;
                   the phi2 switches are closed and the phi1 switches open
Top plates         floating on the off switches, leaking to vcmx: 0.38 V
                   2 us after entry at tt, 0 V in the operating point
Outputs            0.900 V, on vcm through the preset switches
Bias               vbp, vcasp, trim_bias and refp clamped to vdd; nref, vtail,
                   vbn, vcasn, cmfb_ref, refn and vcmx clamped to vss; the
                   reference diode stays on the iref pin
Phase rails        divider open at both ends and in the middle, rails held
                   by the keeper
Clock              clk gated at the input NAND, generator at rest in its hold
                   state (phi2 high, phi1 low)
Offset latch       latch_clk low, the set-reset pair keeps its last state
================== ============================================================

Phase rails
   en low opens xrail_top, xrail_cut and xrail_bottom. A diode stack from
   vdd to vss then keeps the rails: a wide PMOS diode to rail_high, three
   long NMOS diodes to rail_low and a wide NMOS diode to vss. It carries
   picoamperes (20 pA at tt), so each rail rests where the phase drivers'
   leakage meets an end diode. In the operating point with en low rail_high
   stands 64 to 243 mV below vdd and rail_low 0.29 to 0.42 V above vss over
   the corners and crossings below. Right after
   entry the decoupling holds the rails near the divider's levels (1.63 and
   0.37 V at tt). The keeper's current is part of every current figure
   below. The low rail stays above its enabled level (0.18 V mean in
   ``settle`` at tt), so a boost capacitor charged in power-down holds less
   than in operation and no switch is over-boosted at exit.

Start-up on en rising
   en_t closes the divider within a few ns, and the rails return from the
   keeper levels with the divider's time constant. The clock and phi1e wait
   for en_ready, about 20 ns of RC behind en. phi1e then rises into the
   calibration state, which holds the top-plate switches on at vcmx while
   ``lahsh_bias`` and ``lahsh_cal`` start, and releases phi1e to the clock
   only when the search ends, 68 cycles (6.8 us) after en at the earliest.
   The rails are within 5 mV of their levels 31 to 53 ns after en, so they
   and the boost capacitors, which recharge in 5 to 15 ns, have settled long
   before that release. At the rise of phi1e the low rail is still about
   15 mV above its level (tt), which only lowers the top-plate boost. The
   first turn-off after calibration is the ``cal_end`` bench's.

Operating point with en low
   A nodeset on the offset latch is lost in gmin stepping, and the
   operating point then lands on the set-reset pair's balanced point, which
   draws 21 uA at ss_hot and 157 uA at ff_cold and moves the rails. The
   ``powerdown`` bench takes the transient's own operating point at 0, with
   en low and the latch pinned to a state by an initial condition, and its
   post script fails if the latch is not in one of its two states there.

Figures
   ``benches/powerdown.sp`` (bench ``powerdown``, post script
   ``benches/post/powerdown.py``) enters power-down from operation in a
   track phase, runs clk for 1 us with en low, stops it for 1.6 us, leaves a
   10 uA reference on into iref for 0.6 us of that stop, and starts up again
   with the controls that ``lahsh_cal`` gives. The reference comes from its
   own supply and is off while en is low, except in that stretch. Every
   current is a mean over at least 0.5 us. Rows of the project in
   ``signoff/lahsh.toml``: the current with clk stopped at most 1 uA, and
   every stress margin at least 0 mV. Runs of 2026-12-25, schematic, at the
   sign-off corners:

   ============================== ======= ======= ======= =======
   Figure                         tt      ss_cold ss_hot  ff_cold
   ============================== ======= ======= ======= =======
   vdd current, clk stopped, uA   0.0427  0.0025  0.0491  0.0588
   vdd current, clk running, uA   0.0542  0.0085  0.0611  0.0715
   stress margin at entry, mV     155.5   151.4   154.6   157.7
   stress margin with en low, mV  361.6   325.1   335.7   390.8
   stress margin at exit, mV      136.3   127.4   126.6   146.4
   stress margin, op, mV          330.7   345.6   285.6   376.0
   rails with en low, V           1.630   1.542   1.546   1.717
                                  0.372   0.336   0.347   0.400
   rails in the op, V             1.703   1.462   1.636   1.763
                                  0.331   0.346   0.286   0.376
   rails settled after en, ns     41.1    47.4    53.5    31.6
   phi1e high after en, ns        24.9    31.6    34.1    18.0
   ============================== ======= ======= ======= =======

   The rails with en low are the highest rail_high and the lowest rail_low
   from 100 ns after entry to en rising. The keeper carries 0.020, 0.003,
   0.048 and 0.009 nA in the op.

   The same bench once at each crossing of ``crossings/lahsh.toml``
   (``signoff sim crossings/lahsh.toml powerdown --corner CROSSING``, runs of
   2026-12-25, schematic):

   ============================== ======== ======== ======== ========= ========
   Figure                         ss 1.9 V ff 1.7 V ss low C ff high C ff 1.9 V
                                  -10 C    70 C     1.7 V    1.9 V     70 C
   ============================== ======== ======== ======== ========= ========
   vdd current, clk stopped, uA   0.0042   1.341    0.0026   0.0547    2.150
   vdd current, clk running, uA   0.0118   1.380    0.0110   0.0665    2.295
   stress margin at entry, mV     168.1    145.5    144.2    166.2     161.9
   stress margin with en low, mV  368.3    379.1    345.6    370.6     423.3
   stress margin at exit, mV      143.5    131.0    131.8    141.7     148.1
   stress margin, op, mV          361.5    395.0    345.6    376.0     417.1
   rails in the op, V             1.657    1.590    1.462    1.763     1.776
                                  0.362    0.398    0.346    0.376     0.421
   rails settled after en, ns     48.3     35.6     31.1     49.8      35.2
   ============================== ======== ======== ======== ========= ========

   The columns are ss_cold_high_supply, ff_hot_low_supply,
   ss_cold_passives_low, ff_cold_passives_high and ff_hot_high_supply.
   Every stress margin holds. The current misses 1 uA in both hot fast
   crossings, with 1.34 uA at 1.7 V and 2.15 uA at 1.9 V. One path found
   in the operating point at ff_hot_low_supply runs from the low rail
   through cb and xin of each top-plate switch into vcmx, which the bias
   clamps to 0 V while the switch gate rests at the low rail (0.40 V): about
   0.22 uA a switch, taken by xoff_vcmx. The rest was not broken down. Both
   misses stand in ``signoff/pending`` and are not mended. The row is judged
   at the sign-off corners, where the worst is 0.059 uA (ff_cold).

Reference left on
   A reference left on while en is low flows through the reference diode
   to vss and not from vdd. With 10 uA the iref pin sits at 0.753 V at tt
   (0.747 to 0.785 V at the sign-off corners), and the vdd current stays at
   0.041 uA (tt), 0.058 uA at ff_cold.
