Crossings
=========

The run
-------

``make crossings`` runs ``signoff run signoff/crossings.toml``. That configuration includes signoff/ldo.toml, so every locked and project row is judged at the five locked corners and at 24 crossing corners, with the extracted core (drawn by ``make layout``, extracted by Magic) beside the schematic driver, pass device, divider and bias. The crossing corners, typed out by signoff/crossings.tcl, are every combination of process (tt, ss, ff, sf, fs), supply (1.6 V, 1.95 V) and temperature (-20 C, 85 C) that the locked corners do not hold, with resistors and capacitors high for ss and sf, low for ff and fs and both ways for tt, and four corners with the passives set against the transistors: ss at -20 C and 85 C, 1.6 V, capacitors low and resistors high (``x_ss_cold_lo_rhigh_clow``, ``x_ss_hot_lo_rhigh_clow``), and ff at -20 C and 85 C, 1.95 V, capacitors high and resistors low. A name reads process, temperature, supply (``lo`` 1.6 V, ``hi`` 1.95 V) and passives.

The figures below come from the run of 2026-12-25 (started 20:17 UTC) on the cells and benches of revision 44047ff: the buffer with its recovery sink, the current limit, the self-cascode amplifier (32/1 over 8/2), the 500 um follower and the 8 uA driver pull-up. Every figure is from simulation with the extracted core beside the schematic driver, pass device, divider and bias, except the model rows, which come from the model at each corner. Its spec check ended in misses that are now listed in signoff/pending under ``crossings:spec:ROW``; the run was not repeated with those rows in place.

Worst figures
-------------

Worst over all 29 corners. Rows marked unmet are in signoff/pending under ``crossings:spec:ROW``. Rows not listed hold at every corner with the figures of the whole sign-off run.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst, all corners
     - Status
   * - phase_margin
     - at least 45 deg
     - 44.55 deg, x_ss_hot_hi, 2 mA
     - **unmet**
   * - phase_margin_supply
     - at least 45 deg
     - 44.55 deg, x_ss_hot_hi and x_ss_hot_lo, 1.95 V, 2 mA
     - **unmet**
   * - no_load_margin
     - at least 45 deg
     - 29.77 deg, x_fs_cold_lo, 1.6 V
     - **unmet**
   * - undershoot
     - at most 250 mV
     - 253.29 mV, x_ss_hot_lo_rhigh_clow
     - **unmet**
   * - undershoot_supply
     - at most 250 mV
     - 253.29 mV, x_ss_hot_lo_rhigh_clow, 1.6 V
     - **unmet**
   * - ground_loaded
     - at most 120 uA
     - 134.94 uA, x_ff_cold_lo, 2 mA
     - **unmet**
   * - psrr_1k
     - at least 40 dB
     - 41.55 dB, sf_cold
     - met
   * - psrr_100k
     - at least 20 dB
     - 20.70 dB, sf_cold
     - met
   * - dropout
     - at least 1.15 V
     - 1.1989 V, sf_cold
     - met
   * - startup
     - at most 20 us
     - 6.78 us, sf_cold, 10 uA
     - met
   * - regulation_light (no load, 10 uA)
     - 1.17 to 1.23 V
     - 1.2003 to 1.2173 V
     - met
   * - supply_step and supply_step_return
     - at most 2 mV
     - 0 mV at every point (100 ns and 1 us edges, 10 uA to 2 mA)
     - met
   * - power_up
     - at most 20 us
     - 9.63 us, x_ss_hot_hi, 10 uA, 1 us ramp
     - met
   * - short_current_max and short_current_min
     - 3 to 10 mA
     - 4.38 mA (fs_hot, 100 Ohm) to 7.79 mA (x_ff_cold_lo, 1 Ohm)
     - met
   * - short_release_peak
     - at most 1.32 V
     - 1.297 V, x_fs_hot_lo, 1 Ohm
     - met
   * - short_release_settle
     - at most 20 us
     - 2.73 us, x_ss_hot_lo_rhigh_clow, 1 Ohm
     - met
   * - short_limit_margin
     - at least 45 deg
     - 59.4 deg, x_ss_cold_lo_rhigh_clow, 1 Ohm
     - met
   * - load_edge_settling
     - at most 12 mV
     - 0.05 mV, x_sf_hot_lo
     - met
   * - release_overshoot
     - at most 200 mV
     - 176.1 mV, x_sf_hot_lo
     - met

Misses
------

- phase_margin and phase_margin_supply: ss at 85 C and 1.95 V, 2 mA, 0.45 deg short. The full-load margin is set by the follower's and the buffer's poles; the locked ss_cold corner at 1.95 V reads 46.0 deg. Three attempts on the driver replica's source resistor are in the design failure notes (Full-load margin and ground current at the crossings).
- no_load_margin: the cause of the miss at the locked corners (design failure notes, Phase margin on the extracted core); fs at -20 C reads lowest.
- undershoot and undershoot_supply: ss at 85 C, 1.6 V, capacitors low and resistors high, 3.3 mV over; the attempts are in the design failure notes (Undershoot at 1.6 V, Undershoot at the crossings).
- ground_loaded: ff at -20 C and 1.6 V, where the driver replica, with its source resistor of 620 Ohm, lets the follower draw more at full load. Three attempts on the driver replica's source resistor are in the design failure notes (Full-load margin and ground current at the crossings).
