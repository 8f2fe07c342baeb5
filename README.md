# natron-ldo

natron-ldo is a capless 1.2 V low-dropout regulator, hard IP on SKY130, for the always-on crystal and wake-up domain of a low-power radio. It takes 1.6 to 1.95 V, delivers up to 2 mA from -20 to 85 C with all of its capacitance on chip, and draws 16.6 uA at no load (tt, sign-off run of revision 8b013f9). An input RANGE adds a second pass segment for a 5 mA range, which is a first cut with open rows (section The 5 mA range).

The error amplifier and the pass device form a two-stage Miller loop. The compensation capacitor Cc is driven by an NMOS follower that senses VOUT, so Cc carries the feedback current but no feedforward current. This removes the right-half-plane zero at gm/Cc and leaves a left-half-plane zero at 1/(Ro Cc) (Lecture X: RHP Zero, section Actual Implementation of Buffer-Based Zero Cancellation). A PMOS follower drives the wide pass gate, so the Miller node stays small.

```
 VREF ──► ┌──────────┐ node I ┌──────────┐ gate ┌───────────┐
          │ ldo_ea   ├───┬───►│ ldo_drv  ├─────►│ ldo_pass  ├──┬──► VOUT
   FB ──► │ pmos pair│   │    │ lvt      │◄─────┤ 2400 um,  │  │
    ▲     │ mirrors  │◄──┼─┐  │ follower │ tap  │ taps,     │  │
    │     └──────────┘   │ │  └──────────┘      │ 100 pF    │  │
    │          Cc 3.6 pF ═ └──── tail tap ──────┤           │  │
    │                    │ X  ┌──────────┐ tap  └───────────┘  │
    │                    └────┤ ldo_cbuf │◄─────────────────────┤
    │                         │ nmos     │◄── VOUT              │
    │    ┌──────────┐         └──────────┘                      │
    └────┤ ldo_div  │◄──────────────────────────────────────────┘
         └──────────┘
 EN, IBIAS ──► ldo_bias (bias mirrors, enable, shutdown pull-ups)
```

ldo_ea, ldo_cbuf and Cc make up ldo_core, the drawn block (layout/ldo_core.tcl, plotted in doc/ldo_core.png). The pass device carries three replica taps. They give the follower, the buffer's sink and the amplifier's tail a share of the load current, so each of them is biased for the load it sees.

Two circuits act only on large disturbances. Part of the buffer's follower is sensed through a diode and a 1:8 mirror, and once the follower starves (X above its rest level after VOUT has fallen fast) an lvt sink pulls X down with VOUT, so the path through Cc acts in both directions. The mirror works against a pull-down that the sense node boosts through a 130 fF capacitor as the follower starves, so the sink trips before VOUT has fallen far. Without the sink and its boost, a fast supply edge or a power-up with EN tied to VIN can set off an oscillation that lasts as long as the input stays high. A 100 ns input edge leaves no ring of several cycles at any load of the supply rows: from 500 uA to 2 mA the output overshoots once and settles within about 1.5 us, and at 10 uA it falls back slowly from about 1.5 V and dips once, to between 1.05 V and 1.19 V over the corners, before it settles about 7 us after the edge. A current limit senses a 1:320 replica of the pass device, whose drain a cascode from FB holds near VOUT, and lifts node I through a follower once the replica passes its threshold; a short or an overload on VOUT draws 4 to 7 mA.

## Results

