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

We ran the 1 ms supply ramp at slow_cold and -40 C on three netlists with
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
self-heating is off.

Schematic and extracted figures
-------------------------------

The figures below come from two runs of the same four benches at the four corners, one run a
column. In the schematic column ``bandgap`` is the hand-written netlist on the leaves' schematics,
and in the extracted column it is the layout's netlist from ``make extraction``.

- Schematic: ``signoff sim signoff/safestartref.toml wakeup tempco ea_loop buffer_loop --schematic --corner typical,slow_cold,slow_hot,fast_hot``
- Extracted: ``signoff sim signoff/safestartref.toml wakeup tempco ea_loop buffer_loop --corner typical,slow_cold,slow_hot,fast_hot``

``wakeup_us`` and ``overshoot_pct`` are from the run at the corner's own temperature. The
``buffer_loop`` margin is the lower of the normal and boosted modes with 100 pF, which is lower
than with 10 pF at every corner.

====================  ===========  ===========  ===========
Figure                Corner       Schematic    Extracted
====================  ===========  ===========  ===========
wakeup_us             typical      3.79         3.83
                      slow_cold    6.68         6.88
                      slow_hot     5.74         5.73
                      fast_hot     3.69         3.80
overshoot_pct         typical      0.07         0.13
                      slow_cold    3.03         3.44
                      slow_hot     0.004        0.004
                      fast_hot     2.99         2.02
tc_ppm                typical      11.58        11.53
                      slow_cold    9.51         9.51
                      slow_hot     9.51         9.51
                      fast_hot     19.84        19.70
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

Extraction lowers the core loop's margin by about 2 deg at every corner and slows the wake-up at
slow_cold from 6.68 to 6.88 us. The wake-up at typical and -40 C, which is not in the table, goes
from 3.82 to 4.43 us. The overshoot at slow_cold rises from 3.03 to 3.44%, over the project's 3%
row, and at fast_hot it falls from 2.99 to 2.02%. The temperature coefficient and the buffer's
margin move by less than 1%.

Rows on the extracted netlist
-----------------------------

We ran every bench at typical and the ``wakeup`` and ``ramp`` benches at slow_cold on the extracted
netlist, with these commands:

- ``signoff sim signoff/safestartref.toml spread supply current ramp --corner typical``
- ``signoff sim signoff/safestartref.toml ramp --corner slow_cold``
- ``signoff sim signoff/safestartref.toml current --corner fast_hot``, for the power-down current
  at its own corner
- the extracted column's run above, for ``wakeup``, ``tempco``, ``ea_loop`` and ``buffer_loop``

Every row met its limit but two. ``wakeup_overshoot`` misses at slow_cold (3.44%) and is on the
pending list, and the stretch row ``wakeup_stretch`` is not met at typical (3.83 us). The
``vref_spread`` row gives a sigma over mean of 0.76% over 30 samples, against 1.333%, and 1.00% on
the schematic (``signoff sim signoff/safestartref.toml spread --schematic --corner typical``). The
extraction has one instance a finger where the schematic has one a device, so the seeded draws
differ, and 30 samples give sigma only to about 13%. The 1 ms ramp and the ten mismatch samples
of the 10 us ramp at slow_cold all settle, the lowest at 0.5933 V.
