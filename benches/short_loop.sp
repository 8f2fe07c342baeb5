* short_loop: loop gain broken at the limit's replica current with the output shorted through
* rfault, where the amplifier is railed and the current limit is the loop that holds the pass current

.include fixture.spice
.param vdd=1.8 iload=10u rfault=1
.param range=0
.param vprobe_ac=1 iprobe_ac=0

vin vin 0 {vdd}
xen en 0 ldo_en_source delay=0 level={vdd} start={vdd}
xvref vref 0 ldo_vref_source
xibias vin ibias ldo_ibias_source
xload vout 0 ldo_load low={iload} high={iload}
rfault vout 0 {rfault}
xrange range 0 ldo_en_source delay=0 level={range*vdd} start={range*vdd}

* the leaf cells of ldo, with the probe on TAPL between the pass device's replicas and the limit's
* diode in the driver: every path of the limit's loop passes there, the one through node I and the
* gate, and with RANGE high the one through VLB, which holds the second segment's gate while the
* limit acts; a probe on the gate alone missed the second (no crossover at sf, -20 C, 100 Ohm)
xbias vin 0 en ibias pb gate ea_out enb range g2 sel selb ldo_bias
xcore vin 0 pb ibias enb vref fb vout tapb tapa ea_out ldo_core
xdrv vin 0 pb en ea_out gate tld ibias enb sel selb vlb ldo_drv
xpass vin vout gate gate tapb tapa 0 tlp fb g2 sel selb ibias vlb ldo_pass
xdiv vout fb 0 ldo_div

* probe: series voltage from the replicas' side tlp, which drives the loop here, to the limit's
* diode tld, shunt current into tld, as loop.sp has it from the driver to the pass gate
vprobe tlp tld dc 0 ac {vprobe_ac}
iprobe 0 tld dc 0 ac {iprobe_ac}

.control
set num_threads=1
op
* the output at the fault's operating point, where the limit holds the pass current
let fault_vout_v = v(vout)
print fault_vout_v
ac dec 40 100 1g
alterparam vprobe_ac=0
alterparam iprobe_ac=1
reset
op
ac dec 40 100 1g
set wr_singlescale
set wr_vecnames
let v1_re = real(ac1.v(tld))
let v1_im = imag(ac1.v(tld))
let i1_re = real(ac1.i(vprobe))
let i1_im = imag(ac1.i(vprobe))
let v2_re = real(ac2.v(tld))
let v2_im = imag(ac2.v(tld))
let i2_re = real(ac2.i(vprobe))
let i2_im = imag(ac2.i(vprobe))
wrdata short_loop.dat v1_re v1_im i1_re i1_im v2_re v2_im i2_re i2_im
.endc
.end
