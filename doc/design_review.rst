Design review
=============

The plan of LAHSH was reviewed before design work by reading and hand
calculation, with no simulation, and then reviewed a second time against the
specification. The design as built was reviewed again before the corners,
the layout and the model were closed (R8 to R12 and S4 to S7), and once
more with every row met, the OTA drawn and the model built (R13 to R26).
Each fault below was shown with a concrete failing case. The table gives the
fix taken into the design and the bench or run that shows it, or says that
the row is open and which work will close it.
Figures named here are printed by those runs. The sign-off table in the README
gives their values and the run that made each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Top-plate switches at vcmx with the gate at vdd are below threshold at
       ss_cold, so a full-scale kick at track start is restored with a time
       constant of 20 ns to 1 us and the held sample keeps part of the
       previous one.
     - blocks hold_corners and settling
     - Top-plate switches are ``lahsh_bootstrap`` instances with their input
       at vcmx.
     - ``settle`` prints ``top_residual_mv`` at the end of track after a
       full-scale step; ``th_run`` holds full-scale levels of alternating
       sign; both at every corner.
   * - R2
     - Flip, reset and CMFB switches see about 0.9 V on both sides, where a
       transmission gate at 1.7 V and -10 C barely conducts; a 1.2 kohm flip
       switch costs 4 to 8 degrees of hold-loop margin.
     - likely misses hold_loop_pm at ss_cold
     - Flip switches are bootstrapped. Reset and CMFB gates are sized at
       ss_cold with 0.9 V on both sides.
     - ``hold_loop`` at every corner with the flip switches as transistors in
       the loop; ``benches/unit/bootstrap_ron.sp`` (``make unit``) for the Ron
       sweep.
   * - R3
     - The fold pole is the second pole of the P booster's loop, so a booster
       crossover of 250 to 400 MHz leaves 32 to 52 degrees.
     - likely misses booster_p_pm
     - Booster crossover 150 to 220 MHz, booster poles above 1.5 GHz, fold
       pole at least three times the crossover.
     - ``booster_loop`` at every corner prints ``pm_n_deg`` and ``pm_p_deg``.
   * - R4
     - Fold sources no larger than the tail let a cascode cut off on a
       full-scale hold step, and the P booster slews to its rail.
     - margin risk for settling at ss_hot
     - Each fold source carries 1.25 times the tail plus the full trim
       current.
     - ``settle`` prints ``t_settle_rise_ns`` and ``t_settle_fall_ns`` for
       both step polarities at every corner.
   * - R5
     - Reading the offset in unity gain puts the OTA inputs at vcm, not vcmx,
       where the tail is at its saturation edge at ss_cold.
     - margin risk for offset_trimmed
     - ``calib`` holds a zero differential input in the flip-around stage, so
       the OTA inputs sit at vcmx, and refers the held output to the input
       with the feedback factor.
     - ``calib`` with 16 mismatch samples.
   * - R6
     - With en as the only reset and no driver on the CMFB preset, a search
       interrupted with clk gated resumes without a wait, and the common-mode
       loop is open through the search if preset follows cal.
     - offset and hold rows fail in use
     - en clears ``lahsh_cal`` asynchronously and its release passes a
       two-flop synchroniser. ``lahsh_cal`` drives ``preset`` for the first 8
       wait cycles, and the CMFB runs through calibration.
     - Logic bench (en dropped mid-search, clk gated while en is low, preset
       window), reset test, and ``th_run`` from enable at every corner.
   * - R7
     - The 20 MS/s version needs 22 ns worst-corner settling and ten
       integration cycles a bit, which the plan claimed to have room for.
     - margin risk, no row today
     - The claim is dropped. The cycle counts of ``lahsh_cal`` are
       parameters.
     - Logic bench runs a second parameter set with 10 integration cycles;
       ``settle`` figures give the gap to 22 ns, stated in the LAHSH
       datasheet (Not yet characterised, 20 MS/s).
   * - S1
     - A live input during calibration reaches the bottom plates through the
       input switches while the top plates settle to vcmx, which adds a false
       offset of 2.7 mV at tt and about 8 mV at ss.
     - blocks offset_trimmed in use
     - The input switches run on their own phase ``phi1s``, held off while
       cal is high. ``phi1`` keeps running for the CMFB.
     - ``calib`` applies a full-scale 1 MHz input through the search.
   * - S2
     - No bench calibrated a mismatched OTA from a cold enable, so a wrong MSB
       decided while the biases still start would go unseen.
     - margin risk for offset_trimmed and startup
     - Each ``calib`` sample starts with en low and every bias off, and
       reads the raw offset after the search with the trim forced to
       mid-code. ``t_ready_us`` is the later of done and the last bias
       settling within 2 mV, sampled at rising clk edges.
     - ``calib`` (16 samples) and ``th_run`` at every corner.
   * - S3
     - One phi2 cannot both stay low for the flip switches and run for the
       CMFB in calibration. If it runs, the flip switches load each output
       with 1 pF every cycle and the integration gain at the latch falls from
       about 350 to about 130.
     - margin risk for offset_trimmed
     - ``lahsh_clkgen`` drives the flip switches from ``phi2f``, equal to
       ``phi2`` but held low while cal is high. ``phi2`` runs through
       calibration.
     - ``calib`` prints the output difference at each strobe
       (``strobe_b5_mv`` to ``strobe_b0_mv``, ``min_strobe_mv``).
   * - R8
     - A slower or lower-boost turn-off of ``lahsh_bootstrap``, which also
       serves as the top-plate switch, can let an input switch open before
       its top-plate switch, since phi1s falls only 0.45 ns after phi1e at
       tt. The input switch's charge then lands on the sampling capacitor,
       about 1 mV a side.
     - fails hold_corners
     - Each top-plate switch must be below threshold before its input
       switch's gate starts to fall, at every corner.
     - ``benches/unit/bootstrap_stress.sp`` prints the margin between the
       two instants (``make unit`` at every corner).
   * - R9
     - Timing phi against phi_b cannot keep the gate of the top transfer
       PMOS driven. If phi rises first it floats, and if phi_b falls first
       both of its drivers conduct.
     - switch_stress stays missed
     - One edge of phi both releases the pull-up and starts the pull-down,
       with the pull-up released by the switch gate itself.
     - ``settle`` at every corner (``switch_stress``) and
       ``benches/unit/bootstrap_stress.sp``.
   * - R9a
     - At turn-off the discharge device sees g - phi up to vdd + 155 mV at
       ss_cold, because phi falls faster than the switch gate.
     - switch_stress missed
     - The switch gate discharges into a node that falls no faster than the
       gate can follow.
     - Same as R9.
   * - R10
     - Once the OTA is drawn its wire estimates leave the schematic, so
       ``booster_loop``, which composes the boosters from the schematic,
       would judge both booster loops with no wiring.
     - booster rows judged on no wiring
     - ``booster_loop`` carries the extracted capacitance of the fold,
       cascode-gate, trim and booster nets of the drawn OTA.
     - ``booster_loop`` at every corner.
   * - R11
     - Closing the corners by reasoning alone skips the crossings that the
       specification's ranges allow (slow and cold at high supply, fast and
       hot at low supply, passives against transistors).
     - part of the specification missing
     - ``make crossings`` runs each block's shortest bench once at those
       crossings, outside CI.
     - The recorded crossings run in the design notes.
   * - R12
     - A planted model fault of half the sampling capacitance moves the SNDR
       by only about 1 dB, and the agreement row uses the patched cell on
       both sides, so nothing is caught.
     - the model fault would not be caught
     - The model fault is a slip that crosses a limit by construction, with
       its expected figure worked out by hand.
     - ``fault_circuit_model``, with the model.
   * - S4
     - At enable, before vcmx and the OTA are biased, the first hold phase
       pushes a top plate below ground and the off top-plate switch pulls
       vcmx down with it, about 26 mV below ground in ``settle``.
     - junction forward bias at start-up
     - ``lahsh_bias`` holds the clock generator in its calibration state
       (top plates on vcmx, flip switches open) until vcmx is up.
       ``lahsh_clkgen`` ends that hold only at the next rising edge of clk
       delayed by 10 to 14 ns, because a hold that ended just after a falling
       clk edge cut a runt pulse on phi1s at the crossing ff_hot_low_supply.
     - ``settle`` and ``th_run`` print ``vcmx_min_mv`` at every corner.
       ``benches/unit/startup_release.sp`` ends the hold across one clk
       period, and ``settle`` at the crossings gives ``switch_stress``.
   * - S5
     - The non-overlap between the track and hold phases was 1.45 ns on the
       falling side at tt, below the 1.5 ns of the plan.
     - margin risk for hold_corners
     - The non-overlap inverters of ``lahsh_clkgen`` are lengthened, and
       the non-overlap is at least 1.66 ns at every corner.
     - ``benches/unit/clkgen_phases.sp`` at every corner.
   * - S6
     - The ``settle`` record at ss_cold had a slow component after the flip,
       about 0.35% of the step with a 14 ns time constant, which sets the
       0.1% time and grows with the drawn OTA's wiring.
     - margin risk for settling, extracted
     - The CMFB's phi2 switches are four times wider; the tail came from
       the refresh capacitors charging through them (design notes).
     - ``settle`` at every corner, schematic and extracted.
   * - S7
     - ``benches/th_loops.inc`` repeats ``lahsh_th`` with one loop broken, so
       a change to the macro could leave the loop benches on an old copy.
     - loop rows judged on a stale circuit
     - A test compares the two, net for net, apart from the broken loop.
     - ``tests/test_th_loops.py`` in ``make test``.
   * - R13
     - An off ``lahsh_bootstrap`` conducts from vdd through xcharge, ct,
       xpgate_top and gp into xpgate_up and phi_b, 14.7 uA per off switch at
       tt. Four switches are off in every hold phase, so about 60 uA flows
       into the high phase rail, a resistive divider, and moves the level
       that the stress margin rests on.
     - stress margin and supply current rest on a leak
     - The turn-off pull-up of gp runs from phi_b through xpgate_up to a
       node ``pull`` and on through xpgate_pass, whose gate is g, to gp. Once
       g has fallen xpgate_pass is off, and nothing ties ct to a phase rail.
     - ``bootstrap_off`` prints each off switch's current from vdd; project
       row ``switch_off_current``, every corner.
   * - R14
     - en low is not a power-down. The rail divider of ``lahsh_clkgen``, the
       delay path and the quiet charger stay on, and the macro draws 110.7 uA
       at tt with en low and clk stopped.
     - the power-down mode does not exist
     - en low stops the clock at ``lahsh_clkgen``'s input, stops its delay
       line and quiet charger, opens the rail divider and holds every
       bootstrapped switch off; ``lahsh_bias`` clamps every bias node. The
       power-down state of each part is in the design notes (Power-down) and
       the README's port table.
     - ``powerdown`` prints the vdd current with en low, clk running and
       stopped; project row ``powerdown_current``, every corner. Missed at
       two crossings, listed in ``signoff/pending``.
   * - R15
     - At 1.7 V the P cascode leaves saturation at positive full scale, so
       the OTA's gain falls to 74.8 dB with outp at 1.16 V at ss_hot, and the
       held sample distorts at the ends of the range.
     - distortion at full scale; the gain row holds only at mid-swing
     - Open. Lower saturation voltages in the output stacks, with the OTA's
       redraw.
     - Open: a project row of OTA gain with the outputs at +-0.25 V from the
       common mode, every corner, comes with the redraw.
   * - R16
     - Three size comments disagreed with the netlist or the records (the
       CMFB sense capacitor's load, the bias block's refn and booster cascode
       density, the switch's "below 50 ohm"), and ``calib`` referred its held
       output to the OTA input with a feedback factor of 0.9 where the stage
       gives 0.912 to 0.929.
     - a reader sizes from wrong reasons; the offset figure is 2% optimistic
     - Each comment gives the figure that its run prints. ``calib`` measures
       the feedback factor of the stage's own top-plate capacitances in each
       sample and prints it.
     - ``calib`` prints ``feedback_factor``; the comments were read against
       the runs named in the design notes (Size comments).
   * - R17
     - The model's HD3 and SFDR come from its noisy record, so they are draws
       of noise, and the datasheet's distortion figure has no support.
     - a datasheet figure without support
     - Open. Distortion from a noiseless record of the model, with a coherent
       transistor sine of the whole macro beside it.
     - Open, with the model work.
   * - R18
     - ``model_agree`` cannot fail: the model's charge table is fitted at the
       same levels that it is compared on, and the model has no sampling
       instant.
     - the agreement row is not a test
     - Open. The model places each sample at the stage's effective sampling
       instant and is compared at levels off its tables and on a transistor
       sine.
     - Open, with the model work: a project row of sample-by-sample
       agreement.
   * - R19
     - The model's sampled noise (89 uV) is below the floor of the two
       sampling capacitors with their top-plate parasitics, about 95 uV at
       tt.
     - SNDR 0.1 to 0.3 dB optimistic
     - Open. The sampled noise term is at least that floor.
     - Open, with the model work.
   * - R20
     - The drawn OTA is not symmetric where matching needs it: inp and inn
       carry 9.11 and 10.60 fF, trimp and trimn 23.66 and 26.60 fF, no guard
       ring surrounds the pair or the boosters, and ``booster_loop`` cuts one
       half only.
     - offset and settling differ between halves
     - Open. Mirror-symmetric placement, balanced routing and guard rings,
       with the OTA's redraw.
     - Open: project figures of the extracted capacitance differences and
       ``booster_loop`` on both halves come with the redraw.
   * - R21
     - The datasheet lacks what an integrator needs: input capacitance and
       kick-back charge, source impedance, jitter budget, output load range,
       output-valid window, SNDR against input frequency and recalibration on
       en.
     - the IP cannot be integrated from its datasheet
     - Open. Each figure from a named run.
     - Open, with the model work.
   * - R22
     - A power-down that switches off the rail divider lets the phases reach
       vss and vdd, so the switch devices see the whole supply, and a
       top-plate switch on through power-down charges its boost capacitor at the
       high phase level.
     - power-down entry or exit overstresses a switch
     - A diode keeper holds the rails inside the supply while the divider is
       open, and every switch is off in power-down, so no boost capacitor
       charges at the high phase level. The clock and phi1e wait about 20 ns
       after en rises, and phi1e is released only when the search ends.
     - ``powerdown`` prints the stress margin at entry, with en low, at exit
       and in an operating point with en low; project rows
       ``powerdown_stress_entry``, ``_off``, ``_exit`` and ``_op``, every
       corner, and once at every crossing (design notes).
   * - R23
     - ``xpgate_up`` is both the leak path of R13 and the device that turns
       ``xtop`` off at turn-off. Without a turn-off pull-up xoff discharges
       the boost capacitor too, about 0.5 ns instead of 0.12 ns, while the
       top-plate switch must be off 0.44 to 0.92 ns before the sampling gate
       falls (R8).
     - R8 returns unseen, about 0.15 %FS of hold error
     - xpgate_up still pulls gp up on phi's falling edge, through
       xpgate_pass while g is high, so xtop lets go of g at once; xpull_keep
       takes ``pull`` to cb on phi's rising edge. One edge of phi releases the
       pull-up and starts the pull-down, as R9 asks.
     - ``bootstrap_off`` prints ``bottom_plate_margin_ns``; project row
       ``bottom_plate_margin``, every corner.
   * - R24
     - A model term for a level-dependent sampling instant of the input
       switch describes top-plate sampling, which this stage does not use.
     - the model would be wrong by design
     - Open. The model gains the stage's effective sampling instant, checked
       on ramps of both slopes.
     - Open, with the model work.
   * - R25
     - A sample-by-sample agreement bar of 0.005 %FS is below what the macro
       decks resolve at their time steps.
     - a row that cannot be met
     - Open. The bar is 0.01 %FS, and the sine deck limits its step near each
       sampling edge.
     - Open, with the model work: the sine at tt at two step limits.
   * - R26
     - The switch, power-down and drawing work planned as one item: a power-down
       bench through a whole search, a new drawn configuration and six
       extracted switches in every bench, while CI must come down from 44 to
       30 minutes.
     - the item overruns and CI grows
     - Split in two: the leak, the power-down and the CI time first, the
       drawn switch second. ``powerdown`` enters power-down from normal
       operation and runs about 5 us.
     - The clean-clone CI time is in the README (CI time); the bench times
       before and after are in the design notes (Bench run times).
