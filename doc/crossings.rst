Crossings
=========

The run
-------

``make crossings`` runs ``signoff run signoff/crossings.toml``. That configuration includes signoff/ldo.toml, so every locked and project row is judged at the five locked corners and at 24 crossing corners, with the extracted core (drawn by ``make layout``, extracted by Magic) beside the schematic driver, pass device, divider and bias. The crossing corners, typed out by signoff/crossings.tcl, are every combination of process (tt, ss, ff, sf, fs), supply (1.6 V, 1.95 V) and temperature (-20 C, 85 C) that the locked corners do not hold, with resistors and capacitors high for ss and sf, low for ff and fs and both ways for tt, and four corners with the passives set against the transistors: ss at -20 C and 85 C, 1.6 V, capacitors low and resistors high (``x_ss_cold_lo_rhigh_clow``, ``x_ss_hot_lo_rhigh_clow``), and ff at -20 C and 85 C, 1.95 V, capacitors high and resistors low. A name reads process, temperature, supply (``lo`` 1.6 V, ``hi`` 1.95 V) and passives.

The figures below come from the run of 2026-12-26 (started 06:24 UTC, 77 min for its spec check, beside a range sweep) on the cells and benches of revision 8b013f9, the final cells of the 5 mA range: every row of signoff/ldo.toml, those with RANGE high among them, at all 29 corners. Every figure is from simulation with the extracted core beside the schematic driver, pass device, divider and bias, except the model rows, which come from the model at each corner. The spec check passed 52 of 69 rows; the misses are listed in signoff/pending under ``crossings:spec:ROW``, and the run was not repeated with those rows in place. Its fault runs (the planted faults at every corner) were stopped after about 40 minutes, before they ended, so the run has no verdict line; the faults are judged at the five locked corners in CI.

In 94 of its 3308 runs an operating point converged only by ngspice's transient fallback: 88 with RANGE high (dc 28, loop 31, supply 17, psrr 12, short_loop 2) and 6 with RANGE low (ground, psrr and noise at ss_cold and x_ss_cold_lo_rhigh_clow, 2 mA). The figures of those runs start from the state that the fallback settles to, which need not be the regulating one: at x_tt_hot_lo_high, 5 mA, RANGE high the loop bench reads 99.2 deg and the psrr bench 17.4 dB at 1 kHz and 3.7 dB at 100 kHz, against 59.8 to 66.1 deg and 59.7 and 18.2 dB at 2 mA at the same corner. The open item is operating_points in signoff/pending.

Worst figures
-------------

Worst over all 29 corners. Rows marked unmet are in signoff/pending under ``crossings:spec:ROW``. Rows not listed hold at every corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst, all corners
     - Status
   * - phase_margin
     - at least 45 deg
     - 43.68 deg, x_ss_hot_hi, 2 mA
     - **unmet**
   * - phase_margin_supply
     - at least 45 deg
     - 43.68 deg, x_ss_hot_hi, 1.95 V, 2 mA (3 points)
     - **unmet**
   * - no_load_margin
     - at least 45 deg
     - 29.63 deg, x_fs_cold_hi, 1.6 V (53 of 58 points)
     - **unmet**
   * - undershoot
     - at most 250 mV
     - 254.29 mV, x_ss_hot_lo_rhigh_clow
     - **unmet**
   * - undershoot_supply
     - at most 250 mV
     - 254.29 mV, x_ss_hot_lo_rhigh_clow, 1.6 V
     - **unmet**
   * - ground_loaded
     - at most 120 uA
     - 135.64 uA, x_ff_cold_lo, 2 mA (6 points)
     - **unmet**
   * - power_up
     - at most 20 us
     - 26.69 us, x_ss_hot_hi, no load, 1 us ramp (5 points, all no load at 1.95 V)
     - **unmet**
   * - model_step_200u_agreement
     - at most 20%
     - 36.35% at tt, as in the sign-off run
     - **unmet**
   * - phase_margin_5ma
     - at least 45 deg
     - 44.35 deg, x_ss_hot_lo_rhigh_clow, 10 uA, 1.95 V (9 points, all at 10 uA)
     - **unmet**
   * - phase_margin_joining
     - at least 45 deg
     - 29.66 deg, x_ss_hot_hi, 5 mA, 1.95 V (101 of 116 points)
     - **unmet**
   * - undershoot_5ma
     - at most 250 mV
     - 266.34 mV, x_ss_hot_lo_rhigh_clow, 1.6 V (23 points)
     - **unmet**
   * - undershoot_2ma_range_high
     - at most 250 mV
     - 266.00 mV, x_ss_hot_lo_rhigh_clow, 1.6 V (23 points)
     - **unmet**
   * - release_overshoot_5ma
     - at most 200 mV
     - 321.68 mV, sf, -20 C, 1.6 V (sf_cold and x_sf_cold_hi alike; 9 points)
     - **unmet**
   * - load_edge_settling_5ma
     - at most 12 mV
     - 105.16 mV, x_sf_cold_hi (2 points)
     - **unmet**
   * - psrr_1k_5ma
     - at least 40 dB
     - 17.44 dB, x_tt_hot_lo_high, 5 mA, from a transient operating point (3 points)
     - **unmet**
   * - psrr_100k_5ma
     - at least 20 dB
     - 3.71 dB, x_tt_hot_lo_high, 5 mA, from a transient operating point (20 points)
     - **unmet**
   * - short_release_peak_5ma
     - at most 1.32 V
     - 1.549 V, sf_cold, 100 Ohm (5 points)
     - **unmet**

Misses
------

- phase_margin, phase_margin_supply, undershoot, undershoot_supply, no_load_margin and ground_loaded miss where the run of revision 44047ff found them, by a little more (phase margin 43.68 against 44.55 deg, undershoot 254.29 against 253.29 mV, ground current 135.64 against 134.9 uA); their causes and attempts are in the design failure notes (Full-load margin and ground current at the crossings, Undershoot at the crossings, Phase margin on the extracted core).
- power_up misses with no load, a 1 us ramp and 1.95 V at five hot or high-supply crossings (21.7 to 26.7 us); no load joined the row in this revision's work, and at the locked corners it reads at most 19.19 us. No attempt has been made at the crossings.
- The rows with RANGE high miss where they miss at the locked corners (undershoot at 1.6 V, the release from 5 mA at the cold corners, the fault release at sf_cold, the joining state's margin), by more at ss, 85 C with capacitors low; phase_margin_5ma misses by up to 0.65 deg at 10 uA and 1.95 V at nine crossings; load_edge_settling_5ma misses at sf, -20 C, 1.95 V (105.2 mV), as the range sweep found at sf_cold, 1.95 V. The supply-rejection misses at x_tt_hot_lo_high come from a transient operating point.
