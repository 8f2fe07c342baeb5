* ldo_div: 2:1 feedback divider

.subckt ldo_div VOUT FB VSS

* upper leg, 6 segments of about 22 kOhm: 4.5 uA through the divider. With no load the output
* falls back from its power-up overshoot at this current over the output capacitance, and 4 uA
* left a 1 us ramp to 1.95 V settling in 20.2 us at tt, -20 C. With 2 uA the output pole at no
* load sat so low that the no-load margin read 34 deg at sf_cold, and the pass device's leakage
* at fs_hot lifted the unloaded output to 1.247 V
XRU1 VOUT u1 VSS sky130_fd_pr__res_high_po w=0.69 l=46.2
XRU2 u1 u2 VSS sky130_fd_pr__res_high_po w=0.69 l=46.2
XRU3 u2 u3 VSS sky130_fd_pr__res_high_po w=0.69 l=46.2
XRU4 u3 u4 VSS sky130_fd_pr__res_high_po w=0.69 l=46.2
XRU5 u4 u5 VSS sky130_fd_pr__res_high_po w=0.69 l=46.2
XRU6 u5 FB VSS sky130_fd_pr__res_high_po w=0.69 l=46.2

* lower leg, the same segments interleaved with the upper ones
XRL1 FB l1 VSS sky130_fd_pr__res_high_po w=0.69 l=46.2
XRL2 l1 l2 VSS sky130_fd_pr__res_high_po w=0.69 l=46.2
XRL3 l2 l3 VSS sky130_fd_pr__res_high_po w=0.69 l=46.2
XRL4 l3 l4 VSS sky130_fd_pr__res_high_po w=0.69 l=46.2
XRL5 l4 l5 VSS sky130_fd_pr__res_high_po w=0.69 l=46.2
XRL6 l5 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=46.2

* lead capacitor across the upper leg
* matches the pair's gate load on FB, so the divider ratio holds at high frequency
XCF VOUT FB sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* wire loads
cw_fb FB VSS 20f
.ends ldo_div
