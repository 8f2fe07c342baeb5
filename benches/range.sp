* range: RANGE low to high at 20 us and back at 320 us, at a load

.include fixture.spice
.param vdd=1.8 iload=2m

vin vin 0 {vdd}
xen en 0 ldo_en_source delay=0 level={vdd} start={vdd}
xvref vref 0 ldo_vref_source
xibias vin ibias ldo_ibias_source
xload vout 0 ldo_load low={iload} high={iload}
* the second segment joins through its gate link, about 50 us a time constant, so RANGE stays
* high for 300 us and the exit starts from the joined state
xrange range 0 ldo_logic_pulse level={vdd} rise=20u fall=320u
xdut vin 0 vout en vref ibias range ldo

.control
set num_threads=1
save v(vout) v(range) v(xdut.gate) v(xdut.g2) v(xdut.sel)
tran 10n 360u 0 20n
let error = abs(v(vout) - 1.2)

* entering the 5 mA range: the largest distance from 1.2 V until RANGE falls, and from
* 10 us after the change against the level the output holds before the next change
meas tran enter_error max error from=20u to=320u
meas tran enter_final avg v(vout) from=318u to=320u
meas tran enter_high max v(vout) from=30u to=320u
meas tran enter_low min v(vout) from=30u to=320u
let enter_peak_mv = 1000 * enter_error
let enter_above = enter_high - enter_final
let enter_below = enter_final - enter_low
let enter_settle_mv = 1000 * (enter_above + enter_below + abs(enter_above - enter_below)) / 2
print enter_peak_mv enter_settle_mv enter_final

* leaving it
meas tran exit_error max error from=320u to=360u
meas tran exit_final avg v(vout) from=358u to=360u
meas tran exit_high max v(vout) from=330u to=360u
meas tran exit_low min v(vout) from=330u to=360u
let exit_peak_mv = 1000 * exit_error
let exit_above = exit_high - exit_final
let exit_below = exit_final - exit_low
let exit_settle_mv = 1000 * (exit_above + exit_below + abs(exit_above - exit_below)) / 2
print exit_peak_mv exit_settle_mv exit_final

set wr_singlescale
set wr_vecnames
wrdata range.dat vout range xdut.gate xdut.g2 xdut.sel
.endc
.end
