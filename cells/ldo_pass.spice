* ldo_pass: pass device, replica taps and output capacitor

.subckt ldo_pass VIN VOUT G TAPD TAPB TAPA VSS TAPL FB G2 TAPD2 SEL SELB JOIN JOINB

* pass device
* L = 0.18 um: at L = 0.15 um it leaks more than the divider current at ff, 85 C with the gate at VIN;
* W = 2400 um keeps the gate 0.61 V up at ss, -20 C, 1.6 V and 2 mA, so node I stays clear of its floor
XMP VOUT G VIN VIN sky130_fd_pr__pfet_01v8 w=2400 l=0.18 nf=160 ad=348 as=350.2 pd=2446.4 ps=2461.7

* replica taps
* 1:25 for the driver's adaptive current, drain on G
* lower ratios leave the follower pole on the crossover from 10 uA to 200 uA; the source
* resistor caps the follower current at 2 mA, which would otherwise lift its level shift and
* pin node I at ss, -20 C and 1.6 V; w = 1.41 um, l = 1.5 um (about 620 Ohm) lets enough through
* for the follower pole to hold the phase margin at ss, -20 C, 1.95 V and 2 mA with the stronger
* tail tap below and the amplifier's smaller pmos mirror; 1.0 kOhm left 42.3 deg there
XMRD TAPD G sd VIN sky130_fd_pr__pfet_01v8 w=96 l=0.18 ad=27.84 as=27.84 pd=192.58 ps=192.58
XRD VIN sd VSS sky130_fd_pr__res_high_po w=1.41 l=1.5
* 1:250 for the buffer's load-tracking sink
XMRB TAPB G VIN VIN sky130_fd_pr__pfet_01v8 w=9.6 l=0.18 ad=2.78 as=2.78 pd=19.78 ps=19.78
* 1:250 into the amplifier's tail: gm1 at 2 mA sets the loop gain at 100 kHz, and 1:333 left
* psrr_100k at 19.2 dB at sf, -20 C; 1:200 costs 5 deg of phase margin at ss, -20 C, 2 mA
XMRA TAPA G VIN VIN sky130_fd_pr__pfet_01v8 w=9.6 l=0.18 ad=2.78 as=2.78 pd=19.78 ps=19.78

* current-limit replica
* 1:320, half a finger of the pass device at its length; a 4.8 um replica fell in another width bin
* and read a quarter less than its width at ff, 85 C
* the cascode from FB holds the replica's drain at FB plus its source-gate voltage, 1.05 to 1.37 V
* over the corners at 2 mA, near VOUT, so in regulation the replica sees about the pass device's own
* drain voltage (5.3 to 7.6 uA at 2 mA); with its drain on the limit's diode (0.64 V) it read 1.8
* to 3 times more per mA in regulation than in a short, which left no room between 2 mA and 10 mA.
* In a short FB falls to VSS and the drain to about 0.9 V
XMRL dr G VIN VIN sky130_fd_pr__pfet_01v8 w=7.5 l=0.18 ad=2.18 as=2.18 pd=15.58 ps=15.58
XMLK TAPL FB dr dr sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second segment, for the 5 mA range
* buffer, tail and limit taps at the first segment's ratios; the driver tap is 1:20 without a
* source resistor, since the follower section it feeds needs about 4 times the 2 mA gm at 5 mA
XMP2 VOUT G2 VIN VIN sky130_fd_pr__pfet_01v8 w=2400 l=0.18 nf=160 ad=348 as=350.2 pd=2446.4 ps=2461.7
XMRD2 TAPD2 G2 VIN VIN sky130_fd_pr__pfet_01v8 w=120 l=0.18 ad=34.8 as=34.8 pd=240.58 ps=240.58
XMRB2 TAPB G2 VIN VIN sky130_fd_pr__pfet_01v8 w=9.6 l=0.18 ad=2.78 as=2.78 pd=19.78 ps=19.78
XMRA2 TAPA G2 VIN VIN sky130_fd_pr__pfet_01v8 w=9.6 l=0.18 ad=2.78 as=2.78 pd=19.78 ps=19.78
XMRL2 dr2 G2 VIN VIN sky130_fd_pr__pfet_01v8 w=7.5 l=0.18 ad=2.18 as=2.18 pd=15.58 ps=15.58
XMLK2 TAPL FB dr2 dr2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* segment join
* SEL first ties the segment's gate to G through about 270 kOhm, so the gate comes down from VIN
* over a few microseconds and the loop takes the segment's current in step; the transmission
* gate closes about 3 us later, with the gates within a few mV
XMJN G JOIN G2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMJP G JOINB G2 VIN sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMSN G SEL soft VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP G SELB soft VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRJ soft G2 VSS sky130_fd_pr__res_high_po w=0.69 l=560

* output capacitor, 100 pF
* four schematic blocks; the kit's generator draws at most 30 um a side, so a layout tiles them
XCO1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=111 l=111
XCO2 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=111 l=111
XCO3 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=111 l=111
XCO4 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=111 l=111

* wire loads
* G spans the pass array
cw_g G VSS 200f
cw_g2 G2 VSS 200f
cw_vout VOUT VSS 100f
.ends ldo_pass
