* startup: enable with the supply up

.include fixture.spice
.param vdd=1.8 iload=10u
.param range=0

vin vin 0 {vdd}
xen en 0 ldo_en_source delay=5u level={vdd}
xvref vref 0 ldo_vref_source
xibias vin ibias ldo_ibias_source
xload vout 0 ldo_load low={iload} high={iload}
xrange range 0 ldo_en_source delay=0 level={range*vdd} start={range*vdd}
xdut vin 0 vout en vref ibias range ldo

.control
set num_threads=1
tran 10n 45u 0 20n
set wr_singlescale
set wr_vecnames
wrdata startup.dat vout en
.endc
.end
