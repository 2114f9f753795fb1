VREF mismatch breakdown
=======================

We split the VREF spread at 27 C into its sources by running the ``spread`` bench with the mismatch
of one group of devices switched on and every other device held. All figures are from the
schematic (the leaf netlists that xschem writes) at the typical corner, with 30 samples a run and
seeds 1 to 30. The run with every source on is the ``spread`` bench on the schematic, the view that
the specification names for the spread. Sign-off's ``vref_spread`` row runs the same bench on the
extracted bandgap.

Method
------

The kit draws local mismatch inside each device's subcircuit, and every subcircuit has its own
switch, the instance parameter ``mm_ok``. A top-level ``.param mm_ok=0`` has no effect, because the
subcircuit's own default shadows it, so the switch must be set on the instances.
``python3 -m measure.mismatch netlists`` copies the leaf netlists into
``build/mismatch/netlists/SOURCE/`` and adds ``mm_ok=0`` to every device outside the source. The
configuration ``benches/mismatch.toml`` takes its cells from one of these folders, chosen by its
``source`` variable, and runs the unchanged ``benches/spread.sp`` through ``signoff sim``, which
supplies the models with mismatch and the seeds as in sign-off.

The sources are:

- the npn13G2 emitter area (Q1 and Q2)
- the rppd units of the core (R1, R2a, R2b, R3)
- the rppd units of the other blocks
- the MOS devices of each block, with the start-up and power-down cells taken together

Every device with mismatch belongs to exactly one of them, except the cap_cmim capacitors, which
vary only in the all-sources run because a capacitor does not set the settled VREF. The error
amplifier's input pair (MN1, MN2) and load (MP3, MP4) are also run alone, as parts of the
amplifier, and stay out of the root-sum-square.

Two properties of the kit models matter here:

- A held rppd unit does not sit at its nominal value. The kit draws the number of standard
  deviations as ``gauss(1, 1, ...)``, which is exactly 1 with the switch off and has a mean of 1 with
  it on, so a held unit sits at the centre of the kit's own distribution, one standard deviation
  above nominal in sheet resistance, width and length. Units of one size move together, so the
  ratios that set VREF are kept.
- A held device draws no random number. With the same seed, the devices that vary therefore take
  other draws than in the all-sources run, and each source run is an independent set of samples.

A sigma from 30 samples carries about 13% error, so the root-sum-square of the sources and the
all-sources run can differ by about 20% without anything being missed.

Results
-------

The table is made by ``make mismatch`` (ten runs of 30 samples, about 30 minutes on two cores),
which writes it to ``build/mismatch/breakdown.rst``. Sigma is the sample standard deviation of VREF
over its mean. The share is the source's variance over that of the all-sources run.

==================================== ======= ============= ====== =================
Source                               Devices Sigma of VREF Budget Share of variance
==================================== ======= ============= ====== =================
npn13G2 emitter area (Q1 against Q2) 144     0.559%        0.66%  33%
error amplifier MOS                  32      0.550%        0.40%  32%
of which input pair (MN1, MN2)       2       0.271%               8%
of which load (MP3, MP4)             2       0.529%               30%
core PMOS mirror                     4       0.364%        0.30%  14%
output buffer MOS                    44      0.082%        0.13%  1%
core rppd units (R1, R2a, R2b, R3)   264     0.089%        0.30%  1%
rppd of the other blocks             264     0.103%               1%
start-up and power-down MOS          67      0.000%               0%
Root-sum-square of the sources               0.879%               82%
All sources together                 823     0.973%        0.90%  100%
==================================== ======= ============= ====== =================

What the figures say:

- The whole spread is 0.973%, within the 1.333% limit but above the 0.90% budget.
- The emitter area, the output buffer and the core resistors are under their budgets. The
  resistors give 0.09% against 0.30%. The kit gives one 1 by 17 um unit a sigma of 0.39%, falling
  with the square root of the area, and the shortest string (R1) has 12 units.
- The error amplifier is 0.55% against 0.40%, and nearly all of it is the load. MP3 and MP4 alone
  give 0.53% and the input pair 0.27%. The load devices are 7 by 14 um (98 um2 each), half the
  200 um2 that the budget assumed, so a larger load is the change that this table points to.
- The mirror is 0.36% against 0.30%, about a fifth over, which is close to the sampling error.
- The start-up and power-down cells are idle once VREF has settled, and their mismatch moves VREF
  by less than 0.001%.
- The root-sum-square of the sources is 0.879% against 0.973% for all sources together, within the
  sampling error.

The table was made before the start-up took its bleed, and ``make mismatch`` has not been run
since, so its device counts for the start-up are those of the earlier cell. The bleed is off once
``core_ok`` is high, so its devices are expected to leave the settled VREF's spread as the rest of
the start-up does; that is an estimate, not a run.

Extracted against schematic
---------------------------

Sign-off's ``vref_spread`` row, the same bench on the extracted bandgap with the same seeds, gives
0.815% (``.ci/run`` of commit ea206ea), about a fifth below the schematic's 0.973%. The order in
which ngspice draws the devices' mismatch does not make the difference: the ``spread`` bench at
typical with the lines of the extracted netlist shuffled gave 0.793% over 30 samples (``signoff
sim``). Its cause is not found. The wake-up rows over mismatch run the extracted bandgap, so the 30
slow_cold samples were also run with every block from its schematic: 5.96 to 6.92 us, mean plus
three sigma 7.11 us, against 6.15 to 7.12 us and 7.36 us extracted (the datasheet's wake-up
section).
