* psrr: supply rejection at a load

.include fixture.spice
.param vdd=1.8 iload=2m
.param range=0

vin vin 0 dc {vdd} ac 1
xen en 0 ldo_en_source delay=0 level={vdd} start={vdd}
xvref vref 0 ldo_vref_source
xibias vin ibias ldo_ibias_source
xload vout 0 ldo_load low={iload} high={iload}
xrange range 0 ldo_en_source delay=0 level={range*vdd} start={range*vdd}
xdut vin 0 vout en vref ibias range ldo

.control
set num_threads=1
op
ac dec 20 100 10meg
meas ac vout_1k_db find vdb(vout) at=1k
meas ac vout_100k_db find vdb(vout) at=100k
let psrr_1k_db = -vout_1k_db
let psrr_100k_db = -vout_100k_db
print psrr_1k_db psrr_100k_db
set wr_singlescale
set wr_vecnames
let vout_db = vdb(vout)
wrdata psrr.dat vout_db
.endc
.end
