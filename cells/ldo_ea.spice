* ldo_ea: error amplifier of the regulator

.subckt ldo_ea VIN VSS PB VREF FB TAIL OUT

* tail
* 1.5 uA from the 1 uA reference; the pass replica adds I_load/250 at TAIL, which lifts gm1 and
* the supply rejection at 100 kHz near full load only. With the self-cascode loads below, 1.25 uA
* gave 7 mV more undershoot at fs, 85 C and 1.6 V, and 1.625 uA puts iq at the 15 uA goal
XMT TAIL PB VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* input pair, own well on the tail
* L = 0.25 um keeps the tail 0.20 V below VIN at ss, -20 C, 1.6 V and 2 mA, where L = 1 um leaves 10 mV;
* 100 um2 a side for offset, deep weak inversion for gm
XM1 d1 VREF TAIL TAIL sky130_fd_pr__pfet_01v8 w=400 l=0.25 nf=8 ad=58 as=72.5 pd=233.2 ps=291.5
XM2 d2 FB TAIL TAIL sky130_fd_pr__pfet_01v8 w=400 l=0.25 nf=8 ad=58 as=72.5 pd=233.2 ps=291.5

* nmos loads and output sinks, self-cascode
* each is a wide upper device over an 8/2 lower one (16 um2, for matching) on one gate. The lower
* device holds the joint near 75 mV, so the upper one stays saturated with node I at 0.19 V at
* sf, -20 C and 2 mA. The upper device is 32/1: 48/1 gave 1.5 dB more psrr_1k but its drawn
* capacitance slowed the mirrors, and the extracted core read 253.7 mV of undershoot at fs, 85 C, 1.6 V
XM3A d1 d1 s3 VSS sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM3B s3 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4A d2 d2 s4 VSS sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM4B s4 d2 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output mirrors
* the FB side sinks from OUT directly, the VREF side sources through the pmos mirror,
* so FB to OUT is non-inverting; XM5 is drawn as XM6 so the two branches match
XM5A dp d1 s5 VSS sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM5B s5 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM6A OUT d2 s6 VSS sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM6B s6 d2 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pmos mirror
* 24/3 keeps the W/L of 32/4 with less gate on dp. Half that W/L (16/4) latches at fs, 85 C,
* 1.95 V and 2 mA with VOUT at VIN: the tail replica then runs near 0.5 mA and XM8 cannot
* source what XM6 sinks
XM7 dp dp VIN VIN sky130_fd_pr__pfet_01v8 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM8 OUT dp VIN VIN sky130_fd_pr__pfet_01v8 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
.ends ldo_ea
