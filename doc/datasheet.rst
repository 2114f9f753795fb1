safestartref datasheet
======================

safestartref is a buffered 0.6 V bandgap reference hard macro for IHP SG13G2. It is meant to be
switched off between uses: after PD falls, VREF is back within 0.5% of its final value in at most
8 us at every corner, so that supervisors and regulators can duty-cycle their reference. It runs
from 1.08 to 1.32 V on sg13_lv devices, from -40 to 125 C, and draws about 48 uA when active and
under 0.2 uA in power-down.

The core is a current-mode (Banba) bandgap with 16 and 128 npn13G2 emitter units and rppd
resistors. Its error amplifier is a two-stage amplifier whose compensation capacitor returns
through a PMOS common-gate current buffer, which removes the right-half-plane zero at a few
microamps. A self-biased start-up pre-bias holds the core just below its operating point until the
amplifier takes over, and a two-stage Miller buffer at unity gain drives VREF. While FASTCHG is
high, a slew enhancer with no output near balance charges VREF. A small sequencer on the digital
supply times FASTCHG and KICK from a pin-set count of clock cycles and then raises READY.

.. code-block:: text

                VDD                                                   VDDD
                 |                                                      |
     PD ----+--> power_down --- pd/pdb to every block, clamps on pgate, a, b, vbg, VREF
            |
     KICK ---------> startup ----------+ pgate (pre-biased while the core is off)
                         | core_ok     |
                  +------+------------ bandgap ---------------------+
                  | error_amp  (a, b) -> pgate                       |
                  | bandgap_core  pgate -> mirrors -> Q1/Q2, R1 R2 R3 | vbg 0.6 V, ibuf
                  +--------------------------------------------------+
                                       | vbg, ibuf
     FASTCHG ------> output_buffer ----+----> VREF (10 pF || 100 kohm)

     sequencer (VDDD): clk, rst_n, pd, cycles[6:0] -> kick, fastchg, ready

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 20 54

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 1.08 to 1.32 V
     - analog supply
   * - VSS
     - ground
     - 0 V
     - analog and substrate ground
   * - PD
     - input
     - VDD CMOS
     - power-down, active high, acts at once on every block
   * - KICK
     - input
     - VDD CMOS
     - start-up kick from the sequencer (drives no circuit in this release)
   * - FASTCHG
     - input
     - VDD CMOS
     - output fast-charge from the sequencer
   * - VREF
     - output
     - 0.6 V
     - buffered reference, for 10 pF in parallel with 100 kohm

The sequencer (``rtl/sequencer.sv``) sits beside the macro on the digital supply:

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 10 MHz clock
   * - rst_n
     - input
     - reset, active low, leaves the outputs low and the synchroniser set
   * - pd
     - input
     - power-down, asynchronous, the same signal as the macro's PD
   * - cycles[6:0]
     - input
     - static count of clock cycles for KICK and FASTCHG
   * - kick, fastchg
     - output
     - high for ``cycles`` clock cycles once the synchronised pd is low
   * - ready
     - output
     - rises four cycles after kick and fastchg fall, cleared at once by pd

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Corner set
   * - Analog supply VDD
     - 1.08 to 1.32 V
     - 1.08 V at the slow corners, 1.32 V at fast_hot
   * - Junction temperature
     - -40 to 125 C
     - -40 and 125 C at the slow corners, 125 C at fast_hot
   * - Load on VREF
     - 10 pF in parallel with 100 kohm
     - stable up to 100 pF
   * - Sequencer clock
     - 10 MHz
     -
   * - Process
     - sg13_lv MOS, npn13G2, rppd and cmim
     - tt, ss with worst-case passives and bipolars, ff with best-case

The four corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss,
1.08 V, 125 C) and fast_hot (ff, 1.32 V, 125 C).

Electrical characteristics
--------------------------

