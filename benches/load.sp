* load: output and ground current against load, and load regulation

.include fixture.spice
.param vdd=1.8
.param range=0

vin vin 0 {vdd}
vsense_vin vin vin_pin 0
vsense_ibias ibias_src ibias 0
xen en 0 ldo_en_source delay=0 level={vdd} start={vdd}
xvref vref 0 ldo_vref_source
xibias vin ibias_src ldo_ibias_source
xload vout 0 ldo_load low=0 high=0
xrange range 0 ldo_en_source delay=0 level={range*vdd} start={range*vdd}
xdut vin_pin 0 vout en vref ibias range ldo

.control
set num_threads=1
save v(vout) i(vsense_vin) i(vsense_ibias) i(v.xload.vsense)

* the sink's level source sets the load; a load ramp in a transient is not static
* at light load, where the loop is slow, so the sweep is a dc one
* 500 Newton iterations a point: with the 50 of the default, a few points of the extracted core
* fell back to a transient operating point, which landed off the regulating solution
option itl2=500
* 20 uA steps from 10 uA: the rows read 10 uA and 2 mA, and 2 mA lies midway between two points
dc v.xload.vlevel 10u 2.01m 20u
let iload = i(v.xload.vsense)
let ground = i(vsense_vin) + i(vsense_ibias) - iload

* load regulation, 10 uA to 2 mA
meas dc vout_light find v(vout) at=10u
meas dc vout_full find v(vout) at=2m
meas dc iload_light find iload at=10u
meas dc iload_full find iload at=2m
let load_reg_mv_ma = (vout_light - vout_full) / (iload_full - iload_light)
print load_reg_mv_ma

set wr_singlescale
set wr_vecnames
wrdata load.dat iload vout ground
.endc
.end
