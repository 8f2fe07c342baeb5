Design failures
===============

Each note gives the failing case, its cause and the fix that is now in the cells, and says whether it was simulated on the schematic or with the extracted core (Magic extraction of ldo_core, beside the schematic driver, pass device, divider and bias). Where a row stays unmet, the note lists the attempts that were run, each with its figures; the runs were `signoff sim signoff/ldo.toml BENCH` at the five locked corners, and their run folders were not kept.

Input pair out of headroom at ss_cold
-------------------------------------

A pfet_01v8 pair at L = 1 um and W/L = 100 needs a source-gate voltage of 0.99 V at 1 uA at ss and -20 C, so with VREF at 0.6 V the tail node sits at 1.59 V and leaves the tail source 10 mV at 1.6 V. The threshold of pfet_01v8 falls steeply with length, so the pair now uses L = 0.25 um at W = 400 um a side. That keeps the 100 um2 of gate area a side that the offset budget assumes, and the tail node sits 0.20 V below VIN at ss_cold with 2 mA (dc bench, tail_headroom_v).

Loop polarity
-------------

Architecture of the capless 1.2 V regulator (section Blocks) routes FB to the input whose current the PMOS output mirror carries to node I. A PMOS input that rises conducts less, so that connection makes the path from FB to node I inverting, and with the inverting path from node I to VOUT the loop is positive. FB now drives the device whose drain current the NMOS mirror sinks directly from node I, and VREF drives the device whose current reaches node I through the PMOS mirror. The first transistor-level operating point regulated at 1.2009 V with this connection.

Pass device leakage and regulation at no load, ff_hot
-----------------------------------------------------

At ff and 85 C a 1200 um pass device at L = 0.15 um carries more than the divider's 2 uA with its gate at VIN, so at no load VOUT climbs. Moving to L = 0.18 um fixes the leakage, but the level shift of the lvt follower is negative at ff_hot with light load (about -0.16 V), and the iq bench still read 1.2635 V at ff_hot. The follower's well is now tied to its gate instead of its source. The well is reverse-biased at ff_hot with light load, which raises the threshold, and forward-biased at ss_cold with full load, which lowers it. That narrows the level shift by about 0.1 V at each end. The output at no load is now 1.2154 V at ff_hot, judged by the project's row regulation_light.

Phase margin at light load
--------------------------

The first cut (Cc of 1.5 pF, driver replica 1:125) gave 31 to 45 degrees from 10 uA to 200 uA at every corner. The crossover sat on a phase plateau near -140 degrees, followed by a complex pair at 5 to 10 MHz made of the follower pole and the buffer pole 1/(Ro Cc Ci/(Cc + Ci)). The ratio of that pole to the zero 1/(Ro Cc) is 1 + Cc/Ci, so Cc went to 3.6 pF. The driver replica went to 1:25 so that the follower pole moves up with load. The standing tail current went down to 1.25 uA so that the light-load crossover falls. The worst margin is now 46.1 degrees at ff_hot and 10 uA.

Supply rejection at 100 kHz
---------------------------

Rejection at 100 kHz follows the outer loop's gain there, about gm1 beta/(2 pi Cc f), and read 13 to 16 dB with the larger Cc. A pfet_01v8 replica tap of the pass device (1:333) now feeds the amplifier's tail directly, so gm1 grows to about six times its light-load value at 2 mA and leaves the light-load crossover alone. The worst figure is 20.4 dB at ss_cold.

Supply rejection at 1 kHz, ss_cold
----------------------------------

At ss_cold, 1.6 V and 2 mA node I was pinned at 0.13 V, below the saturation voltage of the NMOS output device, and the rejection fell to 25 dB (49 dB at 1.8 V). Three changes raised node I to 0.24 V: output mirrors in weak inversion (W = 16 um and 32 um at L = 4 um), a 2400 um pass device whose gate sits at 0.61 V there, and a 2.6 kOhm resistor in the source of the driver replica. The resistor holds the follower current near 40 uA at 2 mA, where the undegenerated 1:25 replica would give 80 uA and a larger level shift. The worst figure is 43.8 dB at ss_cold.

Relaxation oscillation after a restart at full load
---------------------------------------------------

With EN low for 2 us at 2 mA and then high again, VOUT swung between 0 and about 1.7 V for the rest of a 50 us run at tt and ff_hot. Pulling node I to VIN in shutdown kicks the buffer output X above 1.5 V through Cc, and nothing holds it there. The next enable then starts with the buffer off and Cc loading node I through the small capacitance at X only, so the pass device turns fully on before the loop takes control. An NMOS switch now holds X at VSS in shutdown. The reenable bench covers the case with the rows restart_overshoot (26.4 mV at most) and restart_regulation.

Undershoot read from the edge midpoint
--------------------------------------

The first step measurement started the step where the load current passes the midpoint of its edge. At 10 uA the pass gate is slow to move, so the output reaches its minimum 0.2 us into the 1 us edge, before that midpoint, and the measurement read 46 mV where the dip was 220 mV. The step now starts where the load has risen 2% of its swing. The test case step_early_dip holds a dip inside the first fifth of the edge, which the midpoint rule reads as 49 mV instead of 200 mV.

Output at no load, fs_hot
-------------------------

At fs, 85 C and 1.95 V with no load the output read 1.2467 V on the schematic (regulation_light, limit 1.23 V). The gate stopped at VIN less 0.19 V, where the pass device at 85 C carries more than the divider's 2 uA. The divider now draws 4 uA (twelve 52 um res_high_po segments), which the pass device reaches with the gate at VIN less 0.22 V: 1.2165 V with the extracted core then, and 1.2192 V with the 400 um follower. The same change lifted the no-load phase margin from 34 to 42 degrees on the schematic, for 2 uA more quiescent current (12.26 uA at tt, before the driver pull-up was raised from 4 uA to 7 uA).

Ideal wire capacitors in the drawn core
---------------------------------------

ldo_core, ldo_ea and ldo_cbuf carried ideal capacitors as wire loads (cw_*). LVS compares the schematic with the drawn devices, and the drawing has no such devices, so they are gone from the three cells. Their wiring is now in the extracted netlist. The driver, pass device, divider and bias, which are not drawn, keep theirs.

Phase margin on the extracted core
----------------------------------

With the extracted core, the landed buffer floor of 0.25 uA (XMF at L = 4 um) gave 42.3 degrees at fs_hot, 1.95 V and 50 uA, a miss of the locked row phase_margin that the schematic had met with 44.2 degrees before the divider change. These variants were each run with the loop bench at both supplies and at no load, 10 uA, 50 uA, 200 uA, 1 mA and 2 mA (figures: worst in the locked row, ss_cold at 1.95 V and 2 mA, worst at no load):

1. Driver pull-up at 8 uA instead of 4 uA: 41.4 deg at fs_hot, 50 uA; 42.9 deg; 42.3 deg.
2. Buffer tap at 1:125 instead of 1:250: 40.8 deg at ff_hot, 1.95 V, 10 uA; 43.7 deg; 39.4 deg.
3. Buffer floor at 0.125 uA (L = 8 um) with the 1:125 tap: 37.3 deg at fs_hot, 10 uA; 43.6 deg; 34.0 deg.
4. Buffer floor at 0.33 uA (L = 3 um): 45.6 deg at fs_hot, 50 uA; 43.2 deg; 39.5 deg.
5. Buffer floor at 0.5 uA (L = 2 um): 46.2 deg at ff_hot, 1.95 V, 10 uA; 43.4 deg; 36.9 deg.
6. Buffer floor at 0.5 uA with the 1:125 tap: 42.3 deg at ff_hot, 1.95 V, 10 uA; 43.9 deg; 35.5 deg.
7. Buffer floor at 0.67 uA (L = 1.5 um) with the 1:125 tap: 42.4 deg at ff_hot, 1.95 V, 10 uA; 43.9 deg; 34.1 deg.

Variant 5 stayed: it meets the locked row at the five corners. A larger floor raises the buffer's zero and pole together; it helps from 50 uA up and costs margin at no load, where the crossover sits lowest. None of these knobs moved phase_margin_supply at ss_cold, 1.95 V and 2 mA past 43.9 degrees, because the follower and buffer poles at full load do not move with the light-load knobs.

The full-load pole is the driver's follower, whose current at 2 mA is set by the source resistor of the driver replica (ldo_pass, XRD). These variants change it and the driver's standing pull-up (ldo_drv, XMU), each run at the points that had failed or stood closest (loop bench at ss_cold 1.95 V 2 mA, fs_hot 1.95 V 50 uA, ff_hot 1.95 V 10 uA, sf_cold 1.95 V no load; step bench at fs_hot 1.6 V; psrr bench at sf_cold):

8. Resistor L = 1.25 um, pull-up 8 uA: 48.7 deg at ss_cold 2 mA; 49.3, 46.8 and 37.2 deg; 236.3 mV; psrr_1k 32.2 dB; 15.3 uA quiescent at tt, above the 15 uA goal.
9. Resistor L = 1.25 um, pull-up 4 uA: 49.0 deg; 50.2, 46.3 and 37.0 deg; 256.6 mV, a miss of undershoot_supply.
10. Resistor L = 1.25 um, pull-up 6 uA: 48.8 deg; 49.6, 46.6 and 37.1 deg; 244.7 mV; psrr_1k 32.5 dB; 13.8 uA.
11. Resistor L = 1.6 um, pull-up 6 uA: 47.0 deg; 49.6, 46.6 and 37.1 deg; 244.1 mV; psrr_1k 33.1 dB.
12. Resistor L = 1.6 um, pull-up 8 uA: 46.9 deg; 49.3, 46.8 and 37.2 deg; 243.3 mV; psrr_1k 32.8 dB.

Variant 10 went into the cells. The whole sign-off run of ldo.toml with it met phase_margin_supply (worst 46.6 deg at ff_hot, 1.95 V, 10 uA) and undershoot_supply (worst 244.7 mV at fs_hot, 1.6 V) at the five corners, with the quiescent current under its goal, but cost 2.1 dB of psrr_1k at sf_cold. The supply rejection work (next section, attempts 8 and 9) then moved the driver again: follower 400 um, pull-up 7 uA, replica source resistor L = 1.0 um, tail tap 1:250. The whole sign-off run with those cells gives 46.2 deg at ff_hot, 1.95 V, 10 uA for both phase margin rows and 245.7 mV for undershoot_supply at fs_hot, 1.6 V. no_load_margin stays unmet, 36.8 degrees at sf_cold, 1.95 V, against 42.1 degrees with the buffer floor of 0.25 uA, which misses the locked row; no variant moved it past 42.3 degrees while holding the locked row.

With the recovery sink and the self-cascode amplifier, the no-load margin reads 36.2 degrees at sf_cold, 1.95 V on the schematic. At no load the output pole is set by the divider current through the pass device, so these attempts were run with the loop bench at no load and both supplies, on the schematic:

13. The amplifier's standing tail at 1.0 uA instead of 1.5 uA: 37.3 deg.
14. The divider at 6 uA (segments of 35 um): 41.2 deg.
15. The divider at 8 uA (26 um): 44.5 deg at ff_hot, 1.6 V.
16. The divider at 10 uA (21 um): 46.3 deg, with 6 uA more quiescent current (about 21 uA at tt against the 15 uA goal), and a divider of 120 kOhm whose noise falls below the 15 uV bound of divider_noise.

The divider stays at 4 uA. Meeting no_load_margin costs about 6 uA of standing current in a regulator that idles at no load, which is a choice for the integrator rather than a fix, and no_load_margin stays in signoff/pending.

Undershoot at 1.6 V
-------------------

The locked corners run fs_hot and ff_hot at 1.95 V, where the extracted core gives 245.1 mV and 241.7 mV (limit 250 mV). At 1.6 V the gate has further to fall and the output 254.7 mV (fs_hot) and 252.5 mV (ff_hot) with the floor of 0.5 uA. Step bench at both supplies, worst at 1.6 V:

1. Buffer floor at 0.25 uA: 249.3 mV at fs_hot, but the locked phase margin falls to 42.3 degrees.
2. Buffer tap at 1:125 with the floor of 0.5 uA: 240.6 mV at fs_hot, but 42.3 degrees at ff_hot, 1.95 V and 10 uA.
3. Buffer tap at 1:125 with a floor of 0.67 uA: 244.1 mV at ff_hot, with 42.4 degrees at the same point.

Each of these three variants that holds the undershoot at 1.6 V misses the locked phase margin. The driver's pull-up raised from 4 uA to 6 uA, with the shorter replica source resistor (Phase margin on the extracted core, variant 10), lets the gate follow the step faster without that cost: 244.7 mV at fs_hot, 1.6 V, and the row undershoot_supply is met. The 400 um follower and the stronger tail tap of the supply rejection work brought it back to 249.9 mV with the 6 uA pull-up (extracted core); at 7 uA it reads 245.7 mV.

With the recovery sink, the current limit and the self-cascode amplifier of the supply rejection work (upper devices 48/1), the extracted core read 246.1 mV for the locked row at fs_hot and 253.7 mV for undershoot_supply at fs_hot, 1.6 V; the schematic gave 235.6 mV there, so the drawn self-cascode added 18 mV. Attempts, step bench at fs_hot and 1.6 V with the extracted core:

4. Driver pull-up at 8 uA: 249.6 mV.
5. Upper self-cascode devices at 32/1: 246.2 mV, psrr_1k 41.6 dB at sf_cold (43.1 dB with 48/1), phase_margin_supply 46.05 deg at ss_cold, 1.95 V, 2 mA.
6. Both: 243.2 mV at 1.6 V and 236.1 mV for the locked row, with 16.6 uA of quiescent current at tt (past the 15 uA goal) and 117.0 uA of ground current at ff_hot and 2 mA.

The cells hold attempt 6.

Undershoot at the crossings
---------------------------

The crossings run (make crossings, extracted core) reads 254.8 mV at x_ss_hot_lo_rhigh_clow (ss, 85 C, 1.6 V, resistors high, capacitors low) and 251.6 mV at x_sf_hot_lo (sf, 85 C, 1.6 V, passives low), against 250 mV. The schematic gives 236.6 mV and 241.8 mV at the same points, so the drawn core adds about 15 mV. The fast path of the step runs from VOUT through the buffer and Cc to node I and through the follower to the gate; the capacitance at node I divides what Cc carries, and low capacitors weaken Cc with it. Attempts, each with the step bench at both crossings and 1.6 V on the schematic, and the loop, psrr, dc and iq benches at the points listed under Supply rejection at sf_cold:

