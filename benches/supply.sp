* supply: input step from 1.6 V to 1.95 V and back, at a load

.include fixture.spice
.param vdd=1.8 iload=2m edge=100n
* istep above zero steps the load from iload to istep in 1 us, 2 us after the input's rising edge
.param istep=0
.param range=0

vin vin 0 pwl(0 1.6 20u 1.6 {20u+edge} 1.95 70u 1.95 {70u+edge} 1.6)
xen en 0 ldo_en_source delay=0 level=1.6 start=1.6
xvref vref 0 ldo_vref_source
xibias vin ibias ldo_ibias_source
xload vout 0 ldo_load low={iload} high={istep > 0 ? istep : iload} start={22u+edge} edge=1u
xrange range 0 ldo_en_source delay=0 level={range*1.6} start={range*1.6}
xdut vin 0 vout en vref ibias range ldo

.control
set num_threads=1
save v(vout) v(vin)
* 2 ns maximum step: 20 ns can't resolve a cycle near 14 MHz, which an earlier sink showed at the cold
* corners; 1 ns gave the same late peak-to-peak and extremes within 5% at ss_cold and fs_hot, for twice the time
tran 2n 120u 0 2n
meas tran base_v avg v(vout) from=15u to=20u
meas tran rise_peak_v max v(vout) from=20u to=70u
meas tran rise_min_v min v(vout) from=20u to=70u
meas tran high_min_v min v(vout) from=60u to=70u
meas tran high_max_v max v(vout) from=60u to=70u
meas tran fall_min_v min v(vout) from=70u to=120u
meas tran fall_max_v max v(vout) from=70u to=120u
meas tran low_min_v min v(vout) from=110u to=120u
meas tran low_max_v max v(vout) from=110u to=120u
let overshoot_mv = 1000 * (rise_peak_v - base_v)
let undershoot_mv = 1000 * (base_v - min(rise_min_v, fall_min_v))
let high_pp_mv = 1000 * (high_max_v - high_min_v)
let low_pp_mv = 1000 * (low_max_v - low_min_v)
print overshoot_mv undershoot_mv high_pp_mv low_pp_mv rise_min_v rise_peak_v fall_min_v fall_max_v
set wr_singlescale
set wr_vecnames
wrdata supply.dat vout vin
.endc
.end
