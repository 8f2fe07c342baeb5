* short: the output shorted to VSS through rfault for 20 us at a load, then released

.include fixture.spice
.param vdd=1.8 iload=10u rfault=1 width=20u
.param range=0

* the fault closes at 20 us (10 ns edges), is fully on for its width from 20.01 us, and opens
* at the release, 40.01 us for the 20 us fault
.param release={20.01u + width}
.csparam release={release}
.csparam width={width}
vin vin 0 {vdd}
vsense_vin vin vin_pin 0
xen en 0 ldo_en_source delay=0 level={vdd} start={vdd}
xvref vref 0 ldo_vref_source
xibias vin ibias ldo_ibias_source
xload vout 0 ldo_load low={iload} high={iload}
xfault vout 0 ldo_fault r={rfault} start=20u width={width} edge=10n
xrange range 0 ldo_en_source delay=0 level={range*vdd} start={range*vdd}
xdut vin_pin 0 vout en vref ibias range ldo

.control
set num_threads=1
save v(vout) i(vsense_vin)
tran 10n 90u 0 20n

* current from VIN during the fault, from a tenth of its width after it closes (2 us for the
* 20 us fault) to the release
let settled = 20.01u + width / 10
let last_half = 20.01u + width / 2
meas tran fault_imax max i(vsense_vin) from=$&settled to=$&release
meas tran fault_imin min i(vsense_vin) from=$&settled to=$&release
* ringing of the limit loop: the same current's peak-to-peak over the fault's second half
meas tran fault_ipp pp i(vsense_vin) from=$&last_half to=$&release
meas tran fault_vout avg v(vout) from=$&last_half to=$&release
let fault_imax_ma = 1000 * fault_imax
let fault_imin_ma = 1000 * fault_imin
let fault_ipp_ma = 1000 * fault_ipp
print fault_imax_ma fault_imin_ma fault_ipp_ma fault_vout

* release: the output's peak, and the time from the release to the last time the output
* is outside 2% of its final value (the mean of the last 5 us)
meas tran release_peak_v max v(vout) from=$&release to=90u
meas tran final_v avg v(vout) from=85u to=90u
let band = 0.02 * final_v
let outside = abs(v(vout) - final_v) - band
meas tran enter_s when outside=0 fall=last
meas tran outside_end find outside at=90u
* still outside at the end of the record: the settling counts to the end, and the row fails
if outside_end > 0
  let enter_s = 90u
end
let release_settle_us = 1e6 * (enter_s - release)
print release_peak_v release_settle_us final_v
.endc
.end
