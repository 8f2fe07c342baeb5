// parameters of ldo_model at tt, written by model/params.tcl from the block benches of the model bench
`define LDO_PARAMETERS \
    .BETA(0.5), \
    .R_DIV(300197), \
    .VSG_LOW(0.507082), \
    .VI_LOW(1.19845), \
    .VG_LOW(1.29292), \
    .DROP_LOW(0.000325), \
    .VSG_MID(0.689275), \
    .VI_MID(0.984369), \
    .VG_MID(1.11072), \
    .DROP_MID(0.005355), \
    .VSG_HIGH(0.837044), \
    .VI_HIGH(0.778977), \
    .VG_HIGH(0.962956), \
    .DROP_HIGH(0.047965), \
    .GM(1.40275e-05), \
    .VOS_LOW(0.0019047), \
    .VOS_MID(0.0010055), \
    .VOS_HIGH(0.0004441), \
    .I_TAIL(1.26112e-06), \
    .TAIL_RATIO(0.00365745), \
    .C_OUT(9.99048e-11), \
    .C_NODE(3.78259e-12), \
    .C_COUPLE(3.02203e-12)