Figures from the whole sign-off run of revision 78d6363 (`.ci/run` in a clean clone, started 2026-12-27 00:35 UTC, whose `make check` ran `signoff run` on signoff/ldo.toml and then on signoff/ldo_core.toml; the run that the datasheet names), at the five corners of the locked limits: tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, -20 C, resistors and capacitors high), ff_hot (ff, 1.95 V, 85 C, low), sf_cold (sf, 1.6 V, -20 C, high) and fs_hot (fs, 1.95 V, 85 C, low). Every transistor row runs with the extracted core (ldo_core drawn by `make layout` and extracted by Magic) beside the schematic driver, pass device, divider and bias. signoff's own table labels these "on the schematic", since four of the five cells have no layout; its run folders show the extracted ldo_core in each deck's cells. Each cell gives the worst figure over the corners, loads and supplies of its row, and where it occurs, and the Source column says whether it comes from the extracted core (with the schematic driver, pass device, divider and bias), the model or the drawn layout; the RANGE high column gives the row of the same name with the suffix _5ma (or _range_high), which runs with RANGE high at the loads and supplies named in signoff/ldo.toml. The model rows compare the real-number model with the transistors at tt, from the model bench of the same run.

| Row | Limit | RANGE low (2 mA range) | RANGE high (5 mA range) | Source |
|---|---|---|---|---|
| Quiescent current, no load | at most 30 uA (goal 15 uA) | 16.83 uA, tt | 29.08 uA, ff_hot | extracted core |
| Phase margin, 10 uA to full load (locked: 1.8 V) | at least 45 deg | 47.1 deg, fs_hot, 50 uA | (not a row) | extracted core |
| Phase margin at 1.6 V and 1.95 V, 10 uA to full load | at least 45 deg | 45.2 deg, ss_cold, 2 mA, 1.95 V | 45.6 deg, tt, 10 uA, 1.95 V | extracted core |
| Phase margin at no load | at least 45 deg | 37.7 deg, sf_cold, no load, 1.95 V, **unmet** | (not a row) | extracted core |
| Phase margin while the second segment joins (its gate at VIN), 2 mA and 5 mA | at least 45 deg | (not a row) | 31.2 deg, ss_cold, 5 mA, 1.95 V, **unmet** | extracted core |
| Output at 1.6 V and full load | at least 1.15 V | 1.1989 V, sf_cold, 2 mA, 1.6 V | 1.1990 V, sf_cold, 5 mA, 1.6 V | extracted core |
| Undershoot, 10 uA to full load (1 us to 2 mA, 2.5 us to 5 mA) | at most 250 mV | 242.4 mV, fs_hot, 1.6 V | 256.7 mV, fs_hot, 2.5 us edges, 5 mA, 1.6 V, **unmet** | extracted core |
| Undershoot, 10 uA to 2 mA in 1 us | at most 250 mV | 235.2 mV, fs_hot | 256.4 mV, fs_hot, 1.6 V, **unmet** | extracted core |
| Settling within 10 us of the step | at most 12 mV | below 0.001 mV, ss_cold | 2.6 mV, sf_cold, 2.5 us edges, 5 mA, 1.6 V | extracted core |
| Overshoot on the release from full load | at most 200 mV | 157.0 mV, fs_hot | 321.6 mV, sf_cold, 2.5 us edges, 5 mA, 1.6 V, **unmet**; at 1.6 V at the cold corners a release from 2 mA in 1 us (not a row) overshoots further, and the output then falls well below 1.2 V before it settles | extracted core |
| Settling after each 100 ns load edge | at most 12 mV | 0.017 mV, sf_cold, 100 ns edges | 6.2 mV, sf_cold, 100 ns edges, 5 mA | extracted core |
| PSRR at 1 kHz | at least 40 dB | 41.5 dB, sf_cold, 2 mA | 39.3 dB, sf_cold, 5 mA, **unmet** | extracted core |
| PSRR at 100 kHz | at least 20 dB | 20.7 dB, sf_cold, 2 mA | 15.9 dB, sf_cold, 2 mA, **unmet** | extracted core |
| Start-up from EN to within 2% | at most 20 us | 7.41 us, sf_cold, 10 uA | 7.44 us, sf_cold, 10 uA | extracted core |
| Output, no load to full load | 1.17 to 1.23 V | 1.2003 V to 1.2142 V | 1.1990 V to 1.2150 V | extracted core |
| Output at 10 uA and 2 mA, tt | 1.17 to 1.23 V | 1.2004 V to 1.2010 V | (not a row) | extracted core |
| Output at 1 mA, every corner | 1.17 to 1.23 V | 1.1993 V to 1.2015 V | (not a row) | extracted core |
| Output at 1 mA, 30 mismatch samples, tt | 1.17 to 1.23 V | 1.1937 V to 1.2081 V | (not a row) | extracted core |
| Dropout at 2 mA, VOUT 1% low | at most 400 mV | 315.5 mV, sf_cold | (not a row) | extracted core |
| Load regulation, 10 uA to 2 mA | at most 5 mV/mA | 1.096 mV/mA, fs_hot | (not a row) | extracted core |
| Line regulation, 1.6 to 1.95 V at 2 mA | -6 to 6 mV/V | 0.09429 mV/V to 1.723 mV/V | (not a row) | extracted core |
| Shutdown current, EN low | at most 5 uA | 1.59 uA, ff_hot | (not a row) | extracted core |
| Ground current, no load and 10 uA | at most 30 uA | 18.57 uA, ff_hot, 10 uA | (not a row) | extracted core |
| Ground current, 200 uA to 2 mA | at most 120 uA | 118.39 uA, ff_hot, 2 mA | (not a row) | extracted core |
| Output late after a 1.6 to 1.95 V input step, peak-to-peak | at most 2 mV | 0 mV at every point | 0.013 mV, sf_cold, 100 ns edges, 2 mA | extracted core |
| The same after the return to 1.6 V | at most 2 mV | 0 mV at every point | 0.056 mV, sf_cold, 100 ns edges, 5 mA | extracted core |
| The same at 1 mA to 1.5 mA, 100 ns edges | at most 2 mV | 0 mV at every point | (not a row) | extracted core |
| Power-up with EN (and RANGE) tied to VIN, to within 2% | at most 20 us | 17.79 us, tt, no load, 1 us ramp | 0.74 us, sf_cold, 5 mA, 1 us ramp | extracted core |
| The same at 1 mA to 1.2 mA, ss_cold, 1.95 V, 1 us ramp | at most 20 us | 0.86 us, 1 mA | (not a row) | extracted core |
| The same with no load at tt, -20 C, 1.95 V, 1 us ramp | at most 20 us | 18.43 us | (not a row) | extracted core |
| Current from VIN into a fault, highest | at most 10 mA; 15 mA with RANGE high | 6.35 mA, sf_cold, 1 Ohm | 10.5 mA, sf_cold, 1 Ohm | extracted core |
| Current from VIN into a fault, lowest | at least 3 mA; 6 mA with RANGE high | 4.2 mA, fs_hot, 100 Ohm | 6.65 mA, fs_hot, 100 Ohm | extracted core |
| Output peak after a fault is removed | at most 1.32 V | 1.2868 V, fs_hot, 1 Ohm | 1.5629 V, sf_cold, 100 Ohm, **unmet** | extracted core |
| Fault removed to within 2% | at most 20 us | 1.32 us, tt, 100 Ohm | 8.03 us, sf_cold, 100 Ohm | extracted core |
| Phase margin of the current limit's loop | at least 45 deg | 85.3 deg, ff_hot, 100 Ohm | 55.1 deg, sf_cold, 100 Ohm | extracted core |
| Range change at 1 mA and 2 mA, entering: distance from 1.2 V | at most 60 mV | (not a row) | 43.2 mV, fs_hot, 2 mA | extracted core |
| Range change, leaving: distance from 1.2 V | at most 60 mV | (not a row) | 16.7 mV, sf_cold, 2 mA | extracted core |
| Range change, entering: settling from 10 us after the edge | at most 12 mV | (not a row) | 1.5 mV, ss_cold, 1 mA | extracted core |
| Range change, leaving: settling from 10 us after the edge | at most 12 mV | (not a row) | 6.8 mV, ss_cold, 1 mA | extracted core |
| Model undershoot against the transistors, tt | at most 20% | 0.14%, tt | 0.29%, tt | model against extracted core |
| Model release overshoot against the transistors, tt | at most 20% | 7.84%, tt | (not a row) | model against extracted core |
| Model undershoot from 200 uA against the transistors, tt | at most 20% | 36.55%, tt, **unmet** | (not a row) | model against extracted core |
| Amplifier gain, FB to node I at its lowest 2 mA level (ldo_core.toml) | at least 48 dB | 44.2 dB, sf_cold, **unmet** | (not a row) | extracted core (ldo_core.toml) |
| Core area (stretch, no limit) | reported | 6754.4 um2, bounding box of the drawn ldo_core | (not a row) | drawn layout |