Every figure in this section comes from ``.ci/run`` in a clean clone of commit ea206ea: its
``signoff run signoff/safestartref.toml`` ended SIGNOFF OPEN with its one missed row on the pending
list, and its ``signoff run signoff/bandgap.toml`` ended SIGNOFF PASS. In the column "From", *extracted* means that the drawn
``bandgap`` (core, error amplifier and their joining wires) ran from its extracted layout with
``selft=0``, while the start-up, output buffer and power-down cells ran from their schematics.
*Extracted leaves* means the two drawn leaves alone, broken at pgate. *Model* means a figure of the
Verilog-A model, fitted at that corner from block benches on the same netlists. The worst figure is
the one closest to its limit over the four corners. The sign-off report labels these runs "met on
the schematic" all the same, while each run's ``cells.spice`` names ``bandgap`` as extracted by the
project. The one exception is the VREF spread, which the specification states on the schematic: its
figure comes from the all-sources run of the mismatch breakdown (``make mismatch``, 30 samples), and
the sign-off run's figure on the extracted bandgap stands beside it.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 10 8

   * - Row
     - Limit
     - Worst figure
     - Corner
     - From
     - Status
   * - Wake-up, PD falling to VREF within 0.5%, sequencer acting
     - at most 8 us
     - 6.72 us
     - slow_cold
     - extracted
     - met
   * - Wake-up at typical (stretch)
     - at most 3 us
     - 4.40 us
     - typical
     - extracted
     - missed, not binding
   * - Wake-up after a 100 ns PD pulse on a running core
     - at most 8 us
     - 6.12 us
     - slow_cold
     - extracted
     - met
   * - READY after VREF's last entry into the band
     - at least 0 us
     - 1.91 us
     - slow_cold
     - extracted
     - met
   * - VREF overshoot in the wake-up
     - at most 3%
     - 0.17%
     - typical
     - extracted
     - met
   * - VREF step when FASTCHG falls
     - at most 1 mV
     - 0.17 mV
     - fast_hot
     - extracted
     - met
   * - VREF drift over the end of the wake-up run
     - -0.3 to 0.3 mV
     - -0.027 mV
     - slow_hot
     - extracted
     - met
   * - Wake-up, 30 mismatch samples
     - at most 8 us
     - 7.12 us
     - slow_cold
     - extracted
     - met
   * - Wake-up, mean plus three sigma of the 30 mismatch samples
     - at most 8 us
     - 7.36 us
     - slow_cold
     - extracted
     - met
   * - VREF overshoot, 30 mismatch samples
     - at most 3%
     - 0.30%
     - slow_cold
     - extracted
     - met
   * - Wake-up, sequencer on 1.08 V and VDD at 1.32 V
     - at most 8 us
     - 3.01 us
     - fast_hot
     - extracted
     - met
   * - Wake-up, sequencer on 1.32 V and VDD at 1.08 V
     - at most 8 us
     - 6.73 us
     - slow_cold
     - extracted
     - met
   * - VREF at typical
     - 0.594 to 0.606 V
     - 0.5966 V
     - typical
     - extracted
     - met
   * - VREF at -40 and 125 C
     - 0.582 to 0.618 V
     - 0.5935 to 0.6002 V
     - fast_hot, 125 C
     - extracted
     - met
   * - Temperature coefficient, box method, -40 to 125 C
     - at most 100 ppm/C
     - 21.0 ppm/C
     - fast_hot
     - extracted
     - met
   * - Temperature coefficient at typical (stretch)
     - at most 40 ppm/C
     - 11.7 ppm/C
     - typical
     - extracted
     - met
   * - VREF spread, sigma over mean, 30 samples, 27 C
     - at most 1.333% (4% as 3 sigma)
     - 0.973% (2.92% as 3 sigma), ``make mismatch`` with all sources; 0.815% extracted
     - typical
     - schematic
     - met
   * - DC supply rejection, 1.08 to 1.32 V
     - at least 40 dB
     - 47.1 dB
     - slow_hot
     - extracted
     - met
   * - Active supply current, load included
     - at most 70 uA
     - 47.9 uA
     - typical
     - extracted
     - met
   * - Power-down current, sequencer excluded
     - at most 0.5 uA
     - 0.217 uA
     - fast_hot
     - extracted
     - met
   * - Core loop phase margin
     - at least 45 deg
     - 63.4 deg
     - fast_hot
     - extracted leaves
     - met
   * - Buffer phase margin, 10 pF and 100 pF, both modes
     - at least 45 deg
     - 53.7 deg
     - fast_hot, 100 pF
     - extracted
     - met
   * - VREF after a 10 us and a 1 ms supply ramp, -40 and 125 C
     - 0.582 to 0.618 V
     - 0.5935 V
     - fast_hot, 125 C
     - extracted
     - met
   * - VREF after a 10 us ramp, 10 mismatch samples
     - 0.582 to 0.618 V
     - 0.6098 V
     - slow_cold
     - extracted
     - met
   * - Core branch current in every DC and mismatch run
     - 1.6 to 3.4 uA
     - 2.16 to 2.68 uA
     - all
     - extracted
     - met
   * - Start-up current into node a, share of the branch current
     - at most 0.1%
     - 0.084%
     - fast_hot
     - extracted
     - met
   * - Core at 90% of its nominal current after PD falls
     - at most 1.5 us
     - 4.75 us
     - slow_cold
     - extracted
     - missed, pending
   * - Model wake-up against the transistors'
     - -15 to 15%
     - -5.4%
     - fast_hot
     - model
     - met
   * - Model's time to half of VREF against the transistors'
     - -15 to 15%
     - -7.2%
     - slow_hot
     - model
     - met
   * - Buffer's normal-mode time constant
     - at most 0.6 us
     - 0.48 us
     - slow_hot
     - model
     - met
   * - Sequencer testbench failures
     - 0
     - 0
     - (Icarus)
     - RTL
     - met
   * - Sequencer outputs unknown after reset
     - 0
     - 0
     - (Icarus)
     - RTL
     - met
   * - Sequencer setup slack, slow and fast Liberty, 5% derate
     - at least 0 ns
     - 78.9 ns
     - (flow)
     - routed
     - met
   * - Sequencer hold slack, slow and fast Liberty, 5% derate
     - at least 0 ns
     - 0.126 ns
     - (flow)
     - routed
     - met
   * - Sequencer violations after detailed routing
     - 0
     - 0
     - (flow)
     - routed
     - met
   * - Core loop phase margin, drawn cells and kit devices only
     - at least 45 deg
     - 63.3 deg
     - fast_hot
     - extracted leaves
     - met
   * - vbg of the drawn core at its operating point
     - 0.582 to 0.618 V
     - 0.5934 V
     - fast_hot
     - extracted leaves
     - met

