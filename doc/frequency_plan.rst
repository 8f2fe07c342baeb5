Frequency plan
==============

The loop is broken at the pass gate, where every loop of the regulator crosses, and its margin is read by Tian's method (loop bench). The outer loop runs from FB through the amplifier to node I, and the inner Miller loop from VOUT through the buffer and Cc to node I. Both reach the gate through the lvt follower, whose pole gm_drv/(2 pi C_gate) must stay about three times above the inner loop's crossover. At full load that pole sets the margin, and at light load the buffer's zero and the output pole do.

The figures below come from the loop bench at ss_cold, 1.95 V (`signoff sim signoff/ldo.toml loop`), which is the supply end where the follower's pole sits closest to the crossover, and from an operating point of the same circuit at the same corner. Both use the schematic driver, pass device, divider and bias beside the extracted core.

2 mA range
----------

.. list-table::
   :header-rows: 1

   * - Quantity
     - 2 mA, one segment
   * - Pass device gm
     - 34.9 mS
   * - Follower current (standing pull-up and the degenerated 1:25 tap)
     - 50 uA
   * - Follower gm + gmbs
     - 1.28 mS
   * - Gate capacitance (pass device, taps, wiring)
     - about 2.8 pF
   * - Follower pole
     - about 73 MHz
   * - Crossover, broken at the gate
     - 22.7 MHz
   * - Phase margin
     - 46.0 deg

The follower's pole sits 3.2 times above the crossover, which is why phase_margin_supply at ss_cold, 1.95 V and 2 mA has stayed near 46 degrees through every change to the driver.

5 mA range
----------

The second segment's gate G2 is tied to G through RLINK (res_high_po, 0.35 um by 13440 um, about 13 MOhm). With the segment's gate of about 4 pF the link has its corner near 3 kHz, so the two segments share G at dc, and at 1 kHz to within about 5%, while above a few tens of kHz G2 follows VIN through the segment's own source-gate capacitance. At every crossover, from 0.24 MHz at 10 uA to 25 MHz at 5 mA, the loop therefore sees one segment's gate capacitance and one segment's gm, as in the 2 mA range but with that segment at half the load current.

.. list-table::
   :header-rows: 1

   * - Load
     - What sets the margin
   * - 10 uA
     - Each segment carries half the load, so the output pole at the crossover is half that of the 2 mA range at the same load. The link's doublet (its pole and a zero about an octave above) must sit far below the crossover, which is why the link is 13 MOhm and not the few hundred kOhm that a 100 kHz corner would need.
   * - 50 uA to 1 mA
     - As in the 2 mA range, with the standing pull-up at 20 uA, which lifts the follower pole.
   * - 5 mA
     - One segment at 2.5 mA: the crossover moves only about 1.1 times from 2 mA, against 2.4 times with both gates joined. Three quarters of the first segment's driver tap are switched out (ldo_pass, XMRDH), so the follower carries less than at 2 mA and node I sits at 0.19 V at sf_cold, 1.6 V, which the supply rejection at 1 kHz needs.

The driver has no second follower section. The segment's own buffer tap is 1:250 like the first's, its tail tap 1:1000, since a tail tap at 1:250 on both segments doubles the amplifier's output current at 5 mA and leaves it short of gain with node I near 0.19 V.

The link is slow for large signals. Entering the 5 mA range is the RC move of G2 from VIN to G, and the loop takes the segment's current as it comes. In the 2 mA range, on leaving it and with EN low, G2 is held at VIN directly. A release detector in ldo_pass ties G2 to G when G stands about 50 mV above it, which happens on a load release, so both segments turn off together; a rejoin detector puts about 1 MOhm beside the link while G2 stands more than about 50 mV above G; and while the current limit acts G2 is held at VIN. The detectors' switches, the hold and the current limit's foldback conduct nothing in regulation, so the loop at its crossover sees the link alone. The leakage of every device on G2 must stay far below 1 nA at 85 C, since 1 nA stands G2 13 mV above G.

Margins from the loop bench (`signoff sim signoff/ldo.toml loop --samples 0 --at range=1`, 10 uA to 5 mA at both supplies and the five corners, schematic driver, pass device, divider and bias beside the extracted core) are in the design failure notes, section Second segment on a resistor link, with the attempts that led to the link's size.
