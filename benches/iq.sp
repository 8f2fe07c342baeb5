* iq: quiescent current at no load

.include fixture.spice
.param vdd=1.8
.param range=0

vin vin 0 {vdd}
vsense_vin vin vin_pin 0
vsense_ibias ibias_src ibias 0
xen en 0 ldo_en_source delay=0 level={vdd} start={vdd}
xvref vref 0 ldo_vref_source
xibias vin ibias_src ldo_ibias_source
cload vout 0 20p
xrange range 0 ldo_en_source delay=0 level={range*vdd} start={range*vdd}
xdut vin_pin 0 vout en vref ibias range ldo

.control
set num_threads=1
tran 0.1u 60u
meas tran ivin avg i(vsense_vin) from=40u to=60u
meas tran iibias avg i(vsense_ibias) from=40u to=60u
meas tran vout_v avg v(vout) from=40u to=60u
let iq_ua = 1e6 * (ivin + iibias)
print iq_ua
.endc
.end
