* ldo_cbuf: compensation buffer, nmos follower from VOUT

.subckt ldo_cbuf VIN VSS VOUT NB PB TAP ENB X

* follower, in two parallel halves
* wide for weak inversion, so gm is near I/(n Vt) at every load. The sense half has its drain on
* the recovery diode; at L = 0.5 um its output conductance against that diode cost 1.5 deg at
* ss, -20 C, 1.95 V and 2 mA, so it is drawn at L = 1 um
XMB VIN VOUT X VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMSEN sense VOUT X VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* sink floor
* 1/2 of the 1 uA bias diode: with the extracted core, 0.25 uA (L = 4 um) left 42.3 deg at fs_hot,
* 1.95 V and 50 uA; 0.5 uA gives 50 deg there, and 37 to 40 deg instead of 42 at no load
XMF X NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* load-tracking sink
* TAP carries I_load/250 from the pass replica, mirrored 1:1 onto X; a larger ratio lets X follow
* VOUT down after a fast supply step, but it also scales the path from the gate through the tap
* to X, and 1:2.5 left 40 deg at ff_hot and 10 uA
XMR1 TAP TAP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2 X TAP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* recovery sink
* the sense half's current, mirrored 1:8 against a pull-down, holds the sink's gate high while
* the follower conducts. Once X sits above its rest level the follower starves, the gate falls and
* the sink pulls X down with VOUT, so the path through Cc acts both ways.
* L = 0.5 um keeps the diode node small enough to trip within a 100 ns supply edge at fs_hot
* (1 um did not); the minimum length passed fifteen times the diode current at 0.9 V across it.
XMD sense sense VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMM pull sense VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pull-down, boosted by the sense node
* the sense node rises as the follower starves, and 130 fF lift nbp with it, so the pull-down grows
* several times at once and the sink trips before VOUT has fallen far. With no load it rests at
* 0.48 to 0.87 uA over the corners, about what a nominal 1.25 uA mirror of NB gives at ss, -20 C
* (0.83 to 0.87 uA), where the sink's rest margin is smallest. A steady pull-down 1.5 times that
* ended the oscillation at 1 to 1.2 mA with the drawn core, but left the sink conducting at rest and
* cost phase margin at 10 uA
XCN nbp sense sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* nbp rests at a diode's level on 35 to 55 nA, 0.55 to 1.2 MOhm, which with the capacitor holds the
* lift for 100 ns or more; 500 kOhm with 50 fF (35 ns) let the oscillation through. The source is
* narrow and long, for a small current from PB
XMNS nbp PB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* diode and its mirror onto pull; the diode long and narrow and the mirror at L = 1 um, so that
* nbp carries little gate capacitance. At 1.5/2 with a 0.5 uA steady half, RANGE high still
* oscillated at 1.0 to 1.3 mA on power-up at ss, -20 C, 1.95 V; at 1.6/1 the power-up with no load
* and a 10 us ramp took 20.9 us at ss, -20 C
XMND nbp nbp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPX pull nbp VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
* lvt in its own well on X, so it still pulls X down to about 0.4 V at ss, -20 C; at rest its
* threshold holds it off where the pull-down meets the mirror (ss_cold, no load)
XMK VSS pull X X sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* shutdown clamp
* holds X at VSS while disabled; left floating, X is kicked above VIN through Cc when node I is
* pulled up, and the next enable at 2 mA falls into a relaxation oscillation
XMS X ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ldo_cbuf
