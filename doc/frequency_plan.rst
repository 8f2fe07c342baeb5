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

With both segments on one gate the pass gm rises about 2.4 times at 5 mA, and the inner crossover moves with it. The gate capacitance about doubles. To hold the follower's pole three times above the crossover, the driver's gm must rise about 4.6 times (design review, finding 29). The degenerated 1:25 tap of the first segment gives only about 1.25 times its 2 mA current at 2.5 mA, and a second follower of the same size fed by the same tap would have left the pole near its 2 mA place. The second segment's driver tap is therefore taken at 1:20 without the source resistor, and it feeds a follower section of 1500 um, so that the added current runs at about the first section's density and the level shift stays near its 2 mA value.

.. list-table::
   :header-rows: 1

   * - Quantity
     - 5 mA, two segments
   * - Pass device gm, both segments
     - 84.7 mS (2.43 times)
   * - Follower current, both sections
     - 203 uA
   * - Follower gm + gmbs, both sections
     - 5.1 mS (4.0 times)
   * - Gate capacitance
     - about 5.4 pF
   * - Follower pole
     - about 150 MHz
   * - Crossover, broken at the gate
     - 36.7 MHz
   * - Phase margin
     - 47 to 49 deg

At light and middle loads the doubled gate capacitance is not made good by the driver, since the taps carry little there. The crossover near 3 MHz at 200 uA is the same in both ranges, but the margin falls by about 8 degrees with the second segment joined (47.3 deg against 39.5 deg at fs_hot, 1.95 V, 200 uA), and a larger standing pull-up in the 5 mA range did not restore it. The design failure notes record the attempts.
