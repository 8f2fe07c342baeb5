Crossings
=========

The run
-------

``make crossings`` runs ``signoff run signoff/crossings.toml``. That configuration includes signoff/ldo.toml, so every locked and project row is judged at the five locked corners and at 24 crossing corners, with the extracted core (drawn by ``make layout``, extracted by Magic) beside the schematic driver, pass device, divider and bias. The crossing corners, typed out by signoff/crossings.tcl, are every combination of process (tt, ss, ff, sf, fs), supply (1.6 V, 1.95 V) and temperature (-20 C, 85 C) that the locked corners do not hold, with resistors and capacitors high for ss and sf, low for ff and fs and both ways for tt, and four corners with the passives set against the transistors: ss at -20 C and 85 C, 1.6 V, capacitors low and resistors high (``x_ss_cold_lo_rhigh_clow``, ``x_ss_hot_lo_rhigh_clow``), and ff at -20 C and 85 C, 1.95 V, capacitors high and resistors low. A name reads process, temperature, supply (``lo`` 1.6 V, ``hi`` 1.95 V) and passives.

The figures below come from the run of 2026-12-25 on the cells of revision 9bd1b8a (follower 400 um, driver pull-up 7 uA, tail tap 1:250, replica source resistor L = 1.0 um). The crossings have not been run since: the later cells add the follower's shutdown switch, which is open while enabled, and the later rows (the model bench, the datasheet benches, supply step and power-up) have no figures at the crossings. Its last line was SIGNOFF FAIL, before the crossing rows were in signoff/pending; repeated with those rows in place, on the same cells, it gave the same figures and ended SIGNOFF OPEN. The model is not built, so model_agreement was not measured. Every figure is from simulation with the extracted core; none is from the model.

Worst figures
-------------

Worst over all 29 corners, and worst over the 24 crossing corners alone where that differs. Rows marked unmet are in signoff/pending under ``crossings:spec:ROW``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst, all corners
     - Worst at a crossing
     - Status
   * - iq (tt only)
     - at most 30 uA
     - 14.57 uA, tt
     - not run at the crossings
     - met
   * - phase_margin
     - at least 45 deg
     - 46.16 deg, ff_hot, 10 uA
     - 46.48 deg, x_ss_cold_hi, 2 mA
     - met
   * - dropout
     - at least 1.15 V
     - 1.1977 V, sf_cold and x_sf_cold_hi
     - 1.1977 V, x_sf_cold_hi
     - met
   * - undershoot
     - at most 250 mV
     - 254.77 mV, x_ss_hot_lo_rhigh_clow
     - 254.77 mV; also 251.59 mV at x_sf_hot_lo
     - **unmet**
   * - settling
     - at most 12 mV
     - below 0.001 mV
     - below 0.001 mV
     - met
   * - psrr_1k
     - at least 40 dB
     - 36.46 dB, sf_cold (locked corner)
     - 45.52 dB, x_ss_cold_lo_rhigh_clow
     - **unmet** at sf_cold only
   * - psrr_100k
     - at least 20 dB
     - 20.44 dB, sf_cold
     - 21.44 dB, x_sf_cold_hi
     - met
   * - startup
     - at most 20 us
     - 8.44 us, sf_cold, 10 uA
     - 7.72 us, x_sf_cold_hi, 10 uA
     - met
   * - regulation_corners (1 mA)
     - 1.17 to 1.23 V
     - 1.1982 to 1.2032 V
     - 1.1989 to 1.2030 V
     - met
   * - regulation_light (no load, 10 uA)
     - 1.17 to 1.23 V
     - 1.2010 to 1.2192 V (fs_hot, no load)
     - 1.2013 to 1.2116 V
     - met
   * - restart_overshoot
     - at most 60 mV
     - 39.32 mV, x_ss_hot_lo_rhigh_clow, 10 uA
     - the same
     - met
   * - restart_regulation
     - 1.17 to 1.23 V
     - 1.1977 to 1.2078 V
     - 1.1986 to 1.2070 V
     - met
   * - phase_margin_supply
     - at least 45 deg
     - 45.24 deg, x_ss_cold_lo_rhigh_clow, 1.95 V, 2 mA
     - the same
     - met
   * - no_load_margin
     - at least 45 deg
     - 35.87 deg, x_ss_hot_lo_rhigh_clow, 1.95 V
     - the same
     - **unmet**
   * - undershoot_supply
     - at most 250 mV
     - 254.77 mV, x_ss_hot_lo_rhigh_clow, 1.6 V
     - the same
     - **unmet**
   * - follower_well
     - at most 1%
     - 0.0018%, x_sf_hot_lo, 1.6 V, 2 mA
     - the same
     - met
   * - quiet_output
     - at most 2 mV
     - below 0.001 mV
     - below 0.001 mV
     - met

The mismatch row and regulation_typical run at tt alone and read as in the five-corner run. core_area is the drawn core's bounding box, 6938.2 um2.

Misses
------

- undershoot and undershoot_supply: ss and sf at 85 C and 1.6 V. The same points read 236.6 mV and 241.8 mV on the schematic; the drawn core adds about 15 mV. Three attempts are in the design failure notes (Undershoot at the crossings).
- no_load_margin: 35.9 deg at x_ss_hot_lo_rhigh_clow, against 36.8 deg at the locked corners; the same cause as at the locked corners (design failure notes, Phase margin on the extracted core).
- psrr_1k: misses at sf_cold alone, a locked corner that the crossings run includes; every crossing meets it.
