* ldo: capless 1.2 V regulator, top level

.subckt ldo VIN VSS VOUT EN VREF IBIAS RANGE
XBIAS VIN VSS EN IBIAS pb gate ea_out enb RANGE g2 sel selb ldo_bias
XCORE VIN VSS pb IBIAS enb VREF fb VOUT tapb tapa ea_out ldo_core
XDRV VIN VSS pb EN ea_out gate tapl IBIAS enb sel selb vlb ldo_drv
XPASS VIN VOUT gate gate tapb tapa VSS tapl fb g2 sel selb IBIAS vlb ldo_pass
XDIV VOUT fb VSS ldo_div
.ends ldo