The last two rows belong to ``signoff/bandgap.toml``, which also holds the drawn cells to zero DRC
violations and an LVS match. The core-start row is a budget of the wake-up, not a limit of the
specification: the start-up's pre-bias slews pgate on about 2 uA and its comparator waits on a
3.3 Mohm replica. Three changes of this cell either slowed slow_cold or broke a run at -40 C, and a
rebuilt start-up reached 1.8 to 3.2 us but overshot 26.7% at ff, 1.32 V, -40 C and was not taken
(the start-up page and the design failures). The wake-up row, which it serves, is met at every
corner.

Curves
------

Each curve below was drawn by ``make datasheet`` (``doc/plots.py``) from the folder of the
sign-off run above, ``build/signoff/safestartref``, and names that run in its footer.

.. figure:: vref_temperature.png

   VREF against temperature at each corner's process and supply (``tempco``, extracted). The two
   slow corners differ only in temperature, which the bench sweeps, so they share one curve.

.. figure:: vref_supply.png

   VREF against VDD at each corner's process and temperature (``supply``, extracted).

.. figure:: wakeup.png

   Wake-up at each corner with PD, FASTCHG and READY, ``cycles`` = 80, 10 MHz clock, the sequencer
   acting through d_cosim and its outputs through sg13g2 buffers (``wakeup``, extracted). The right
   column shows the 0.5% band around the final value.

.. figure:: model_wakeup.png

   Wake-up of the Verilog-A model against the transistors at each corner, under one stimulus with
   the sequencer acting (``model``, model and extracted). The dots mark the time each reaches half
   of its final value, which the ``model_half_rise`` row compares.

.. figure:: loop_core.png

   Loop gain of the core loop, broken at pgate (``ea_loop``, extracted leaves).

.. figure:: loop_buffer.png

   Loop gain of the output buffer at unity gain with 10 pF and 100 pF, normal and with FASTCHG
   (``buffer_loop``, extracted bandgap supplying its bias).

