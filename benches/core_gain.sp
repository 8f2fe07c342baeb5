* core_gain: amplifier gain from FB to node I at DC, with the core's own bias and replica currents

.param vdd=1.8 node_i=0.188
.csparam node_i={node_i}

vin vin 0 {vdd}

* bias diodes fed by 1 uA, as in ldo_bias
inb vin nb dc 1u
xmnb nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
ipb pb 0 dc 1u
xmpb pb pb vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica currents of the pass device at 2 mA (ldo_pass): 1/250 into the tail, 1/250 into the buffer's mirror
itapa vin tapa dc 8u
itapb vin tapb dc 8u

* reference behind its source resistance, output held, driver gate as the load on node I
vref_src vref_src 0 dc 0.6
rref vref_src vref 20k
vout vout 0 dc 1.2
cgate out 0 0.3p
vfb fb 0 dc 0.6

xdut vin 0 pb nb 0 vref fb vout tapb tapa out ldo_core

* node I crosses node_i near FB = VREF; the slope there is the gain
.control
set num_threads=1
dc vfb 0.57 0.63 20u
let gain = deriv(v(out))
meas dc gain_v find gain when v(out)=$&node_i
meas dc fb_v find v(fb) when v(out)=$&node_i
meas dc vref_v find v(vref) when v(out)=$&node_i
let gain_db = 20 * log10(gain_v)
let node_i_v = $&node_i
let fb_offset_mv = 1000 * (fb_v - vref_v)
print gain_db fb_offset_mv node_i_v
.endc

.end
