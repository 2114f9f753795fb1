Design review
=============

The plan was reviewed against the specification by working concrete cases through it, before any
design work. Each finding below is a failing case of the plan as first written, the fix now in the
design, and the run that covers it. A later reading of the plan added R12 and R13, and a second round
on the simulated schematic added R14 to R21. Nothing in the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The VREF spread budget (8 and 64 emitter units, 100 um2 amplifier devices, no buffer term,
       offset weighted 4.5 V/V) totals 1.22 to 1.31% against 1.333%, so a 30-sample run fails
       with a probability of 20 to 40%.
     - serious
     - 16 and 128 emitter units, amplifier pair and load at 200 um2, mirrors at 200 um2 and gm/Id
       near 10, buffer pair at 100 um2 or more, budget of 0.90% with the loop weights.
     - ``vref_spread`` row (30 samples), and ``make mismatch``, which turns each source on alone
       (see the mismatch breakdown).
   * - R2
     - A start-up that senses the mirror current lets go inside the dead zone below about 45% of
       nominal current, and the core can stall at a partial current with VREF near 0.15 V.
     - serious
     - The start-up compares V(a) with a ``pgate`` copy into a scaled replica of R2, so it senses
       the bipolar current, and pulls ``pgate`` harder than the amplifier while the difference is
       small.
     - ``vref_spread`` row, the project's ``core_current`` rows at every corner, ``ramp_startup``
       row, and the ``ramp`` bench with mismatch samples at slow_cold.
   * - R3
     - A bias-boosted fast-charge needs about 95 mV more VSG in the output PMOS, so VREF jumps
       about 95 mV when FASTCHG falls and recovers after READY.
     - serious
     - No bias boost. FASTCHG enables a slew enhancer that has no output within 25 to 40 mV of
       balance, so the small-signal loop and the output PMOS's VSG are the same in both modes
       (see Changes to the plan).
     - ``wakeup_time`` row (last exit from the band), the project's ``fastchg_release_step`` row,
       ``buffer_margin`` row in both modes.
   * - R4
     - A kick held for the whole count and overridden by the amplifier leaves a 5 to 8% current step
       when KICK is released, with VREF out of band after READY.
     - serious
     - KICK only strengthens the start-up's own gated path, which is off once the core runs, and
       READY rises four cycles after KICK and FASTCHG fall. Since the servo pre-bias went in (R14),
       KICK drives nothing in the start-up, and a leg gated by the comparator overshot (see the
       failure notes), so this is open on the pending list.
     - ``wakeup_time`` and ``vref_corners`` rows, ``vref_at_ready_v`` printed by ``wakeup``.
   * - R5
     - A sequence started by a synchronised falling edge of PD never starts after a 60 ns PD pulse
       between clock edges, after a clock stopped while PD is high, or after a reset released with
       PD already low.
     - serious
     - The state follows the level of the synchronised PD, raw PD sets both synchroniser flops
       asynchronously, reset leaves the state off with the synchroniser set, and a count of zero is
       defined.
     - ``sequencer_bench`` row: the self-checking testbench runs each of these cases against its
       reference model, and the planted ``pd_sampled_by_synchroniser`` fault fails it.
   * - R6
     - The slow pole of the core loop is ``pgate`` (8 to 14 pF of mirror gate), not the collector
       nodes, so core settling is near 2.6 us, and the current buffer's complex pair near 6 MHz can
       leave 1 to 4 dB of gain margin.
     - minor
     - Wake-up budget rebuilt on the ``pgate`` pole. ``ea_loop`` prints the gain margin and the
       loop-gain peak above crossover, and the common-gate device is sized to damp the pair.
     - ``error_amp_margin`` row, with ``gain_margin_core_db`` and ``peak_core_db`` printed.
   * - R7
     - With an NMOS second stage, a supply step needs an input offset of about dVDD/A1 to hold the
       first-stage output, weighted 5.9 V/V onto VREF.
     - minor
     - PMOS common-source second stage, so both stages refer to VDD, with channel lengths set for a
       first-stage gain of 600 at fast_hot.
     - ``supply_rejection`` row.
   * - R8
     - R1 of 54 kohm, R2 of 450 kohm and R3 of 240 kohm give 0.567 V.
     - minor
     - Ratios set by simulation (R3 near 255 kohm).
     - ``vref_typical`` and ``tempco`` rows.
   * - R9
     - At fast_hot the input pair's VGS falls about 65 mV and an NMOS cascode on the output side
       leaves the first stage near triode.
     - minor
     - The common-gate device of the current buffer sits on the PMOS load side, keeping at least
       0.32 V on the first-stage output.
     - ``supply_rejection`` and ``error_amp_margin`` rows at fast_hot.
   * - R10
     - A bias-boosted buffer with 100 pF loses margin (58 to 46 to 50 degrees), because the pair's
       gm rises more than gm2.
     - minor
     - No bias boost (R3), so the loop is the same in both modes, and ``buffer_loop`` runs both.
     - ``buffer_margin`` row, lower of the two modes.
   * - R11
     - Q2 collector-to-substrate leakage at 125 C (about 85 pA a unit) is a branch error of about
       0.2% of VREF with 128 units.
     - minor
     - Counted in the tempco runs at the hot corners; the array is resized if it dominates.
     - ``tempco`` row at slow_hot and fast_hot.
   * - R12
     - After a 100 ns PD pulse the core stops, but the start-up's replica node keeps its charge
       through about 2 Mohm for 1 to 2 us, reads as a running core, and keeps the start-up and KICK
       off while the sequencer counts on.
     - serious
     - The replica is clamped to VSS in power-down at its top and every 18 units, the
       comparator's internal nodes go to a rail, and a, b and vbg are clamped in the power-down
       cell, so the start-up sees a dead core on every release.
     - ``wakeup`` bench with ``pd_pulse`` at 100 ns: wake-up after the pulse, held to the same
       8 us by the project's ``wakeup_after_pulse`` row.
   * - R13
     - READY can rise before VREF has settled with every row passing, and a 6-bit count
       (3 + 63 + 4 cycles, 7.0 us) cannot cover a wake-up that the 8 us row allows.
     - minor
     - ``cycles`` is widened to seven bits (up to 13.4 us), and ``wakeup`` prints READY's rise
       minus VREF's last entry into the band, which the project's ``ready_after_settling`` row holds
       positive at every corner.
     - ``ready_after_settling`` row.
   * - R14
     - VREF overshoots in the wake-up at high supply: 0.770 V peak (28% above final) at ss, 1.32 V,
       -40 C, 20% at fast_hot, 3.3% at typical, growing with VDD.
     - serious
     - The pre-bias lets go of pgate together with the amplifier's o1 and y (a twin of its release
       delay), and ``core_ok`` comes 0.3 us after the comparator. A servo on the core's own node a
       (a copy of Q1 against a twin of Q2 over R1 units) lands the core 5 to 11% below its operating
       point whatever the supply, where a string from VDD had spanned 0.70 to 1.02 of it.
     - ``wakeup`` prints ``overshoot_pct`` under the project's ``wakeup_overshoot`` row (at most 3%),
       at every corner and in ``make crossings``.
   * - R15
     - The loop benches replace the start-up with an ideal ``core_ok`` source, so its gates and
       leakage on pgate are left out of the stability runs.
     - minor
     - Tried and recorded, not in the benches. With the start-up and nodesets on its logic the
       operating point converged at every corner on the schematic with the string pre-bias, but
       with the servo pre-bias it stalled in ``buffer_loop`` at typical and in ``ea_loop`` on the
       extracted core at slow_cold, because the servo's integrator and floor nodes float once
       ``core_ok`` is high. Both benches hold ``core_ok`` from a source and say why. In the analog
       configuration ``core_ok`` is a bench input through 10 kohm.
     - ``error_amp_margin``, ``buffer_margin`` and ``drawn_core_loop_margin`` rows.
   * - R16
     - The core creeps at partial current before the hand-over at the slow corners (VREF near
       0.48 V for about 3 us at slow_hot), which sets the worst wake-up and misses the 3 us stretch.
     - minor
     - Tried after the layout: three changes to the pre-bias string and the servo's integrator
       (see the design failures) either slowed slow_cold or broke a -40 C run, and none is kept.
       The core start is measured by a project row of its own, which stays pending.
     - ``wakeup_time``, ``wakeup_stretch`` and ``core_start`` rows.
   * - R17
     - Extraction turns self-heating back on in every npn13G2, because layout carries no instance
       parameter, and the stops seen on the schematic come back on the extracted core.
     - serious
     - A build step after ``signoff extract`` sets ``selft=0`` on every npn13G2 line, and both
       configurations take that netlist as the project's own extraction.
     - Every row of both configurations on the extracted netlist.
   * - R18
     - With only the two leaves listed, the assembly's joining wires are never checked or extracted,
       so a table that swaps a and b makes the loop positive in silicon while CI passes.
     - serious
     - ``bandgap`` is listed with its own layout in both configurations, beside the two leaves.
     - DRC and LVS of ``bandgap`` in the analog configuration, and every macro bench on its flat
       extraction.
   * - R19
     - One slew term cannot model the buffer in both modes, because FASTCHG changes the large-signal
       pull but not the loop.
     - serious
     - The model's buffer is a linear term with the normal-mode time constant in both modes, plus
       a pull enabled by FASTCHG through a softplus dead zone, limited to the enhancer's slew
       rate. All four are fitted from the buffer step benches at each corner.
     - ``model_agreement`` row at every corner, and the ``buffer_tau`` row that the planted
       ``buffer_cc_doubled`` fault fails.
   * - R20
     - The model bench's core sweeps would cost about 10 core-minutes a corner.
     - minor
     - Four temperatures and two supplies, 10 us a point, one ngspice process at a time: the
       model bench takes about 5 minutes a corner.
     - CI time, printed at the end of the CI run.
   * - R21
     - The sequencer's asynchronous clear has no stated timing, and an input delay on ``pd`` would
       time the clear tree against the clock.
     - minor
     - Recovery and removal from ``pd`` and ``rst_n`` are false paths in the flow's SDC, with the
       reason beside them.
     - ``flow_setup_slack`` and ``flow_hold_slack`` rows.

