* the benches' real sources and load

* reference, 0.6 V behind 20 kOhm with 1 pF at the pin
.subckt ldo_vref_source VREF VSS
vref_ideal vref_src VSS dc 0.6
rref vref_src VREF 20k
cref VREF VSS 1p
.ends ldo_vref_source

* bias, 1 uA into the pin, 50 MOhm and 0.5 pF across the source
.subckt ldo_ibias_source VIN IBIAS
iref VIN IBIAS dc 1u
rpar VIN IBIAS 50meg
cpar VIN IBIAS 0.5p
.ends ldo_ibias_source

* enable through 1 kOhm, 10 ns edges
.subckt ldo_en_source EN VSS params: delay=1u level=1.8 start=0
ven en_src VSS pwl(0 {start} {delay} {start} {delay+10n} {level})
ren en_src EN 1k
.ends ldo_en_source

* load, a current sink with 20 pF
* the sink runs out of headroom below about 50 mV, as a transistor sink would,
* so a disabled regulator is not pulled below ground
.subckt ldo_load VOUT VSS params: low=10u high=10u start=20u edge=1u
cload VOUT VSS 20p
vsense VOUT sink 0
vlevel level VSS pwl(0 {low} {start} {low} {start+edge} {high})
bsink sink VSS i = v(level) * tanh(max(v(sink), 0) / 20m)
.ends ldo_load

* load pulse, low to high and back to low, each edge in {edge}
.subckt ldo_load_pulse VOUT VSS params: low=10u high=2m start=20u edge=1u width=40u
cload VOUT VSS 20p
vsense VOUT sink 0
vlevel level VSS pwl(0 {low} {start} {low} {start+edge} {high} {start+edge+width} {high} {start+2*edge+width} {low})
bsink sink VSS i = v(level) * tanh(max(v(sink), 0) / 20m)
.ends ldo_load_pulse

* fault on the output: a conductance of 1/{r} to VSS, switched on at {start} and off {width} later,
* each edge in {edge}; the fault is outside the regulator, so a behavioural element stands for it
.subckt ldo_fault VOUT VSS params: r=1 start=20u width=20u edge=10n
vsense VOUT f 0
vctl ctl VSS pwl(0 0 {start} 0 {start+edge} 1 {start+edge+width} 1 {start+2*edge+width} 0)
bfault f VSS i = v(ctl) * v(f) / {r}
.ends ldo_fault

* logic pulse through 1 kOhm, 10 ns edges: up at {rise}, down at {fall}
.subckt ldo_logic_pulse OUT VSS params: level=1.8 rise=20u fall=60u
vlogic logic_src VSS pwl(0 0 {rise} 0 {rise+10n} {level} {fall} {level} {fall+10n} 0)
rlogic logic_src OUT 1k
.ends ldo_logic_pulse
