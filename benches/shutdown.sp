* shutdown: supply current with EN low, no load

.include fixture.spice
.param vdd=1.8
.param range=0

vin vin 0 {vdd}
vsense_vin vin vin_pin 0
vsense_ibias ibias_src ibias 0
xen en 0 ldo_en_source delay=0 level=0 start=0
xvref vref 0 ldo_vref_source
xibias vin ibias_src ldo_ibias_source
cload vout 0 20p
xrange range 0 ldo_en_source delay=0 level={range*vdd} start={range*vdd}
xdut vin_pin 0 vout en vref ibias range ldo

.control
set num_threads=1
save v(vout) i(vsense_vin) i(vsense_ibias)

* the window starts late enough for the output to have discharged through the divider
* even where the operating point failed and the run began from a transient one
tran 1u 300u
meas tran ivin avg i(vsense_vin) from=250u to=300u
meas tran ivin_pp pp i(vsense_vin) from=250u to=300u
meas tran iibias avg i(vsense_ibias) from=250u to=300u
meas tran vout_off avg v(vout) from=250u to=300u
let shutdown_ua = 1e6 * (ivin + iibias)
let shutdown_pp_ua = 1e6 * ivin_pp
let shutdown_vout_mv = 1000 * vout_off
print shutdown_ua shutdown_pp_ua shutdown_vout_mv
.endc
.end
