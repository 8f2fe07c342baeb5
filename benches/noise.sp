* noise: output noise at a load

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

* spectrum for the datasheet plot
noise v(vout) vin dec 20 10 10meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat onoise_spectrum

* integrated over the sweep's own band, 10 Hz to 100 kHz; the trailing 1 makes ngspice
* keep every device's contribution, which it drops otherwise
noise v(vout) vin dec 20 10 100k 1
let noise_rms_uv = 1e6 * onoise_total
print noise_rms_uv

* divider share of the output noise power, from the resistors' own contributions,
* so a poly model gone silent in .noise shows as a share near zero
let divider_sq = 0
foreach part xru1.rbody xru1.rhead xru2.rbody xru2.rhead xru3.rbody xru3.rhead xru4.rbody xru4.rhead xru5.rbody xru5.rhead xru6.rbody xru6.rhead xrl1.rbody xrl1.rhead xrl2.rbody xrl2.rhead xrl3.rbody xrl3.rhead xrl4.rbody xrl4.rhead xrl5.rbody xrl5.rhead xrl6.rbody xrl6.rhead
    let divider_sq = divider_sq + onoise_total_r.xdut.xdiv.$part ^ 2
end
let divider_noise_uv = 1e6 * sqrt(divider_sq)
let divider_share_pct = 100 * divider_sq / onoise_total ^ 2
print divider_noise_uv divider_share_pct

* densities, each from a single-point run because meas does not read noise plots
noise v(vout) vin lin 1 1k 1k
let noise_1k_nv = 1e9 * onoise_spectrum
print noise_1k_nv
noise v(vout) vin lin 1 100k 100k
let noise_100k_nv = 1e9 * onoise_spectrum
print noise_100k_nv
.endc
.end
