Range sweep
===========

``make range-sweep`` runs every row of a bench with RANGE high over a full grid of loads and supplies at the five corners of the locked limits, outside CI. Each 5 mA row of signoff/ldo.toml then keeps the points that bind in this sweep. The grid is 1.6, 1.8 and 1.95 V for the dc, loop and iq benches and 1.6 and 1.95 V for the others; no load, 10 uA, 100 uA, 1, 2, 3 and 5 mA for dc; no load, 10 uA, 50 uA, 200 uA, 1, 2, 3 and 5 mA for loop; 2 mA and 5 mA with 100 ns, 1 us and 2.5 us edges for loadstep; 200 uA, 2 mA and 5 mA for psrr; 10 uA, 2 mA and 5 mA for startup and supply (100 ns and 1 us edges); no load, 10 uA and 5 mA with 1, 10 and 100 us ramps for powerup; and 1, 100 and 300 Ohm for short.

Last run
--------

The run below is of the cells of revision e0f84d5 (schematic driver, pass device, divider and bias beside the extracted core), before the third round of work on the 5 mA range. That round reworked the release detector and the current limit of the range and added the slow hold of the second segment's gate, so the figures of the large-signal rows below are not those of the final cells, and the sweep has not yet been run on the final cells (pending list, range_sweep). The range bench was not part of this run: signoff refused the sweep's range=1 on a bench that sets RANGE itself, which the target now leaves out. Each row below is taken over the points of the grid that keep the row's own fixed conditions (edge, level, fault), so a row's points are wider than its points in CI.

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
     - 1.218 V
     - fs_hot, no load, 1.95 V
   * - phase_margin_5ma
     - at least 45 deg
     - 120
     - 13
     - 28.96 deg
     - sf_cold, no load, 1.95 V
   * - undershoot_5ma
     - at most 250 mV
     - 10
     - 3
     - 255.8 mV
     - fs_hot, 2.5 us edges, to 5 mA, 1.6 V
   * - settling_5ma
     - at most 12 mV
     - 10
     - 2
     - 185 mV
     - ff_hot, 2.5 us edges, to 5 mA, 1.6 V
   * - release_overshoot_5ma
     - at most 200 mV
     - 10
     - 3
     - 302 mV
     - ff_hot, 2.5 us edges, to 5 mA, 1.6 V
   * - undershoot_5ma_fast
     - stretch
     - 10
     - 0
     - 336.3 mV
     - fs_hot, 1 us edges, to 5 mA, 1.95 V
   * - load_edge_settling_5ma
     - at most 12 mV
     - 10
     - 2
     - 35.78 mV
     - ff_hot, 100 ns edges, to 5 mA, 1.95 V
   * - undershoot_2ma_range_high
     - at most 250 mV
     - 10
     - 3
     - 255.4 mV
     - fs_hot, 1.6 V
   * - settling_2ma_range_high
     - at most 12 mV
     - 10
     - 0
     - 0.1477 mV
     - sf_cold, 1.6 V
   * - psrr_1k_5ma
     - at least 40 dB
     - 30
     - 1
     - 39.34 dB
     - sf_cold, 5 mA, 1.6 V
   * - psrr_100k_5ma
     - at least 20 dB
     - 30
     - 16
     - 7.737 dB
     - sf_cold, 200 uA, 1.6 V
   * - startup_5ma
     - at most 20 us
     - 30
     - 0
     - 7.282 us
     - sf_cold, 10 uA, 1.6 V
   * - iq_5ma
     - at most 30 uA
     - 15
     - 0
     - 27.31 uA
     - ff_hot, 1.95 V
   * - supply_step_5ma
     - at most 2 mV
     - 15
     - 7
     - 1838 mV
     - sf_cold, 100 ns edges, 5 mA
   * - supply_step_return_5ma
     - at most 2 mV
     - 15
     - 0
     - 0.558 mV
     - sf_cold, 100 ns edges, 5 mA
   * - power_up_5ma
     - at most 20 us
     - 30
     - 7
     - 43.75 us
     - ff_hot, no load, 1 us ramp, 1.95 V
   * - short_current_max_5ma
     - at most 15 mA
     - 20
     - 0
     - 13.21 mA
     - ff_hot, 1 Ohm, 1.6 V
   * - short_current_min_5ma
     - at least 6 mA
     - 20
     - 0
     - 7.889 mA
     - fs_hot, 100 Ohm, 1.95 V
   * - short_release_peak_5ma
     - at most 1.32 V
     - 20
     - 14
     - 1.588 V
     - ss_cold, 100 Ohm, 1.6 V
   * - short_release_settle_5ma
     - at most 20 us
     - 20
     - 0
     - 16.37 us
     - ff_hot, 1 Ohm, 1.6 V
   * - short_ringing_5ma
     - at most 0.1 mA
     - 20
     - 2
     - 0.1256 mA
     - ff_hot, 100 Ohm, 1.6 V
   * - short_limit_margin_5ma
     - at least 45 deg
     - 20
     - 0
     - 59.89 deg
     - tt, 1 Ohm, 1.95 V

What the sweep decided for CI:

- The 5 mA step rows (undershoot_5ma, settling_5ma, release_overshoot_5ma) and the 2 mA step with RANGE high miss only at 1.6 V, or at the hot corners at both supplies, so they run at both supplies.
- phase_margin_5ma misses at no load only, which is outside its range of 10 uA to 5 mA (28.96 deg at sf_cold, 1.95 V; at most 43.8 deg at ff_hot), and once at ff_hot, 1.8 V, 10 uA (44.997 deg), a point that CI does not run; both stand on the pending list under range_sweep.
- supply_step_5ma missed at 2 mA and at 5 mA with 100 ns edges, so the row runs both loads at 100 ns; the 1 us edges settle at every point.
- power_up_5ma missed at no load and 10 uA at the hot corners (up to 46.3 us at ff_hot, 1.95 V, 10 us ramp) and at tt and ss_cold, no load, 1.95 V, while every 5 mA point settles.
- psrr_100k_5ma misses at 2 mA at tt, ss_cold and sf_cold and at 200 uA everywhere; the row keeps 2 mA and 5 mA, where the specification's rejection applies.
