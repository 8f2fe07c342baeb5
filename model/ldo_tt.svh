// parameters of ldo_model at tt, written by model/params.tcl from the block benches of the model bench
`define LDO_PARAMETERS \
    .BETA(0.5), \
    .R_DIV(300197), \
    .VSG_LOW(0.507083), \
    .VI_LOW(1.20194), \
    .VG_LOW(1.29292), \
    .DROP_LOW(0.000315), \
    .VSG_MID(0.689275), \
    .VI_MID(0.98947), \
    .VG_MID(1.11072), \
    .DROP_MID(0.005194), \
    .VSG_HIGH(0.837043), \
    .VI_HIGH(0.780491), \
    .VG_HIGH(0.962957), \
    .DROP_HIGH(0.047047), \
    .GM(1.53171e-05), \
    .VOS_LOW(0.000537), \
    .VOS_MID(0.0003101), \
    .VOS_HIGH(0.0002021), \
    .I_TAIL(1.39085e-06), \
    .TAIL_RATIO(0.00365745), \
    .C_OUT(9.98843e-11), \
    .C_NODE(3.81226e-12), \
    .C_COUPLE(3.00684e-12), \
    .SHIFT_LOW(0.605413), \
    .SHIFT_MID(0.639833), \
    .SHIFT_HIGH(0.713271)
