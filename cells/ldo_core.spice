* ldo_core: error amplifier, compensation buffer and Cc

.subckt ldo_core VIN VSS PB NB ENB VREF FB VOUT TAPB TAPA OUT
XEA VIN VSS PB VREF FB TAPA OUT ldo_ea
XBUF VIN VSS VOUT NB PB TAPB ENB X ldo_cbuf

* Cc, bottom plate on the buffer side
* 3.6 pF; the buffer passes its feedback current and blocks the feedforward path.
* four 21 um tiles, since the kit's generator draws cap_mim_m3_1 no larger than 30 um a side
XCC1 OUT X sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XCC2 OUT X sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XCC3 OUT X sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XCC4 OUT X sky130_fd_pr__cap_mim_m3_1 w=21 l=21
.ends ldo_core
