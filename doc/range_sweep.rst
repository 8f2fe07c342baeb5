Range sweep
===========

``make range-sweep`` runs every row of a bench with RANGE high over a full grid of loads and supplies at the five corners of the locked limits, outside CI. Each 5 mA row of signoff/ldo.toml then keeps the points that bind in this sweep. The grid is 1.6, 1.8 and 1.95 V for the dc, loop and iq benches and 1.6 and 1.95 V for the others; no load, 10 uA, 100 uA, 1, 2, 3 and 5 mA for dc; no load, 10 uA, 50 uA, 200 uA, 1, 2, 3 and 5 mA for loop; 2 mA and 5 mA with 100 ns, 1 us and 2.5 us edges for loadstep; 200 uA, 2 mA and 5 mA for psrr; 10 uA, 2 mA and 5 mA for startup and supply (100 ns and 1 us edges); no load, 10 uA and 5 mA with 1, 10 and 100 us ramps for powerup; 1, 100 and 300 Ohm for short; and no load, 10 uA, 1, 2 and 5 mA at 1.6 and 1.95 V for the range bench, which sets RANGE itself.

Last run
--------

The run below is ``make range-sweep SWEEP_JOBS=4`` in a clean clone at revision 8b013f9 (2026-12-26, 41 min, 103 core-minutes, beside a crossings run), with the extracted core beside the schematic driver, pass device, divider and bias. Each row is taken over the points of the grid that keep the row's own fixed conditions (edge, level, fault, ramp), so a row's points are wider than its points in CI. Two rows are narrowed further: the range rows to loads of at most 2 mA, since RANGE may change only there, and phase_margin_5ma to loads from 10 uA, since no load lies outside its range (with RANGE high the loop reads 28.97 deg at sf_cold, no load, 1.95 V, and 13 of its 15 no-load points miss).

