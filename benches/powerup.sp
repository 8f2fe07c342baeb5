* powerup: input ramped from ground with EN tied to it, at a load

.include fixture.spice
.param vdd=1.8 iload=10u ramp=10u
.param range=0
.param from_end={ramp > 20u ? 1 : 0}
* the record runs 40 us past the ramp's end, at least 60 us
.param stop={max(60u, 41u + ramp)}
.csparam stop={stop}

vin vin 0 pwl(0 0 1u 0 {1u+ramp} {vdd})
ren vin en 1k
xvref vref 0 ldo_vref_source
xibias vin ibias ldo_ibias_source
xload vout 0 ldo_load low={iload} high={iload}
* RANGE tied to VIN through 1 kOhm, as EN, when range is 1
erange range_src 0 vin 0 {range}
rrange range_src range 1k
xdut vin 0 vout en vref ibias range ldo

* start of the settling count: EN's rise for ramps up to 10 us, the end of the ramp for longer
* ones, since a 100 us ramp reaches 1.6 V only 74 us after EN crosses half its level
vramp ramp_end 0 pwl(0 0 {1u+ramp} 0 {1.01u+ramp} {vdd})
bstart start 0 v = from_end * v(ramp_end) + (1 - from_end) * v(en)

.control
set num_threads=1
save v(vout) v(en) v(start)
* 2 ns maximum step, as in the supply bench; 1 ns settled within 0.02 us of it at ss_cold and fs_hot
tran 2n $&stop 0 2n
let final_start = stop - 10u
meas tran peak_v max v(vout) from=0 to=$&stop
meas tran final_v avg v(vout) from=$&final_start to=$&stop
meas tran final_min_v min v(vout) from=$&final_start to=$&stop
meas tran final_max_v max v(vout) from=$&final_start to=$&stop
let overshoot_mv = 1000 * (peak_v - final_v)
let final_pp_mv = 1000 * (final_max_v - final_min_v)
print overshoot_mv final_pp_mv final_v
set wr_singlescale
set wr_vecnames
wrdata powerup.dat vout start
.endc
.end