.. figure:: vref_spread.png

   VREF of the 30 mismatch samples at typical and 27 C (``spread``, extracted bandgap with the
   kit's mismatch on every device).

Wake-up and READY
-----------------

Once PD falls, the analog blocks start at once, while the sequencer sees ``pd`` through its
two-stage synchroniser and holds KICK and FASTCHG for ``cycles`` clock cycles. READY rises four
cycles after they fall, so with a 10 MHz clock it rises at (``cycles`` + 6.3) x 100 ns after PD
falls. We recommend ``cycles`` = 80, which puts READY at 8.63 us, after the 8 us limit of the
wake-up row, so that a macro meeting that row has always settled when READY rises. The benches use
this count.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Wake-up
     - READY after PD falls
     - READY margin
   * - typical
     - 4.40 us
     - 8.63 us
     - 4.22 us
   * - slow_cold
     - 6.72 us
     - 8.63 us
     - 1.91 us
   * - slow_hot
     - 5.82 us
     - 8.63 us
     - 2.80 us
   * - fast_hot
     - 3.01 us
     - 8.63 us
     - 5.61 us

The margin is READY's rise less VREF's last entry into the 0.5% band (``wakeup``, extracted). A
count below 61 would raise READY before VREF settles at slow_cold, and a count below 65 before the
slowest of the 30 mismatch samples there (7.12 us, ``wakeup_mismatch``). Those rows run the extracted
bandgap, whose VREF spreads about a fifth less than the schematic's (the mismatch breakdown). With
every block from its schematic, the same 30 samples at slow_cold woke in 5.96 to 6.92 us (mean
plus three sigma 7.11 us) and overshot at most 1.41% (``signoff sim`` of the ``wakeup`` bench with
``--schematic``, a development run outside sign-off). FASTCHG may fall at any time
after the buffer has charged VREF: its release moves VREF by at most 0.17 mV. KICK drives no circuit
in this release, so its timing does not matter.

While FASTCHG is high, the slew enhancer pulls the output stage's gate down until VREF is within
25 to 40 mV of vbg, which slews VREF at about 1 V/us whatever the load. With 100 pF the output
stage then carries 70 to 100 uA above its quiescent current when the enhancer lets go, and the
wake-up at slow_cold peaks 19.0% high and takes 7.47 us (``wakeup`` at ``cload`` = 100 pF,
extracted, run outside sign-off). The buffer is stable with 100 pF in both
modes, but its wake-up is specified with 10 pF only. A drive clamp that caps the surplus was built
and not taken into this release (design failures, output buffer), and the case stays on the
pending list.

Power-down
----------

With PD high, pgate is held at VDD, every bias line and amplifier node is clamped to a rail, the
start-up is off and VREF is pulled to VSS through an NMOS switch, so a long power-down always
leaves the macro in the same state. The analog supply current in power-down is 0.217 uA at fast_hot
(ff, 1.32 V, 125 C), against 0.5 uA (``current``, extracted).

A PD pulse as short as 100 ns on a running core does not leave that state. The buffer's output
stage is not yet clamped, so VREF rises at once on release, before the core has restarted, and then
settles with the core, 6.12 us after the pulse at slow_cold (``wakeup`` with ``pd_pulse``,
extracted). Use VREF only once READY is high.

Drawn cells
-----------

The core and the error amplifier are drawn by ``layout/bandgap.py`` and are clean in DRC and
matched in LVS (``signoff run signoff/bandgap.toml``). The start-up, output buffer and power-down
cells are not drawn in this release.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Cell
     - Area
     - Contents
   * - ``bandgap_core``
     - 25,731 um2
     - 14 by 14 npn13G2 array with Q1 in the centre and a dummy ring, rppd strips, mirror row
   * - ``error_amp``
     - 26,741 um2
     - common-centroid pair, load and degeneration, bias and delay strings, Cc and the delay capacitor
   * - ``bandgap``
     - 56,972 um2
     - the two, joined by one Metal3 track a net
   * - ``sequencer``
     - 1,604 um2 of standard cells
     - 111 sg13g2 cells after the stock OpenROAD flow, fill excluded

.. figure:: bandgap_layout.png

   The drawn ``bandgap``: core and error amplifier (``make layout``).

Verilog-A model
---------------

``model/safestartref.va`` has the macro's six pins and is compiled by OpenVAF (``make model``
writes ``build/safestartref.osdi``). VREF settles to a cubic in temperature and a line in supply.
The wake-up is a set of continuous states with no event function, so the model runs in any
transient analysis. The core's current fraction has three parts:

