Switched-2R lossy integrator with the C trim, two-tone switched transient at one corner
.include corner.spice
.include network.spice
.include case.spice

* TIMING
.param edge=100p
.param vcm_level={vdd/2}
.param t_step={clock_period/steps_per_clock}
.param t_start={settle_clocks*clock_period}
.param t_stop={(settle_clocks+window_clocks)*clock_period}
.csparam t_step={t_step} t_start={t_start} t_stop={t_stop}
.option reltol=1e-4

* SOURCES
vcm vcm 0 {vcm_level}
vlow vin tone sin(0 10m {f_low})
vhigh tone vcm sin(0 10m {f_high})
vone one 0 1
vphase phase 0 pulse(0 1 0 {edge} {edge} {duty*clock_period-edge} {clock_period})

* SET 1
xr1in vin x1 string_r1in
xr1fb vout x1 string_r1fb
s1 x1 vg phase 0 switch_ideal

* SET 2
* S2 is driven by one minus phase. It closes at the instant S1 opens, with no overlap and no gap.
xr2in vin x2 string_r2in
xr2fb vout x2 string_r2fb
s2 x2 vg one phase switch_ideal

* INTEGRATOR
xc vg vout trim_bank code={code}
eamp vout 0 vcm vg 1e5

* LOAD
rload vout vcm 10k
cload vout vcm 1p

* DFT PRODUCTS
bout_sin_low out_sin_low 0 v=(v(vout)-v(vcm))*sin(2*pi*f_low*time)
bout_cos_low out_cos_low 0 v=(v(vout)-v(vcm))*cos(2*pi*f_low*time)
bin_sin_low in_sin_low 0 v=(v(vin)-v(vcm))*sin(2*pi*f_low*time)
bin_cos_low in_cos_low 0 v=(v(vin)-v(vcm))*cos(2*pi*f_low*time)
bout_sin_high out_sin_high 0 v=(v(vout)-v(vcm))*sin(2*pi*f_high*time)
bout_cos_high out_cos_high 0 v=(v(vout)-v(vcm))*cos(2*pi*f_high*time)
bin_sin_high in_sin_high 0 v=(v(vin)-v(vcm))*sin(2*pi*f_high*time)
bin_cos_high in_cos_high 0 v=(v(vin)-v(vcm))*cos(2*pi*f_high*time)

.control
set num_threads=1
save out_sin_low out_cos_low in_sin_low in_cos_low out_sin_high out_cos_high in_sin_high in_cos_high

* The window holds a whole number of periods of both tones and of the clock,
* so each pair of integrals is a single-bin DFT with no leakage from the
* other tone or the clock ripple.
tran $&t_step $&t_stop 0 $&t_step
meas tran out_sin_low integ v(out_sin_low) from=$&t_start to=$&t_stop
meas tran out_cos_low integ v(out_cos_low) from=$&t_start to=$&t_stop
meas tran in_sin_low integ v(in_sin_low) from=$&t_start to=$&t_stop
meas tran in_cos_low integ v(in_cos_low) from=$&t_start to=$&t_stop
meas tran out_sin_high integ v(out_sin_high) from=$&t_start to=$&t_stop
meas tran out_cos_high integ v(out_cos_high) from=$&t_start to=$&t_stop
meas tran in_sin_high integ v(in_sin_high) from=$&t_start to=$&t_stop
meas tran in_cos_high integ v(in_cos_high) from=$&t_start to=$&t_stop
let gain_low = sqrt(out_sin_low^2+out_cos_low^2)/sqrt(in_sin_low^2+in_cos_low^2)
let gain_high = sqrt(out_sin_high^2+out_cos_high^2)/sqrt(in_sin_high^2+in_cos_high^2)
print gain_low
print gain_high
.endc

.end
