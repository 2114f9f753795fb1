Corner crossings
================

The four sign-off corners tie supply, process, passives and temperature together, slow with low
supply and fast with high supply. The specification's ranges also allow the crossings, so we ran
each block's shortest bench and the wake-up at eleven more corners, defined in
``benches/crossings.toml``:

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDD
     - Temperature
     - rppd, cmim, npn13G2
   * - ss_cold_high
     - ss
     - 1.32 V
     - -40 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 125 C
     - bcs
   * - ff_cold_low
     - ff
     - 1.08 V
     - -40 C
     - bcs
   * - ff_wcs_cold, ff_wcs_hot
     - ff
     - 1.32 V
     - -40 C, 125 C
     - wcs
   * - ss_bcs_cold, ss_bcs_hot
     - ss
     - 1.08 V
     - -40 C, 125 C
     - bcs
   * - sf_cold, fs_cold
     - sf, fs
     - 1.08 V
     - -40 C
     - typical
   * - sf_hot, fs_hot
     - sf, fs
     - 1.32 V
     - 125 C
     - typical

The shortest bench of each block is ``ea_loop`` for the core and error amplifier, ``buffer_loop`` for
the output buffer (10 pF and 100 pF, both modes), ``current`` for the power-down cell and ``ramp`` with
a 10 us ramp for the start-up alone. Each ran once at the corner's own temperature, with no mismatch
samples and, for ``wakeup``, no PD pulse.

Results
-------

All figures are from the schematic (the leaves as xschem netlists them, the hand-written
``bandgap`` and the macro top), at commit a10d281, made by::

   make -j3 crossings

which writes one log a corner to ``build/crossings/``. Loop margins are the lower of the normal and
boosted modes and, for the buffer, of 10 pF and 100 pF (100 pF is the lower everywhere).

.. list-table::
   :header-rows: 1

   * - Corner
     - Wake-up (us)
     - Overshoot (%)
     - VREF (V)
     - Core loop PM (deg)
     - Buffer PM (deg)
     - Power-down (uA)
     - Active (uA)
     - VREF after ramp (V)
   * - ss_cold_high
     - 3.80
     - 0.01
     - 0.5995
     - 71.8
     - 56.6
     - 0.001
     - 45.1
     - 0.5995
   * - ff_hot_low
     - 3.48
     - 0.02
     - 0.5928
     - 66.0
     - 53.4
     - 0.143
     - 51.1
     - 0.5928
   * - ff_cold_low
     - 4.45
     - 2.23
     - 0.5953
     - 60.4
     - 47.0
     - 0.004
     - 52.5
     - 0.5953
   * - ff_wcs_cold
     - 3.43
     - 2.89
     - 0.5991
     - 71.1
     - 55.0
     - 0.009
     - 46.1
     - 0.5991
   * - ff_wcs_hot
     - 3.30
     - **3.70**
     - 0.6008
     - 72.0
     - 60.2
     - 0.170
     - 45.0
     - 0.6008
   * - ss_bcs_cold
     - 5.73
     - **7.11**
     - 0.5953
     - 60.5
     - 48.5
     - 0.001
     - 51.2
     - 0.5953
   * - ss_bcs_hot
     - 4.14
     - 0.09
     - 0.5931
     - 67.5
     - 54.1
     - 0.018
     - 49.9
     - 0.5931
   * - sf_cold
     - 5.14
     - 0.93
     - 0.5969
     - 67.7
     - 52.4
     - 0.002
     - 47.6
     - 0.5969
   * - sf_hot
     - 3.81
     - 2.37
     - 0.5967
     - 69.6
     - 57.9
     - 0.051
     - 47.5
     - 0.5967
   * - fs_cold
     - 5.80
     - 1.25
     - 0.5968
     - 65.3
     - 51.2
     - 0.002
     - 47.9
     - 0.5968
   * - fs_hot
     - 3.80
     - 0.02
     - 0.5968
     - 69.4
     - 56.9
     - 0.072
     - 47.8
     - 0.5968

Every block works at every crossing. The wake-up is at most 5.80 us against 8 us, VREF stays
within 0.5928 to 0.6008 V, the core loop keeps at least 60.4 deg and the buffer at least 47.0 deg
(ff_cold_low with 100 pF), the power-down current is at most 0.17 uA and the active current at
most 52.5 uA. The 10 us ramp starts the core everywhere.

Two figures miss. The wake-up overshoots by 3.70% at ff_wcs_hot and by 7.11% at ss_bcs_cold,
against the project's 3% row (design review R14). Both come from the start-up's pre-bias, which
follows VDD, and they stand on the pending list with that row. The logs also print two rows that
do not apply at these corners: ``vref_typical`` (0.594 to 0.606 V) holds at the typical corner
only and reads 0.5928 V at ff_hot_low and 0.5931 V at ss_bcs_hot, both within the 0.582 to
0.618 V of ``vref_corners``, and the stretch row ``wakeup_stretch`` holds at typical only.

The buffer's 47.0 deg at ff_cold_low with 100 pF is the lowest margin found, 2 deg above the
limit. No block was changed for the crossings.
