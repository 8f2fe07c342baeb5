* loadstep: load from 10 uA to 2 mA and back, 1 us edges

.include fixture.spice
.param vdd=1.8

vin vin 0 {vdd}
xen en 0 ldo_en_source delay=0 level={vdd} start={vdd}
xvref vref 0 ldo_vref_source
xibias vin ibias ldo_ibias_source
xload vout 0 ldo_load_pulse low=10u high=2m start=20u edge=1u width=40u
xdut vin 0 vout en vref ibias ldo

.control
set num_threads=1
save v(vout) i(v.xload.vsense)
tran 10n 110u 0 20n

* release starts at 61 us
meas tran release_before avg v(vout) from=59u to=61u
meas tran release_peak max v(vout) from=61u to=110u
let release_overshoot_mv = 1000 * (release_peak - release_before)
print release_overshoot_mv

set wr_singlescale
set wr_vecnames
let iload = i(v.xload.vsense)
wrdata loadstep.dat vout iload
.endc
.end
