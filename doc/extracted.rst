Extracted layout against the schematic
======================================

The drawn block ``bandgap`` (core and error amplifier) is simulated from its layout in both sign-off
configurations. ``signoff/safestartref.toml`` lists the assembly with its own layout beside the two
leaves, so the wake-up, temperature, spread, supply, current and ramp benches run the flat
extraction of ``bandgap`` with its joining wires, while ``ea_loop`` runs the two extracted leaves.
The start-up, output buffer and power-down cells are not drawn yet and stay on their schematics.

Extraction
----------

``make extraction`` runs ``signoff extract`` on ``bandgap_core``, ``error_amp`` and ``bandgap`` and
then ``layout/selft.py``, which writes ``build/pex/CELL.spice`` with ``selft=0`` on every npn13G2
line. Both configurations name these files as the project's own extraction (``extracted``), and
signoff checks them against the schematic and against Magic's capacitance before it simulates them.

The edit is needed because a layout carries no instance parameter. Magic's netlist gives each of the
196 npn13G2 units (the 52 dummies included) the kit's default self-heating, whose thermal node
stalls at zero current and at cold. The edit changes nothing else in the netlist.

We ran the 1 ms supply ramp at slow_cold and -40 C on three netlists at commit d99914c, with the
start-up's string pre-bias of the time, with
``signoff sim signoff/safestartref.toml ramp --corner slow_cold --samples 0 --at ramp=1e-3 --at temp=-40``:

.. list-table::
   :header-rows: 1

   * - Netlist of ``bandgap``
     - Result
   * - Schematic (``--schematic``), ``selft=0``, no wire loads
     - stops at 0.737 ms, "timestep too small" in Q1 unit ``xq1_0``
   * - Magic's extraction (no ``extracted`` key), ``selft=1``
     - stops at 0.881 ms, "timestep too small" in a Q1 unit
   * - ``build/pex/bandgap.spice``, ``selft=0``
     - runs through, VREF 0.5993 V, core branch 2.22 uA

The schematic's stop is not self-heating, because its units already carry ``selft=0``. The
extraction, with its wire capacitance and one instance a finger, runs the same ramp through once
self-heating is off. With the servo pre-bias now in the start-up, the same ramp on the extracted
block settles too (``ramp_startup`` in the sign-off run below), while on the schematic it still stops
near 0.85 ms.

Schematic and extracted figures
-------------------------------

In the schematic column ``bandgap`` is the hand-written netlist on the leaves' schematics, and in the
extracted column it is the layout's netlist from ``make extraction``. The start-up is the one with
the servo pre-bias in both. The columns come from these runs:

- Schematic, ``wakeup`` and ``tempco`` at commit 4f41a6e:
  ``signoff sim signoff/safestartref.toml wakeup tempco --schematic --corner typical,slow_cold,slow_hot,fast_hot``
- Schematic, ``ea_loop`` and ``buffer_loop`` at commit e5b0c32:
  ``signoff sim signoff/safestartref.toml ea_loop buffer_loop --schematic --corner typical,slow_cold,slow_hot,fast_hot``
- Extracted: the sign-off run of ``.ci/run`` at commit e5b0c32 in a clean clone
  (``signoff run signoff/safestartref.toml``, figures from ``build/signoff/safestartref/spec/values.csv``)

The benches named did not change between the two commits. ``wakeup_us`` and ``overshoot_pct`` are
from the run at the corner's own temperature. The ``buffer_loop`` margin is the lower of the normal
and boosted modes with 100 pF, which is lower than with 10 pF at every corner.

====================  ===========  ===========  ===========
Figure                Corner       Schematic    Extracted
====================  ===========  ===========  ===========
wakeup_us             typical      4.21         4.37
                      slow_cold    6.94         7.23
                      slow_hot     5.42         5.63
                      fast_hot     2.80         3.09
overshoot_pct         typical      0.16         0.19
                      slow_cold    0.13         0.14
                      slow_hot     0.03         0.03
                      fast_hot     0.04         0.04
tc_ppm                typical      12.25        12.26
                      slow_cold    9.27         9.27
                      slow_hot     9.27         9.27
                      fast_hot     21.12        21.01
ea_loop pm_deg        typical      65.8         63.9
                      slow_cold    65.3         63.4
                      slow_hot     74.1         72.5
                      fast_hot     65.1         63.4
buffer_loop pm_deg    typical      54.6         54.9
                      slow_cold    56.1         56.5
                      slow_hot     60.7         60.9
                      fast_hot     53.5         53.7
====================  ===========  ===========  ===========

Note that ``tc_ppm`` is the same at slow_cold and slow_hot, because the bench sweeps -40 to 125 C
at either corner and both corners have the same process, supply and passives.

Extraction lowers the core loop's margin by about 2 deg at every corner and slows the wake-up by
0.15 to 0.3 us (slow_cold from 6.94 to 7.23 us, the longest). The overshoot, the temperature
coefficient and the buffer's margin move by less than 1%.

Rows on the extracted netlist
-----------------------------

The sign-off run above ended SIGNOFF OPEN: 22 of its 28 rows were met, and the six that were not
(the model, the sequencer's bench and reset test, and its flow) have no bench yet and stand on the
pending list. The stretch row ``wakeup_stretch`` is not met at typical (4.37 us against 3 us). The
``vref_spread`` row gives a sigma over mean of 0.79% over 30 samples, against 1.333%, and the 1 ms
ramp and the ten mismatch samples of the 10 us ramp at slow_cold all settle, the lowest at
0.5933 V.