- A dead-time state, a first-order lag that crosses one half exactly ``dead_time`` after PD
  falls. A difference of two softplus terms turns that crossing into a step that starts the rise.
- The rise, a lag that aims at ``overdrive`` (above one) with the time constant ``tau_core`` and
  is clipped at one. The clipped rise takes the core fraction up to the knee (90%) at a finite
  time.
- A last settling stage with its own time constant ``tau_settle``, which takes the core fraction
  from the knee into the band once the rise has reached it.

The buffer output follows vbg through a linear term with the normal-mode time constant, plus a
pull that FASTCHG enables beyond a smooth dead zone, limited to the enhancer's slew rate. Both act
only once vbg is above ``input_min``, because below that level the buffer's NMOS input pair has no
headroom and VREF stays near 0 V while vbg rises. This threshold, not the core, holds VREF below 30 mV
for the first 2.1 us at typical and 4.8 us at slow_cold (the transistors' runs of the ``model``
bench). KICK changes the dead time and the rise time
constant to ``dead_kick`` and ``tau_kick``. PD takes every state back to zero through a smooth
function of its level. The model draws ``ipd`` in power-down and ``iactive`` times the core
fraction when running.

The ``model`` bench fits the parameters at its corner from block benches on the same netlists:

- ``dead_time``, ``tau_core`` and ``overdrive`` meet the times at which vbg reaches 10, 50 and 90%
  of its final value after PD falls, in the core start with KICK low, and ``tau_settle`` meets the
  time into the 0.5% band. The four are found together by a simplex search, and the fit stops
  the bench if any of the four times is missed by more than 15%.
- ``dead_kick`` and ``tau_kick`` are fitted the same way to the core start with KICK high, keeping
  ``overdrive`` and ``tau_settle``.
- ``input_min`` comes from the buffer driven by the core start's own vbg and biased by its
  ``ibuf``, with FASTCHG high. It is the level at which the model's buffer reaches half its input
  when the transistors' buffer is halfway from its starting level to its input.
- The buffer's time constant, pull, dead zone and slew come from a 20 mV step in normal mode and
  a 200 mV step with FASTCHG, as before.

In ngspice, load the compiled model before the netlist is parsed and give it a parameter card:

.. code-block:: spice

   .control
   pre_osdi build/safestartref.osdi
   .endc

   nref vdd 0 pd kick fastchg vref safestartref_fit
   .model safestartref_fit safestartref
   + vref0=0.5966406 tc1=-1.320078e-05 tc2=-4.5572725e-08 tc3=1.1655831e-09
   + supply_slope=0.0016757897 tnom=27 vnom=1.2
   + dead_time=4.3347385e-07 dead_kick=4.3347341e-07 tau_core=1.5638112e-06
   + tau_kick=1.5638129e-06 overdrive=1.2755081 tau_settle=3.6457684e-07
   + knee=0.9 gate_step=0.02 gate_width=0.002
   + tau_buffer=3.0851637e-07 pull=5.3895617e+08 dead_zone=0.042 dead_width=0.005
   + slew_limit=676628.43 input_min=0.43761105 input_width=0.01
   + iactive=4.3131682e-05 ipd=4.0020324e-09

This card was fitted at typical by the ``model`` bench in the CI run above, and each corner's card
is written to its run folder (``spec/model/CORNER/model.spice``; ``signoff sim
signoff/safestartref.toml model --corner typical`` makes the same run alone). The figures below
come from that run's four corners, with the
drawn ``bandgap`` from its extracted layout and the other blocks from their schematics. They are
figures of the model, compared with the transistors under the same stimulus.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Parameter
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - VREF at 27 C and 1.2 V (``vref0``)
     - 0.5966 V
     - 0.5994 V
     - 0.6001 V
     - 0.5948 V
   * - Supply slope (``supply_slope``)
     - 1.68 mV/V
     - -0.12 mV/V
     - 3.96 mV/V
     - 3.12 mV/V
   * - Dead time (``dead_time``, ``dead_kick``)
     - 0.43 us
     - 0.60 us
     - 0.49 us
     - 0.29 us
   * - Rise (``tau_core``, ``tau_kick``)
     - 1.56 us
     - 2.07 us
     - 2.11 us
     - 1.29 us
   * - Overdrive (``overdrive``)
     - 1.28
     - 1.15
     - 1.26
     - 1.58
   * - Settling stage (``tau_settle``)
     - 0.36 us
     - 0.49 us
     - 0.35 us
     - 0.26 us
   * - Buffer's input threshold (``input_min``)
     - 0.438 V
     - 0.547 V
     - 0.370 V
     - 0.320 V
   * - Buffer time constant (``tau_buffer``)
     - 0.31 us
     - 0.32 us
     - 0.52 us
     - 0.32 us
   * - Enhancer dead zone (``dead_zone``)
     - 42 mV
     - 32 mV
     - 51 mV
     - 42 mV
   * - Enhancer slew (``slew_limit``)
     - 0.68 V/us
     - 0.63 V/us
     - 0.56 V/us
     - 0.68 V/us