.. list-table::
   :header-rows: 1
   :widths: 22 14 8 8 14 34

   * - Row
     - Limit
     - Points
     - Outside
     - Worst
     - Where
   * - dropout_5ma
     - at least 1.15 V
     - 105
     - 0
     - 1.199 V
     - sf_cold, 5 mA, 1.6 V
   * - regulation_5ma
     - at least 1.17, at most 1.23 V
     - 105
     - 0
     - 1.199 to 1.218 V
     - sf_cold, 5 mA, 1.6 V; fs_hot, no load, 1.95 V
   * - phase_margin_5ma
     - at least 45 deg
     - 105
     - 1
     - 43.2 deg
     - sf_cold, 200 uA, 1.8 V
   * - undershoot_5ma
     - at most 250 mV
     - 10
     - 3
     - 259.2 mV
     - fs_hot, 2.5 us edges, to 5 mA, 1.6 V
   * - settling_5ma
     - at most 12 mV
     - 10
     - 0
     - 2.526 mV
     - sf_cold, 2.5 us edges, to 5 mA, 1.6 V
   * - release_overshoot_5ma
     - at most 200 mV
     - 10
     - 2
     - 321.7 mV
     - sf_cold, 2.5 us edges, to 5 mA, 1.6 V
   * - undershoot_5ma_fast
     - (stretch, no limit)
     - 10
     - 0
     - 270.6 to 349.5 mV
     - sf_cold, 1 us edges, to 5 mA, 1.95 V; fs_hot, 1 us edges, to 5 mA, 1.95 V
   * - undershoot_2ma_range_high
     - at most 250 mV
     - 10
     - 2
     - 258.9 mV
     - fs_hot, 1.6 V
   * - settling_2ma_range_high
     - at most 12 mV
     - 10
     - 0
     - 0.3038 mV
     - ff_hot, 1.95 V
   * - load_edge_settling_5ma
     - at most 12 mV
     - 10
     - 2
     - 105.2 mV
     - sf_cold, 100 ns edges, to 5 mA, 1.95 V
   * - psrr_1k_5ma
     - at least 40 dB
     - 30
     - 1
     - 39.33 dB
     - sf_cold, 5 mA, 1.6 V
   * - psrr_100k_5ma
     - at least 20 dB
     - 30
     - 15
     - 7.737 dB
     - sf_cold, 200 uA, 1.6 V
   * - startup_5ma
     - at most 20 us
     - 30
     - 0
     - 7.413 us
     - sf_cold, 10 uA, 1.6 V
   * - iq_5ma
     - at most 30 uA
     - 15
     - 0
     - 28.98 uA
     - ff_hot, 1.95 V
   * - supply_step_5ma
     - at most 2 mV
     - 15
     - 0
     - 0.085 mV
     - tt, 100 ns edges, 10 uA
   * - supply_step_return_5ma
     - at most 2 mV
     - 15
     - 0
     - 0.07 mV
     - sf_cold, 100 ns edges, 10 uA
   * - power_up_5ma
     - at most 20 us
     - 30
     - 3
     - 27.01 us
     - fs_hot, no load, 1 us ramp, 1.95 V
   * - short_current_max_5ma
     - at most 15 mA
     - 20
     - 0
     - 10.51 mA
     - sf_cold, 1 Ohm, 1.6 V
   * - short_current_min_5ma
     - at least 6 mA
     - 20
     - 0
     - 6.649 mA
     - fs_hot, 100 Ohm, 1.95 V
   * - short_release_peak_5ma
     - at most 1.32 V
     - 20
     - 1
     - 1.549 V
     - sf_cold, 100 Ohm, 1.6 V
   * - short_release_settle_5ma
     - at most 20 us
     - 20
     - 0
     - 8.173 us
     - sf_cold, 100 Ohm, 1.6 V
   * - short_ringing_5ma
     - at most 0.1 mA
     - 20
     - 0
     - 4.132e-05 mA
     - ff_hot, 1 Ohm, 1.95 V
   * - short_limit_margin_5ma
     - at least 45 deg
     - 20
     - 0
     - 54.63 deg
     - sf_cold, 100 Ohm, 1.6 V
   * - range_enter_peak
     - at most 60 mV
     - 40
     - 0
     - 43.52 mV
     - fs_hot, 2 mA, 1.6 V
   * - range_enter_settle
     - at most 12 mV
     - 40
     - 0
     - 11.53 mV
     - fs_hot, no load, 1.95 V
   * - range_exit_peak
     - at most 60 mV
     - 40
     - 0
     - 51.64 mV
     - fs_hot, no load, 1.95 V
   * - range_exit_settle
     - at most 12 mV
     - 40
     - 2
     - 14.21 mV
     - ss_cold, 10 uA, 1.95 V
   * - phase_margin_joining
     - at least 45 deg
     - 120
     - 86
     - 31.03 deg
     - ss_cold, gate held, 5 mA, 1.95 V

What the sweep shows:

- At the points that CI runs, the sweep reads the same figures as the sign-off run of revision 8b013f9, and every miss there is on the pending list.
- Outside CI's points five rows miss, and the pending list holds them under range_sweep:

  - phase_margin_5ma reads 43.2 deg at sf_cold, 200 uA, 1.8 V, a supply between the two that the row runs;
  - load_edge_settling_5ma reads 105.2 mV at sf_cold and 26.4 mV at ss_cold with 1.95 V, where CI runs the corner's own 1.6 V (7.5 mV);
  - power_up_5ma takes 27.0 us at fs_hot, 21.0 us at tt and ss_cold, with no load, a 1 us ramp and 1.95 V, where the row runs 5 mA;
  - range_exit_settle reads 14.0 and 14.2 mV at ss_cold, 10 uA, where the row runs 1 mA and 2 mA;
  - psrr_100k_5ma reads 7.7 to 11.1 dB at 200 uA at every corner, where the row runs 2 mA and 5 mA, the loads of the specification's rejection.

- A range change at 5 mA, which the datasheet excludes, moves the output by up to 1.2 V (ss_cold), and the segment's release at 300 Ohm (4.2 mA) peaks at up to 1.80 V (ff_hot, 1.95 V); neither is a row.
