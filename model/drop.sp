* drop: the pass device's drop with node I at the edge of dropout

vin vin 0 {vdd}
ven en 0 {vdd}
xibias vin ibias ldo_ibias_source
xbias vin 0 en ibias pb gate in enb 0 g2 sel selb ldo_bias
xdrv vin 0 pb en in gate tapl ibias enb sel selb ldo_drv
xpass vin vout gate gate tapb tapa 0 tapl fb g2 sel selb ibias ldo_pass

* node I where the amplifier leaves it at the edge of dropout; VOUT held, so i(vo) is the pass current
vi in 0 dc {vi_dropout}
vo vout 0 dc 1.2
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

* VIN swept up from VOUT, past the supply range, so that a weak pass device still reads
dc vin 1.19 2.4 0.1m
meas dc vin_drop_12u find v(vin) when i(vo)=12u
meas dc vin_drop_200u find v(vin) when i(vo)=200u
meas dc vin_drop_2m find v(vin) when i(vo)=2m
let drop_12u = vin_drop_12u - 1.2
let drop_200u = vin_drop_200u - 1.2
let drop_2m = vin_drop_2m - 1.2
print drop_12u drop_200u drop_2m
let wide = @vwide[dc]
if wide > 0.5
  meas dc vin_drop_500u find v(vin) when i(vo)=500u
  meas dc vin_drop_5m find v(vin) when i(vo)=5m
  let drop_500u = vin_drop_500u - 1.2
  let drop_5m = vin_drop_5m - 1.2
  print drop_500u drop_5m
end
.endc
.end