The core start's four times are met to within 0.001% at every corner. The model's wake-up against
the transistors' in the same runs:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure (model against transistors)
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - PD falling to VREF within 0.5%
     - 4.30 against 4.40 us
     - 6.50 against 6.72 us
     - 5.74 against 5.82 us
     - 2.85 against 3.01 us
   * - Error (``wakeup_error_pct``, -15 to 15%)
     - -2.4%
     - -3.3%
     - -1.5%
     - -5.4%
   * - PD falling to VREF at half its final value
     - 2.20 against 2.27 us
     - 4.96 against 4.96 us
     - 2.43 against 2.62 us
     - 1.12 against 1.16 us
   * - Error (``half_error_pct``, -15 to 15%)
     - -2.8%
     - -0.02%
     - -7.2%
     - -3.5%

The half-rise row is the project's own (``model_half_rise``). Because the transistors' VREF leaves
0 V only when vbg passes the buffer's threshold, the half-rise time depends on where the core
crosses that level. The rise is a clipped lag through the three fitted points, and at slow_hot the
core's own rise does not keep that shape between them: the model passes the buffer's threshold
(0.370 V, 62% of the final vbg there) earlier than the transistors, and its half-rise time is
0.19 us, 7.2%, short.

The ``model`` bench took 282 s at typical, against 464 s for the bench before this model run
beside it on the same machine. The core starts step at 10 ns instead of 5 ns, which moves their
four times by under 0.02%. The temperature and supply points of the core step at 25 ns, which moves
their settled vbg by under 0.3 uV. The whole-macro wake-up steps at 10 ns instead of 5 ns, which
moved the transistors' wake-up time by under 0.02% and their half-rise time by under 0.01%, and
it ends 11 us after PD falls. The ``wakeup`` deck, shortened from 14 to 11 us after the release
in the same way, moved its wake-up time by under 0.002 us at slow_cold and typical.

In a chip-level simulation, take the card of the corner being run, since the temperature and supply
terms of one card are fitted around its own corner. The model suits timing a system's wake-up and
its use of READY. KICK drives nothing in the start-up of this release, so the core starts with
KICK high and low are the same and ``dead_kick`` and ``tau_kick`` equal ``dead_time`` and
``tau_core``. The model holds VREF at exactly 0 V below the input threshold, while the transistors'
buffer at 125 C sits some tens of millivolts above it. The model has no noise, mismatch, supply
ripple rejection or load regulation beyond its 10 ohm output resistance, and it is not fitted below
1.08 V.

Open items
----------

The items below are listed in ``signoff/pending`` and printed by every CI run:

- The core reaches 90% of its current in up to 4.75 us at slow_cold against its 1.5 us budget.
- KICK drives nothing in the start-up, because the gated kick legs that were tried overshot.
- The error amplifier's load is 98 um2 a device against 200 um2 planned, and its share of the VREF
  spread is 0.55% against its 0.40% budget (the total spread meets its row).
- The loop-gain benches hold ``core_ok`` from a source, so the start-up's gates on pgate are left
  out of the stability runs.
- With 100 pF the wake-up at slow_cold peaks 19.0% high and takes 7.47 us, and at the crossing
  ss_bcs_cold it peaks 33.2% high, because the slew enhancer's drive is not capped in this release.
- The start-up that KICK drives, with a 5 us wake-up at every corner, was tried and is not in this
  release (the start-up page).
- The crossings were last run with the buffer's drive clamp, which is not in this release, and the
  1 ms ramps at the crossings are not run on this release's buffer.
