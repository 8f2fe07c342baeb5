* loop: loop gain broken at the pass gate

.include fixture.spice
.param vdd=1.8 iload=1m
.param range=0
* cut=1 holds the second segment's gate at VIN, as it stands while the segment joins or after a
* release cut, with RANGE high
.param cut=0
.param vprobe_ac=1 iprobe_ac=0

vin vin 0 {vdd}
xen en 0 ldo_en_source delay=0 level={vdd} start={vdd}
xvref vref 0 ldo_vref_source
xibias vin ibias ldo_ibias_source
xload vout 0 ldo_load low={iload} high={iload}
xrange range 0 ldo_en_source delay=0 level={range*vdd} start={range*vdd}

* the leaf cells of ldo, with the probe between the driver and the pass device
xbias vin 0 en ibias pb gd ea_out enb range g2 sel selb ldo_bias
xcore vin 0 pb ibias enb vref fb vout tapb tapa ea_out ldo_core
xdrv vin 0 pb en ea_out gd tapl ibias enb sel selb vlb ldo_drv
xpass vin vout gp gd tapb tapa 0 tapl fb g2 sel selb ibias vlb ldo_pass
xdiv vout fb 0 ldo_div

* probe: series voltage from the driver side gd to the pass side gp, shunt current into gp
vprobe gd gp dc 0 ac {vprobe_ac}
iprobe 0 gp dc 0 ac {iprobe_ac}
rcut vin g2 {cut > 0 ? 1 : 1e15}

.control
set num_threads=1
op
ac dec 40 100 1g
alterparam vprobe_ac=0
alterparam iprobe_ac=1
reset
op
ac dec 40 100 1g
set wr_singlescale
set wr_vecnames
let v1_re = real(ac1.v(gp))
let v1_im = imag(ac1.v(gp))
let i1_re = real(ac1.i(vprobe))
let i1_im = imag(ac1.i(vprobe))
let v2_re = real(ac2.v(gp))
let v2_im = imag(ac2.v(gp))
let i2_re = real(ac2.i(vprobe))
let i2_im = imag(ac2.i(vprobe))
wrdata loop.dat v1_re v1_im i1_re i1_im v2_re v2_im i2_re i2_im
.endc
.end
