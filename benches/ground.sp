* ground: supply current less the load current, at a load

.include fixture.spice
.param vdd=1.8 iload=1m
.param range=0

vin vin 0 {vdd}
vsense_vin vin vin_pin 0
vsense_ibias ibias_src ibias 0
xen en 0 ldo_en_source delay=0 level={vdd} start={vdd}
xvref vref 0 ldo_vref_source
xibias vin ibias_src ldo_ibias_source
xload vout 0 ldo_load low={iload} high={iload}
xrange range 0 ldo_en_source delay=0 level={range*vdd} start={range*vdd}
xdut vin_pin 0 vout en vref ibias range ldo

.control
set num_threads=1
save v(vout) i(vsense_vin) i(vsense_ibias) i(v.xload.vsense)
tran 0.1u 60u
meas tran ivin avg i(vsense_vin) from=40u to=60u
meas tran ivin_pp pp i(vsense_vin) from=40u to=60u
meas tran iibias avg i(vsense_ibias) from=40u to=60u
meas tran iout avg i(v.xload.vsense) from=40u to=60u
let ground_ua = 1e6 * (ivin + iibias - iout)
let ground_pp_ua = 1e6 * ivin_pp
print ground_ua ground_pp_ua
.endc
.end
