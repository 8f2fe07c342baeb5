* ldo_drv: gate driver, pmos source follower from the amplifier output

.subckt ldo_drv VIN VSS PB EN IN G

* standing pull-up
* 7 uA: 4 uA kept the follower pole above 5 MHz at light load, but the gate then slewed
* too slowly for the load step at 1.6 V (254.7 mV at fs_hot with the extracted core);
* 8 uA passes the quiescent goal of 15 uA
XMU G PB VIN VIN sky130_fd_pr__pfet_01v8 w=28 l=2 ad=8.12 as=8.12 pd=56.58 ps=56.58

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

* wire loads
cw_g G VSS 50f
cw_in IN VSS 10f
.ends ldo_drv
