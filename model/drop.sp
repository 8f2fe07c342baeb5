* drop: the pass device's drop with node I at the edge of dropout

vin vin 0 {vdd}
ven en 0 {vdd}
xibias vin ibias ldo_ibias_source
xbias vin 0 en ibias pb gate in enb range g2 sel selb ldo_bias
xdrv vin 0 pb en in gate tapl ibias enb sel selb vlb ldo_drv
xpass vin vout gate gate tapb tapa 0 tapl fb g2 sel selb ibias vlb ldo_pass

* 1 selects the 5 mA range, with the second pass segment on its link to the gate
.param range=0
xrange range 0 ldo_en_source delay=0 level={range*vdd} start={range*vdd}

* node I where the amplifier leaves it at the edge of dropout; VOUT held, so i(vo) is the pass current
vi in 0 dc {vi_dropout}
vo vout 0 dc 1.2
* taps held near their operating levels: the buffer's diode and the amplifier's tail
vtb tapb 0 0.45
vta tapa 0 {vdd - 0.45}
* FB where the divider holds it at the set point, on the gate of the limit replica's cascode
vfb fb 0 0.6

.control
set num_threads=1

* VIN swept up from VOUT, past the supply range, so that a weak pass device still reads
dc vin 1.19 2.4 1m
let wide = v(range)[0] gt 0.5
set wide = "$&wide"
meas dc vin_drop_12u find v(vin) when i(vo)=12u
meas dc vin_drop_200u find v(vin) when i(vo)=200u
let drop_12u = vin_drop_12u - 1.2
let drop_200u = vin_drop_200u - 1.2
print drop_12u drop_200u
if $wide
  meas dc vin_drop_5m find v(vin) when i(vo)=5m
  let drop_5m = vin_drop_5m - 1.2
  print drop_5m
else
  meas dc vin_drop_2m find v(vin) when i(vo)=2m
  let drop_2m = vin_drop_2m - 1.2
  print drop_2m
end
.endc
.end
