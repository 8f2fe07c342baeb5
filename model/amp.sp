* amp: error amplifier and compensation path at node I's levels for 12 uA, 200 uA and 2 mA

vin vin 0 {vdd}
ven en 0 {vdd}
xibias vin ibias ldo_ibias_source
xvref vref 0 ldo_vref_source
xbias vin 0 en ibias pb gate in enb 0 g2 sel selb ldo_bias
xcore vin 0 pb ibias enb vref fb vout tapb tapa in ldo_core

* node I held, so i(vi) is the amplifier's output current into it
vi in 0 dc {vi_low} ac 0
* node I's other levels and the taps' share at each, read by the control block
vmid level_mid 0 {vi_mid}
vhigh level_high 0 {vi_high}
vtapmid tap_mid 0 {tap_mid}
vtaphigh tap_high 0 {tap_high}
* the taps of both segments at 5 mA, buffer and tail, for the 5 mA range's edge of dropout
vbufferwide buffer_wide 0 {buffer_wide}
vtailwide tail_wide 0 {tail_wide}
vfb fb 0 dc 0.6
vo vout 0 dc 1.2 ac 0
* the gate only sees the bias cell's shutdown switch here
vg gate 0 {vdd - 0.5}
* the pass device's taps into the buffer's sink and the amplifier's tail
itb vin tapb {tap_low}
ita vin tapa {tap_low}

.control
set num_threads=1

* transfer from FB to the output current, and its limits
dc vfb 0.3 0.9 1m
meas dc isink find i(vi) at=0.301
meas dc isource find i(vi) at=0.899
meas dc iout_below find i(vi) at=0.595
meas dc iout_above find i(vi) at=0.605
let gm = (iout_above - iout_below) / 0.01
print isink isource gm

* offset at each level: FB where the output current is zero, and the buffer's level shift there
let level = @vi[dc]
let tap = @itb[dc]
set level_low = "$&level"
set tap_low = "$&tap"
dc vfb 0.5 0.7 1m
meas dc fb_low find v(fb) when i(vi)=0
meas dc x_low find v(xcore.x) when i(vi)=0
let vos_low = fb_low - 0.6
let shift_low = 1.2 - x_low
print vos_low shift_low
let level = @vmid[dc]
let tap = @vtapmid[dc]
set level = "$&level"
set tap = "$&tap"
alter vi dc = $level
alter itb dc = $tap
alter ita dc = $tap
dc vfb 0.5 0.7 1m
meas dc fb_mid find v(fb) when i(vi)=0
meas dc x_mid find v(xcore.x) when i(vi)=0
let vos_mid = fb_mid - 0.6
let shift_mid = 1.2 - x_mid
print vos_mid shift_mid
let level = @vhigh[dc]
let tap = @vtaphigh[dc]
set level = "$&level"
set tap = "$&tap"
alter vi dc = $level
alter itb dc = $tap
alter ita dc = $tap
dc vfb 0.5 0.7 1m
meas dc fb_high find v(fb) when i(vi)=0
meas dc x_high find v(xcore.x) when i(vi)=0
let vos_high = fb_high - 0.6
let shift_high = 1.2 - x_high
print vos_high shift_high

* node I at the edge of dropout, at 2 mA and at 5 mA in the 5 mA range: FB 1% low,
* and node I down where the output stage can sink no more
alter vfb dc = 0.594
dc vi 0 0.6 1m
meas dc vi_dropout find v(in) when i(vi)=0
print vi_dropout
let tap = @vbufferwide[dc]
set tap = "$&tap"
alter itb dc = $tap
let tap = @vtailwide[dc]
set tap = "$&tap"
alter ita dc = $tap
dc vi 0 0.6 1m
meas dc vi_dropout_5m find v(in) when i(vi)=0
print vi_dropout_5m
alter vfb dc = 0.6

* Cc as seen from VOUT through the buffer, back at the 12 uA level
alter vi dc = $level_low
alter itb dc = $tap_low
alter ita dc = $tap_low
alter vo ac = 1
ac lin 1 100k 100k
let ccouple = imag(i(vi)) / (2 * pi * 100k)
print ccouple

* all the capacitance at node I
alter vo ac = 0
alter vi ac = 1
ac lin 1 100k 100k
let cnode = -imag(i(vi)) / (2 * pi * 100k)
print cnode
.endc
.end
