Start-up
========

The start-up brings the core out of power-down, holds it just below its operating point and then
hands ``pgate`` to the error amplifier. It senses the bipolar current, not the mirror current, so it
cannot let go while the core sits in its dead zone (below about 45 to 60% of its current, where Q1
and Q2 barely conduct and nodes a and b both follow the current through R2).

Cell as built
-------------

- A PMOS copy on ``pgate`` feeds an rppd replica of R2 (node ``rep``, about 3.3 Mohm), and a
  comparator compares V(a) with it. The two differ by I(Q1) times R2 once the core runs and by a few
  millivolts in the dead zone. Its output, delayed by an rppd string into a MIM capacitor, is
  ``core_ok``.
- While ``core_ok`` is low, a pre-bias diode of the mirror's own density drives ``pgate`` through a
  transmission gate, and the error amplifier's stages are tied so that the hand-over starts from
  the operating point. The pre-bias lets go together with the amplifier's o1 and y (a twin of its
  release delay).
- The pre-bias level is set by a servo on node a: a copy of Q1 (16 units) against a twin of Q2 (32
  units over R1 units) integrates on ``err`` and pulls the pre-bias down, so the core lands 5 to 11%
  below its operating point whatever the supply.
- A bleed of an eightieth of the pre-bias current holds the twin's mirror in conduction from the
  release, and the same current twice is taken from ``err``, so the bleed drops out of the servo's
  balance. Both stop at ``core_ok``.
- PD clamps every node of the cell to a rail, so each release starts from the same state.
- KICK drives nothing in this cell.

The cell holds 48 npn13G2 units, 196 rppd units, 73 MOS devices and 3 MIM capacitors. Its
figures are in the README's results: the wake-up is 3.0 to 6.7 us over the four corners, and the
core reaches 90% of its current (vbg at 0.54 V, the ``core_start`` row) only after 1.6 to 4.8 us,
against a budget of 1.5 us, which stays on the pending list.

Without the bleed, the twin's node starts at VDD and the rising a lifts it a further 0.25 V through
the 32 collector junctions. Its mirror then passes nothing until the twin's own current, a few
nanoamps a unit while Q1 is still in its dead zone, has pulled the node down by about 0.75 V.
Meanwhile the copy discharges ``err``, the servo runs backwards and the core sits at the level of
the string alone, two thirds of its current at slow_cold (design review R22). That wait moved with
mismatch and made the tail of the slow_cold wake-up. ``pgate`` itself is near its pre-bias level
within 1.5 us, so the pull is not the slow part.

Fast start, planned
-------------------

The next cell keeps the sensing principle and changes what it waits on.

- A servo on the core's own operating point is the only thing that stops the pull. A copy
  transistor (QC) and a degenerated twin (QT), both with their bases on node a, form a small
  replica of Q1 against Q2 and R1. Their collector currents are compared in small mirrors, and the
  difference, where positive, sets a pull on ``pgate`` that is proportional to how far the core is
  below its landing and zero at and above it.
- A coarse pull, stopped by a replica of the core's own current (a ``pgate`` copy into a VBE-over-R
  replica), carries the core through its dead zone, and its level never follows VDD.
- KICK adds fingers to both pulls and moves neither stop, so it makes the start faster and never
  makes the core land higher.
- A comparison of the same collector currents raises ``core_ok`` once the core is out of its dead
  zone and close to its landing.
- The servo's path is under 0.1 us, no node that the hand-over reads lags the core by more than
  0.3 us, and a start-up loop bench measures the servo's crossover and margin with KICK high and low.

Review of the plan
------------------

A reviewer who had no part in the plan broke it with DC, AC and mismatch runs of the extracted
bandgap and the planned servo built from kit devices (design review R34 to R42). The main faults:

- The amplifier, tied as a diode while ``core_ok`` is low, loads ``pgate`` with 38.5 uA/V at the
  slow_cold landing against the servo's 12.7 uA/V, so the servo never reaches a loop gain of 1,
  and the tied amplifier's own rest (83 to 128% of nominal vbg over the corners and crossings) sets
  where the core stops.
- The servo's net current peaks at only 23 to 49 nA, so a servo pull of a few microamps needs a
  current gain whose crossover is far above the ``pgate`` pole.
- The hand-over threshold sat within one to two sigma of the servo's mismatch (7.8% sigma of its
  current ratio) at the hot corners and at the operating point.

Trial
-----

Two rounds built the cell to the plan as corrected by the review, with the amplifier's output stage
on a node of its own until the hand-over and its bias string cut from 100 to 24 units so that it
wakes in 0.15 us. The design failures list every attempt with its command. The second round's cell
held 11 npn13G2 units, 93 rppd units, 71 MOS devices and one MIM capacitor, and gave
(``signoff sim signoff/safestartref.toml BENCH --corner C --samples 0``, extracted bandgap, start-up
and buffer from their schematics):

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - ``core_start``, KICK low (us)
     - 2.26
     - 2.94
     - 3.16
     - 1.79
   * - ``core_start``, KICK from the sequencer (us)
     - 2.20
     - 2.72
     - run stopped
     - 1.57
   * - Wake-up (us)
     - 3.61
     - 3.48
     - 5.62
     - 3.39
   * - Overshoot (%)
     - 0.61
     - 0.40
     - 0.07
     - 1.80
   * - Overshoot in the run at -40 C (%)
     - 6.1
     - 0.40
     - 0.40
     - 26.7

It was not taken into the product, for three reasons:

- The wake-up overshoots 26.7% in the fast_hot run at -40 C (ff, 1.32 V), a condition inside the
  specification's ranges, where the present cell stays under 1.5% at every crossing. The servo's
  collector bleed keeps it pulling up to about 110% of the nominal current there.
- Two runs with KICK high stop with "timestep too small" in a Q2 unit of the extracted core
  (``wakeup`` at fast_hot with the sequencer on 1.08 V, ``core_start`` at slow_hot with KICK), so
  their rows cannot be read.
- The core start still misses 1.5 us at every corner, and the start-up loop bench finds only the
  latched state, so the servo's margin is not measured.

Next round
----------

Node a limits the start. In the dead zone it is R2a against Q1's units and the amplifier's 400 um2
input gate, which we estimate at 1 to 1.5 us at slow_cold, and the first round saw it creep for
2 us there. A start within 1.5 us needs the core driven above its operating point through the dead
zone and handed to an amplifier that wakes within 0.2 us, so the amplifier's faster bias and its
separate output stage come back with the next cell. The servo's bleed must stop at the landing,
the KICK runs must converge at every corner, and the start-up loop bench needs a state in which the
pulls are active. Until then ``core_start``, ``kick_function`` and ``loop_bench_startup`` stay on the
pending list.