1. Driver pull-up at 8 uA instead of 7 uA: 232.6 mV and 238.3 mV, 4 mV less, far short of the 15 mV that the drawn core adds; 15.3 uA of quiescent current at tt, past the 15 uA goal. Not run on the extracted core.
2. Output capacitance at 110 pF and 120 pF (MIM tiles of 117 and 122 um): 237.2 and 242.4 mV, and 236.1 and 243.2 mV, no gain, with the phase margin at ff_hot, 10 uA down to 45.8 and 44.9 deg. The drop is set by how fast the gate moves, not by the output charge, and the specification sets 100 pF.
3. The follower at 200 um with a 6 uA pull-up, the cells before the supply rejection work: 251.5 mV at x_sf_hot_lo on the extracted core (the earlier run of make crossings), still a miss, with psrr_100k at 18.7 dB at sf_cold.

undershoot and undershoot_supply stay unmet at these two crossings with 254.8 mV, in signoff/pending under crossings:spec.

Supply rejection at sf_cold
---------------------------

At sf, -20 C, 1.6 V and 2 mA node I sits at 0.172 V (dc bench), where the NMOS output device of the amplifier (XM6, 16/4) leaves saturation and its output conductance rises to about 0.7 uS, so the amplifier's gain falls to about 44 dB. The fast PMOS pass device and follower set the gate at 0.587 V and the follower's level shift pushes node I below it. psrr_1k reads 34.6 dB and psrr_100k 18.9 dB with the extracted core (limits 40 dB and 20 dB); the core alone gave 44.9 dB of gain at ss_cold with node I held at 0.3 V and the 1:333 tail tap (ldo_core.toml, row core_gain, limit 46 dB). These attempts were run on the schematic with the psrr, dc and loop benches:

1. Pass device at 4800 um: node I 31 mV higher, but 1.34 V at fs_hot and no load, where the wider device leaks more than the divider current.
2. The driver replica's source resistor doubled, to hold the follower current lower at 2 mA: node I only 12 mV higher.
3. NMOS cascodes (nfet_01v8, 32/2) on the output mirror devices: psrr_1k 5 dB higher, psrr_100k 3 dB lower at every corner; lvt cascodes left no headroom; a cascode on XM6 alone gave erratic operating points.
4. Pass device 3600 um at L = 0.2 um, follower pfet_01v8_lvt 600/0.35, tail replica 1:250, replica source resistor at L = 6.6 um, divider 4 uA: psrr 41.8 dB and 21.5 dB at sf_cold with the window held, but phase margins of 24 to 33 degrees. With the resistor at L = 10 um the regulator latched at fs_hot and 2 mA with VOUT at VIN. That operating point was not analysed further; the tail replica, whose current rises as the gate falls, is the suspected positive loop, and the review table lists it.
5. Divider 4 uA with a follower of 400 um: psrr 39.1 dB and 19.2 dB, 1.2335 V at fs_hot and no load, phase margins of 41 to 43 degrees.

With the driver of the phase margin work (pull-up 6 uA, replica source resistor L = 1.25 um) the extracted core gave 32.5 dB and 18.7 dB at sf_cold, and psrr_100k also read 19.98 dB at ss_cold. Later attempts, each run on the schematic with the psrr bench at sf_cold and ss_cold, the loop bench at the four points named under Phase margin on the extracted core, the step bench at fs_hot and 1.6 V, the dc bench at fs_hot and sf_cold and the iq bench at tt:

6. NMOS mirror loads and output mirrors (XM3 to XM6) at 32/4 instead of 16/4: psrr_1k 34.6 dB, but 43.9 deg at ff_hot, 1.95 V, 10 uA and 247.2 mV at fs_hot, 1.6 V.
7. A MIM capacitor from VIN to node I, 0.5 pF or 1 pF, so that the gate follows the supply: no gain in either row (32.3 dB and 18.9 dB), and 42.9 or 40.1 deg at ff_hot, 10 uA, with 348 or 511 mV of undershoot.
8. The follower (pfet_01v8_lvt, L = 0.35 um) widened from 200 um, which lowers its level shift at 45 uA: 400 um, 37.6 dB with 1.222 V at fs_hot and no load; 500 um, 38.9 dB with 1.228 V; 600 um, 39.9 dB with 1.2345 V, a miss of regulation_light; 800 um, 41.3 dB with 1.248 V, 45.1 deg at ss_cold, 1.95 V, 2 mA and 257 mV of undershoot; 600 um with an 8 uA pull-up, 39.8 dB with 1.225 V and 15.3 uA quiescent current, past its goal; 800 um at L = 0.5 um, 29.0 dB. A wider follower leaks more at fs, 85 C with node I above its gate, so the gate stops lower and the output rises at no load. psrr_100k did not move (19.1 to 19.2 dB).
9. With the 400 um follower, the tail tap at 1:250, 1:286 and 1:200 instead of 1:333: psrr_100k 20.8, 20.0 and 22.1 dB at sf_cold, with 45.5, 46.8 and 41.9 deg at ss_cold, 1.95 V, 2 mA; with 1:250 and the replica source resistor at L = 1.0 um, 46.9 deg there.

Attempt 9 with 1:250 and L = 1.0 um, and a 7 uA pull-up, went into the cells: the whole sign-off run of ldo.toml with the extracted core met psrr_100k (20.4 dB at sf_cold) and read 36.5 dB for psrr_1k there, and core_gain, then held at node I of 0.3 V, read 44.7 dB at fs_hot. On the schematic those cells give 36.3 dB at sf_cold, 46.9 deg at ff_hot, 1.95 V and 10 uA, 46.8 deg at ss_cold, 1.95 V and 2 mA, and 231.5 mV of undershoot at 1.6 V. The next attempts start from the output sink's conductance at low drain voltage. Each was run on the schematic with the psrr, loop and step benches at the five corners and the dc bench at sf_cold (2 mA) and fs_hot (no load); the figures are psrr_1k at sf_cold, the phase margin at ff_hot, 1.95 V, 10 uA and at ss_cold, 1.95 V, 2 mA, and the worst undershoot at 1.6 V, which sits at fs_hot unless named:

10. Self-cascode loads and sinks, the same on both sides: each of XM3 to XM6 split into a wide upper device over a lower one on one gate, with the PMOS mirror at 32/4. 64/1 over 16/4: 43.4 dB, 42.9 and 51.9 deg, 256.7 mV. 64/1 over 8/2: 44.0 dB, 45.9 and 48.2 deg, 243.1 mV. 64/0.5 over 8/2: 41.9 dB, 47.4 and 43.8 deg, 234.4 mV. 32/1 over 8/2: 41.5 dB, 47.6 and 44.3 deg, 230.2 mV at ff_hot. psrr_100k stays at 21.0 dB. The upper device's gate area slows the mirrors, which buys margin at full load and costs it at light load and in the undershoot. The core alone (core_gain bench) with 64/1 over 8/2 gives 47.1 dB at sf_cold but 37.8 dB at ff_hot with node I at 0.19 V, and 49.6 dB at ff_hot with node I at 0.25 V, since 0.19 V is only six thermal voltages at 85 C.
11. Node I lifted with 64/1 over 8/2: the follower at 500 um and 600 um puts node I at 0.197 V and 0.204 V at sf_cold (46.1 dB and 47.5 dB) with 1.218 V and 1.223 V at fs_hot and no load, where the loads' higher gain near the top of node I's range had already brought the 400 um follower down to 1.213 V. The operating point of the psrr bench gives 7 mV and 13 mV more node I with the replica source resistor at L = 2 um and 3 um, and 0.215 V to 0.227 V with an 800 um follower, but 1.235 V at fs_hot. With 32/1 over 8/2 the 600 um follower costs 42.7 deg at ss_cold, 1.95 V, 2 mA and gives 237.6 mV, and the resistor at L = 2 um leaves 37.7 deg there. Node I stays below the 0.24 V that 48 dB of core_gain needs at 85 C wherever the output at fs_hot and no load holds.
12. A cross-coupled NMOS pair across d1 and d2, which lifts the pair's transconductance by 1/(1 - a) and lowers the output branches' current: a = 0.5 (8/4 beside the 16/4 diodes) gives 46.4 dB and 26.4 dB for psrr_100k, but 23.5 deg at ff_hot, 10 uA and 239.2 mV; a = 1/3 with the standing tail at 0.84 uA, to hold the light-load transconductance, gives 42.7 dB, 35.2 deg and 246.4 mV. The negative conductance slows the mirror pole at light load in both.
13. The PMOS mirror (XM7, XM8) made smaller with 48/1 over 8/2, which speeds up dp: 16/4 gives 48.7 and 44.7 deg, 232.9 mV and 43.5 dB; 16/2 gives 50.3 and 39.9 deg, 229.8 mV; 8/2 gives 51.0 and 39.1 deg, 227.9 mV. 16/4, half the W/L of 32/4, also latches at fs_hot, 1.95 V and 2 mA (psrr bench 0 dB, dc bench VOUT at VIN): the pass gate sits at 0.42 V, the tail replica carries 0.49 mA, and XM8 cannot source the 90 uA that XM6 sinks. This is the positive loop suspected in attempt 4. An operating point started from that state returns to regulation with 32/4 and 24/3 at fs_hot, ff_hot and tt (2 mA) and at fs_hot (10 uA and no load).
14. Room for the undershoot, with 32/1 over 8/2, the 500 um follower and the replica source resistor at L = 0.5 um: an 8 uA driver pull-up gives 42.2 dB, 47.5 and 46.8 deg and 230.4 mV at ff_hot, but 15.28 uA of quiescent current at tt, past the 15 uA goal. The standing tail at 1.5 uA instead of 1.25 uA gives 42.2 dB, 46.5 and 46.5 deg and 228.5 mV at ff_hot for 0.27 uA. With 48/1 over 8/2, the PMOS mirror at 24/3 and the replica source resistor at w = 1.41 um, l = 1.5 um (about 620 Ohm instead of 1.0 kOhm) this gives 42.9 dB, 47.7 and 48.2 deg and 231.7 mV.

The cells hold attempt 14. The amplifier's loads and sinks XM3 to XM6 are each 48/1 over 8/2, the PMOS mirror is 24/3 and the standing tail 1.5 uA; the driver's follower is 500 um and the replica source resistor w = 1.41 um, l = 1.5 um. On the schematic at the five corners psrr_1k reads at least 42.9 dB (sf_cold) and psrr_100k at least 21.0 dB, the phase margin at least 47.7 deg from 10 uA to 2 mA at both supplies (ff_hot, 1.95 V, 10 uA), the undershoot at most 231.7 mV (fs_hot, 1.6 V), the no-load output at fs_hot 1.2201 V and the quiescent current 14.83 uA at tt. Node I at sf_cold and 2 mA sits at 0.188 V, as before, and the lower devices of 16 um2 widen the mismatch spread at 1 mA and tt from 1.1929 to 1.2044 V to 1.1938 to 1.2090 V and raise the output noise at 1 kHz and 10 uA from 544 to 836 nV/sqrt(Hz) (tt). core_gain now holds node I at 0.188 V and asks 48 dB: it reads 45.4 dB at ss_cold and sf_cold, 42.0 dB at tt and 36.9 dB at ff_hot and fs_hot, so it stays unmet. The extracted core has not been run with these cells, since the drawn core still carries the former devices.

Relaxation oscillation after a fast supply step
-----------------------------------------------

A supply step from 1.6 V to 1.95 V in 100 ns at 2 mA (tt) leaves the output swinging from -0.12 V to 1.99 V for as long as the input stays high, and the same happens with 200 ns to 1 us edges at 200 uA to 1 mA at every corner, and on power-up with EN tied to VIN at 2 mA at ff_hot and fs_hot. The schematic core does the same, so the layout is not the cause. The step lifts VOUT, the buffer lifts X, Cc lifts node I and the pass device turns off. VOUT then falls at the load current over 120 pF, but X can only fall at what its sink pulls, 0.5 uA plus 1:250 of a pass current that is now zero, while the amplifier pushes node I up with its whole tail. X stays above VOUT, the path through Cc is gone, and when node I finally slews down the pass device turns on hard (10.8 mA was seen) and the cycle repeats.

Attempts, each on the schematic with the supply step (200 uA to 2 mA, 100 ns to 1 us edges) and power-up (1 us ramp) benches:

1. A diode-connected nfet from X to VOUT, which holds X within a threshold above VOUT: still oscillating at tt, 2 mA, 100 ns.
2. Sink floor at 1.5 uA alone: still oscillating at tt, 2 mA, 100 ns.
3. Mirror onto X at 1:2: settles at tt, 2 mA, 100 ns (0.32 us), fs_hot, 1 mA, 200 ns and ss_cold, 500 uA, 500 ns, but oscillates at fs_hot, 500 uA, 100 ns and never settles on power-up at fs_hot, 2 mA.
4. Mirror at 1:3: settles in every case of attempt 3 and on power-up at ff_hot and fs_hot, but oscillates at ss_cold and sf_cold, 500 uA, 100 ns, and the ground current at ff_hot and 2 mA reads 122.3 uA against the project's 120 uA.
5. Mirror at 1:3 with the floor at 1 uA: settles in every case, and recovers from the state with node I and the gate at ground and VOUT at VIN. The whole sign-off run with the extracted core then read 39.4 deg of phase margin at ff_hot and 10 uA (locked limit 45 deg) and 29.6 deg at no load.
6. Mirror at 1:2.5 with the floor at 0.5 uA: settles at fs_hot, 500 uA, 100 ns and on power-up at fs_hot, 500 uA and 2 mA on the schematic, with 115.2 uA of ground current at ff_hot and 2 mA. With the extracted core the phase margin at ff_hot and 10 uA reads 40.0 deg (46.2 deg at 1:1, loop bench at ff_hot), because the ratio also scales the path from the pass gate through the tap to X, and power-up at fs_hot, 2 mA, 1 us still takes 43 us to settle.

