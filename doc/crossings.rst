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

The wake-up, ``current`` and ``ramp`` figures were made at commit 4f41a6e and the loop margins at
e5b0c32 (the loop benches' nodesets had named a start-up node that the servo pre-bias removed), by::

   make -j3 crossings

and, for the loop benches alone, the same ``signoff sim benches/crossings.toml ea_loop`` and
``buffer_loop`` commands that the target runs. The logs are in ``build/crossings/``. The drawn block
(core, error amplifier and their assembly) ran from its extracted layout with ``selft=0``, and the
start-up, output buffer and power-down cells from their schematics. Loop margins are the lower of
the normal and boosted modes and, for the buffer, of 10 pF and 100 pF (100 pF is the lower
everywhere).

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
     - 4.86
     - 0.12
     - 0.5995
     - 63.7
     - 57.0
     - 0.002
     - 45.1
     - 0.5995
   * - ff_hot_low
     - 3.95
     - 0.59
     - 0.5926
     - 64.4
     - 53.6
     - 0.145
     - 51.0
     - 0.5925
   * - ff_cold_low
     - 5.45
     - 1.42
     - 0.5953
     - 55.0
     - 47.7
     - 0.004
     - 52.5
     - 0.5953
   * - ff_wcs_cold
     - 4.29
     - 0.24
     - 0.5992
     - 62.9
     - 55.5
     - 0.009
     - 46.1
     - 0.5992
   * - ff_wcs_hot
     - 4.41
     - 0.04
     - 0.6004
     - 70.6
     - 60.3
     - 0.172
     - 45.0
     - 0.6004
   * - ss_bcs_cold
     - 6.55
     - 0.66
     - 0.5953
     - 55.1
     - 49.1
     - 0.001
     - 51.2
     - 0.5953
   * - ss_bcs_hot
     - 4.48
     - 0.53
     - 0.5931
     - 65.8
     - 54.3
     - 0.021
     - 49.9
     - 0.5930
   * - sf_cold
     - 5.52
     - 0.50
     - 0.5969
     - 59.8
     - 53.0
     - 0.002
     - 47.6
     - 0.5969
   * - sf_hot
     - 4.12
     - 0.02
     - 0.5966
     - 68.1
     - 58.1
     - 0.054
     - 47.5
     - 0.5965
   * - fs_cold
     - 7.15
     - 0.86
     - 0.5968
     - 58.5
     - 51.8
     - 0.002
     - 47.9
     - 0.5968
   * - fs_hot
     - 4.07
     - 0.04
     - 0.5965
     - 67.8
     - 57.2
     - 0.075
     - 47.8
     - 0.5965

Every block works at every crossing, and every figure meets its row. The wake-up is at most
7.15 us (fs_cold) against 8 us, the overshoot at most 1.42% (ff_cold_low) against the project's 3%,
VREF stays within 0.5925 to 0.6004 V, the core loop keeps at least 55.0 deg (ff_cold_low) and the
buffer at least 47.7 deg (ff_cold_low, 100 pF), the power-down current is at most 0.17 uA and the
active current at most 52.5 uA. The 10 us ramp starts the core everywhere.

Two margins are thin and are watched rather than mended: the buffer's 47.7 deg at ff_cold_low with
100 pF, 2.7 deg above the limit, and the wake-up of 7.15 us at fs_cold. The logs also print two rows
that do not apply at these corners: ``vref_typical`` (0.594 to 0.606 V) holds at the typical corner
only and reads 0.5925 V at ff_hot_low and 0.5931 V at ss_bcs_hot, both within the 0.582 to 0.618 V
of ``vref_corners``, and the stretch row ``wakeup_stretch`` holds at typical only.

The first run of the crossings, on the schematic with the start-up's string pre-bias (commit
a10d281), found the wake-up overshooting by 3.70% at ff_wcs_hot and 7.11% at ss_bcs_cold. That is
what led to the servo pre-bias (see the design failures).