Changes to the plan
-------------------

Simulation of the first cuts changed the plan in the places below. Each change was worked through
against the cases above before it went in, and the runs named cover it.

- The start-up no longer pulls pgate down with a current. While its comparator says the core is
  off it drives pgate from a pre-bias diode of the mirror's own current density, and a new signal
  ``core_ok`` tells the error amplifier when it has handed over. A current pull either lost
  against the amplifier's PMOS output stage or overshot the core into a collapse. Covered by the
  ``wakeup``, ``ramp`` and ``spread`` rows.
- While ``core_ok`` is low the error amplifier ties o1 and x1 to pgate and y to its twin z1, so that
  the hand-over starts from the operating point, and it lets x1 go about 0.3 us before o1 and y.
  Covered by the ``wakeup`` and ``error_amp_margin`` rows.
- The error amplifier takes its bias from its own rppd reference from VDD instead of from the
  core's bias branch. Any bias taken from the core follows pgate, and either fed pgate back
  positively or, through a filter, left a slow state in the loop. The core's fourth mirror
  branch, which fed that bias, is gone with it (2.4 uA less active current at typical). Covered by the
  ``wakeup`` and ``error_amp_margin`` rows.
- The output buffer has no boost fingers. FASTCHG enables a slew enhancer instead, a small pair
  with a two-to-one mirror that pulls up to 5 uA out of the first-stage output when VREF is more
  than 25 to 40 mV below vbg and nothing near balance. The buffer had slewed at 0.2 V/us (a 1.15 uA
  tail into 5 pF), and boost fingers could not hold the output PMOS's density in both modes at every
  corner, because the 6 uA load current does not scale, so VREF moved by up to 1.3 mV when FASTCHG
  fell. Covered by the ``wakeup_time``, ``fastchg_release_step`` and ``buffer_margin`` rows.
