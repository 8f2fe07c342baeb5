* reenable: enable low for 2 us, then high again, at a load

.include fixture.spice
.param vdd=1.8 iload=2m
.param range=0

vin vin 0 {vdd}
ven en_src 0 pwl(0 {vdd} 10u {vdd} 10.01u 0 12u 0 12.01u {vdd})
ren en_src en 1k
xvref vref 0 ldo_vref_source
xibias vin ibias ldo_ibias_source
xload vout 0 ldo_load low={iload} high={iload}
xrange range 0 ldo_en_source delay=0 level={range*vdd} start={range*vdd}
xdut vin 0 vout en vref ibias range ldo

.control
set num_threads=1
tran 10n 50u 0 20n
meas tran restart_peak_v max v(vout) from=12u to=50u
meas tran vout_v avg v(vout) from=45u to=50u
meas tran restart_swing_v pp v(vout) from=40u to=50u
let overshoot_mv = 1000 * (restart_peak_v - vout_v)
print overshoot_mv
.endc
.end
