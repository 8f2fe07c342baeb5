* drive: pass current and gate voltage against node I

vin vin 0 {vdd}
ven en 0 {vdd}
xibias vin ibias ldo_ibias_source
xbias vin 0 en ibias pb gate in enb range g2 sel selb ldo_bias
xdrv vin 0 pb en in gate tapl ibias enb sel selb vlb ldo_drv
xpass vin vout gate gate tapb tapa 0 tapl fb g2 sel selb ibias vlb ldo_pass

* 1 selects the 5 mA range, with the second pass segment on its link to the gate
.param range=0
xrange range 0 ldo_en_source delay=0 level={range*vdd} start={range*vdd}

* node I forced; VOUT held at the set point, so i(vo) is the pass current
vi in 0 dc 0.5 ac 0
vo vout 0 dc 1.2 ac 0
* taps held near their operating levels: the buffer's diode and the amplifier's tail
vtb tapb 0 0.45
vta tapa 0 {vdd - 0.45}
* FB where the divider holds it at the set point, on the gate of the limit replica's cascode
vfb fb 0 0.6

.control
set num_threads=1

* pass current, gate and tail tap against node I, from ground to VIN
let vi_stop = @vin[dc]
set vi_stop = "$&vi_stop"
dc vi 0 $vi_stop 1m
let wide = v(range)[0] gt 0.5
set wide = "$&wide"
meas dc vi_12u find v(in) when i(vo)=12u
meas dc vi_200u find v(in) when i(vo)=200u
meas dc vg_12u find v(gate) when i(vo)=12u
meas dc vg_200u find v(gate) when i(vo)=200u
print vi_12u vi_200u vg_12u vg_200u
if $wide
  meas dc vi_5m find v(in) when i(vo)=5m
  meas dc vg_5m find v(gate) when i(vo)=5m
  meas dc itail_5m find i(vta) when i(vo)=5m
  print vi_5m vg_5m itail_5m
else
  meas dc vi_2m find v(in) when i(vo)=2m
  meas dc vg_2m find v(gate) when i(vo)=2m
  meas dc itail_2m find i(vta) when i(vo)=2m
  print vi_2m vg_2m itail_2m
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

* the second segment's gate behind its link, a single pole from the gate at 1 kHz
if $wide
  ac lin 1 1k 1k
  let tlink = imag(v(gate) / v(g2)) / (2 * pi * 1k)
  print tlink
end

.endc
.end
