* line: output against input at 2 mA, line regulation and dropout

.include fixture.spice
.param iload=2m
.param range=0

* the input is swept here whatever the corner's supply, and EN is strapped to it
vin vin 0 1.95
ren vin en 1k
xvref vref 0 ldo_vref_source
xibias vin ibias ldo_ibias_source
xload vout 0 ldo_load low={iload} high={iload}
xrange range 0 ldo_en_source delay=0 level={range*1.95} start={range*1.95}
xdut vin 0 vout en vref ibias range ldo

.control
set num_threads=1
save v(vout) v(vin)

* swept downward, so each point starts from the regulating one above it
* 500 Newton iterations a point: with the 50 of the default, a few points of the extracted core
* fell back to a transient operating point, which landed off the regulating solution
option itl2=500
dc vin 1.96 1.0 -4m
meas dc vout_195 find v(vout) at=1.95
meas dc vout_160 find v(vout) at=1.6
let line_reg_mv_v = 1000 * (vout_195 - vout_160) / 0.35

* dropout: VIN less VOUT where VOUT has fallen 1% below its value at 1.6 V
let vout_drop = 0.99 * vout_160
meas dc vin_drop find v(vin) when v(vout)=vout_drop
let dropout_mv = 1000 * (vin_drop - vout_drop)
print line_reg_mv_v dropout_mv
set wr_singlescale
set wr_vecnames
wrdata line.dat v(vout)
.endc
.end
