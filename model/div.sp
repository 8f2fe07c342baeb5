* div: feedback ratio and standing current of the divider

vo vout 0 dc 1.2
xdiv vout fb 0 ldo_div

.control
set num_threads=1
op
let beta = v(fb) / v(vout)
let rdiv = -v(vout) / i(vo)
print beta rdiv
.endc
.end
