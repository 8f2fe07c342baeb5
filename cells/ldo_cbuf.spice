* ldo_cbuf: compensation buffer, nmos follower from VOUT

.subckt ldo_cbuf VIN VSS VOUT NB TAP ENB X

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
* the sense half's current, mirrored 1:8 against a 1 uA pull-down, holds the sink's gate high
* while the follower conducts. Once X sits above its rest level the follower starves, the gate
* falls and the sink pulls X down with VOUT, so the path through Cc acts both ways.
* L = 0.5 um keeps the diode node small enough to trip within a 100 ns supply edge at fs_hot
* (1 um did not); the minimum length passed fifteen times the diode current at 0.9 V across it.
* 1:5 against 0.6 uA with a 2 um sink settled every supply step but failed with 20 to 40 fF more
* on pull; this sizing holds with 40 fF
XMD sense sense VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMM pull sense VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPD pull NB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
* lvt in its own well on X, so it still pulls X down to about 0.4 V at ss, -20 C; at rest its
* threshold holds it off where the pull-down meets the mirror (ss_cold, no load)
XMK VSS pull X X sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* shutdown clamp
* holds X at VSS while disabled; left floating, X is kicked above VIN through Cc when node I is
* pulled up, and the next enable at 2 mA falls into a relaxation oscillation
XMS X ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ldo_cbuf
