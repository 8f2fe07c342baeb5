* ldo_ea: error amplifier of the regulator

.subckt ldo_ea VIN VSS PB VREF FB TAIL OUT

* tail
* 1.25 uA from the 1 uA reference keeps the light-load crossover low; the pass replica adds
* I_load/250 at TAIL, which lifts gm1 and the supply rejection at 100 kHz near full load only
XMT TAIL PB VIN VIN sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* input pair, own well on the tail
* L = 0.25 um keeps the tail 0.20 V below VIN at ss, -20 C, 1.6 V and 2 mA, where L = 1 um leaves 10 mV;
* 100 um2 a side for offset, deep weak inversion for gm
XM1 d1 VREF TAIL TAIL sky130_fd_pr__pfet_01v8 w=400 l=0.25 nf=8 ad=58 as=72.5 pd=233.2 ps=291.5
XM2 d2 FB TAIL TAIL sky130_fd_pr__pfet_01v8 w=400 l=0.25 nf=8 ad=58 as=72.5 pd=233.2 ps=291.5

* nmos mirror loads, 16 um2 each for matching
XM3 d1 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM4 d2 d2 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* output mirrors
* the FB side sinks from OUT directly, the VREF side sources through the pmos mirror,
* so FB to OUT is non-inverting; L = 4 um sets the gain at OUT
XM5 dp d1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM6 OUT d2 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM7 dp dp VIN VIN sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM8 OUT dp VIN VIN sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
.ends ldo_ea
