* ldo_drv: gate driver, pmos source follower from the amplifier output

.subckt ldo_drv VIN VSS PB EN IN G TAPL NB ENB SEL SELB VLB

* standing pull-up
* 8 uA: 4 uA kept the follower pole above 5 MHz at light load, but the gate then slewed
* too slowly for the load step at 1.6 V; each uA takes about 3 mV off the undershoot at fs_hot,
* 1.6 V (246.2 mV at 7 uA with the extracted self-cascode amplifier)
XMU G PB VIN VIN sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* follower
* lvt, its own well tied to the gate: the well forward-biases at ss, -20 C and 2 mA and
* reverse-biases at ff, 85 C and no load, which narrows the level shift by about 0.1 V at each end;
* W = 500 um lowers its level shift at 60 uA, so node I sits 9 mV higher than with 400 um at
* sf, -20 C and 2 mA (2 dB of psrr_1k). Wider leaks more at fs, 85 C with no load, where the gate
* then stops lower: the output reads 1.220 V there, and 1.226 V at 600 um. L = 0.35 um is the lvt
* minimum, and 0.5 um lowers node I
XMD fd IN G IN sky130_fd_pr__pfet_01v8_lvt w=500 l=0.35 nf=20 ad=72.5 as=81.56 pd=541.5 ps=609.3

* shutdown switch
* with G and IN both pulled to VIN the lvt follower still leaks about 44 uA at fs, 85 C, which
* sags the gate and lifts VOUT to 0.15 V; 10/0.15 drops under 5 mV at the 90 uA of 2 mA
XMSW fd EN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* added pull-up, with the second segment
* 12 uA: the gate stops higher at fs, 85 C and no load, where two segments pass the divider's
* current (1.2184 V against 1.299 V with the first cut's follower section), and each uA takes
* about 1.5 mV off the 2.5 us step to 5 mA at fs, 85 C, 1.6 V; 16 uA would pass 30 uA of iq
XMU2 pull2 PB VIN VIN sky130_fd_pr__pfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMUS G SELB pull2 VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* current limit
* the replica's current (ldo_pass, TAPL) is mirrored 1:2 against 5 uA from PB: a threshold of about
* 11 uA of replica current, 1.4 times its 7.6 uA at 2 mA (ff, 85 C); below it lp sits within 0.1 V
* of VIN and the limit draws only the replica's current and half of it in XML2
XML1 TAPL TAPL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML2 lp TAPL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML3 lp PB VIN VIN sky130_fd_pr__pfet_01v8 w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58
* the second segment's replica joins TAPL, and XML3B raises the threshold 2.2 times with it; 1.6
* times tripped the limit at 5 mA at ff, 85 C, where the replicas carry 19 uA. The foldback in
* ldo_pass brings a fault's current back down, and XML3B at 25 um with it left 5.5 mA of dc
* headroom at ff, 85 C
XML3B limit2 PB VIN VIN sky130_fd_pr__pfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
XML3S lp SELB limit2 VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the excess through the diode lp is mirrored 2:1 onto vl, which 0.25 uA from NB holds at VSS; vl
* integrates the excess on 1 pF, the dominant pole of the limit's loop, and ENB clears it in shutdown.
* The capacitor sits behind about 25 kOhm, whose zero near 6 MHz holds the limit's loop with the
* second segment held off while the limit acts (ldo_pass, XMVH): the first segment alone then
* carries the fault at a higher gm, and 1 pF alone left 39.7 deg at fs, 85 C and 1 Ohm with RANGE
* high. 2 pF alone gave 48.8 deg there but let a 100 ns short release to 1.76 V at tt (vl rose too
* slowly to start the gate pull-up), and 100 kOhm put the crossover near 50 MHz at 19 deg
XML4 lp lp VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML5 vl lp VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML6 vl NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLR vl ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLC vlc VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRLC vl vlc VSS sky130_fd_pr__res_high_po w=0.35 l=25
* follower from vl onto node I: it sources only once vl has risen a threshold above node I, so the
* limit does nothing until the excess has lasted, and it then holds node I at low impedance against
* the railed amplifier; a current into node I instead made node I an integrator of its own, which
* rang, since X floats in a short and Cc no longer loads node I. lvt in an isolated p-well on G,
* which follows node I: on VSS its threshold left no headroom at fs, 85 C, and on node I its gate
* capacitance cost 5.5 mV of undershoot. W = 28 um: with the foldback of the 5 mA range, 20 um
* left vl at VIN at fs, 85 C, 1.95 V in a short, where the limit's loop gain fell below one; its
* source junction on node I costs 0.1 deg at ss, -20 C, 1.95 V and 2 mA, and 40 um cost 0.24 deg
XMLF VIN vl IN G sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58

* gate pull-up while the limit acts, 5 mA range
* VLB also holds the second segment off in ldo_pass
* once vl has risen about 0.4 V, XMV3 adds about 0.1 mA to G, and it stays on while vl runs down
* after the fault is removed, so G rises ahead of node I on the release (100 Ohm: 1.363 V at
* sf, -20 C and 1.325 V at fs, 85 C without it). XMV1 is lvt 4/0.5 because vl stops near 0.47 V at
* sf, -20 C, where a 100 Ohm overload leaves node I at its floor
XMV1 VLB vl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMV2 VLB PB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV3 gu VLB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMV4 G SELB gu VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
cw_g G VSS 50f
cw_in IN VSS 10f
.ends ldo_drv
