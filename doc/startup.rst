Start-up
========

The start-up brings the core from power-down to just below its operating point and then hands
``pgate`` to the error amplifier. It pulls ``pgate`` down with a current that a servo on the core's
own operating point tapers to zero, so the level at which the pull stops is set by the core's
equations and not by the supply, a string or the length of a count. KICK makes the same pull
stronger. A comparator, reading the same fast nodes as the servo, raises ``core_ok`` when the core
is out of its dead zone and close to that level.

This page is the plan of the start-up and its numbers are estimates made before the build. The
figures of the built cell are in the tables at the end, each with the run that made it.

What the core needs
-------------------

``pgate`` carries the gates of the four mirror devices (200 um2 each) and, while ``core_ok`` is low,
the error amplifier's output stage tied as a diode. We estimate about 8 pF on the node. The tied
amplifier sinks about 2.5 uA from ``pgate`` while it is high and comes to rest where its output
device carries that current, which is close to the core's operating point. Near that point it
loads ``pgate`` with about 40 uA/V, so ``pgate`` alone has a pole near 0.75 MHz, and the pole moves
to about 1 MHz once the amplifier regulates.

From PD falling, ``pgate`` must move about 0.55 V (1.08 V to 0.53 V at slow_cold). With the tied
amplifier alone this takes about 3.3 us to 90% of the current. An extra 5 uA that stops at the right
level takes it to about 0.6 us, and 10 uA to about 0.3 us. A pull that keeps running past the level
takes the core far over its operating point, since 3% of the core current is only about 3 mV of
``pgate`` (gm/Id near 10).

Between 0 and about 45% of its current the core is in its dead zone. Q1 and Q2 barely conduct,
node a follows the current through R2a, and nothing in the core tells the start-up how far it is
from its operating point.

Circuit
-------

The cell has five parts.

- **Servo.** A copy transistor (QC) and a degenerated twin (QT), both npn13G2 units with their
  bases on node a, form a small replica of Q1 against Q2 and R1. QC carries a fixed share of Q1's
  current. QT's current balances QC's when Q1's current is at the landing level, because the
  voltage across its emitter resistor RT is VT ln of the density ratio, which tracks R1 over
  temperature and supply as the core does. The two collector currents are compared in small
  mirrors, and the difference, where positive, flows into an NMOS diode (node ``s``). The pull is
  a mirror of that diode, so it is proportional to how far the core is below the landing and is
  exactly zero at and above it. Starting sizes: QC 2 units, QT 8 units (density ratio 4), RT about
  5.3 times R1 of the core's own unit strips.
- **Dead-zone pull.** In the dead zone QC and QT are both off and the servo gives nothing, so a
  second pull of about 3 uA acts there. Its magnitude comes from a small bias in the cell, and it
  tapers linearly to zero as QC's current reaches about a quarter of its landing value, far below
  the level, so it cannot set where the core lands. The servo pull has grown by then.
- **KICK.** While KICK is high both pulls get extra output fingers on the same mirrors, about twice
  the strength. The taper points stay where they are, so KICK makes the start faster and never
  makes the core land higher. KICK rises 0.2 to 0.3 us after PD falls, which is inside the dead
  zone at every corner.
- **Hand-over.** A second comparison of the same collector currents raises ``core_ok`` once QC's
  current exceeds about 0.85 of QT's. This lies before the servo's balance, so the pull always
  reaches it, and about 4% of the core current below the operating point, so the servo's own
  mismatch (estimated 2 to 3% sigma) cannot drop ``core_ok`` once the amplifier regulates. A bias
  of a few nanoamps makes the comparison read "not started" when both currents are zero.
  ``core_ok`` gates both pulls off and releases the amplifier's stages through the amplifier's own
  staged delay. The comparison stays live, so a core that collapses is started again.
- **Power-down.** PD holds ``s``, the mirror nodes and ``core_ok`` at their off rails and opens
  the servo's emitter feet, so no node floats and the cell draws only leakage.

The start-up leaves out the replica string, the pre-bias diode and its string, the integrator and
its floor, and the twin release delay of the present cell. The target is about 10 npn13G2 units and
under 80 rppd units, against 48 and 195.

Nodes that the hand-over reads
------------------------------