7. A MIM capacitor of 5 or 10 um a side from X to the sink mirror's gate, so that X rising lifts the sink for a moment: still oscillating at tt, 500 uA and 2 mA, 100 ns.
8. The amplifier's standing tail at 0.4 uA or 0.6 uA instead of 1.25 uA, below or near the sink floor: still oscillating at tt and sf_cold, 500 uA and 2 mA, 100 ns; it lifts the margin at ff_hot, 10 uA to 52.4 deg but takes the undershoot at fs_hot, 1.6 V to 254.8 mV.

Every ratio or floor that holds the large-signal cases costs the locked phase margin at light load, so the sink of 0.5 uA and 1:1 stays. What is needed is a sink that is off at rest and strong once X sits above its rest level. The transistor forms below were each run on the schematic with the supply bench (10 uA, 500 uA and 2 mA, 100 ns and 1 us edges), the powerup bench (1 us and 10 us ramps) and the loop bench at the five corners:

9. A copy of the follower (10/0.5) whose drain current is held against a 0.25 uA PMOS reference, a PMOS inverter (1/0.5) and an lvt sink on X: it ends the oscillation at tt, but the copy's current comes out of the follower's own bias and leaves it at its threshold. The locked phase margin reads 31.3 deg at fs_hot and 200 uA, and 19.0 deg at no load.
10. The reference at 0.075 uA (pfet_01v8 1/12; a 0.42 um wide device ran 0.35 uA, three times its ratio) with an lvt inverter: the margins hold (46.6 deg), but the lvt inverter's threshold lies within 0.15 V of VIN at ff_hot and fs_hot, so the sink never fires there (2062 and 2096 mV at 100 ns and 2 mA).
11. The inverter as pfet_01v8 4/0.5: fs_hot still oscillates, and at sf_cold, where that device's threshold is near 1.0 V, the sink's gate sits at 0.19 V and the sink draws 47 nA at rest.
12. Positive feedback from the inverter back to the sense node, to speed the trip: the operating point lands with the sink latched on at ss_cold, sf_cold and ff_hot (1.5 to 24 uA).
13. The inverter at L = 0.15 um: fs_hot and ff_hot still ring at 100 ns and 2 mA (2078 and 2029 mV). The sense node charges at 0.075 uA, so the sink fires about 150 ns late, after VOUT has reached ground, and then pulls X to ground, which turns the pass device fully on. A late, strong sink only moves the relaxation.
14. A class-AB follower: an lvt PMOS on X whose gate sits a replica level shift (NMOS follower and lvt diode) below VOUT. The lvt threshold is near zero at ff_hot and fs_hot, so the replica diode leaves saturation and the sink draws 0.13 to 0.43 uA at rest.
15. The same sink with its gate coupled to VOUT by a 200 fF MIM and biased at 20 nA from X: at ss_cold the gate node floats near ground and the operating point fails, and power-up never settles at seven points.
16. Current mode: the follower in two halves (5/0.5 each), the sense half's drain on a PMOS diode, a 1:5 mirror against 0.4 uA, and the lvt sink driven from the mirror's node. At L = 0.15 um the mirror passes fifteen times the diode's current at 0.9 V across it, so the sink's gate stalls near 1 V; ff_hot and fs_hot ring at 100 ns and 2 mA.
17. Diode and mirror as pfet_01v8_lvt at L = 1 um: every supply step and power-up settles at every corner, but phase_margin_supply falls from 46.8 to 45.3 deg at ss_cold, 1.95 V and 2 mA. The sense half's output conductance against the diode's 54 kOhm degenerates about a quarter of its gm. The sense half at L = 1 um (10/1) recovers 1.4 deg there, but at sf_cold, 1.6 V and 2 mA the diode drops 1.07 V at 6 uA and leaves 67 mV across the sense half, with 44.5 deg. A diode and mirror twice or four times as wide lower that drop but load the diode node, so the sink fires late again at fs_hot (1938 mV at 100 ns and 2 mA; power-up at 2 mA ringing for 46 us).
18. Diode and mirror at L = 0.5 um (1/0.5 and 5/0.5), a quarter of the capacitance at the same W/L: every row holds on the schematic, but a power-up at fs_hot, 2 mA and 1 us rang for 30.9 us in one run, so the trip was marginal there. A 50 fF MIM from VOUT to the sink's gate, to pull it down with a falling VOUT, made it worse (four supply points and two power-ups failed).
19. The pull-down raised from 0.4 uA to 0.6 uA (XMPD at W = 1.5 um). Every supply step and power-up settles at every corner, and the locked phase margin, the undershoot and the supply rejection move by less than 0.3 deg, 2 mV and 0.1 dB on the schematic. A 1:3 mirror with the 0.4 uA pull-down passed the same runs.

The cells hold attempt 19. At rest the sink's gate sits at least 0.33 V above X (ss_cold, no load), and the sink draws below 1 pA; the recovery path adds 0.6 uA to the quiescent current (14.9 uA at tt on the schematic). The rows supply_step, supply_step_return and power_up are judged with the extracted core in the whole sign-off run.

Shutdown leakage through the follower
-------------------------------------

With EN low the bias cell pulls the pass gate and node I to VIN, which leaves the lvt follower with no gate drive, but at fs and 85 C it still leaked 44 uA from the gate to ground. That sagged the gate to 1.88 V and lifted VOUT to 0.15 V, and the shutdown current read 45.8 uA, three times the running quiescent current. An nfet of 10/0.15 in the follower's drain, gated by EN, now breaks the path; it drops under 5 mV at the follower's 90 uA at 2 mA. The shutdown bench reads at most 1.4 uA with the extracted core, of which 1 uA is the bench's bias current flowing into the grounded IBIAS pin.

Model undershoot and dropout
----------------------------