The rows of the specification are the quiescent current, the locked phase margin, the output at 1.6 V, the locked undershoot and settling, the PSRR rows, the mismatch and start-up rows, the output at 10 uA and 2 mA and at 1 mA, the model's undershoot and the core's area; the rest are the project's own (signoff/ldo.toml, signoff/ldo_core.toml). The datasheet (doc/datasheet.rst) lists every row with its minimum, typical and maximum in both ranges, and the stretch rows (noise, undershoot from no load, overshoot with 100 ns load edges, the supply step's extremes, the model's own figures). It withdraws the figures of the undershoot with 100 ns load edges, because the loadstep bench's 20 ns maximum time step does not resolve the edge and reads the dip too shallow. The quiescent current misses its 15 uA goal and the phase margin its 60 degree goal. Each unmet row is in signoff/pending with its best figure, and the attempts made on it are in the notes titled Design failures, in doc/. The last line of `signoff run signoff/ldo.toml` is SIGNOFF OPEN: everything that failed is pending, so the regulator is not signed off.

The same run noted operating points that converged only by ngspice's transient fallback at seven points, six with RANGE high (dc at tt, 1.6 V, 5 mA; loop at tt, 1.6 V, 1 mA and 5 mA, and at sf_cold, 1.6 V, 5 mA with the segment's gate at VIN; short_loop at sf_cold, 100 Ohm; supply at tt, 5 mA, 100 ns edges) and one with RANGE low (ground at sf_cold, 2 mA). They stand open in signoff/pending as operating_points, with their attempts in the design failure notes (Operating points with the segment hold), and the figures of those runs are not trusted.