Each lag below is the delay behind a change of ``pgate``, estimated at slow_cold near the landing
(ss, 1.08 V, -40 C, where the currents are smallest).

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Node
     - Waits on
     - Estimate
   * - a
     - Q1's 16 units at about 0.8 uA, so about 25 kohm, against their diffusion and junction
       capacitance, the mirror's drain and the servo's bases
     - about 55 ns
   * - QC and QT collectors
     - the small PMOS and NMOS mirror diodes at 0.1 to 0.2 uA (weak inversion, gm near 5 uA/V)
       against about 30 fF each
     - under 10 ns each
   * - QT emitter
     - RT (about 290 kohm) and its own distributed capacitance
     - under 20 ns
   * - ``s`` and the comparison node
     - the NMOS diode at the net current against its own gate and the pull's gates
     - 20 to 60 ns, longest near balance
   * - ``core_ok``
     - two inverters
     - under 5 ns

The servo's path from ``pgate`` to the pull is therefore under 0.1 us and the hand-over's under
0.15 us, against 0.1 us and 0.3 us allowed. vbg, which lags the current by about 0.1 us through R3
and the buffer's gate, is read by neither. Nothing in the cell is slower than the core.

Servo loop
----------

Near the landing, the loop runs from ``pgate`` through the mirror into node a (about 1 V/V), through
the servo's net transconductance (about 3 uA/V at slow_cold for the sizes above), through the
current gain K from ``s`` to the pull, and back onto the 8 pF of ``pgate``. With ``pgate`` acting
as an integrator the crossover is

    fc = K gs (da/dpgate) / (2 pi Cpgate)

so K near 6 (KICK low) puts it near 0.4 MHz and K near 12 (KICK high) near 0.75 MHz. The tied
amplifier's 40 uA/V makes ``pgate`` a pole near 0.75 MHz rather than an integrator, which adds
phase below it and lowers the loop's gain at DC. We budget a phase margin of at least 45 degrees
with KICK high and low from 90 degrees for the integrator, up to 35 degrees for the ``pgate`` pole
and up to 27 degrees for 0.1 us of path delay at 0.75 MHz. The pull saturates at about 3 uA (6 uA
with KICK) far from the landing and is linear within about 0.1 to 0.2 V of ``pgate`` from it, so the
last part of the start is the loop's own settling, about 1/(2 pi fc) or 0.2 to 0.4 us a time
constant.

The start-up loop bench holds the amplifier tied, breaks the loop at the pull's output onto
``pgate`` and prints the crossover and phase margin with KICK high and low at every corner.

Start budget at slow_cold
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Step from PD falling
     - KICK low
     - KICK from the sequencer
   * - Through the dead zone (about 0.5 V of ``pgate`` at 3 to 5 uA, 6 to 10 uA with KICK)
     - 0.8 us
     - 0.2 us at 3 to 5 uA, then 0.4 us
   * - Servo pull to the landing, linear approach
     - 0.5 us
     - 0.4 us
   * - Core at 90% (vbg at 0.54 V)
     - 1.3 us
     - 1.0 us

The amplifier then brings the last few percent in through the core loop, which settles to 0.1% in
about 2.6 us at the slow corners, in parallel with the buffer's slew. The wake-up to 0.5% is aimed
at 5 us at every corner and 3 us at typical.

Cases the design must survive
-----------------------------

- A supply ramp with PD low (10 us and 1 ms). The servo compares currents from node a, so it
  pulls whenever the core is below its landing at whatever VDD is present, and ``core_ok`` does
  not latch.
- KICK low for the whole start (``cycles`` at 0, a sequencer held in reset). The dead-zone pull and
  the servo pull start the core alone, within the 1.5 us of ``core_start``.
- KICK released at the end of the count. Once ``core_ok`` is high both pulls are gated off, so the
  fingers that KICK adds carry no current and their release moves nothing.
- A 100 ns PD pulse on a running core. Every node is clamped by PD and the start repeats from the
  same state.
- Mismatch at slow_cold (10 samples of the ramp and of the wake-up). The servo's balance moves by
  its own mismatch, and ``core_ok`` stays high in operation while the core sits above the hand-over
  point by more than three sigma of that mismatch.
- Start-up current into node a once the core runs (project row, at most 0.1% of the branch
  current). The servo's two base currents stay on while the core runs, about 1.5 nA at fast_hot
  for the sizes above (0.06%).