- ``cycles`` has seven bits and the benches use 80, so that READY follows the wake-up at every
  corner that meets the 8 us row (R13). Covered by ``ready_after_settling``.

Fast start
----------

The third round read the landed macro and the plan's next version (fast start, model, whole macro
drawn, production trim, sampled-and-held output). Its findings R22 to R33 are below with what was
done about each. The start-up's own plan was then broken by a reviewer who had no part in it, with
DC, AC and mismatch runs of the extracted bandgap and the planned servo built from kit devices.
Those findings are R34 to R42. The rebuilt start-up that followed was tried in two rounds and not
taken (start-up page), so the fixes of R22, R25 and R34 to R42 were applied in that trial only, and
the rows that would cover them stay on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - At slow_cold the core sits at two thirds of its current from 3.0 to 4.5 us after PD falls
       while the comparator's 3.3 Mohm replica creeps and the servo's integrator runs the wrong
       way. The wake-up is 7.23 us.
     - serious
     - Not fixed in the product. The rebuilt start-up (start-up page) cut the slow_cold wake-up to
       3.48 us but overshot 26.7% at ff, 1.32 V, -40 C and was not taken.
     - ``core_start`` row (pending), ``wakeup_mismatch`` at slow_cold.
   * - R23
     - With 100 pF the wake-up at slow_cold peaks 19.7% high and takes 8.36 us, because the slew
       enhancer drives the output PMOS 70 to 100 uA above its quiescent current.
     - serious
     - A replica clamp on the enhancer's drive was built and not taken (design failures, output
       buffer).
     - ``buffer_drive_clamp`` on the pending list.
   * - R24
     - The model's agreement row is fitted from the figure it is judged on, and its waveform has no
       dead time.
     - serious
     - A dead-time state, the rise fitted at 10, 50 and 90%, and a last settling stage fitted from
       90% to the band.
     - ``model_agreement`` and ``model_half_rise`` rows at every corner.
   * - R25
     - A KICK pull stopped by a reading that lags 0.3 us runs ``pgate`` about 200 mV past its level.
     - serious
     - Planned and tried (start-up page): every pull tapers to zero at its own stop and KICK
       multiplies the pulls. Not in the product, where KICK still drives nothing.
     - ``kick_function`` on the pending list.
   * - R26
     - A trim tap above the nominal would move every figure that reads vbg.
     - serious
     - Belongs to the production trim, not built yet (on the pending list).
     - ``drawn_vbg``, ``core_start`` and the core current rows, once the trim is built.
   * - R27
     - The sampled-and-held output cannot hold as first written.
     - serious
     - Belongs to the sampled-and-held output, planned after the trim.
     - A hold bench at fast_hot, once the mode is built.
   * - R28
     - CI time would double with the new rows.
     - minor
     - New wake-up cases only at the corners where they bite, the longest benches shortened.
     - CI time, printed at the end of the CI run.
   * - R29
     - An unprogrammed fuse bank would select the lowest trim code.
     - minor
     - Belongs to the production trim (MSB inverted in the macro).
     - The trim bench, once built.
   * - R30
     - A trim at 27 C does not hold at both temperature ends.
     - minor
     - Belongs to the production trim.
     - The trim bench at -40 and 125 C, once built.
   * - R31
     - A one-hot trim decoder would leak about 1 uA at fast_hot.
     - minor
     - Belongs to the production trim (a tree of transmission gates).
     - ``powerdown_current`` with the trim selector, once built.
   * - R32
     - KICK and FASTCHG come from VDDD with no level shifter, and every corner sets VDDD equal to
       VDD.
     - minor
     - The wake-up is run with VDDD at 1.08 V against VDD at 1.32 V and the reverse.
     - ``wakeup_vddd_low`` (fast_hot) and ``wakeup_vddd_high`` (slow_cold) rows.
   * - R33
     - The core current rows (at least 1.6 uA) pass a core parked at two thirds of its current at
       typical.
     - minor
     - None. The VREF rows catch such a core, and ``core_start`` reads vbg at 90% of its nominal.
     - ``vref_typical``, ``vref_corners`` and ``core_start`` rows.
   * - R34
     - The planned servo never reaches a loop gain of 1: the tied amplifier loads ``pgate`` with
       38.5 uA/V against the servo's 12.7 uA/V (K of 6) at the slow_cold landing.
     - serious
     - In the trial the amplifier's output stage sat on its own node until the hand-over (drawn,
       DRC and LVS clean, core loop margin unchanged). It returns with the next start-up.
     - ``loop_bench_startup`` and ``core_start`` on the pending list.
   * - R35
     - The level where the core stops is set by the tied amplifier's VDD-dependent bias: 83%
       (ff, 1.08 V, 125 C) to 128% (ss, 1.32 V, -40 C) of nominal vbg, the same 0.77 V as the
       overshoot recorded in R14.
     - serious
     - As R34 in the trial. The product's start-up overrides the tied amplifier's rest with its
       pre-bias and servo.
     - ``wakeup_overshoot`` at every corner, ``make crossings`` at ss_cold_high and ff_hot_low.
   * - R36
     - The hand-over is not robust to mismatch: the servo's current ratio has 7.8% sigma, so a 0.85
       threshold stalls parts below it at the hot corners and drops ``core_ok`` in about 2% of
       running parts.
     - serious
     - Threshold set with three sigma of margin both ways, more copy units, hysteresis on
       ``core_ok`` (start-up page). Applied in the trial cell only.
     - ``wakeup_mismatch`` and ``ramp_startup_mismatch`` at slow_cold, ``vref_spread`` samples.
   * - R37
     - The servo's net current peaks at 23 to 49 nA, so its pull is 0.14 to 0.29 uA, not 3 uA, and
       the dead-zone pull fades with nothing behind it.
     - serious
     - Pulls sized from the measured currents, every pull tapering to zero at its own stop, start
       budget rebuilt (start-up page). Applied in the trial cell only.
     - Both ``core_start`` rows at every corner, ``make crossings``.
   * - R38
     - A 0.85 ratio maps to Q1 at 75% of balance, vbg 0.50 to 0.55 V, below ``core_start``'s
       0.54 V at the hot corners.
     - minor
     - Hand-over point given per corner as vbg, and the amplifier's staged release counted in the
       budget. Applied in the trial cell only (start-up page).
     - ``core_start`` at slow_hot and fast_hot.
   * - R39
     - Live servo collectors and comparison copies draw 0.52 to 0.76 uA after the start, over the
       0.5 uA budget.
     - minor
     - Scaled comparison copies (start-up page states the after-start current). Applied in the trial
       cell only (start-up page).
     - ``active_current`` row, and the start-up's current printed by the start-up page's runs.
   * - R40
     - RT of 5.3 R1 lands at 100.6% of nominal, not below.
     - minor
     - RT set from the target landing. Applied in the trial cell only (start-up page).
     - ``core_start`` and the servo's landing in the start-up page.
   * - R41
     - The dead zone ends near 60% at slow_cold, ``pgate`` is 2.6 to 3.5 pF above its edge and 19
       to 21 pF at it, and at fast_hot the start crosses the dead zone before KICK can rise.
     - minor
     - The start budget uses these values, and KICK is not credited at the fast corners. Applied in
       the trial cell only (start-up page).
     - ``core_start_kick`` against ``core_start`` at every corner.
   * - R42
     - da/dpgate is 0.73 V/V at slow_cold, not 1.
     - minor
     - Loop sized with the measured value. Applied in the trial cell only (start-up page).
     - ``startup_loop_margin`` row.
   * - R43
     - The datasheet said a 100 ns PD pulse wakes like a long power-down, and gave the spread row
       from the extracted view.
     - minor
     - Power-down section and spread rows corrected.
     - ``wakeup`` with ``pd_pulse``, ``make mismatch``.
   * - R44
     - At slow_cold the twin mirror stays dead while its node discharges; the core waits at two
       thirds current (mean plus three sigma 8.34 us).
     - minor
     - Bleed on the twin, twice on ``err``; twin resistor 20 units.
     - ``wakeup_mismatch_3sigma``.