The crossings and the range sweep below ran on earlier cells and were not run again after the recovery sink's pull-down and the divider changed. At the 24 crossing corners (`make crossings` on the cells of revision 8b013f9, every row of both ranges, recorded in doc/crossings.rst, extracted core), 17 rows miss, each in signoff/pending under crossings. The 2 mA range misses as at revision 44047ff, by a little more (phase margin 43.7 deg at ss, 85 C, 1.95 V, 2 mA; undershoot 254.3 mV at ss, 85 C, 1.6 V, capacitors low; ground current 135.6 uA at ff, -20 C, 1.6 V; the no-load margin), and power-up with no load and a 1 us ramp takes up to 26.7 us at 1.95 V and 85 C. With RANGE high the rows miss where they miss at the locked corners, by more at ss, 85 C, and 88 runs of the range started from a transient operating point, among them a supply rejection of 3.7 dB at tt, 85 C, 1.6 V, 5 mA that is not trusted. The range sweep (`make range-sweep`, doc/range_sweep.rst) found five rows missing outside the points that CI runs, listed under range_sweep.

## The 5 mA range

RANGE high joins a second pass segment of the same size (2400 um at L = 0.18 um, 160 fingers, in ldo_pass) to the first. Its gate G2 follows the live gate through a link of about 13 MOhm of res_high_po, whose corner with the segment's 4 pF of gate lies near 3 kHz. At dc and at 1 kHz both segments share the gate, and at the loop's crossover the loop sees one segment, as in the 2 mA range (doc/frequency_plan.rst). The segment has its own taps to the buffer's sink (1:250), the amplifier's tail (1:1000) and the current limit, and with RANGE high three quarters of the first segment's driver tap are switched out, so node I sits as high at 5 mA as at 2 mA. The driver's standing pull-up gains 12 uA. The current limit's threshold rises 2.2 times, a foldback replica cascoded from VOUT brings a fault's current back down, and a pull-up lifts the gate while the limit acts. A release detector ties G2 to the live gate when the live gate rises about 50 mV above it, on a load release, so that both segments turn off together, and a rejoin detector, its mirror, puts about 1 MOhm beside the link while G2 stands more than about 50 mV above the live gate (about 4 us with the segment's gate), so that the segment joins within about 15 us of RANGE rising rather than about 80 us. While the current limit acts, G2 is held at VIN, so the first segment alone carries a fault and alone must turn off when it is removed. The output capacitor stays 100 pF.

ldo_bias decodes SEL, EN and RANGE both high, with transistor inverters. When RANGE rises, G2 comes down from VIN through the link and the rejoin detector to within about 70 mV of the live gate in about 15 us (tt, 2 mA, schematic), and the link, with its time constant of about 50 us, closes the rest while the loop takes up the segment's current; a load above 2 mA should wait about 150 us. When RANGE falls, the link opens and a weak hold, whose gate falls at about 0.19 uA on 1 pF, lifts G2 to VIN over some microseconds. EN low holds G2 at VIN whatever RANGE is.

The rows of the 5 mA range are project rows of signoff/ldo.toml (names ending in _5ma, range_enter and range_exit, and phase_margin_joining); the points that they keep come from `make range-sweep`, recorded in doc/range_sweep.rst. Their figures are in the results table below. The frequency plan of both ranges is in doc/frequency_plan.rst, and the attempts on every miss in the design failure notes.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| VIN | supply | 1.6 to 1.95 V | Input and supply of every block |
| VSS | ground | 0 V | Substrate and ground |
| VOUT | output | 1.2 V | Regulated output, 0 to 2 mA (RANGE low) or 0 to 5 mA (RANGE high), 100 pF on chip |
| EN | input | CMOS on VIN | High enables, low shuts the regulator down |
| RANGE | input | CMOS on VIN | High selects the 5 mA range; ignored while EN is low |
| VREF | input | 0.6 V | Reference, drives a gate only |
| IBIAS | input | 1 uA into the pin | Bias current, sunk by an NMOS diode to VSS |

In shutdown the pass gate and node I are pulled to VIN, the buffer output is held at VSS and the bias mirrors are off, so VOUT discharges through the divider and the load.

## Use

`make` draws the core and simulates every bench at tt except the load and line sweeps, then prints the results table. `make CORNER=ss_cold` does the same at another corner of signoff/ldo.limits.toml. On a fresh machine both `make` and `make check` first run `make setup`, which installs Tcl from Debian's packages when run as root, and otherwise stops with a message naming the missing package or tool.

`make check` is the test command that CI runs. It runs the measurement and parameter tests (`tclsh tests/all.tcl`) and the model's testbench (`make model-test`), draws the core, and then runs `signoff run` on signoff/ldo.toml and signoff/ldo_core.toml, and it fails on SIGNOFF FAIL or SIGNOFF ERROR. signoff is the project's sign-off command, and the tool that the project needs for it. The last line of a sign-off run gives its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which `make check` prints.

`make layout` runs layout/ldo_core.tcl in Magic's batch mode and writes the core and its generated devices to build/layout/. `make plot` extracts the core with signoff, which writes build/extracted/ldo_core.gds, and draws doc/ldo_core.png from it.

`make datasheet` writes doc/datasheet.rst from the tables of the last `make check` and from `make area`, which places the kit's generated pass device, output capacitor tiles and the other blocks beside the drawn core and prints their bounding boxes (layout/area.tcl). `make plots` simulates the datasheet's curves at tt with `signoff sim` and draws them with gnuplot into doc/.

`make crossings` runs every row at 24 crossings of process, supply, temperature and passives outside CI (signoff/crossings.toml, typed out by signoff/crossings.tcl). Its last run is recorded in doc/crossings.rst.

`make range-sweep` runs every row of each bench with RANGE high over a full grid of loads and supplies at the five corners, outside CI (`SWEEP_JOBS` sets the cores, 6 by default), and prints one table; the points that bind are the ones that the 5 mA rows of signoff/ldo.toml keep. Its last run is recorded in doc/range_sweep.rst.

## Views

| View | Where | Use |
|---|---|---|
| SPICE | cells/ | Subcircuit ldo (VIN VSS VOUT EN VREF IBIAS RANGE), with the kit's ngspice models; the benches in benches/ show the sources and loads that the figures assume |
| Layout of the core | build/layout/ldo_core.mag from `make layout`; signoff writes its GDS and extraction | The drawn ldo_core, ports labelled on metal3; the other blocks are schematics, estimated in `make area` |
| Real-number model | model/ldo.sv, module ldo_model | Real VIN, VREF, load current and VOUT, logic EN and RANGE (high selects the 5 mA range's tables, taken from block benches with the second segment on), for chip-level simulation in Icarus Verilog (`iverilog -g2012`); parameters at tt in model/ldo_tt.svh, written by the model bench (`make model-params`); its own testbench is model/ldo_tb.sv (`make model-test`) |
| Datasheet | doc/datasheet.rst | Generated by doc/datasheet.tcl from the sign-off tables (`make datasheet`) |

## Repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block, with the reason for each size beside the device |
| benches/ | The ngspice decks (iq, dc, loop, psrr, step, startup, reenable, the large-signal benches supply, powerup, short and short_loop, range for a change of RANGE, the datasheet benches shutdown, ground, load, line, noise and loadstep, and core_gain for the core alone), their fixture of real sources and loads, and measure.tcl |
| layout/ | ldo_core.tcl, the Magic script that draws the core from the kit's device generators, and area.tcl, the area estimate of the whole regulator |
| signoff/ | ldo.toml, ldo_core.toml, crossings.toml with its generator, the copy of the locked limits, and the pending list |
| model/ | The real-number model, its testbench, the model bench (model.tcl), its block benches and parameter script, and the parameters at tt |
| tests/ | Tests of measure.tcl, of the model's parameter script and of the benches that repeat the top level's connections (loop and short_loop against cells/ldo.spice), with their inputs in tests/cases/; planted faults in tests/faults/ |
| doc/ | The datasheet with its generator, the plots with their gnuplot scripts, the design review table, the design failure notes, the frequency plan of both ranges, the crossings and range sweep records, and the plot of the layout with its generator |

## Tools

| Tool | Use |
|---|---|
| signoff | The sign-off command, which runs the benches at every corner and judges each row, and checks the drawn core (DRC, LVS, extraction) |
| ngspice 45 | Every simulation, with the SKY130 models under $PDK_ROOT/sky130A |
| Magic | Draws the core (make layout), DRC and extraction, through signoff |
| netgen, KLayout | LVS and the second DRC, through signoff |
| Python with the klayout module | doc/plot_layout.py, for make plot only |
| Tcl 8.6 with tcltest | measure.tcl, its tests and the crossings generator |
| gnuplot (Debian package gnuplot-nox) | The datasheet's curves, for make plots only |
| Tcl 8.6 with tcllib | The datasheet generator |
| Icarus Verilog 13 | The model, in the model bench and make model-test |
| GNU make | The commands above |

.ci/run installs make and Tcl from Debian's packages, and Icarus Verilog where the machine lacks it, and checks that ngspice 45, signoff, Magic, netgen, KLayout and the PDK are present before it runs `make check`.
