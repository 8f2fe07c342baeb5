Design review
=============

The architecture (Architecture of the capless 1.2 V regulator) was reviewed against the specification before the first circuit, and again in a second reading (cases 8 and 9). The changes that the first circuits made to it were reviewed in the same way by hand, without simulation (cases 11 to 16). The drawn core was reviewed afresh with simulations at the worst corners (cases 25 to 28). Cases 29 to 37 carry the findings of the reviews of the finished specification and of the plan for recovery, and cases 38 to 42 come from a review of the recovery sink and the current limit by simulation on the schematic. Cases 43 to 47 carry the findings of the review of the plan for the 5 mA range, cases 48 to 50 come from a review of the 5 mA range by simulation, cases 51 and 52 from the work on the relaxation after a supply step with RANGE high, case 53 from the range sweep, case 54 from a reading of the documents against the runs, case 55 from runs at loads between the rated ones, and case 56 from a power-up at a supply and temperature that the locked corners do not pair. Each failing case below names the bench and row that cover it and, where a figure exists, the worst figure of the whole sign-off run on the schematic (tt, ss_cold and ff_hot).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The gate-drive window does not close over corners. At ss, -20 C, 1.6 V and 2 mA the pass gate must fall to about 0.6 V, and at ff, 85 C, 1.95 V and light load it must rise to about 1.8 V. A five-transistor amplifier with a pfet_01v8 follower misses by about 0.7 V.
     - high
     - Current-mirror amplifier, so node I swings to VIN less 0.1 V. Wide pfet_01v8_lvt follower with its well on its gate. Pass device of 2400 um at L = 0.18 um. Node I now spans 0.24 V (ss_cold, 1.6 V, 2 mA) to 1.87 V (ff_hot, no load).
     - dc bench, rows dropout, regulation_corners and regulation_light, with node_i_v, gate_v and tail_headroom_v printed at every corner. Worst output 1.1983 V at ss_cold, 1.6 V, 2 mA.
   * - 2
     - Phase margin at 10 uA is 15 to 40 degrees: the output pole lies below the crossover and the follower pole sits at 2 to 6 MHz.
     - high
     - Buffer sink of a 0.25 uA floor plus a 1:250 load replica. Follower with 4 uA standing and a 1:25 replica. Cc of 3.6 pF, standing tail of 1.25 uA, lead capacitor across the upper divider leg.
     - loop bench, row phase_margin at 10 uA, 50 uA, 200 uA, 1 mA and 2 mA. Worst 46.1 deg at ff_hot and 10 uA. The no-load case, run beside it with the loop bench at iload = 0, gives 37.0 deg (tt), 37.4 deg (ss_cold) and 61.5 deg (ff_hot). It is below 45 deg and stands in signoff/pending as no_load_margin.
   * - 3
     - At 2 mA the buffer and follower poles sit on the inner loop's crossover, 11 to 43 degrees.
     - high
     - Load-tracking buffer sink and follower replica. The loop is broken at the gate, as the plan is written.
     - loop bench at 1 mA and 2 mA, row phase_margin (worst 46.7 deg at ss_cold and 2 mA). step bench, rows undershoot and settling (worst 232.8 mV, settled below 0.001 mV).
   * - 4
     - PSRR at 1 kHz was budgeted on the loop gain. With the gate referred to ground the rejection is about beta A1, 32 to 37 dB.
     - high
     - Output mirrors at L = 4 um in weak inversion, so A1 holds with node I low. Node I kept above 0.24 V at ss_cold, 1.6 V and 2 mA. Load-tracking tail for 100 kHz.
     - psrr bench at 2 mA, rows psrr_1k and psrr_100k. Worst 43.8 dB and 20.4 dB, both at ss_cold.
   * - 5
     - The input pair was sized two ways, and at the weak-inversion size the tail node leaves 80 mV for the tail source at ss_cold.
     - medium
     - At L = 1 um the tail would have 10 mV. The pair is now L = 0.25 um, W = 400 um a side, with the same gate area.
     - dc bench, tail_headroom_v printed at every corner (0.20 V at ss_cold, 1.6 V, 2 mA). loop and psrr benches.
   * - 6
     - A fixed second-order model cannot meet 20% on undershoot.
     - medium
     - The model (model/ldo.sv) tabulates pass current against gate voltage and node I against gate voltage at 12 uA, 200 uA and 2 mA from block benches at the same corner, couples VOUT into node I at unity and limits the amplifier current by a tanh of its error, scaled with the adaptive tail. A first cut that used the buffer's small-signal coupling of 0.80 read 24.5% (design failure notes, Model undershoot and dropout).
     - model bench, row model_agreement: 1.5% at tt (221.5 mV against 218.1 mV). At the other corners the rows model_undershoot and undershoot of the same run differ by 0.9% to 4.4%. make model-test checks the model against the transistor figures of the same run.
   * - 7
     - A settling figure read at one instant passes whenever a ringing output happens to cross its final value there.
     - low
     - settle_mv is the largest distance from the final value over 10 us after the step start to the end of a run of at least 40 us, with the final value from the last 2 us.
     - step bench, row settling. Tests step-ring-first and step-ring-last in tests/test_measure.tcl.
   * - 8
     - With no load at ff, 85 C and 1.95 V the pass device carries only the divider current, and the driver cannot turn it down. VOUT climbs while every locked row passes, since corner regulation is judged at 1 mA.
     - high
     - Pass device at L = 0.18 um and a follower with its well on its gate. VOUT is 1.2154 V there. A first cut read 1.2635 V.
     - Project row regulation_light in signoff/ldo.toml (dc bench at no load and 10 uA, every corner).
   * - 9
     - The crossings never set passives against transistors. PSRR at 100 kHz is worst with high Cc and fast hot transistors, and undershoot with slow transistors and low output capacitance, but the locked corners pair ss with high and ff with low capacitors.
     - medium
     - Not built yet. The crossings must include ss, -20 C with low capacitors and ff, 85 C with high capacitors, each with both resistor extremes, and run the psrr and step benches there. The 20.4 dB at ss_cold leaves little room for such a case.
     - crossings, listed in signoff/pending.
   * - 10
     - The mismatch row was read as running at every corner.
     - none
     - Not a fault. signoff runs a row with samples at the typical corner only, and the locked row says so.
     - dc bench, row mismatch, 30 samples at tt: 1.1931 to 1.2061 V.
   * - 11
     - The kit's generator draws cap_mim_m3_1 no larger than 30 um a side and cuts a larger size down without an error, so a 42 um Cc would be drawn at about 1.8 pF. The same limit holds for the 100 pF output capacitor.
     - high
     - Cc is four tiles of 21 um (3.58 pF), the same in the schematic and the layout to come. The output capacitor is not drawn, and its tiling is part of the drawn work.
     - layout/ldo_core.tcl draws the four tiles beside node I; signoff run signoff/ldo_core.toml: drc (Magic and KLayout), lvs (netgen) and pex pass, so the drawn Cc matches the schematic's four 21 um devices.
   * - 12
     - In shutdown the buffer output X is kicked above VIN through Cc and left floating, so the next enable starts from another state than a start-up from rest.
     - medium
     - Confirmed on the schematic: with EN low for 2 us at 2 mA, VOUT oscillated between 0 and 1.7 V at tt and ff_hot. An NMOS switch holds X at VSS in shutdown.
     - reenable bench, project rows restart_overshoot (26.4 mV at most) and restart_regulation (1.1983 to 1.2066 V).
   * - 13
     - The headroom of node I at ss_cold, 1.6 V and 2 mA rests on the forward-biased well of the follower, a region where the lvt model is not characterised. With the well on its source node I was 0.13 V.
     - medium
     - No fix yet. The margin above the floor of the NMOS output device is about 70 mV. The dc bench prints node I at every corner. No silicon data on that junction is at hand.
     - dc bench, node_i_v at ss_cold (0.24 V). The crossings will repeat it at ss, -20 C and 1.95 V.
   * - 14
     - The 46.1 deg at ff_hot and 10 uA leaves little room for the extracted core, where the bottom plate of Cc adds about 30 fF at X and wiring adds to the poles of the L = 4 um mirrors.
     - medium
     - The extracted core missed: 42.3 deg at fs_hot, 1.95 V and 50 uA. The buffer's floor went from 0.25 uA to 0.5 uA (design failure notes, Phase margin on the extracted core).
     - loop bench with the extracted core, locked row phase_margin: worst 45.97 deg at ss_cold and 2 mA; 46.2 deg at ff_hot and 10 uA (signoff run signoff/ldo.toml).
   * - 15
     - At ff_hot with no load the PMOS output mirror leaves saturation (node I at 1.87 V with VIN at 1.95 V), which lowers the local gain and lifts VOUT by a few millivolts.
     - low
     - No fix. The output there is 1.2154 V, inside the row.
     - Project row regulation_light at ff_hot and no load.
   * - 16
     - At ss_cold and 2 mA the tail replica has 0.2 V across it, against 0.4 V on the pass device, so it runs in triode and the tail current comes out lower than 1:333 gives.
     - low
     - No fix. Its effect is inside the psrr figure, which is met with 0.4 dB to spare at 100 kHz.
     - psrr bench at ss_cold, row psrr_100k (20.4 dB).
   * - 17
     - Review of the first circuits, finding 8. Supply rejection at sf, -20 C, 1.6 V, resistors and capacitors high, 2 mA: psrr_1k 34.5 dB, psrr_100k 19.2 dB on the schematic, with node I at 0.172 V on the slow NMOS output sink.
     - high
     - psrr_100k met: the tail tap went from 1:333 to 1:250, which lifts gm1 at 2 mA, with the replica source resistor at L = 1.0 um to hold the phase margin. psrr_1k not met: the follower went from 200 um to 400 um, which lifts node I by about 30 mV at sf_cold and psrr_1k by 4 dB; wider followers raise the no-load output at fs_hot past 1.23 V. Nine attempts are listed with their figures in the design failure notes (Supply rejection at sf_cold). psrr_1k and core_gain stay in signoff/pending with their best figures.
     - psrr bench at sf_cold and 2 mA, rows psrr_1k and psrr_100k: 36.5 dB and 20.4 dB with the extracted core (signoff run signoff/ldo.toml); every crossing meets both (make crossings). dc bench: node_i_v 0.188 V, gate_v 0.587 V there. ldo_core.toml, row core_gain: 44.7 dB at fs_hot.
   * - 18
     - Review of the first circuits, finding 9. Phase margin 44.2 deg at fs, 85 C, 1.95 V, capacitors low, 50 uA.
     - high
     - The divider went to 4 uA, and the buffer's sink floor to 0.5 uA (XMF at L = 2 um), after the extracted core read 42.3 deg there with the floor of 0.25 uA.
     - loop bench, locked row phase_margin at the five corners with the extracted core: worst 46.16 deg at ff_hot and 10 uA; 47.4 deg at fs_hot, 1.95 V and 50 uA (signoff run signoff/ldo.toml).
   * - 19
     - Review of the first circuits, finding 10. Output 1.2467 V at fs_hot with no load, the gate stopping at VIN less 0.19 V.
     - high
     - The divider draws 4.5 uA, more than the pass device leaks with the gate at VIN less 0.22 V. No standing load was added.
     - dc bench, project row regulation_light at no load and 10 uA, every corner: worst 1.2142 V at fs_hot with the extracted core (revision 78d6363); 1.2116 V at the worst crossing, on earlier cells.
   * - 20
     - Review of the first circuits, finding 11. Phase margin at the other supply (44.1 deg at ss, -20 C, 1.95 V, 2 mA) and at no load (33.7 to 37 deg).
     - high
     - Rows added. The 2 mA margin at 1.95 V is set by the driver's follower pole: the driver replica's source resistor went from L = 2.5 um to 1.0 um, which lets the follower carry more current at full load, and the driver pull-up from 4 uA to 7 uA; phase_margin_supply is met. The no-load margin is not: the light-load knobs (buffer floor, buffer tap, driver pull-up) move it and the low-load margins against each other; twelve variants are listed in the design failure notes (Phase margin on the extracted core), and no_load_margin stays in signoff/pending.
     - loop bench, project rows phase_margin_supply (46.2 deg at ff_hot, 1.95 V, 10 uA; 46.5 deg at ss_cold, 1.95 V, 2 mA) and no_load_margin (36.8 deg at sf_cold, 1.95 V), extracted core. The schematic gives 46.9 and 36.9 deg (signoff sim signoff/ldo.toml loop --schematic). At the crossings: 45.2 deg and 35.9 deg (make crossings).
   * - 21
     - Review of the first circuits, finding 12. Undershoot 246.8 mV at ss, 85 C, 1.6 V, capacitors low, with 3 mV to spare before extraction.
     - medium
     - Row added. The three buffer variants that held it missed the locked phase margin (design failure notes, Undershoot at 1.6 V); the driver pull-up at 7 uA with the shorter replica source resistor meets both at the five corners. At two crossings, ss and sf at 85 C and 1.6 V, it reads 254.8 and 251.6 mV; three attempts are in the design failure notes (Undershoot at the crossings), and the row is pending there.
     - step bench, locked row undershoot (238.4 mV at fs_hot) and project row undershoot_supply (245.7 mV at fs_hot, 1.6 V), extracted core; make crossings, 254.8 mV at x_ss_hot_lo_rhigh_clow.
   * - 22
     - Review of the first circuits, finding 13. psrr_100k at 10 uA is 7.4 to 10 dB, since the adaptive tail leaves gm1 at its standing value there.
     - medium
     - None required by a row. The datasheet plots PSRR against frequency at 10 uA, 200 uA and 2 mA.
     - psrr bench at 10 uA, 200 uA and 2 mA at tt (make plots), in the datasheet's typical curves.
   * - 23
     - Review of the first circuits, finding 14. The follower's well sits on node I, forward-biased by 0.37 V at ss_cold and 2 mA.
     - low
     - Kept on node I; its junction current is printed and held. The kit's model gives the junction only; the vertical PNP under it is not modelled, so the figure is a lower bound.
     - dc bench, well_a, follower_a and well_pct at every corner, both supplies, no load and 2 mA; project row follower_well (at most 1%): worst 0.0002% (fs_hot, 1.95 V, no load, reverse bias), 6.7 pA against 49 uA at sf_cold and 2 mA.
   * - 24
     - A stronger tail replica (attempt 4 for finding 8, replica source resistor at L = 10 um) latched the regulator at fs_hot and 2 mA with VOUT at VIN.
     - medium
     - The attempt 4 cells are not kept: the driver replica's source resistor is L = 1.0 um. The tail replica is now 1:250 (from 1:333), not the 1:250 of attempt 4 together with its other changes. The latch was not analysed further; the suspected loop is the tail replica, whose current rises as the gate falls.
     - dc and reenable benches at fs_hot with the cells in this revision (no latch: 1.2027 V at fs_hot, 2 mA and 1.6 V, row dropout; 1.2027 V 33 to 38 us after a restart at 2 mA, row restart_regulation; the same rows hold at the 24 crossings). No row searches for a second operating point.
   * - 25
     - Review of the drawn core, and finding 15 of the review of the finished specification. A supply step from 1.6 V to 1.95 V with 100 ns edges at 500 uA or 2 mA starts a relaxation oscillation that outlives the step at every corner, up to 2113 mV peak-to-peak (tt, 2 mA). X can't follow VOUT down while the amplifier pushes node I up, because its sink is 0.5 uA plus a share of a pass current that has gone to zero.
     - high
     - The buffer's recovery sink: a sense half of the follower drives a diode and a 1:8 mirror against 1 uA, which holds the gate of an lvt sink on X high while the follower conducts and drops it once the follower starves, so X follows VOUT down. Nineteen attempts are in the design failure notes (Relaxation oscillation after a fast supply step). The sink draws below 1 pA at rest, and the sizing holds with 40 fF added on its gate node (schematic).
     - supply bench, rows supply_step and supply_step_return at 10 uA, 500 uA and 2 mA with 100 ns and 1 us edges: 0 mV at every corner, extracted core (signoff run signoff/ldo.toml); supply_step_overshoot (stretch) up to 609 mV at fs_hot, 100 ns, 2 mA. doc/supply.png shows the step at tt and 2 mA.
   * - 26
     - Review of the drawn core. Power-up with EN tied to VIN through 1 kOhm and a 1 us input ramp never settles at 2 mA at ff_hot and fs_hot (2082 mV peak-to-peak at the end of a 150 us run), and overshoots to 1.94 V at 10 uA.
     - high
     - The cause and fix of case 25.
     - powerup bench, row power_up with 1 us, 10 us and 100 us ramps at 10 uA and 2 mA: worst 8.6 us (ss_cold, 10 uA, 10 us ramp), extracted core; power_up_overshoot (stretch) up to 674 mV at fs_hot, 10 uA, 1 us ramp.
   * - 27
     - Review of the drawn core. The locked undershoot starts at 10 uA; from no load to 2 mA in 1 us it reads 271 to 335 mV (fs_hot, 1.95 V), since the gate starts higher and the three taps sit at their floors.
     - medium
     - None. Raising the light-load floors costs quiescent current against the 15 uA goal and the light-load phase margins (design failure notes, Phase margin on the extracted core). The datasheet gives the undershoot from no load beside the 10 uA figure, so the integrator can keep a standing load of 10 uA.
     - step bench with ilow = 0, row undershoot_no_load (stretch), at both supplies, extracted core.
   * - 28
     - Review of the drawn core. With EN low the lvt follower leaks from the pulled-up gate to ground: 44.8 uA at fs_hot, three times the running quiescent current, and VOUT sits at 0.15 V.
     - medium
     - An nfet in the follower's drain, gated by EN (design failure notes, Shutdown leakage through the follower). The pass device's own leakage into the divider leaves 78.6 mV at ff_hot with no load.
     - shutdown bench, row shutdown_current (at most 5 uA): worst 1.34 uA at ff_hot, of which 1 uA is the bench's bias current; shutdown_output (stretch).
   * - 29
     - Review of the finished specification, finding 16. No current limit: a 1 Ohm short at 10 uA draws 25 mA (sf_cold) to 282 mA (ff_hot) from VIN, and on release the output overshoots to 1.40 to 2.23 V.
     - high
     - A limit on a 1:320 replica of the pass device whose drain a cascode from FB holds near VOUT. Its excess over a 5 uA reference charges a 1 pF node that drives a follower onto node I. Nine attempts are in the design failure notes (Current limit). The limit adds 0.03 uA to the quiescent current.
     - short bench, 1 Ohm and 100 Ohm for 20 us at 10 uA, rows short_current_max and short_current_min (4.38 to 6.76 mA), short_release_peak (1.291 V at fs_hot), short_release_settle (1.43 us), short_ringing; short_loop bench, row short_limit_margin (62.8 deg at ss_cold, 1 Ohm), extracted core.
   * - 30
     - Review of the finished specification, finding 17. psrr_1k 36.4 dB at sf_cold, 2 mA: node I at 0.19 V leaves the amplifier's NMOS output sink out of saturation.
     - high
     - The amplifier's loads and output sinks are self-cascodes (32/1 over 8/2), the follower is 500 um and the driver replica's source resistor 620 Ohm (design failure notes, Supply rejection at sf_cold, attempts 10 to 14). A 48/1 upper device gave 1.5 dB more but 253.7 mV of undershoot at fs_hot, 1.6 V.
     - psrr bench at 2 mA, rows psrr_1k (41.5 dB at sf_cold) and psrr_100k (20.7 dB at sf_cold), extracted core.
   * - 31
     - Review of the finished specification, finding 18. The dropout of 311 mV at sf_cold is set by the gate's floor, not the pass device.
     - medium
     - No change of its own. The self-cascode sink lets node I sit at the same 0.19 V with more gain; the dropout is 315.5 mV.
     - line bench, row dropout_voltage (315.5 mV at sf_cold); dc bench, row dropout (1.1989 V at sf_cold), extracted core.
   * - 32
     - Review of the finished specification, finding 19. PSRR at 2 mA falls below 0 dB from about 1.5 MHz (tt).
     - medium
     - None required by a row. The datasheet's PSRR curve shows it at 10 uA, 200 uA and 2 mA.
     - psrr bench in make plots (doc/psrr.png).
   * - 33
     - Review of the finished specification, finding 20. Operating points that converge only by ngspice's transient fallback.
     - low
     - With the new cells the psrr and noise benches converge directly. The load and line sweeps fell back at a few points at sf_cold and ss_cold with the extracted core and landed off the regulating solution (1.297 V at 1.12 mA). They now give each point 500 Newton iterations.
     - signoff's note on the whole run, which names no bench, and the run logs of every bench (no transient operating point).
   * - 34
     - Review of the finished specification, finding 21. A load step of 10 uA to 2 mA in 100 ns undershoots by 371 to 724 mV.
     - informative
     - None required. The recovery is held, and the undershoot is printed.
     - loadstep bench with 100 ns edges, row load_edge_settling (0.02 mV, both edges, every corner), load_edge_undershoot (stretch, whose figures are withdrawn because the bench's 20 ns step reads the dip too shallow) and load_edge_overshoot (stretch, 193 to 232 mV), extracted core.
   * - 35
     - Review of the finished specification, finding 22. The planted patch pass_quarter_fingers said that the pass device is drawn, while it edits the schematic.
     - low
     - Its first lines now say that it edits the schematic of the pass device.
     - Reading of tests/faults/pass_quarter_fingers.patch.
   * - 36
     - Review of the plan for recovery, finding 26. A 100 us power-up ramp can't settle in 20 us counted from EN.
     - medium
     - A 100 us ramp is counted from the end of the ramp, the shorter ones from EN's rise (powerup bench's start column).
     - powerup bench, row power_up with ramp = 100u: 0 us at every corner and load, extracted core; test startup-reference in tests/test_measure.tcl.
   * - 37
     - Review of the plan for recovery, finding 27. core_gain held node I at 0.3 V against 46 dB, which does not guard psrr_1k at sf_cold's 0.19 V.
     - medium
     - The row now holds node I at 0.188 V, the lowest 2 mA level over the five corners, and asks 48 dB. It reads 44.3 dB at ss_cold and 36.2 dB at fs_hot: at 85 C, 0.188 V is six thermal voltages and no stacked sink stays saturated there, while in the regulator node I sits above 1 V at the hot corners. Pending.
     - ldo_core.toml, row core_gain, extracted core (signoff run signoff/ldo_core.toml).
   * - 38
     - Review of the recovery. The supply bench's maximum time step of 20 ns can't resolve a 14 MHz cycle. With 1 ns, a 100 ns supply step at 2 mA kept the schematic of the cells before the self-cascode change at 32/1 and the 8 uA pull-up in a 745 mV oscillation at sf_cold and ss_cold: the pass device turns off, the sink drags X and node I down, the pass device conducts 24 mA, and the cycle repeats.
     - high
     - The supply and powerup benches now run with a 1 ns maximum step. With the final cells (amplifier at 32/1, 8 uA pull-up) and the extracted core every supply step and power-up settles at the five corners: supply_step and supply_step_return 0 mV at all 30 points, power_up at most 8.6 us. The final cells were not rerun on the schematic at the cold corners with the finer step.
     - supply bench, rows supply_step and supply_step_return; powerup bench, row power_up, 1 ns maximum step, extracted core.
   * - 39
     - Review of the recovery. A hard short of 30 to 150 ns at 10 uA sends VOUT to VIN on release (1.94 to 1.95 V at every corner), since the pass device conducts up to 186 mA before the limit's node has charged, and the current from VIN peaks at 24 to 245 mA in the first 0.2 us of any short.
     - medium
     - Not mended. The limit's 1 pF node sets its delay; faults of 300 ns and longer release at or below 1.294 V.
     - short bench with a 100 ns fault through 1 Ohm, stretch row short_pulse_release_peak. Schematic cells with the extracted core, before any fix: 1.218 V (sf_cold) to 1.949 V (fs_hot).
   * - 40
     - Review of the recovery. A rated load step 2 us after a 100 ns supply step leaves the output at 0.66 V (tt) to 0.91 V (fs_hot), because the supply step winds node I up and turns the pass device off.
     - medium
     - Not mended. The recovery sink acts on a fast fall of VOUT relative to X, not on node I wound up. The analysis and one attempt are in the design failure notes (Output through a fast supply edge).
     - supply bench with istep = 2 mA, stretch row supply_step_load_lowest; the extremes of every step in the stretch rows supply_step_lowest, supply_step_highest, supply_return_lowest and supply_return_highest.
   * - 41
     - Review of the recovery. Release from a 300 Ohm overload at ss_cold and sf_cold peaks at 1.44 V, since 4.2 mA at 1.2 V does not reach the limit, and the release is an unregulated load dump.
     - low
     - Not mended. The release rows judge 1 Ohm and 100 Ohm.
     - short bench at 300 Ohm, stretch row overload_release_peak. Schematic cells with the extracted core: 1.382 V (ff_hot) to 1.435 V (ss_cold).
   * - 42
     - Review of the recovery. Power-up at no load with a 10 us ramp settles in 20.6 us at sf_cold (19.1 us at ss_cold), after node I winds up on a 1.4 V overshoot.
     - low
     - None needed once the powerup bench resolves the ramp (1 ns maximum step, then 2 ns): at no load it reads at most 18.6 us (tt, 1 us ramp; 18.2 us at sf_cold with the 10 us ramp), schematic cells with the extracted core, revision 5554ffc.
     - powerup bench, row power_up, which now includes no load at every corner and ramp.
   * - 43
     - Review of the plan for the 5 mA range, finding 28. One follower fed by both segments' driver taps carries about 103 uA at sf_cold, 1.6 V and 5 mA, and node I falls to about 0.14 V, where psrr_1k read 25 to 34.5 dB in earlier cells.
     - high
     - The driver has no second section. The second segment's gate follows G through a 13 MOhm link, so the loop sees one segment at its crossover, and three quarters of the first segment's driver tap are switched out with RANGE high, so the follower carries less at 5 mA than at 2 mA. A first cut with a 1500 um follower section on an undegenerated 1:20 tap left node I at 0.159 V and psrr_1k at 26.8 dB (design failure notes, Supply rejection and unloaded output in the 5 mA range).
     - dc bench at 1.6 V and 5 mA with RANGE high, row dropout_5ma, node_i_v printed (0.189 V at sf_cold); psrr bench at 5 mA, rows psrr_1k_5ma and psrr_100k_5ma.
   * - 44
     - Review of the plan for the 5 mA range, finding 29. With both segments on one gate the inner crossover rises about 2.4 times at 5 mA, while the follower's pole stays where it was, about 26 deg where 2 mA reads 46 deg.
     - high
     - At the crossover the loop sees one segment's gate and gm, since the link's corner lies near 3 kHz, so the crossover moves only about 1.1 times from 2 mA and the follower needs no added section (Frequency plan, 5 mA range).
     - loop bench with RANGE high from 10 uA to 5 mA at both supplies, row phase_margin_5ma.
   * - 45
     - Review of the plan for the 5 mA range, finding 30. Twice the gate capacitance on the same 7 uA pull-up adds 14 to 19 mV of undershoot at fs_hot on the 10 uA to 5 mA step.
     - high
     - The standing pull-up gains 12 uA with RANGE high (20 uA in all), switched by SEL. At the crossover only one segment's gate loads the driver.
     - loadstep bench with RANGE high, 10 uA to 5 mA with 2.5 us edges, rows undershoot_5ma, settling_5ma and release_overshoot_5ma; quiescent current with RANGE high, row iq_5ma.
   * - 46
     - Review of the plan for the 5 mA range, finding 31. With two segments the unloaded output rises at fs_hot, 1.95 V, since the gate stops at VIN less 0.22 V whatever the pass width (1.34 V in a 4800 um attempt; 1.299 V in the first cut of the range).
     - high
     - The 12 uA added pull-up lifts the gate's stop, and the leakage of every device on G2 is held far below 1 nA, since 1 nA stands G2 13 mV above G through the link. The output at no load reads at most 1.2184 V (fs_hot, 1.95 V) on the schematic cells with the extracted core.
     - dc bench with RANGE high at no load to 5 mA, row regulation_5ma.
   * - 47
     - Review of the plan for the 5 mA range, finding 32. A plain replica cannot hold the limit between 6 and 15 mA, since a segment's current at a fixed gate grows 2.4 to 3 times from 0.4 V to 1.6 V across it.
     - medium
     - The replica's drain is held near VOUT by a cascode from FB, as in the 2 mA range, and the second segment has a replica of its own on G2 at the same ratio, with the limit's threshold doubled by SEL.
     - short bench with RANGE high at 1 Ohm and 100 Ohm, rows short_current_max_5ma and short_current_min_5ma; short_loop bench, row short_limit_margin_5ma.
   * - 48
     - Review of the 5 mA range. RANGE falling after the second segment has joined drops the output 76 mV (sf_cold, 1.95 V, 1 mA) to 130 mV (fs_hot, 1.95 V, 2 mA), since the segment's gate was pulled to VIN within 100 ns and its half of the load moved to the first segment as a 10 ns step. The range bench had held RANGE high for 40 us, less than the link's time constant, so the segment was only half joined when it left.
     - high
     - The segment's gate is now released on leaving by a weak hold (1/4) whose gate falls at about 0.19 uA on 1 pF, and the release detector's reset follows the same slow node, so the segment's current fades over some microseconds while the loop takes it up. The range bench holds RANGE high for 300 us. Attempts are in the design failure notes (Leaving the 5 mA range).
     - range bench at 1 mA and 2 mA, rows range_exit_peak and range_exit_settle.
   * - 49
     - Review of the 5 mA range. While the second segment joins (about 80 us after EN or RANGE rises) or after its release detector has cut it, the first segment carries the load with three quarters of the driver tap already switched out, and the phase margin reads 31.4 deg at ss_cold, 1.95 V and 5 mA (33.9 deg at 2 mA), with the segment's gate held at VIN.
     - high
     - Shortened, not mended. A rejoin detector in ldo_pass puts about 1 MOhm beside the link while G2 stands more than about 50 mV above G, so the state lasts about 15 us after RANGE rises or a cut (tt, 2 mA) instead of about 80 us, and the release detector ties G2 to G rather than lifting it to VIN, so a 100 ns supply step at 2 mA no longer leaves the segment off and the output settles at the five corners with the extracted core (row supply_step_5ma, met). The margin in the state is unchanged: the tap switched back in with the join state gave 37.5 deg at 5 mA and cost 12 mV of the 5 mA step's undershoot at fs_hot (design failure notes, Relaxation after a supply step with RANGE high).
     - loop bench with RANGE high and the segment's gate held at VIN (cut = 1), row phase_margin_joining, pending; supply bench with RANGE high at 2 mA, row supply_step_5ma.
   * - 50
     - Review of the 5 mA range. The datasheet's text described the first cut of the range (a 1500 um follower section, a timed join through a transmission gate, a segment joined 3 us after EN), none of which the cells still hold, and gave no wait before the range may be left or the load raised.
     - low
     - The datasheet's description, block diagram and range-change section follow the cells, and state how long the segment takes to join.
     - doc/datasheet.rst, generated from doc/datasheet.tcl.
   * - 51
     - Review of the relaxation after a supply step with RANGE high. The short bench's 20 us overload left the second segment only partly joined on its link, so the release rows at 5 mA read a segment at part drive: on the cells of revision 6a9a89f a 150 us overload of 100 Ohm at tt released to 1.577 V, against 1.318 V after 20 us, and with the segment joined within the bench (the rejoin detector) 100 Ohm released to 1.551 V at tt and 1.595 V at sf_cold.
     - high
     - While the limit acts, G2 is held at VIN (ldo_pass, XMVH on VLB from ldo_drv), so the first segment alone carries a fault; the limit's integrating capacitor sits behind 25 kOhm to hold the limit's loop with one segment. 100 Ohm releases to 1.254 to 1.260 V at four corners on the schematic; at sf_cold the 100 Ohm load stays under the limit's threshold, the hold does not act, and with the release detector's tie it releases to 1.549 V with the extracted core (pending). The hold leaves some operating points with RANGE high to ngspice's transient fallback (pending, operating_points). A 300 Ohm load (4.2 mA, within the range) and a 100 ns short with RANGE high are not rows; they release to 1.58 to 1.74 V and up to 1.43 V on the schematic (design failure notes, Fault release at 5 mA, fourth round; Operating points with the segment hold).
     - short bench with RANGE high at 1 Ohm and 100 Ohm, rows short_release_peak_5ma and short_release_settle_5ma; short_loop bench, row short_limit_margin_5ma.
   * - 52
     - Review of the tie. With the release detector tying G2 to G instead of lifting it to VIN, the driver lifts both gates on a load release, and the release from 5 mA to 10 uA in 2.5 us overshoots 321.7 mV at sf_cold, 1.6 V (the sign-off run of revision d1fd7be).
     - high
     - Not mended. The lift to VIN, a pull-up on G, the whole driver tap during the tie and a tie through a transmission gate each helped the release but brought back the cycle after a supply step at one corner or more (design failure notes, Load release with the tie).
     - loadstep bench with RANGE high, row release_overshoot_5ma, pending; supply bench with RANGE high, row supply_step_5ma.
   * - 53
     - Range sweep of revision 8b013f9, outside the points that CI runs: the phase margin with RANGE high reads 43.2 deg at sf_cold, 200 uA, 1.8 V; the 100 ns load edges at 5 mA settle to 105.2 mV at sf_cold, 1.95 V; power-up with RANGE high and no load takes 27.0 us at fs_hot, 1.95 V; leaving the range at 10 uA settles to 14.2 mV at ss_cold; and the rejection at 100 kHz with RANGE high reads 7.7 to 11.1 dB at 200 uA.
     - medium
     - Not mended; no attempt yet. The rows keep the loads and supplies of their definitions, and the points stand on the pending list under range_sweep.
     - make range-sweep, recorded in the range sweep record (section Last run).
   * - 54
     - The documents said a 100 ns supply edge at full load settles within 1 us, read 100 ns load-edge undershoots with a 20 ns step, and understated the release with RANGE high.
     - medium
     - Corrected, figures withdrawn.
     - Datasheet, README, pending list.
   * - 55
     - At ss, -20 C, 1.95 V, a 1 us power-up or 100 ns input step with 1.0 to 1.2 mA left the output oscillating; the recovery sink tripped late.
     - high
     - Pull-down boosted from the sense node.
     - Rows power_up_mid_load and supply_step_mid_load.
   * - 56
     - Power-up with no load, 1 us ramp, tt, -20 C, 1.95 V: 20.2 us.
     - low
     - Divider from 4 uA to 4.5 uA, so the output falls back faster.
     - Row power_up_tt_cold: 18.43 us.
