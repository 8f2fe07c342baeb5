* the regulator's cells and the benches' sources

.include ../cells/ldo_ea.spice
.include ../cells/ldo_cbuf.spice
.include ../cells/ldo_core.spice
.include ../cells/ldo_drv.spice
.include ../cells/ldo_pass.spice
.include ../cells/ldo_div.spice
.include ../cells/ldo_bias.spice
.include ../cells/ldo.spice

.include sources.spice
