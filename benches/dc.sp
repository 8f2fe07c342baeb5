* dc: settled output at a load

.include fixture.spice
.param vdd=1.8 iload=1m
.param range=0

vin vin 0 {vdd}
xen en 0 ldo_en_source delay=0 level={vdd} start={vdd}
xvref vref 0 ldo_vref_source
xibias vin ibias ldo_ibias_source
xload vout 0 ldo_load low={iload} high={iload}
xrange range 0 ldo_en_source delay=0 level={range*vdd} start={range*vdd}
xdut vin 0 vout en vref ibias range ldo

.control
set num_threads=1
save v(vout) v(vin) v(xdut.ea_out) v(xdut.gate) v(xdut.tapa)
+ @m.xdut.xdrv.xmd.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xdrv.xmd.msky130_fd_pr__pfet_01v8_lvt[ibs]
+ @m.xdut.xdrv.xmd.msky130_fd_pr__pfet_01v8_lvt[ibd]
tran 0.1u 40u

* averages over the last 10 us, each with its peak-to-peak so a limit cycle shows
meas tran vout_v avg v(vout) from=30u to=40u
meas tran vout_pp pp v(vout) from=30u to=40u
let vout_pp_mv = 1000 * vout_pp
print vout_pp_mv
meas tran node_i_v avg v(xdut.ea_out) from=30u to=40u
meas tran node_i_pp_v pp v(xdut.ea_out) from=30u to=40u
meas tran gate_v avg v(xdut.gate) from=30u to=40u
meas tran gate_pp_v pp v(xdut.gate) from=30u to=40u
meas tran tail_v avg v(xdut.tapa) from=30u to=40u
meas tran tail_pp_v pp v(xdut.tapa) from=30u to=40u
meas tran vin_v avg v(vin) from=30u to=40u
let tail_headroom_v = vin_v - tail_v
print tail_headroom_v

* follower well: its junction current against the follower's own current
let well_current = @m.xdut.xdrv.xmd.msky130_fd_pr__pfet_01v8_lvt[ibs] + @m.xdut.xdrv.xmd.msky130_fd_pr__pfet_01v8_lvt[ibd]
let follower_current = abs(@m.xdut.xdrv.xmd.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran well_a avg well_current from=30u to=40u
meas tran follower_a avg follower_current from=30u to=40u
let well_pct = 100 * abs(well_a) / follower_a
print well_pct
.endc
.end
