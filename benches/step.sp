* step: load step, 10 uA to 2 mA in 1 us unless ilow, ihigh or edge is set

.include fixture.spice
.param vdd=1.8
.param range=0
.param ilow=10u ihigh=2m edge=1u

vin vin 0 {vdd}
xen en 0 ldo_en_source delay=0 level={vdd} start={vdd}
xvref vref 0 ldo_vref_source
xibias vin ibias ldo_ibias_source
xload vout 0 ldo_load low={ilow} high={ihigh} start=20u edge={edge}
xrange range 0 ldo_en_source delay=0 level={range*vdd} start={range*vdd}
xdut vin 0 vout en vref ibias range ldo

.control
set num_threads=1
tran 10n 65u 0 20n
set wr_singlescale
set wr_vecnames
let iload = i(v.xload.vsense)
wrdata step.dat vout iload
.endc
.end
