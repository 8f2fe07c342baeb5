* ldo_drv: gate driver, pmos source follower from the amplifier output

.subckt ldo_drv VIN VSS PB IN G

* standing pull-up
* 6 uA: 4 uA kept the follower pole above 5 MHz at light load, but the gate then slewed
* too slowly for the load step at 1.6 V (254.7 mV at fs_hot); 8 uA cost phase margin at fs_hot, 50 uA
XMU G PB VIN VIN sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58

* follower
* lvt, its own well tied to the gate: the well forward-biases at ss, -20 C and 2 mA and
* reverse-biases at ff, 85 C and no load, which narrows the level shift by about 0.1 V at each end
XMD VSS IN G IN sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=8 ad=29 as=36.25 pd=216.6 ps=270.8

* wire loads
cw_g G VSS 50f
cw_in IN VSS 10f
.ends ldo_drv
