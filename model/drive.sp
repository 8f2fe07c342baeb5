* drive: pass current and gate voltage against node I

vin vin 0 {vdd}
ven en 0 {vdd}
xibias vin ibias ldo_ibias_source
xbias vin 0 en ibias pb gate in enb 0 g2 sel selb ldo_bias
xdrv vin 0 pb en in gate tapl ibias enb sel selb ldo_drv
xpass vin vout gate gate tapb tapa 0 tapl fb g2 sel selb ibias ldo_pass

* node I forced; VOUT held at the set point, so i(vo) is the pass current
vi in 0 dc 0.5 ac 0
vo vout 0 dc 1.2 ac 0
* taps held near their operating levels: the buffer's diode and the amplifier's tail
vtb tapb 0 0.45
vta tapa 0 {vdd - 0.45}
* FB where the divider holds it at the set point, on the gate of the limit replica's cascode
vfb fb 0 0.6
* 1 reads the 5 mA range's points as well, for a run with the second pass segment on
.param wide=0
vwide wide 0 {wide}

.control
set num_threads=1

* pass current, gate and tail tap against node I, from ground to VIN
let vi_stop = @vin[dc]
set vi_stop = "$&vi_stop"
dc vi 0 $vi_stop 1m
meas dc vi_12u find v(in) when i(vo)=12u
meas dc vi_200u find v(in) when i(vo)=200u
meas dc vi_2m find v(in) when i(vo)=2m
meas dc vg_12u find v(gate) when i(vo)=12u
meas dc vg_200u find v(gate) when i(vo)=200u
meas dc vg_2m find v(gate) when i(vo)=2m
meas dc itail_2m find i(vta) when i(vo)=2m
print vi_12u vi_200u vi_2m vg_12u vg_200u vg_2m itail_2m
let wide = @vwide[dc]
if wide > 0.5
  meas dc vi_500u find v(in) when i(vo)=500u
  meas dc vi_5m find v(in) when i(vo)=5m
  meas dc vg_500u find v(gate) when i(vo)=500u
  meas dc vg_5m find v(gate) when i(vo)=5m
  print vi_500u vi_5m vg_500u vg_5m
end

* capacitance at VOUT and at node I, at the 12 uA point
alter vi dc = vi_12u
alter vo ac = 1
ac lin 1 100k 100k
let cout = -imag(i(vo)) / (2 * pi * 100k)
print cout
alter vo ac = 0
alter vi ac = 1
ac lin 1 100k 100k
let cdrive = -imag(i(vi)) / (2 * pi * 100k)
print cdrive

.endc
.end
