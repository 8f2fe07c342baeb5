* loadstep: load from 10 uA to a high level (2 mA unless set) and back, at a given edge

.include fixture.spice
.param vdd=1.8 edge=1u high=2m
.param range=0
.csparam release={60u+edge}

vin vin 0 {vdd}
xen en 0 ldo_en_source delay=0 level={vdd} start={vdd}
xvref vref 0 ldo_vref_source
xibias vin ibias ldo_ibias_source
xload vout 0 ldo_load_pulse low=10u high={high} start=20u edge={edge} width=40u
xrange range 0 ldo_en_source delay=0 level={range*vdd} start={range*vdd}
xdut vin 0 vout en vref ibias range ldo

.control
set num_threads=1
save v(vout) i(v.xload.vsense)
tran 10n 110u 0 20n

* step up at 20 us, release 40 us after the top of the edge
meas tran rise_before avg v(vout) from=18u to=20u
meas tran rise_low min v(vout) from=20u to=30u
let undershoot_mv = 1000 * (rise_before - rise_low)
print undershoot_mv
let release_start = release - 2u
meas tran release_before avg v(vout) from=$&release_start to=$&release
meas tran release_peak max v(vout) from=$&release to=110u
let release_overshoot_mv = 1000 * (release_peak - release_before)
print release_overshoot_mv

* settling from 10 us after each edge starts, against the level it settles to; ngspice's max()
* takes one vector, so the larger of two is (a + b + |a - b|) / 2
let release_settled = release + 10u
meas tran low_final avg v(vout) from=108u to=110u
meas tran high_max max v(vout) from=30u to=$&release
meas tran high_min min v(vout) from=30u to=$&release
meas tran low_max max v(vout) from=$&release_settled to=110u
meas tran low_min min v(vout) from=$&release_settled to=110u
let high_above = high_max - release_before
let high_below = release_before - high_min
let low_above = low_max - low_final
let low_below = low_final - low_min
let high_settle = (high_above + high_below + abs(high_above - high_below)) / 2
let low_settle = (low_above + low_below + abs(low_above - low_below)) / 2
let edge_settle_mv = 1000 * (high_settle + low_settle + abs(high_settle - low_settle)) / 2
print edge_settle_mv

set wr_singlescale
set wr_vecnames
let iload = i(v.xload.vsense)
wrdata loadstep.dat vout iload
.endc
.end