The first model coupled VOUT into node I by the ratio that an ac run of the buffer and Cc measures (0.80 at tt, since the buffer's small-signal gain is below one), and gave 271.5 mV of undershoot at tt against the transistors' 218.0 mV, 24.5%. In the transistor step node I falls as far as VOUT within the first 0.15 us, because the pair's tail node and the buffer move charge that the small-signal ratio does not count. With the unity coupling of the plan the model reads 221.1 mV (1.4%), and 1.3% to 4.4% at the other corners.

Its dropout first came from the pass device's drop with node I at ground, 25.3 mV at tt against 41.4 mV from the transistors' input sweep, because the amplifier does not take node I to ground while VOUT is only 1% low. The drop bench now holds node I where the amplifier leaves it with FB 1% below VREF, and the model's dropout follows the transistors' at every corner.

Model off its home step
-----------------------

On the release of the loadstep bench (2 mA to 10 uA in 1 us) the model first read 180.2 mV at tt against the transistors' 151.4 mV, 19.0% high. In the transistor run (extracted core) node I rises 0.39 V by the peak while VOUT rises 0.15 V, and the gate stays within 20 mV of the follower's table. The buffer's sink is a tap of the pass current, so as the pass device turns off the buffer's level shift (VOUT less X) falls from 0.730 V to 0.595 V. Its follower sources hard, so it lifts X, and node I through Cc, by that much more than VOUT. The amp bench now prints the shift with the sink at the taps' share of 12 uA, 200 uA and 2 mA (0.605, 0.640 and 0.713 V at tt), and the model lifts node I by every fall of the shift as the pass current falls. A growing shift is left to the loop, because the buffer pulls X down only at its sink current. The model bench then reads 140.8 mV at tt (7.0%), 124.9 mV against 141.9 mV at ss_cold (12.0%) and 152.0 mV against 152.0 mV at fs_hot, and the undershoot from 10 uA is unchanged (218.5 mV at tt).

From 200 uA to 2 mA in 1 us the model reads 63.5 mV against the transistors' 46.5 mV at tt (36.7%), 55.7 mV against 42.9 mV at ss_cold (29.9%) and 73.7 mV against 51.8 mV at fs_hot (42.4%), so the row model_step_200u_agreement is pending. In the transistors X falls 21 mV further than VOUT within the first 0.13 us, as far as the shift table asks at 400 uA, and the model leaves that out. From 10 uA the same growth is offset by X lagging VOUT, up to 44 mV behind its level, until the buffer's recovery sink trips, and the unity coupling hides both. Attempts, each a variant of the model run at tt with the parameters of the model bench at tt:

1. The shift followed in both directions: 39.8 mV from 200 uA (14.5%), but 170.6 mV from 10 uA (21.6%, over the specification's 20%).
2. X as a node of its own, followed at once upward and pulled down at the buffer's standing sink plus a recovery sink tabulated against X's excursion (the buffer alone, VOUT held, X swept: 19.8 uA at 25 mV, 44.9 uA at 100 mV): 39.6 mV and 172.3 mV.
3. The same with the recovery sink held off for a fixed time after X first rises above its level: 172.0 mV from 10 uA for any time up to 100 ns and 203.2 mV at 150 ns, a cliff that no block bench figure places.
4. The pass device's output conductance, its current raised by 0.5 to 1.2 per volt of VOUT below 1.2 V: 59.2 to 61.6 mV from 200 uA, while the step from 10 uA fell to 200.8 to 210.3 mV.

Not tried: the recovery sink's trip taken from its pull node's slew at the 1.25 uA pull-down, from a transient bench of the buffer alone.

Model in the 5 mA range
-----------------------

The model's tables for RANGE high come from the drive and drop benches run with RANGE high, where both segments share the gate at dc. With the pass current taken from that table alone, as if both gates moved together, the model read 190.2 mV for the step from 10 uA to 5 mA in 2.5 us at tt against the transistors' 234.2 mV (18.8% low). The second segment's gate reaches the first one's only through RLINK, so during the step the first segment alone takes the load and the gate has further to fall. The drive bench now reads the link's time constant from the two gates at 1 kHz (29.2 us at tt), and the model moves the second segment's gate toward the first one's at that rate, each segment carrying half of the table's current at its own gate. The model then reads 238.9 mV against 234.2 mV at tt (2.0%), 216.8 mV against 218.7 mV at ss_cold (0.9%) and 251.9 mV against 251.1 mV at fs_hot (0.3%). These figures are from the model bench (`signoff sim signoff/ldo.toml model --samples 0`) against the extracted core, and the first one from the model at the same tt parameters with the time constant set to 1 ns.

A lagging gate also holds the second segment on through a load release, and without the release detector the model's output rose 599 mV on the loadstep bench's release from 5 mA in 2.5 us at tt. The model now lifts the second segment's gate to VIN once the gate stands 50 mV above it, as the detector does, and reads 126.8 mV there against the transistors' 160.2 mV (loadstep bench, range=1, extracted core). No row judges that release yet.

Node I at the edge of dropout sits higher at 5 mA than at 2 mA (0.115 V against 0.101 V at tt), and with the 2 mA level the drop bench read 48.1 mV at 5 mA instead of 52.4 mV. The amp bench now finds the 5 mA level with both segments' taps. With RANGE high the drop bench's sweep in 0.1 mV steps took 2.3 minutes at tt, because about a third of its points needed gmin stepping. Steps of 1 mV give the same drops in both ranges, so both sweeps now use them.

Current limit
-------------

With VOUT shorted to VSS through 1 Ohm at 10 uA the regulator drew 25 mA (sf_cold) to 283 mA (ff_hot) from VIN, and on release the output rose to VIN (design review, finding 16). The limit senses a replica of the pass device and, once the replica's current passes a threshold, lifts node I and with it the gate. The short bench (benches/short.sp) closes a fault of 1 Ohm or 100 Ohm for 20 us at 10 uA; short_loop breaks the loop at the pass gate with the fault closed, where the amplifier is railed and the limit is the loop that holds the gate. Two things shape every attempt. In a short the buffer is off, so X floats and Cc stops loading node I above a few MHz; node I alone carries about 1 pF. And the railed amplifier sinks its whole tail from node I, 1.25 uA plus the tail tap's share of the pass current (1:356 in a short), so anything that lifts node I must first out-pull a sink that grows with the current it limits. Attempts, each run with `signoff sim signoff/ldo.toml BENCH --schematic` at the five corners (short, short_loop, and the loop, step and dc benches):

1. A 1:500 replica (w = 4.8 um) into an nmos diode, mirrored 1:8 against 1 uA from PB, the excess mirrored 1:50 by a pmos onto node I: at tt, ff_hot and fs_hot the current from VIN swung between 0 and 111 to 171 mA for the whole fault, and ss_cold and sf_cold settled at 17.1 and 14.3 mA. The loop crossed at 20 MHz with 33 deg, its second pole the pmos diode's node at about 15 MHz, and the tail tap set the operating point at 22 mA at tt.
2. A 1:320 replica (w = 7.5 um, half a finger; the 4.8 um replica falls in another width bin and read a quarter less than its width at ff_hot), 1:1 against 9.5 uA, 1:6 onto node I: 5.3 to 7.1 mA at 1 Ohm, but the gain needed against the tail tap put the crossover near 100 MHz, 17 to 30 deg at both faults.
3. A 0.3 pF capacitor from node I to the pmos diode's node, which the 1:6 mirror multiplies in a short: 67 to 73 deg, but 279 mV of undershoot at fs_hot (locked limit 250 mV), as the capacitor loads node I in regulation too; 50 to 170 fF still cost 7 to 28 mV at fs_hot, 1.6 V. The same run showed the limit acting at 2 mA (dropout 1.075 V at ff_hot, 1.6 V; 1.129 V at tt, 2 mA): with its drain on the nmos diode (0.64 V) the replica read 1:174 to 1:226 of the pass current at 2 mA, where the pass device has only 0.4 to 0.75 V across it, against 1:407 to 1:523 in a short, so a threshold clear of 2 mA at ff_hot lay near 10 mA in a short.
4. A cascode from FB on the replica's drain, so that the drain follows VOUT: with pfet_01v8_lvt 4/0.35 the drain sat at 0.90 V at ff_hot and fs_hot and the limit still acted at 2 mA (1.144 and 1.168 V); with pfet_01v8 4/0.5 it sat at 1.5 to 1.6 V, the replica was in triode at 1.6 V, and a 100 Ohm overload went unlimited at ss_cold and sf_cold (11.9 and 11.2 mA). The cells keep pfet_01v8_lvt 1/0.35: 1.05 to 1.37 V at 2 mA.
5. The multiplied capacitor moved to the gate, from G to the pmos diode's node (0.1 to 0.4 pF): 58 to 88 deg and under 1 mV of undershoot, but phase_margin_supply at ss_cold, 1.95 V, 2 mA fell from 46.8 to 45.2 to 46.2 deg; 0.17 pF on G alone cost 1.2 deg there, where the follower's pole sets the margin.
6. 1.8 pF from the pmos diode's node to VIN, as the limit's dominant pole: -37 to 32 deg at the two faults. The node's resistance is a few tens of kOhm and node I stays an integrator, so two poles sit below a crossover of about 10 MHz.
7. The excess integrated on a node vl of its own (1 pF, held at VSS by 0.25 uA), which drives an nmos follower onto node I, so that node I is held at low impedance and the threshold no longer hangs on the tail tap: with nfet_01v8_lvt 2/0.5 in the substrate the body effect left no headroom at ff_hot and fs_hot, where node I must sit at 1.3 V in a short (vl at VIN, 94 and 87 mA at 1 Ohm). With the follower's p-well on node I the headroom held from W = 10 um up, with 49 to 87 deg, but its gate capacitance on node I cost 2.9 mV (10 um) to 5.5 mV (20 um) of undershoot at fs_hot, 1.6 V, against 230.7 mV without it.
8. A native nfet_03v3_nvt (10/0.5) as that follower: headroom at every corner, but it conducts with node I near 0.16 V at sf_cold and holds node I up in the load step: 557 mV of undershoot at sf_cold, 1.6 V.
9. A 1:250 copy of the tail tap switched onto node I in a short, to take most of the follower's current: switched by the pmos diode's node, the undershoot at fs_hot, 1.6 V rose to 248.3 mV, as that node dips in the load step and the switch conducts; switched by an inverter from vl, the loop read -15 deg at sf_cold with a half-on nfet inverter, and 51 to 65 deg with an lvt inverter and a 1:400 copy, for 25 mV more headroom at fs_hot.

The cells hold attempt 7 with the follower (nfet_01v8_lvt 20/0.15) in an isolated p-well tied to G, which follows node I: its gate capacitance then loads G, where 20 fF costs nothing measurable, and its source junction is forward-biased by at most 0.42 V at sf_cold, where it passes 29 pA. vl is 1 pF (22 um MIM); 2 pF gained 2 to 4 deg. On the schematic at the five corners the current from VIN reads 5.2 to 6.7 mA at 1 Ohm and 4.4 to 5.6 mA at 100 Ohm, the limit's loop 58.8 deg (ss_cold, 1 Ohm) to 70.5 deg, the peak-to-peak over the fault's last 10 us below 0.00002 mA, and the output after release peaks at 1.308 V (fs_hot, 1 Ohm) and is within 2% 1.54 us after release (sf_cold). At fs_hot, 1.95 V vl sits 70 mV below VIN; a follower of 2 um, which needs about 60 mV more, lost hold there (17.1 mA). The limit draws 0.03 uA of the quiescent current at tt (14.56 to 14.60 uA) and 11.7 uA of ground current at ff_hot and 2 mA (96.5 to 108.2 uA, limit 120 uA); the undershoot rises by 1.6 mV at fs_hot and by 1.2 to 1.5 mV at 1.6 V, and the phase margin falls by 0.1 deg.

The peak after release is the buffer's and the amplifier's, not the limit's. VOUT rises at the limit's current over 120 pF (40 to 55 V/us) to about 0.95 V, where X, following VOUT, has lifted node I through Cc by about 0.2 V; at fs_hot node I must then rise another 0.3 V to bring the pass current down to the load's, and past the set point only the amplifier moves it, at about 0.3 V/us on its 1.25 uA tail, so the output overshoots by 0.1 V. vl holds node I no lower than the limit's level while it discharges (about 8 us), which does not hinder that rise.

Full-load margin and ground current at the crossings
----------------------------------------------------

The crossings run of the final cells read 44.6 deg of phase margin at ss, 85 C, 1.95 V and 2 mA (x_ss_hot_hi) and 134.9 uA of ground current at ff, -20 C, 1.6 V and 2 mA (x_ff_cold_lo, limit 120 uA). Both follow the driver follower's current at full load, which the source resistor of the driver replica (ldo_pass, XRD, 620 Ohm at L = 1.5 um) sets: more current lifts the follower's pole and the margin, and draws more ground current. Attempts, each with the loop bench at x_ss_hot_hi (and ss_cold, 1.95 V) and the ground bench at x_ff_cold_lo, at 2 mA with the extracted core:

1. L = 2.0 um: 130.0 uA, 42.7 deg at x_ss_hot_hi and 43.9 deg at ss_cold, a miss of the locked row.
2. L = 2.5 um: 125.9 uA, 41.2 deg and 42.1 deg.
3. L = 1.2 um: 138.4 uA, 45.8 deg at x_ss_hot_hi.

No resistor meets both rows at the two crossings, so the cells keep L = 1.5 um, which holds both at the five locked corners. Not tried: a follower current that tracks temperature (the ground current peaks cold, the margin is lowest hot), and a smaller current-limit replica, which takes about 12 uA of the ground current at ff_hot and 2 mA.

Output through a fast supply edge
---------------------------------

The supply rows judge only what is left 40 us after each step, and there the output is quiet at every corner. During the step it is not. With 100 ns edges at 2 mA the lowest output after the rising edge reads 0.235 V (fs_hot), 0.253 V (ss_cold), 0.343 V (sf_cold) and 0.399 V (tt); only ff_hot holds (1.201 V). After the falling edge it reads 0.821 to 0.886 V at every corner (supply bench, `signoff sim signoff/ldo.toml supply --at iload=2m --at edge=100n`, schematic cells with the extracted core, revision 5554ffc).

The rising edge does its harm through the pass device's output conductance. The gate follows VIN through the pass device's own gate capacitance, so its source-gate voltage holds within a few millivolts, but the extra 0.35 V across the device passes about 0.3 mA more, which charges the 120 pF at about 2.5 V/us. VOUT rises about 0.25 V during the edge. The buffer and Cc then lift node I at unity with VOUT, while the gate needs only a few tens of millivolts more, so node I is thrown about 0.4 V past its new level and the pass device turns fully off. VOUT then falls at the load current over 120 pF (16.7 V/us at 2 mA), and node I only comes back down with it, one to one through Cc, so the pass device turns on again only after VOUT has fallen by about the throw. On the falling edge the pass device loses current the same way, and node I must fall about 1.13 times the edge, 0.4 V, which the amplifier slews at about 1.3 V/us, so VOUT dips for the 0.3 us that this takes.

Node I is referred to VSS, so every fast move of VIN has to be carried by error at FB. Three things would hold the output above 0.9 V through both edges. Node I could be referred to VIN at the edge's frequencies, which needs a coupling near 1.13 against node I's own 4 pF and would load the Miller node far more than the loop allows. The throw could be limited by a clamp that keeps the pass device at a share of the current it carried before the edge (the driver tap's current held for a few microseconds), so that it never turns fully off. Or a droop detector could pull node I down once VOUT falls faster than any rated load step makes it fall (about 1 V/us for 2 mA in 1 us, against 16.7 V/us with the pass device off). The last two act only on large signals and leave the loop's small-signal margins alone.

Attempt:

1. A feedforward from VIN to node I, cap_mim_m3_1 of 16 by 16 um (about 0.53 pF) in ldo_drv, run on the schematic cells with the extracted core. After the rising edge the lowest output read 1.194 to 1.201 V at tt, ff_hot, fs_hot and sf_cold, but 0.288 V at ss_cold. After the falling edge it read 0.816 to 0.881 V, no better. The capacitor loads node I, and the phase margin fell to 42.8 deg at ff_hot, 1.95 V and 10 uA and to 41.4 deg at ss_cold, 1.95 V and 2 mA, below the locked 45 deg. It was not kept.

The extremes of every supply step are printed as stretch rows (supply_step_lowest, supply_step_highest, supply_return_lowest and supply_return_highest), and so is a rated load step 2 us after a 100 ns rising edge (supply_step_load_lowest). Not tried yet: the throw clamp and the droop detector.

Joining the second pass segment
-------------------------------

The 5 mA range adds a second 2400 um segment whose gate is held at VIN in the 2 mA range. When RANGE rises (SEL, decoded with EN in ldo_bias) the segment's gate is tied to G through about 270 kOhm (XRJ in ldo_pass), so it comes down from VIN with a time constant near 0.7 us while the loop takes its current in step, and a transmission gate joins the two gates once a 1 pF ramp in ldo_bias has crossed its inverter, about 3 us later. Leaving the range opens the transmission gate at once, and 0.5 uA lifts the gate until the delayed edge holds it at VIN. Each variant was run with the range bench on the schematic driver, pass device and bias beside the extracted core (figures: largest distance from 1.2 V while entering and while leaving):

1. The follower section's drain switch and the extra pull-up closed by the delayed edge itself: 94.7 and 240.4 mV at tt, 1 mA, and 114.5 and 160.4 mV at 2 mA. The 1500 um section's drain swings by about 1 V in a few nanoseconds, and its gate-drain capacitance kicks node I by about 110 mV.
2. The drain switch driven by the ramp instead, so that it closes and opens over about 1 us: 28.1 and 16.1 mV at tt, 1 mA, and 23.0 and 12.0 mV at 2 mA. This cell cost the 2 mA range 49 mV of undershoot (next section).
3. The section also cut from G at its source by a transmission gate on the ramp and its complement, with 300 kOhm holding the source at G: the range bench reads 64.3 to 77.0 mV while entering at 1 mA and 44.9 to 52.8 mV at 2 mA over the five corners, and 10.9 to 18.3 mV while leaving. Every case is back within 0.5 mV of its final value 10 us after the change.

The cells hold attempt 3, which misses the 60 mV limit while entering at 1 mA at every corner. The source switch conducts about 1.6 us after the drain switch, with the source pulled well below G by then, so the section's share reaches G as a step. Not tried: opening the source switch with SEL and closing the drain switch on the ramp, with the delayed edge moved below the drain switch's threshold so that the source opens only after the drain on the way out.

Undershoot in the 2 mA range with the follower section
------------------------------------------------------

With the 1500 um follower section on G and node I, and its drain switch open, the locked step read 285.8 mV at fs_hot and 269.0 mV at ff_hot (limit 250 mV), against 236.8 mV with the section removed (fs_hot, 1.95 V, step bench, extracted core). The section's channel and junctions hang on G and node I in the 2 mA range. Its source now reaches G through the ramped transmission gate (XMSN2 and XMSP2, 300 kOhm in XRS2 across it), which gave 252.9 mV, and the driver's standing pull-up went from 8 uA to 14 uA, 1.9 mV of undershoot for each uA: the locked step now reads at most 239.0 mV (fs_hot) and undershoot_supply at most 246.8 mV (fs_hot, 1.6 V) over the five corners. Quiescent current at tt rises from 16.6 to 21.2 uA with RANGE low and is 27.5 uA with RANGE high (iq bench).

Phase margin in the 5 mA range
------------------------------

With a second follower section of the first one's size, fed by a tap of the first one's ratio and source resistor, the loop bench read 26.3 deg at ss_cold, 1.95 V and 5 mA (design review, finding 29). Attempts, each with the loop bench at ss_cold (1.6 V and 1.95 V, 2 mA and 5 mA) and the dc bench at sf_cold, 1.6 V and 5 mA (node I), and where noted the psrr bench at sf_cold and 5 mA:

1. Section 1000 um, same tap: 24.5 deg at 1.95 V, 5 mA, and 32.7 deg at 2 mA. The width adds capacitance and no current.
2. Tap 1:12.5 without the source resistor, section 500 um: 58.4 deg, node I 0.121 V. Tap 1:6.25: 73.1 deg, node I 0.090 V.
3. Tap 1:25 without the resistor, section 1000 um and 1500 um: 43.6 and 43.0 deg; psrr_1k 32.4 dB with 1500 um.
4. Tap 1:16.7, section 1500 um: 50.7 deg, psrr_1k 28.2 dB.
5. Tap 1:20, section 1500 um: 47.2 deg, node I 0.169 V, psrr_1k 30.3 dB.

Attempt 5 is in the cells, with the section behind the source switch of the previous section. The whole loop bench over the five corners, 10 uA to 5 mA at both supplies, then reads 48.3 deg at ss_cold, 1.95 V, 5 mA, but 17 of the 60 points miss 45 deg between 10 uA and 1 mA, worst 36.3 deg at ss_cold, 1.6 V, 50 uA and 36.7 deg at fs_hot, 1.95 V, 200 uA. At 200 uA the crossover is 3.0 MHz in both ranges, and the margin falls from 47.3 to 39.5 deg when the segment joins (fs_hot, 1.95 V). These did not restore it, each at fs_hot, 1.95 V, 50 uA and 200 uA, and ss_cold, 1.95 V, 200 uA and 5 mA:

6. The 5 mA range's added pull-up at 16 uA instead of 8 uA: 39.9, 36.9, 38.5 and 46.7 deg.
7. The added pull-up at 4 uA: 41.2, 40.4, 43.9 and 49.4 deg.
8. Section 750 um and 500 um: 41.1, 38.8, 41.4, 48.2 deg and 41.7, 39.5, 42.2, 49.1 deg, with node I at 0.138 V and psrr_1k 19.0 dB at sf_cold for 500 um.
9. Section switched off altogether: 41.4, 41.0, 45.8 and 55.2 deg, with node I at 0.105 V and psrr_1k 8.0 dB at sf_cold.

The light-load margin is lost to the second segment's gate and taps, not to the section, and stays unmet. Not tried: a smaller second segment for light loads, or a buffer floor that grows with RANGE.

Supply rejection and unloaded output in the 5 mA range
------------------------------------------------------

At sf_cold, 1.6 V and 5 mA node I sits at 0.159 V (dc bench), below the 0.188 V of the 2 mA range, and psrr_1k reads 26.8 dB (limit 40 dB; psrr_100k 23.1 dB meets 20 dB). At fs_hot, 1.95 V and no load the output reads 1.299 V (limit 1.23 V), with node I at its ceiling and the gate at VIN less about 0.2 V: the 2000 um of follower pass the pull-ups at a low density, so the gate stops lower than with one section, while two segments need it higher (design review, finding 31). The two rows pull the section's size and length in opposite ways. Attempts, each with the dc bench at fs_hot, 1.95 V, no load and the psrr bench at sf_cold, 5 mA:

1. Section at L = 0.5 um: 1.2305 V and, with the added pull-up at 12 uA, 1.2227 V, but psrr_1k 14.4 dB and psrr_100k 14.1 dB, with node I at 0.126 V at sf_cold.
2. Section at L = 0.4 um with 12 uA: 1.2438 V, psrr_1k 22.2 dB and psrr_100k 20.5 dB.
3. Section's drain current capped by a 25:1 mirror of the buffer's tap (TAPB), so that the section carries nothing at no load: 1.2287 V and psrr_1k 29.5 dB, but the loop read -100 deg at fs_hot, 1.95 V, 50 uA, because the capped section is a sink on G that grows with the load, a positive feedback through the pass device.

The cells keep L = 0.35 um without the cap. Both rows stay unmet in the 5 mA range; the 2 mA range holds psrr_1k at 40.9 dB at sf_cold. Not tried: a cap that binds only at no load (a floor of a few uA with no load term), or lifting node I by a larger amplifier output swing at the cold corners.

Load step and fault release in the 5 mA range
---------------------------------------------

The step from 10 uA to 5 mA in 2.5 us reads 242.4 to 274.2 mV of undershoot over the five corners and both supplies (step bench, range=1, limit 250 mV), with 16 uA of standing pull-up on the joined gate. After a 1 Ohm or 100 Ohm fault with RANGE high the output peaks at up to 1.428 V (fs_hot, 1 Ohm; short bench, limit 1.32 V), against at most 1.298 V with RANGE low, while the current during the fault holds 7.83 to 13.47 mA. No attempt has been made on either row yet. The release peak comes from the same slow rise of node I described under Current limit, now against twice the gate capacitance and twice the limit current.

Second segment on a resistor link
---------------------------------

The first cut of the 5 mA range (the five sections above) was replaced. Its transmission gate, delay ramp and join sequence, the 1500 um follower section, its 1:20 tap and the 6 uA added to the standing pull-up are gone. The second segment's gate G2 now follows G through a res_high_po resistor (RLINK in ldo_pass), so both segments share G at dc and at 1 kHz while the loop sees one segment's gate and gm near its crossover. Nothing added for the 5 mA range loads node I, and on G there are only switch and tap junctions. Every figure below is from `signoff sim signoff/ldo.toml BENCH --samples 0` with the schematic driver, pass device, divider and bias beside the extracted core, with range=1 unless a run says otherwise.

The resistor sets a pole and a zero about an octave apart (the segment's gate capacitance against RLINK, and the same with both segments' gm), and that doublet costs phase wherever it sits near the crossover. The light-load crossover is 0.24 to 0.40 MHz at 10 uA, and each segment carries half of the load there, so the output pole that the loop sees at the crossover is half that of the 2 mA range. Loop bench at 10 uA, 1.95 V, worst of tt, ff_hot, fs_hot and ss_cold:

1. 270 kOhm (0.69/560): 27.8 deg at ff_hot, and 37.5 to 43.7 deg at 50 uA.
2. 1.1 MOhm (0.69/2240): 33.9 deg at ff_hot.
3. 2.2 MOhm (0.69/4480): 39.5 deg at tt.
4. 4.4 MOhm (0.69/8960): 42.9 deg at tt.
5. 17.6 MOhm (0.69/35840): 44.8 deg at tt, near the limit that one segment's gm at the crossover allows; the same points in the 2 mA range read 46.8 to 52.0 deg.
6. The added pull-up at 0.5, 4 and 8 uA with 4.5 MOhm (0.35/4480): within 0.4 deg of each other at tt, ff_hot and ss_cold.

The cells hold 0.35/13440, about 13 MOhm, a corner near 3 kHz. At that size the segment's gate follows leakage: four pmos switches of 4/0.15 that hold or cut G2 leaked about 16 nA at fs_hot, which stood G2 189 mV above G at 5 mA, so the first segment carried nearly all the current and the margin at 5 mA read 38.2 deg (fs_hot, 1.95 V). Those switches are now 1/0.5, and G2 sits within 0.1 mV of G there.

Node I and supply rejection at 5 mA
-----------------------------------

Without a follower section the driver's follower carries its standing current and the first segment's tap at 2.5 mA, and at sf_cold, 1.6 V and 5 mA node I read 0.166 V and psrr_1k 29.2 dB (dc and psrr benches, 4.5 MOhm link). Since the loop sees one segment at the crossover, the follower pole has room at 5 mA, and part of the driver tap (ldo_pass, XMRDH) is switched out with RANGE high:

1. Half the tap switched out: node I 0.178 V; phase margin at 5 mA 59.3 deg (ss_cold, 1.95 V) and 59.6 deg (fs_hot, 1.95 V).
2. Three quarters switched out: node I 0.192 V and 52.1 to 53.3 deg at the same points, but psrr_1k still 26.8 dB at sf_cold.
3. The second segment's tail tap removed, on top of 2: 41.4 dB and psrr_100k 20.1 dB. The tail tap at 1:250 on both segments doubles the amplifier's output current at 5 mA, and the output branch's sink then needs more than the 0.19 V that node I leaves it.
4. That tap at 1:500: 39.1 and 23.0 dB. At 1:1000: 40.1 and 21.8 dB.

The cells hold 2 with the tail tap at 1:1000.

Load step at 5 mA
-----------------

The step from 10 uA to 5 mA in 2.5 us read 254.9 mV at fs_hot, 1.6 V with an added pull-up of 8 uA and a 4.5 MOhm link, and 250.5 mV at ff_hot, 1.6 V (limit 250 mV). The undershoot falls with a larger link (256.7 mV at 1.1 MOhm, 252.2 mV at 8.9 MOhm, fs_hot, 1.6 V) and with the added pull-up (248.0 mV at 12 uA and 245.6 mV at 16 uA, 4.5 MOhm). The cells hold 12 uA, which keeps the quiescent current with RANGE high at 28.1 uA (16 uA would pass 30 uA).

Fault release at 5 mA
---------------------

With the link alone, the output rose to VIN after every fault was removed (1.947 V at fs_hot, 1 Ohm), because G2 stays where the fault left it for tens of microseconds while the first segment's gate rises. These followed, with the short bench at the five corners, 1 Ohm and 100 Ohm:

1. A switch across the link, closed by a flag from vl while the limit acts and until vl has run down: 1.22 to 1.62 V, and at ss_cold and sf_cold with 100 Ohm the flag chattered (4.9 and 2.4 mA peak-to-peak over the fault's last 10 us).
2. The flag taking the segment off instead (G2 to VIN), with a lower flag threshold: 1.21 to 1.54 V. A 100 Ohm load at the cold corners draws about 12 mA at 1.2 V, just under the limit, so the limit hovers and the flag chattered (3.6 mA peak-to-peak at sf_cold).
3. The limit's threshold at 1.6 times the 2 mA range's instead of twice: 1.21 to 1.30 V, with 6.62 to 12.05 mA during the fault. The limit then acted in regulation at 5 mA, where the two replicas carry 19 uA at ff_hot against a threshold of 17.6 uA: phase margin 34.7 deg at ss_cold, 1.6 V, 5 mA, and psrr_1k 39.3 dB at sf_cold.

4. 2 with the threshold at twice the 2 mA range's and the release detector of the next section: 1.21 to 1.59 V, with 8.0 to 12.9 mA during the fault. The flag's cut made the operating point fail at ss_cold and sf_cold, 5 mA, and fall back to a transient one, which left G2 away from G with its 54 us time constant (dc bench at sf_cold, 1.6 V, 5 mA: 1.1962 V with node I at 0.133 V; loop bench 34.4 deg at ss_cold, 1.95 V, 1 mA).

The cells hold neither switch nor flag: the threshold is twice the 2 mA range's and the release detector takes the segment off when G rises past G2. The release peak stays open, up to 1.59 V after a 100 Ohm overload at ss_cold. A 100 Ohm load at the cold corners draws about 12 mA at 1.2 V, just under the limit, so it is a load of 12 mA removed in 10 ns rather than a fault, and the first segment's gate then rises only as fast as node I. A lower threshold would need a limit whose replica ratio does not move with temperature (the replicas read 19 uA at ff_hot and 5 mA, and a fault draws 8 to 13 mA across the corners for one threshold).

Load release at 5 mA
--------------------

The same lag left the output at VIN after a load release from 5 mA to 10 uA in 2.5 us (step bench with ilow=5m and ihigh=10u, tt, fs_hot and sf_cold, 1.6 V). A detector in ldo_pass, an nmos pair of 1 and 4 um on G and G2, pulls G2 to VIN once G stands about 50 mV above G2, and G2 then rejoins through the link. The same bench read 122 to 158 mV of overshoot at tt, fs_hot and sf_cold with it. Two forms failed first: an inverter on the pair's output switched at light load, where the pair's low level follows G up to the inverter's threshold, and pulled G2 in continuously (iq 47.5 uA with RANGE low, from the pair's mirror conducting through the reset switch, and 36.4 deg at fs_hot, 1.95 V, 200 uA); and a pair ratio of 1:16 gave 212 to 433 mV. The pair now drives a pmos stage against 0.25 uA, and with RANGE low its output is held at VIN and its tail is open. At ff_hot and fs_hot the release still misbehaves: after the cut, G2 rejoins while the loop is still lifting G, the detector cuts again, and the output swings for tens of microseconds (ff_hot, 1.95 V: 356.2 mV of overshoot, then 1.184 to 1.397 V from 12 us after the release on; fs_hot, 1.6 V: 1.189 to 1.214 V). At tt and the cold corners the overshoot is 92.8 to 176.8 mV and the output settles within 0.3 mV. That row is open.

Figures of the resistor link
----------------------------

Runs of `signoff sim signoff/ldo.toml BENCH --samples 0` at the five corners with the `--at` values given, schematic driver, pass device, divider and bias beside the extracted core. The loop, step, range, short and iq rows are from the cells as committed. The dc, psrr and startup rows and the RANGE-low figures other than loop, short and iq come from the run just before the limit flag was removed, which changes nothing with RANGE low; the dc and psrr points at ss_cold and sf_cold, 5 mA, whose operating points the flag had broken, were repeated on the committed cells.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - Bench and point
     - Worst
     - Where
   * - Phase margin, 10 uA to 5 mA, both supplies (at least 45 deg)
     - loop, range=1, 50 points
     - 45.07 deg; at 5 mA at least 59.1 deg
     - ff_hot, 1.95 V, 10 uA
   * - Undershoot, 10 uA to 5 mA in 2.5 us (at most 250 mV)
     - step, range=1, ihigh=5m, edge=2.5u, both supplies
     - 255.5 mV; 250.9 and 251.6 mV at fs_hot, 1.95 V and ff_hot, 1.6 V; 209.9 to 239.1 mV elsewhere
     - fs_hot, 1.6 V
   * - Settling within 12 mV, 10 us after the step
     - the same runs
     - 1.52 mV
     - sf_cold, 1.6 V
   * - PSRR at 5 mA, 1 kHz and 100 kHz (40 and 20 dB)
     - psrr, range=1, iload=5m
     - 39.3 dB and 21.3 dB
     - sf_cold
   * - Output at 1.6 V and 5 mA (at least 1.15 V)
     - dc, range=1
     - 1.1990 V, node I 0.189 V
     - sf_cold
   * - Output at no load and 10 uA (1.17 to 1.23 V)
     - dc, range=1, both supplies
     - 1.2184 V
     - fs_hot, 1.95 V, no load
   * - Range change, within 60 mV of 1.2 V
     - range, iload=1m, 2m
     - 39.4 mV entering, 50.9 mV leaving
     - fs_hot, 2 mA
   * - Range change, back within 12 mV from 10 us on
     - the same runs
     - 0.14 mV
     -
   * - Start-up within 2% (at most 20 us)
     - startup, range=1, iload=10u, 5m
     - 7.28 us
     - sf_cold, 10 uA
   * - Quiescent current (at most 30 uA)
     - iq, range=1
     - 26.36 uA
     - tt
   * - Current from VIN into 1 Ohm and 100 Ohm (6 to 15 mA)
     - short, range=1, iload=10u
     - 7.89 to 12.97 mA
     - fs_hot, 100 Ohm; ff_hot, 1 Ohm
   * - Current ripple over the fault's last 10 us (at most 0.1 mA)
     - the same runs
     - 0.112 mA
     - ff_hot, 100 Ohm
   * - Output peak after the fault (at most 1.32 V)
     - the same runs
     - 1.587 V; 7 of 10 points over
     - ss_cold, 100 Ohm
   * - Overshoot, 5 mA to 10 uA in 2.5 us (informative)
     - step, range=1, ilow=5m, ihigh=10u, edge=2.5u
     - 356.2 mV, and a swing of 1.184 to 1.397 V afterwards
     - ff_hot, 1.95 V

With RANGE low the same cells read: quiescent current 16.58 uA at tt; the locked undershoot at most 236.3 mV (fs_hot) and at 1.6 V 243.0 mV (fs_hot); psrr_1k 41.9 dB and psrr_100k 20.7 dB at sf_cold; output at 1.6 V and 2 mA at least 1.1989 V (sf_cold) and at no load at most 1.2175 V (fs_hot, 1.95 V); current into a fault 4.38 to 6.76 mA with a release peak of at most 1.291 V; power-up with EN on VIN at tt, no load, 1 us ramp, 19.18 us (18.57 us before the 5 mA range, limit 20 us). The phase margin at ss_cold, 1.95 V and 2 mA reads 44.3 deg against 46.0 deg before the 5 mA range (phase_margin_supply, at least 45 deg), the one RANGE-low row these cells lose; the split driver tap (XMRD and XMRDH, 24 and 72 um in place of one 96 um device) is the likely cause and has not been checked.

Full-load margin after the split driver tap
-------------------------------------------

Splitting the driver's replica tap into 24 um and a switched 72 um, so that three quarters of it drop out in the 5 mA range, took phase_margin_supply at ss_cold, 1.95 V and 2 mA from 46.0 to 44.3 deg with RANGE low (loop bench, schematic cells with the extracted core). The switch between the two parts was 1/0.15 and 2/0.15. Attempts at that point:

1. Switch at 10/0.15 and 20/0.15: 45.3 deg.
2. Switch at 4/0.15 and 40/0.15: 44.9 deg. Node G sits near 1.1 V, where the nfet carries most of the current.
3. Switch at 20/0.15 and 20/0.15: 45.3 deg.
4. The 72 um part in three fingers of 24 um, the first part's width bin, with the switch of attempt 1: 45.5 deg.
5. The whole 96 um tap fixed, as before the 5 mA range, with the switch left open: 45.3 deg, so the split itself is not what costs the margin; the second segment's switches, its release detector's gate and its taps' junctions on G and on the tap nodes take the rest.

The cells hold attempt 1.

Release detector out of headroom
--------------------------------

After a load release from 5 mA to 10 uA in 2.5 us at ff_hot, 1.95 V the output reached 1.456 V (254.2 mV of overshoot) and then swung between 1.184 and 1.358 V (loadstep bench, range=1, high=5m, edge=2.5u; 155.5 mV against the 12 mV settling row). The detector fired once, for about 0.3 us, and let go with G2 at 1.61 V and G at 1.86 V. Its pmos mirror was pfet_01v8 1/1, and with G that close to VIN the mirror's diode left the device on G no drain-source voltage. That device then carried nothing, the whole tail went to the G2 side, and cout fell as if G2 stood above G. The second segment, 0.34 V below VIN and off the loop's reach behind 13 MOhm, held the output up until RLINK brought G2 back. The mirror is now pfet_01v8_lvt 4/1, the detector holds G2 with G through the whole release, and the same bench reads 109.1 to 161.3 mV over the five corners and both supplies, with settling within 1.4 mV (`signoff sim signoff/ldo.toml loadstep --samples 0 --at range=1 --at high=5m --at edge=2.5u --at vdd=1.6,1.95` on the cells as committed).

Fault release at 5 mA, third round
----------------------------------

At the cold corners a 100 Ohm overload did not trip the limit at all (short bench, range=1: 12.05 mA with VOUT at 1.176 V at ss_cold, 11.45 mA at sf_cold), so its release was a 12 mA load step in 10 ns and the output reached 1.587 V. The fault pulls G down within a microsecond while G2 trails 0.25 V above it on its link, so the first segment carries nearly all of the fault current. Its replica's cascode (XMLK, lvt 1/0.35, gate on FB) then needed 0.95 V, which left the replica 60 mV across it at ss_cold, and the limit read too little. The other peaks came from the rate at which the output recovers: a fault leaves VOUT at 0 to 0.9 V, and the limit's current charges 120 pF at 60 to 100 V/us, so the output passes 1.2 V within about 10 ns of the release, before node I has lifted G by the 0.3 to 0.4 V that turns the first segment off. G2, which starts above G, is cut later still. Attempts, each with the short bench at the five corners, 1 Ohm and 100 Ohm (release peak, current during the fault), and a dc sweep of the load at 1.6 V and 1.95 V for the limit's margin above 5 mA:

1. Both limit cascodes at 4/0.35: every overload trips (7.2 to 11.6 mA), peaks 1.225 to 1.474 V with 7 of 10 points over, and the dc sweep shows the limit acting below 5 mA at ff_hot (1.182 V at 5 mA, 1.95 V).
2. A faster detector (1 uA on nocut and XMCUT2 at 4/0.5, from 0.125 uA and 1/0.5) with the cascodes left at 1/0.35: 1.215 to 1.576 V, 6 of 10 over, and the cold overloads still do not trip.
3. The limit's threshold at 1.5 times the 2 mA range's with the faster detector: 1.210 to 1.331 V, only fs_hot over (1.327 and 1.331 V), 6.20 to 9.96 mA and at most 0.078 mA of ripple, but the threshold then sits below 5 mA at ff_hot in regulation, as 1.6 times did in the second round.
4. A foldback: a third replica on G and G2 at a third of the limit replicas' width, cascoded from VOUT, so that it adds to TAPL only once VOUT has fallen about a threshold below VIN. The threshold in regulation goes to 2.2 times, XMLK to 4/0.35, and the detector's pair to 1:2. Peaks 1.214 to 1.296 V after 1 Ohm and 1.325 to 1.363 V after 100 Ohm, 6.37 to 10.24 mA, ripple at most 0.096 mA, and the dc sweep keeps 6.0 to 6.25 mA of headroom at ff_hot.
5. As 4 with the foldback cascode in lvt: 1.207 to 1.344 V, only sf_cold, 100 Ohm over, but 5.95 mA at fs_hot, 100 Ohm (at least 6 mA), and the limit acts at 4.75 mA at ff_hot and fs_hot, 1.95 V.
6. As 4 with a pull-up on G that acts while the limit does (ldo_drv, XMV1 to XMV4): once vl has risen about 0.4 V, about 0.1 mA flows into G, and it stays on while vl runs down after the release, so G rises ahead of node I. With XMV1 at lvt 1/1 the peaks read 1.227 to 1.292 V except sf_cold, 100 Ohm (1.363 V), where the overload leaves node I at its floor and vl stops at 0.47 V. With XMV1 at lvt 4/0.5: 1.230 to 1.315 V at all ten points, and the limit's loop 51.7 to 86.6 deg (short_loop bench). But the 1:2 pair of attempt 4 then left the operating point at sf_cold, 1.6 V and 5 mA to the transient fallback with G2 0.45 V above G, and the loop bench read 43.2 deg there (phase_margin_5ma), so the pair went back to 1:4: 1.233 to 1.306 V, and 1.329 V at sf_cold, 100 Ohm.
7. As 6 with XMV3 and XMV4 at 6 um: 1.314 V at sf_cold, 100 Ohm, but 1.324 V at ff_hot, 100 Ohm, and the limit's loop at sf_cold, 100 Ohm fell to 23.7 deg, since vl then hovers where the pull-up has gain.

A probe with RLINK shorted (10 kOhm) read 1.598 V at fs_hot, 100 Ohm, against 1.474 V with the link, because the follower then lifts both gates at once. The cells hold attempt 6 with the 1:4 pair. With the foldback the limit follower (ldo_drv, XMLF) went from 20 to 28 um, because at fs_hot, 1.95 V a short left vl at VIN and the limit's loop gain below one (short_loop bench, no crossover found). The 2 mA range's limit moved with XMLK: 4.10 to 6.09 mA into a fault against 4.38 to 6.76 mA, release peaks at most 1.288 V. The figures of attempts 4 to 7 are from `signoff sim signoff/ldo.toml short short_loop --samples 0 --at range=1 --at rfault=1,100 --at width=20u` at the five corners, and the last set is repeated in the table below.

short_release_peak_5ma now misses at one point of ten, 100 Ohm at sf_cold (1.329 V, limit 1.32 V). There the pass devices at full drive, not the limit, set the overload's current (9.36 mA with node I at its floor), so vl rises only to about 0.47 V and the pull-up barely acts, while a foldback keyed to VIN less VOUT cannot tell that overload (VIN less VOUT 0.69 V, with the highest thresholds) from regulation at 1.95 V and 85 C (0.75 V), which attempt 5 shows from the other side. Not tried: a foldback keyed to FB against a reference in ldo_pass, which needs a comparator fed from VREF or the bias; G2 held at VIN while the limit acts, so that the first segment alone carries a fault and alone must turn off (vl is in ldo_drv, so this changes the leaf ports); a pull-up triggered by node I at its floor, outside the limit's loop.

Undershoot and supply rejection at 5 mA, third round
----------------------------------------------------

The step from 10 uA to 5 mA in 2.5 us reads 256.4 mV at fs_hot, 1.6 V, 252.6 mV at ff_hot, 1.6 V and 251.9 mV at fs_hot, 1.95 V (loadstep bench, range=1, cells as committed). The second segment follows G through its 54 us link, so the first segment takes almost the whole step and its gate must fall further than with both joined, while a joined gate falls more slowly (second round, Load step at 5 mA). Attempts at fs_hot, 1.6 V, each a deck of a loadstep run of signoff with its cells changed and run by ngspice alone (257.2 mV with the limit follower at 40 um as the reference):

1. The added pull-up at 14 uA: 255.9 mV, 0.6 mV per uA, with the quiescent current at about 29.3 uA.
2. Half of the driver tap switched out with RANGE high instead of three quarters: 260.5 mV.
3. The detector's nocut current back at 0.25 uA: 257.2 mV, unchanged.

The added pull-up buys too little within the 2.7 uA left below 30 uA of quiescent current (27.3 uA at tt with RANGE high). Not tried: a faster light-load gate in the 5 mA range, for instance a standing pull-up that switches up only during a load rise.

psrr_1k_5ma reads 39.34 dB at sf_cold with node I at 0.189 V (psrr bench, range=1, 5 mA), where the amplifier's stacked output sink is at the edge of saturation, as in the 2 mA range's core_gain. The second segment's tail tap at 1:2000 gave 39.85 dB, and at 1:4000 the run read 15.8 dB (psrr bench at sf_cold, 5 mA). More tail tap raises psrr_100k and lowers psrr_1k at 5 mA, and the same row at 2 mA with RANGE high reads 15.90 dB at 100 kHz at sf_cold and 17.00 dB at ss_cold (at least 20 dB), since each segment's tap then sees only half the load. Not tried: node I lifted at the cold corners by a larger driver level shift, a PMOS-input folded output stage.

short_ringing_5ma is met: at most 0.096 mA at ff_hot, 1 Ohm, and 0.017 mA at ff_hot, 100 Ohm (0.112 mA before the foldback).

Figures of the third round
--------------------------

Runs of `signoff sim signoff/ldo.toml BENCH --samples 0` on the cells as committed, with the `--at` values given, schematic driver, pass device, divider and bias beside the extracted core. The 5 mA rows cover the five corners unless a corner is named.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - Bench and point
     - Before
     - Now
   * - Overshoot, 5 mA to 10 uA in 2.5 us (at most 200 mV)
     - loadstep, range=1, high=5m, edge=2.5u, vdd=1.6,1.95
     - 254.2 mV at ff_hot, 1.95 V, then a swing of 1.184 to 1.358 V
     - 109.1 to 161.3 mV (tt, 1.95 V), settling within 1.4 mV
   * - Output peak after a fault (at most 1.32 V)
     - short, range=1, rfault=1,100
     - 1.587 V at ss_cold, 100 Ohm; 7 of 10 points over
     - 1.233 to 1.306 V, and 1.329 V at sf_cold, 100 Ohm
   * - Current ripple over the fault's last 10 us (at most 0.1 mA)
     - the same runs
     - 0.112 mA at ff_hot, 100 Ohm
     - 0.095 mA at ff_hot, 1 Ohm
   * - Current from VIN into 1 Ohm and 100 Ohm (6 to 15 mA)
     - the same runs
     - 7.89 to 12.97 mA
     - 6.44 to 10.27 mA
   * - Limit's loop in a fault (at least 45 deg)
     - short_loop, range=1, rfault=1,100
     -
     - 51.7 deg at fs_hot, 1 Ohm
   * - Undershoot, 10 uA to 5 mA in 2.5 us (at most 250 mV)
     - loadstep, range=1, high=5m, edge=2.5u, vdd=1.6,1.95
     - 255.5 mV at fs_hot, 1.6 V
     - 256.4 mV at fs_hot, 1.6 V; 252.6 mV at ff_hot, 1.6 V; 251.9 mV at fs_hot, 1.95 V
   * - PSRR at 5 mA, 1 kHz (at least 40 dB)
     - psrr, range=1, iload=5m
     - 39.3 dB at sf_cold
     - 39.34 dB at sf_cold, node I at 0.189 V
   * - Phase margin, 10 uA to 5 mA, both supplies (at least 45 deg)
     - loop, range=1, 60 points
     - 45.07 deg at ff_hot, 1.95 V, 10 uA
     - 45.11 deg at ff_hot, 1.95 V, 10 uA
   * - Range change at 1 mA and 2 mA (within 60 mV)
     - range, fs_hot
     - 40.7 mV entering, 54.8 mV leaving
     - 42.9 mV entering, 54.8 mV leaving
   * - Quiescent current (at most 30 uA)
     - iq, range=1, tt
     - 26.36 uA
     - 27.33 uA
   * - Output from no load to 5 mA (1.17 to 1.23 V)
     - dc, range=1, iload=0,10u,5m, vdd=1.6,1.95
     - 1.1990 to 1.2184 V
     - 1.1990 to 1.2184 V
   * - Start-up within 2% (at most 20 us)
     - startup, range=1, iload=10u,2m,5m
     - 7.28 us
     - 7.35 us at sf_cold, 10 uA
   * - Power-up with EN and RANGE on VIN, 5 mA, 1 us ramp (at most 20 us)
     - powerup, range=1, iload=5m, ramp=1u
     -
     - 2.16 us at fs_hot, with 691.7 mV of overshoot, a stretch figure (222.3 mV in the run before the gate pull-up went in)

The "before" column of the range change comes from the committed cells of the second round run again with the same command. With RANGE low the same cells read: phase margin at ss_cold and ff_hot, 10 uA and 2 mA, both supplies, at least 45.22 deg (ss_cold, 1.95 V, 2 mA, against 45.31 deg before); undershoot at most 237.5 mV for the locked row (fs_hot, 1.95 V) and 244.4 mV at 1.6 V, against 236.3 and 243.0 mV; psrr_1k 41.51 dB at sf_cold, unchanged; quiescent current 16.58 uA at tt, unchanged; power-up at tt, no load, 1 us ramp, 19.23 us; current into a fault 4.10 to 6.09 mA with a release peak of at most 1.288 V, and the limit's loop at least 62.8 deg. psrr_100k at 2 mA with RANGE high reads 15.90 dB at sf_cold and 17.00 dB at ss_cold, as before this round (row psrr_100k_5ma, at least 20 dB).

Leaving the 5 mA range
----------------------

With the segment joined, RANGE falling pulled G2 to VIN within 100 ns (the hold 1/0.5 on SEL, and the release detector's reset on SEL, which turns XMCUT2 on), so the segment's half of the load moved to the first segment as a 10 ns step. The range bench, with RANGE held high for 300 us so that the segment has joined, read 76 to 130 mV from 1.2 V (limit 60 mV). Attempts, with the range bench at 2 mA at fs_hot, tt and sf_cold, then at 1 mA and 2 mA at the five corners (schematic cells with the extracted core):

1. The hold at 1/4 with its gate on a node that falls at about 0.06 uA on 1 pF after SEL falls: 75 to 81 mV, unchanged, because the detector's reset still turned XMCUT2 on at once.
2. The detector's tail and reset on the same slow node: 14 to 26 mV, but at 0.06 uA the segment's current was still fading 10 us later, and the output stood 20 to 31 mV off its final value (ss_cold, 1 mA and 2 mA).
3. The slow node at 0.25 uA: settled within 0.002 mV, but 60.0 mV (fs_hot, 1 mA) and 61.5 mV (ss_cold, 1 mA).
4. At 0.19 uA (0.75/4 from NB): at most 58.6 mV, settled within 0.002 mV. With the third round's detector it reads 31 to 47 mV.

The cells hold attempt 4. RANGE low and shutdown are unchanged: power-up at tt with no load and a 1 us ramp reads 19.2 us, the shutdown current at fs_hot 1.31 uA.

Relaxation after a supply step with RANGE high
----------------------------------------------

The range sweep (cells of revision e0f84d5) and a check of the final cells found the output in a relaxation cycle of about 1.5 us, between 0.4 and 1.5 V, for as long as VIN stays high after a 100 ns step from 1.6 to 1.95 V at 2 mA with RANGE high (tt, ss_cold, sf_cold; and fs_hot before the third round). At 5 mA the same step settles. On the schematic the cells of revision 6a9a89f cycle at ss_cold (0.59 to 1.38 V, 799 mV peak-to-peak 40 to 50 us after the edge) and sf_cold (702 mV), and settle at tt.

Cause, from the waveform at ss_cold (supply bench, range=1, iload=2m, all nodes saved): the edge lifts G2 with VIN through the segment's gate capacitance, the release detector then cuts G2 up to the peak that G reaches during the edge (1.23 V), and when the loop brings G back to about 1.1 V, G2 is left 0.2 to 0.3 V above it, with only the 13 MOhm link (about 15 nA) to bring it down over some 50 us. Meanwhile the first segment carries the load with three quarters of its driver tap switched out, the state of design review case 49 (about 33 deg at 2 mA), and the loop swings 0.55 to 1.38 V every 0.4 us with node I and X moving together, so the recovery path through Cc does not act.

Attempts, each with the supply bench at 2 mA, range=1, 100 ns edges on the whole schematic (`signoff sim signoff/ldo.toml supply --schematic --at range=1 --at iload=2m --at edge=100n`), then the range-high benches at the five corners:

1. The switched three quarters of the driver tap back in while G2 stands more than about 50 mV above G (a detector, the mirror of the release detector, driving a NOR with SELB): still cycling at ss_cold (825 mV) and sf_cold (769 mV); the joining state's margin rose (ss_cold: 37.5 deg at 1.95 V and 5 mA, 43.5 deg at 2 mA, from 30.4 and 33.2 deg), but the 10 uA to 5 mA step at fs_hot, 1.6 V read 252.2 mV of undershoot (from 239.8 mV) and 153.1 mV of release overshoot (from 109.6 mV), because the tap is a pull-up on G that the step must overcome while G2 trails.
2. The same detector pulling G2 down at 1 uA: every supply step settles (high_pp at most 0.007 mV at tt, ss_cold and sf_cold), but the release after a 100 Ohm overload rose to 1.551 V at tt and 1.595 V at sf_cold (from 1.318 and 1.394 V), and after 300 Ohm to 1.718 V at tt. At 0.12 uA the supply steps still settled, the releases were as bad (1.484 V at tt, 100 Ohm), and the sink pulled G2 below G through the link at dc, so the operating point at ss_cold, 1.6 V and 2 mA stopped with G2 near G plus the offset (loop bench: 37.9 deg, against 65.3 deg).
3. The detector closing a switch that puts about 1 MOhm of res_high_po beside the link, so that it pulls G2 only towards G and G2 = G stays its one rest point: every supply step settles at the five corners (high_pp at most 0.007 mV), the operating points are as before (65.1 deg at ss_cold, 1.6 V, 2 mA), and after RANGE rises at tt and 2 mA, G2 comes from VIN to about 70 mV above G in 13 us, where the link takes over.

With the extracted core attempt 3 does not end the cycle (supply bench, range=1, iload=2m, edge=100n at the five corners, without `--schematic`): 1136.6 mV peak-to-peak 40 to 50 us after the edge at tt, 1300.1 mV at ss_cold, 1263.7 mV at sf_cold and 1357.1 mV at fs_hot, where the cells of revision 6a9a89f had settled; ff_hot settles. In the waveform at tt the cycle is about 3.5 us long, G swings from 0.92 to 1.45 V around G2 (1.30 to 1.48 V), and the release and rejoin detectors take turns, so G2 never joins. A rejoin resistor of 200 kOhm (0.8 us with the segment's gate) changed nothing (1124.6 mV at tt), nor did a release detector switch of a quarter or a sixteenth of its strength (1098.3 to 1301.0 mV at tt, ss_cold and fs_hot); with the release detector's switch disabled, tt settled. The cut itself keeps the segment off: each time G rises 50 mV past G2 it lifts G2 towards VIN.

4. The release detector ties G2 to G (its switch in series with a second one from G, XMCUT2 and XMCUT3) instead of pulling G2 to VIN, so both segments turn off together on a release and the segment stays joined: every 100 ns supply step at 2 mA settles with the extracted core (tt, ss_cold, sf_cold and fs_hot: high_pp 0.004 to 0.014 mV). The 10 uA to 5 mA step at fs_hot, 1.6 V reads 259.1 mV of undershoot and 152.4 mV of release overshoot (with the rejoin resistor at 200 kOhm: 259.0 mV and 174.7 mV). But the detector's reset leaves its switch closed until its pair has settled, so as RANGE rose the tie dumped G2's charge onto G, and the output moved 65.4 to 84.1 mV on entering the range at tt, ff_hot and fs_hot (range bench, 1 mA and 2 mA; at most 60). Holding the detector's output low with RANGE low instead let current through the pair's devices and the reset: iq with RANGE low read 119.3 uA at tt, and 76.4 uA with the mirror's diode held at VIN as well. The tie now closes only once a node that SEL releases has fallen at about 0.19 uA on 1 pF (tieb, about 8 us): 18.9 to 43.1 mV on entering and 5.2 to 16.2 mV on leaving at tt, fs_hot and ss_cold, iq 16.58 uA at tt with RANGE low.

The cells hold attempt 4 with the rejoin detector of attempt 3, and the fault-release change of the next section. Attempt 2's releases showed that the short bench's 20 us overload had seen the segment only partly joined: on the cells of revision 6a9a89f a 150 us overload of 100 Ohm at tt released to 1.577 V, against 1.318 V after 20 us.

Fault release at 5 mA, fourth round
-----------------------------------

With the segment fully joined, a fault's release with RANGE high is that of two segments at full drive on a pull-up sized for one. Attempts, short and short_loop benches with RANGE high at the five corners on the whole schematic (`signoff sim signoff/ldo.toml short short_loop --schematic --at range=1`), with attempt 3 of the previous section in place:

1. G2 held at VIN while the limit acts (ldo_pass, XMVH on VLB, which ldo_drv now brings out): 100 Ohm releases 1.254 to 1.260 V at tt, ss_cold, ff_hot and fs_hot, 1.388 V at sf_cold, 1 Ohm 1.223 to 1.268 V; but the limit's loop fell to 39.7 deg at fs_hot and 44.0 deg at ff_hot, 1 Ohm (short_limit_margin_5ma, at least 45), since the first segment alone carries the fault at a higher gm.
2. As 1 with the limit's integrating capacitor at 2 pF (two 22 um tiles): the limit's loop 48.8 deg at fs_hot and 51.9 deg at ff_hot, 1 Ohm, the release peaks as in 1; but a 100 ns short through 1 Ohm with RANGE high released to 1.759 V at tt and 1.951 V at fs_hot (1.238 and 1.441 V with 1 pF), because vl rose too slowly within the pulse to start the gate pull-up.
3. 1 pF behind a resistor, for a zero in the limit's loop: at 100 kOhm the crossover moved to 46 to 66 MHz with 19 deg at fs_hot and -11.6 deg at tt, 1 Ohm; at 25 kOhm (a zero near 6 MHz) 83 to 110 deg, and the 100 ns short released to 1.238 V at tt and 1.433 V at fs_hot.
4. As 3 with the hold at 1/4 instead of 1/0.5, to see whether a weaker hold lets the limit's loop close at sf_cold, 100 Ohm (below): it did not, and that release read 1.416 V.

The cells hold attempt 3 at 25 kOhm with the hold at 1/0.5. At sf_cold a 100 Ohm load is barely a fault to the limit: the pass devices at full drive pass 9.93 mA with VOUT near 0.97 V, vl stops near 0.47 V, VLB is only partly low, and the hold lifts G2 only part of the way, so both segments still carry it and its release peaks at 1.387 V on the schematic (1.403 V with the extracted core); with the release detector's tie of the previous section, which leaves the driver to lift both gates, it reads 1.541 V with the extracted core, and 1.549 V with the hold switched off with RANGE low (the sign-off run of revision 8b013f9; pending, short_release_peak_5ma). Without the hold, the tie alone released 1 Ohm and 100 Ohm to 1.237 to 1.599 V with the extracted core (1.551 to 1.599 V at ss_cold and sf_cold). A 300 Ohm load (4.2 mA, within the range) releases to 1.58 to 1.74 V (the row overload_release_peak runs it with RANGE low only; 1.51 V at tt on the cells of revision 6a9a89f, before the segment joined within the bench).

The short_loop bench broke the limit's loop at the pass gate, which the hold's path (vl, VLB, XMVH, G2, the second replica, TAPL) bypasses: at sf_cold, 100 Ohm, RANGE high the probe then read |T| = 0.34 at its first frequency and found no crossover, so the row could not be judged. The probe now sits on TAPL, between the replicas and the limit's diode, where every path of the limit's loop passes: 57.7 deg at that point, and 75.4 to 106.3 deg at the other nineteen points of both ranges (101.1 to 131.0 deg with RANGE low on the gate probe, which misses nothing there). Not tried: a pull-up on G2 and G sized with the load (the driver tap's quarter is all there is with RANGE high), a hold keyed to node I at its floor rather than to the limit.

Load release with the tie
-------------------------

The sign-off run of revision d1fd7be, the first with the release detector's tie, read 321.7 mV of overshoot on the release from 5 mA to 10 uA in 2.5 us at sf_cold, 1.6 V, and 281.6 mV at ss_cold, 1.6 V (release_overshoot_5ma, at most 200 mV); with the lift of G2 to VIN the cells had met it. At 1.6 V and 5 mA at the cold corners the gates sit far below VIN, and on the release the driver must lift both of them, about 8 pF, by about 1 V with its 20 uA pull-up and a quarter of its tap, where the lift to VIN had moved G2 by itself. Attempts, each with the loadstep bench at 5 mA with 2.5 us edges at sf_cold, ss_cold and fs_hot, both supplies, and the supply bench at 2 mA with 100 ns edges at tt, ss_cold, sf_cold and fs_hot, all with the extracted core:

1. The lift to VIN back, with a second switch that ties G2 to G while the rejoin detector sees G2 more than 50 mV above G, after a slower tie ramp (about 30 us): release 146.7 mV at sf_cold, 1.6 V, 174.4 mV at fs_hot, but the supply step cycles again at all four corners (1116 to 1307 mV), and the undershoot at fs_hot, 1.95 V read 252.6 mV.
2. The tie with a 0.1 mA pull-up on G while it is closed: 315.3 mV at sf_cold and 271.9 mV at ss_cold, 1.6 V, and the supply step cycles again at fs_hot (1342.8 mV).
3. The tie with the whole driver tap switched in while it is closed (the tap's current follows the pass current, so it is large at the start of a release): 326.7 mV at sf_cold and 286.0 mV at ss_cold, 1.6 V, and fs_hot cycles again (1324.1 mV).
4. The tie through a transmission gate, with an nmos beside the pmos switches whose gate is high while nocut and tieb are both low, since at the cold corners the pmos switches pass G's 0.6 to 1 V with little overdrive and G2 trailed G by 1 us: 150.1 mV at sf_cold and 222.9 mV at ss_cold, 1.6 V, 173.7 mV at fs_hot, but ss_cold cycles again (1300.7 mV), the tie now closing and opening within each cycle.

The cells hold the tie alone (the supply step settles everywhere; release_overshoot_5ma pending). The four attempts that helped the release brought the cycle back because each lets G2 or G rise past where the loop puts them, and the joining state's margin (31 to 36 deg) then lets the loop cycle. Not tried: a lift of G2 that stops at G, a clamp that cannot overshoot it, and a compensation that holds the loop's margin while the segment is off.

Operating points with the segment hold
--------------------------------------

A sign-off run of revision fbe9c64 (the rejoin detector and the hold, before the tie) noted operating points that converged only by ngspice's transient fallback in the dc bench (tt, 1.6 V, 5 mA, RANGE high), the loop bench (ss_cold and sf_cold with the segment's gate held, 2 mA and 5 mA, 1.6 V; tt, 5 mA, 1.6 V), the supply bench (tt, 5 mA) and the short_loop bench (sf_cold, 1 Ohm), all with RANGE high; revision 6a9a89f converged directly at the same points. With the cells of revision d1fd7be (the tie) six of those points were rerun, and two fell back (dc at tt and loop at ss_cold, 5 mA, 1.6 V); its sign-off run found thirteen points in the dc, loop, psrr and supply benches, two of them with RANGE low. Newton's method starts with every node at 0 V: the gates at VSS pass a fault's current, the limit acts, VLB falls and the hold lifts G2, so the first iterations see another circuit. Without the hold (its gate on VIN) all six converge directly. Attempts, each on the same six points:

1. The hold behind two inverters on VLB: six of six fell back.
2. The hold at 1/4 instead of 1/0.5: four of six.
3. The hold behind 100 kOhm of res_high_po: four of six.
4. VLB's pull-up at 4 um instead of 1 um: four of six.
5. On the dc point's deck alone: itl1 = 1000, gminsteps = 100 and srcsteps = 100 did not converge; a nodeset on VOUT at 1.2 V, or on the gate at 0.8 V, did. Nodesets on VOUT (1.2 V) and node I (0.5 V) in the dc, loop and supply benches then left nine of 390 points of the dc and loop benches at the five corners falling back, some with RANGE low, where none had.

6. The hold switched off with RANGE low (a pmos on SELB in series), where XMLH holds G2 at VIN anyway: the range-low points that had fallen back in the sign-off run of revision d1fd7be (loop bench at ss_cold, 2 mA, both supplies) converge directly, and three of the six points above still fall back. The sign-off run of revision 8b013f9, with attempt 6, still noted thirteen points: ten with RANGE high and three with RANGE low at ss_cold, 2 mA (ground, psrr and noise benches).
7. The hold moved onto the existing weak hold XMLH: ldo_drv brings out vl instead of VLB, an lvt nmos on vl pulls the hold's gate holdg low during a fault (its pull-up XMHU weakened to 0.42/8 so that the nmos wins), and a pmos on holdg keeps the tie open meanwhile, so that every control starts off from Newton's zero first guess: the three RANGE-low points at ss_cold, 2 mA (ground, psrr, noise) converge directly, but four of the six RANGE-high points fall back. Not kept, for lack of a sign-off run of it.

The cells hold attempt 6 without nodesets; the points that fall back are listed as open (pending, operating_points). The figures at those points come from the state that the transient fallback settles to, which the benches then run from. Not tried: a hold driven by a mirror of the limit's excess current rather than from a high-impedance node that Newton's method swings in its first iterations; the range-high points of attempts 6 and 7 fall back in the loop bench with the segment's gate held at VIN (cut = 1), where the rejoin detector's switch also conducts, so the detectors are suspects as well.

Operating point of the limit's cascode
--------------------------------------

With the first replica's cascode (ldo_pass, XMLK) at 4/0.35 and the limit's follower at 28 um, the operating point at sf_cold and ss_cold with 2 mA converged only by ngspice's transient fallback in the dc, noise, psrr, reenable, supply, range and short_loop benches (the CI run of revision a6895f3), which the finding on operating points forbids. Either device at its earlier size (1/0.35, or 20 um) converged directly. The follower at 24 um still fell back. The cascode is now 2/0.35, which converges directly at both cold corners in both ranges; the release after a 100 Ohm overload with RANGE high then reads 1.408 V at sf_cold and 1.326 V at ss_cold (1.329 V and below with 4/0.35), on the pending list.

Oscillation after a fast input edge at 1 to 1.2 mA
--------------------------------------------------

At ss, -20 C and 1.95 V, a power-up with EN tied to VIN and a 1 us ramp, or a 100 ns input step from 1.6 V to 1.95 V at ss_cold, left the output swinging between about 0.8 V and 1.37 V every 113 ns for as long as VIN stayed high, with 1.0 to 1.1 mA of load; at 1.2 mA the power-up took 22.9 us. With RANGE high the same power-up oscillated at 1.2 to 1.4 mA. The power_up and supply rows ran at no load, 10 uA, 500 uA and 2 mA only, so the rows power_up_mid_load and supply_step_mid_load now run these loads. Their first run, on the cells of revision 8ecfbd3 with the extracted core (`signoff sim signoff/ldo.toml powerup --corner ss_cold --at vdd=1.95 --at iload=1m,1.1m,1.2m --at ramp=1u`, and the supply bench at the five corners with 1 mA, 1.1 mA and 1.5 mA and 100 ns edges), read 58.5 us at 1.0 mA with the output still swinging 566 mV at the end of the record, no settling at all at 1.1 mA, 22.9 us at 1.2 mA, and 644.5 mV peak-to-peak 40 to 50 us after the step at 1.1 mA (ss_cold).

The cycle, from the waveform at 1.0 mA: once VOUT has overshot, the amplifier lifts node I, and X rides up with it through Cc, because the follower only sources and its sink (0.5 uA and 1:250 of a pass current that is then near zero) is smaller than the amplifier's pull. The follower starves, the gate rises to 1.19 V and VOUT falls at the load current. The recovery sink's gate falls only at its 1.25 uA pull-down, over about 40 fF and from near VIN to an lvt threshold below X, about 70 ns, by when VOUT has fallen 0.55 V. The sink then pulls X, and node I with it, down at once, the pass device turns fully on, VOUT is back at 1.36 V within 20 ns, and the cycle repeats. The trip was marginal: with the extracted wiring capacitance of the sink's gate (7.4 fF in all) or of the sense node removed, the same runs settled from 0.6 mA to 1.8 mA, and with half of the gate's wiring the oscillation moved to 1.2 mA. X's 48 fF to VSS and its 164 fF to node I beside Cc were not the cause; with either removed it still oscillated.

Attempts, each an ngspice run of the powerup and supply decks that `signoff sim` wrote at ss_cold, with the extracted netlist of the core edited as named (1 us ramp at 1.95 V and 100 ns steps, 0.6 mA to 2 mA), and where named the loop bench at the five corners:

1. The steady pull-down at 1.5 and 2 times its current (XMPD at 3.75 um and 5 um): ends the oscillation from 0.6 mA to 2 mA at ss_cold and from 1 mA to 1.5 mA at the other corners, but the sink's gate then rests within a threshold of X with no load, and the sink conducts up to 90 nA (tt, 1.6 V, at 1.5 times). The phase margin with RANGE high at tt, 1.95 V and 10 uA reads 44.9 deg (row phase_margin_5ma, at least 45), and the margin with no load falls by 11 deg at tt.
2. The same trip level with the mirror widened to keep the gate's level at rest: 1.5 times the pull-down against 1:12 or 1:10, or 1.25 times against 1:8, moves the oscillation to 1.2 mA or 1.3 mA. Against 1:9 it ends it at ss_cold from 0.5 mA to 2 mA and at the other corners from 0.8 mA to 1.5 mA, but phase_margin_5ma reads 42.8 deg at tt, 1.6 V and 10 uA, and the margin with no load falls by 12 deg at 1.6 V.
3. A pull-down from the buffer's tap (1:8 of the tap's diode): the tap falls with the pass current as the pass device turns off, so the pull-down is gone when it is needed, and 1.1 mA and 1.2 mA still oscillate.
4. The buffer's tap onto X at 1:2: ends it at 1 mA to 1.2 mA, but the ratio scales the path from the gate through the tap to X, which cost the locked margin at ff_hot and 10 uA in attempt 6 of Relaxation oscillation after a fast supply step.
5. A weaker sink (XMK at 1 um or 2 um) or a 1:4 mirror: still oscillating, or moved to 1.2 mA.
6. Half of the pull-down boosted through a capacitor from X (50 fF or 100 fF, with an ideal 2 MOhm bias): ends it, but the capacitor loads X, and phase_margin_supply reads 44.8 deg at ss_cold, 1.95 V and 2 mA.
7. A pull-down boosted by the rate at which VOUT falls (200 fF into the source of a common-gate device): worse: 1.0 mA and 1.1 mA still oscillate, and the power-up at 1.2 mA and 1.3 mA settles only after 13.3 us and 8.8 us.
8. Half of the pull-down boosted through a capacitor from the sense node, which rises as the follower starves (50 fF, ideal 2 MOhm bias): ends it with no phase margin lost; 1 MOhm still holds and 500 kOhm lets the oscillation through.

The cells hold attempt 8 in drawn form. The steady pull-down is gone, and the whole pull-down is a mirror (1.4/1) of a diode (0.42/8) on nbp, which a narrow, long pfet (0.42/18) feeds with 35 nA to 55 nA from PB, so that nbp sits 0.55 MOhm to 1.2 MOhm from ground; a cap_mim_m3_1 of 8 by 8 um over the buffer couples the sense node to nbp. With no load the pull-down rests at 0.48 uA (ff_hot, 1.6 V) to 0.87 uA (ss_cold, 1.95 V), against 0.83 uA to 1.06 uA for the steady one, and the sink draws 4 pA at rest at ss_cold and 1.6 V, against 8 pA before (operating points of the extracted netlist at the five corners). Two drawn versions came first. A 0.5 uA steady half beside a 1.5/2 mirror settled RANGE low, but RANGE high still oscillated at 1.0 mA to 1.3 mA on the power-up above. The boosted pull-down alone at 1.6/1 settled both ranges, but in the whole sign-off run the power-up with no load and a 10 us ramp took 20.9 us at ss_cold (row power_up, at most 20 us; 18.6 us with the earlier cells), with node I wound 50 mV further (1.49 V against 1.44 V) while VOUT fell back from its overshoot, and the sink tripping later. At 1.4/1 it reads 18.9 us. In the whole sign-off run of these cells (revision 99516dc, `make check` in the working tree, started 2026-12-26 19:45 UTC, extracted core), rows power_up_mid_load and supply_step_mid_load hold (0.84 us at most, and 0 mV), the lowest output after a 100 ns input step is at least 1.199 V from 1 mA to 1.5 mA and 1.180 V at 2 mA, the worst power-up stays at tt with no load and a 1 us ramp (19.5 us, 19.2 us before), and the locked margin reads 47.1 deg, phase_margin_supply 45.3 deg, the ground current at 2 mA 117.8 uA and the quiescent current 16.31 uA at tt. One point of phase_margin_5ma, tt, 1.6 V, 5 mA, RANGE high, reads 44.2 deg (57.8 deg before, at least 45); its operating point converges only by ngspice's transient fallback there, before and now, so the figure is not trusted either way, and the row stands on the pending list. Not tried: a bias resistor in place of the diode, whose 1 MOhm would take about 500 squares of res_xhigh_po.

Power-up with no load at tt, -20 C and 1.95 V
---------------------------------------------

With EN tied to VIN, no load and a 1 us ramp to 1.95 V at tt and -20 C, with typical resistors and capacitors, the output took 20.22 us to come within 2% (limit 20 us), where the cells of revision 8ecfbd3 took 19.80 us. The locked corners run tt only at 1.8 V and 27 C, so the row power_up_tt_cold now runs this point. Its first run, on the cells of revision d2df96f with the extracted core (`signoff sim signoff/ldo.toml powerup --corner tt --at temp=-20 --at vdd=1.95 --at iload=0 --at ramp=1u`), read 20.22 us; at 1.95 V and tt the same deck read 21.7 us at 27 C and at 85 C.

The cause, from the waveforms of that run: VOUT follows VIN through the ramp and peaks at 1.772 V at 2.3 us. With no load it then falls back only at the divider current over the output capacitance, about 35 mV/us, while node I and the gate sit at VIN. Node I leaves the rail only as VOUT passes 1.2 V, near 16 us, and the amplifier, whose tail at no load is its standing 1.5 uA, needs about 130 mV of error before it brings node I down the 0.75 V to where the pass device conducts, so VOUT dips to 1.08 V and re-enters the band at 21.7 us. The boosted pull-down of the recovery sink raised the peak from 1.750 V: after the ramp the sink holds X while the amplifier lifts node I, so Cc loads node I and the pass device turns off later. With the sink removed from the same deck the peak is 1.737 V and the figure 18.4 us; the pull-down's capacitor at 72 fF, its mirror at 1.2/1 and the sink at 1 um to 3 um wide each move it by at most 0.1 us.

Attempts, each an ngspice run of the powerup deck of that run with the extracted netlist edited as named, and the loop bench (`signoff sim signoff/ldo.toml loop --at iload=10u,50u`, five corners, both supplies and ranges) where named:

1. The amplifier's standing tail at 1.75 uA (XMT 7/2): 19.56 us, but phase_margin_5ma reads 44.5 deg at ff_hot, 1.6 V and 10 uA (at least 45; 45.2 deg before).
2. The standing tail at 2 uA (XMT 8/2): 18.84 us, peak 1.738 V, but the locked phase margin reads 44.96 deg at fs_hot and 50 uA.
3. The divider from 4 uA to 4.5 uA (segments of 46.2 um instead of 52 um), which speeds the fall from the overshoot: 18.43 us, and at 1.95 V and tt 19.68 us at 27 C and 19.60 us at 85 C.

A clamp of node I does not serve: an ideal one at VIN less 0.35 V or 0.5 V gave 18.9 us and 18.1 us, but with no load node I regulates within 0.1 V of VIN at ff and fs, 85 C and 1.95 V (1.855 V and 1.895 V), so no fixed level fits every corner. A larger divider settles faster (17.8 us at 4.7 uA, 17.5 us at 4.8 uA), but which operating points converge only by ngspice's transient fallback moves with it: the whole sign-off run at 4.7 uA (`make check` in the working tree) had fifteen such points, eleven of them at ss_cold, against eight at 4 uA, and at 4.8 uA the loop bench's point at sf_cold, 1.95 V, 2 mA with RANGE high fell back onto a false state with VOUT at 0.44 V and the limit acting. Every deck of that run except the line bench, cut after its first analysis and rerun with 4.5 uA, fell back at seven points, the seven that the whole run of the cells below then showed.

The cells hold attempt 3. In the whole sign-off run of these cells (revision 78d6363, `.ci/run` in a clean clone, started 2026-12-27 00:35 UTC, extracted core), power_up_tt_cold reads 18.43 us, the worst of power_up 17.79 us (tt, no load, 1 us ramp; 19.54 us before), and power_up_mid_load and the supply rows with 100 ns edges hold as before. The divider costs 0.52 uA of quiescent current at tt (16.83 uA) and brings iq_5ma to 29.08 uA at ff_hot and the ground current at 2 mA to 118.39 uA there (limits 30 uA and 120 uA). The locked phase margin reads 47.1 deg, phase_margin_supply 45.2 deg, phase_margin_5ma 45.6 deg, and the no-load margin 37.7 deg at sf_cold, 1.95 V (36.3 deg before, still unmet). The unloaded output at fs_hot, 1.95 V falls from 1.2175 V to 1.2142 V. The crossings were not run again, so the power-up at their 1.95 V points is not known for these cells.
