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
the output buffer (10 pF and 100 pF, both modes), ``current`` for the power-down cell, and
``core_start`` and ``ramp`` (a 10 us and a 1 ms supply ramp) for the start-up. Each ran once at the
corner's own temperature, with no mismatch samples and, for ``wakeup``, no PD pulse.

Results
-------

The figures below were made by::

   make -j3 crossings

on commit e8afe62 with the output buffer's drive clamp, a candidate that is not in this release
(design failures, output buffer), and the present start-up. The logs are in ``build/crossings/``. The drawn block (core, error amplifier and their assembly) ran from its
extracted layout with ``selft=0``, and the start-up, output buffer and power-down cells from their
schematics. Each wake-up ran with 10 pF and with 100 pF, with the sequencer on the corner's own
supply. Loop margins are the lower of the normal and boosted modes and, for the buffer, of 10 pF and
100 pF. The ramp columns give the settled VREF after a 10 us and a 1 ms supply ramp. The ramps of
sf_hot, fs_cold and fs_hot ran with ``trtol=1`` in the ramp deck (design failures, output buffer),
the others with the default tolerance.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wake-up, 10 pF (us)
     - Overshoot, 10 pF (%)
     - Wake-up, 100 pF (us)
     - Overshoot, 100 pF (%)
     - Core start (us)
     - VREF (V)
     - Core loop PM (deg)
     - Buffer PM (deg)
     - Power-down (uA)
     - Active (uA)
     - VREF, 10 us ramp (V)
     - VREF, 1 ms ramp (V)
   * - ss_cold_high
     - 4.88
     - 0.11
     - 6.94
     - 2.15
     - 3.88
     - 0.5995
     - 63.7
     - 56.9
     - 0.002
     - 47.6
     - 0.5995
     - 0.5994
   * - ff_hot_low
     - 3.82
     - 0.50
     - 5.38
     - 1.61
     - 2.44
     - 0.5923
     - 64.4
     - 54.0
     - 0.161
     - 54.0
     - 0.5922
     - 0.5922
   * - ff_cold_low
     - 5.45
     - 1.41
     - 6.43
     - 3.29
     - 3.88
     - 0.5953
     - 55.0
     - 47.6
     - 0.004
     - 55.6
     - 0.5953
     - 0.5953
   * - ff_wcs_cold
     - 4.29
     - 0.24
     - 5.89
     - 1.97
     - 3.35
     - 0.5992
     - 62.9
     - 55.4
     - 0.009
     - 48.7
     - 0.5992
     - 0.5991
   * - ff_wcs_hot
     - 4.43
     - 0.03
     - 6.13
     - 0.88
     - 2.02
     - 0.6001
     - 70.6
     - 60.6
     - 0.190
     - 47.5
     - 0.6001
     - 0.6001
   * - ss_bcs_cold
     - 6.55
     - 0.67
     - 8.52
     - 3.03
     - 4.82
     - 0.5953
     - 55.1
     - 49.0
     - 0.001
     - 54.2
     - 0.5953
     - stopped
   * - ss_bcs_hot
     - 4.49
     - 0.54
     - 6.03
     - 2.09
     - 2.59
     - 0.5931
     - 65.8
     - 54.2
     - 0.022
     - 52.7
     - 0.5930
     - 0.5930
   * - sf_cold
     - 5.52
     - 0.49
     - 6.82
     - 2.58
     - 4.32
     - 0.5969
     - 59.8
     - 52.8
     - 0.002
     - 50.3
     - 0.5969
     - 0.5969
   * - sf_hot
     - 4.13
     - 0.02
     - 5.64
     - 1.42
     - 2.05
     - 0.5965
     - 68.1
     - 58.1
     - 0.059
     - 50.1
     - 0.5965
     - 0.5965
   * - fs_cold
     - 7.15
     - 0.86
     - 8.58
     - 2.28
     - 5.82
     - 0.5969
     - 58.5
     - 51.7
     - 0.002
     - 50.7
     - 0.5968
     - 0.5968
   * - fs_hot
     - 4.07
     - 0.03
     - 5.77
     - 1.57
     - 2.11
     - 0.5965
     - 67.8
     - 57.1
     - 0.083
     - 50.4
     - 0.5965
     - 0.5965

With 10 pF every block works at every crossing and every figure meets its row. The wake-up is at
most 7.15 us (fs_cold) against 8 us, the overshoot at most 1.41% (ff_cold_low), VREF stays
within 0.5923 to 0.6001 V, the core loop keeps at least 55.0 deg and the buffer at least 47.6 deg
(ff_cold_low and ss_cold_high, 100 pF), the power-down current is at most 0.19 uA and the active
current at most 55.6 uA.

Three kinds of case miss, and each stands on the pending list (under ``crossings_release``,
``buffer_drive_clamp`` and ``core_start``):

- With 100 pF the overshoot is 3.29% at ff_cold_low and 3.03% at ss_bcs_cold against the project's
  3%, and the wake-up takes 8.52 us at ss_bcs_cold and 8.58 us at fs_cold against 8 us, where the
  core start holds VREF at 0 V for the longest (it missed at slow_cold as well).
- The 1 ms ramp at ss_bcs_cold stopped 0.72 ms into the run with "timestep too small" in a Q2 unit
  of the extracted core, while VDD passed 0.8 V and the core and start-up cycled at a few
  microseconds. The same run with a 0.1 us step limit stopped at 0.81 ms and with a tighter
  truncation tolerance (``trtol=1``) at 0.86 ms, so it is not mended. The 10 us ramp there
  settles at 0.5953 V.
- The core start misses its 1.5 us budget at every crossing (2.0 to 5.8 us), as at the four
  corners (``core_start``).

The logs also print rows that do not apply at these corners, such as ``vref_typical`` (0.594 to
0.606 V), which holds at the typical corner only and reads 0.5923 V at ff_hot_low, within the
0.582 to 0.618 V of ``vref_corners``.

The first run of the crossings, on the schematic with the start-up's string pre-bias (commit
a10d281), found the wake-up overshooting by 3.70% at ff_wcs_hot and 7.11% at ss_bcs_cold. That is
what led to the servo pre-bias (see the design failures). A run at commit 4f41a6e, with the buffer of this
release and without the 1 ms ramps and the 100 pF wake-ups, met every row at every crossing. The
crossings of this release's buffer with the 1 ms ramps have not been run.

With the start-up's bleed as first built (before its ``err`` side was lifted to VDD at ``core_ok``),
the wake-up alone ran again at the six cold crossings, with typical and slow_hot beside them, in a
development configuration outside sign-off (the ``wakeup`` deck saving the start-up's nodes,
extracted bandgap, this release's buffer). With 10 pF the wake-up took 4.27 to 6.25 us (fs_cold)
and overshot at most 1.28% (ff_cold_low). With 100 pF it took at most 7.28 us (ss_bcs_cold), but
VREF peaked 33.2% high at ss_bcs_cold, 16.7% at fs_cold and 12.3% at ss_cold_high, the surplus of
the enhancer that no clamp caps in this release (``buffer_drive_clamp``). The other benches and
the hot crossings were not run again.
