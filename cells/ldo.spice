* ldo: capless 1.2 V regulator, top level

.subckt ldo VIN VSS VOUT EN VREF IBIAS
XBIAS VIN VSS EN IBIAS pb gate ea_out enb ldo_bias
XCORE VIN VSS pb IBIAS enb VREF fb VOUT tapb tapa ea_out ldo_core
XDRV VIN VSS pb EN ea_out gate tapl IBIAS enb ldo_drv
XPASS VIN VOUT gate gate tapb tapa VSS tapl fb ldo_pass
XDIV VOUT fb VSS ldo_div
.ends ldo
