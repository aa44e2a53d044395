Switched-2R lossy integrator, switched transient at one corner
.include corner.spice
.include sizes.spice
.include case.spice

* TIMING
.param clock_period=10n edge=10p
.param steps_per_clock=200 settle_clocks=50 window_clocks=100
.param vcm_level={vdd/2}
.param t_step={clock_period/steps_per_clock}
.param t_start={settle_clocks*clock_period}
.param t_stop={(settle_clocks+window_clocks)*clock_period}
.csparam t_step={t_step} t_start={t_start} t_stop={t_stop}

* SOURCES
vcm vcm 0 {vcm_level}
vin vin 0 sin({vcm_level} 10m {fin})
vone one 0 1
vphase phase 0 pulse(0 1 0 {edge} {edge} {duty*clock_period-edge} {clock_period})

* SET 1
xr1in vin x1 0 sky130_fd_pr__res_xhigh_po_5p73 l={l_r1in}
xr1fb vout x1 0 sky130_fd_pr__res_xhigh_po_5p73 l={l_r1fb}
s1 x1 vg phase 0 switch_ideal

* SET 2
* S2 is driven by one minus phase. It closes at the instant S1 opens, with no overlap and no gap.
xr2in vin x2 0 sky130_fd_pr__res_xhigh_po_5p73 l={l_r2in}
xr2fb vout x2 0 sky130_fd_pr__res_xhigh_po_5p73 l={l_r2fb}
s2 x2 vg one phase switch_ideal

.model switch_ideal sw vt=0.5 vh=0 ron=1m roff=1e12

* INTEGRATOR
xc vg vout sky130_fd_pr__cap_mim_m3_1 w={side_c} l={side_c}
eamp vout 0 vcm vg 1e5

* LOAD
rload vout vcm 10k
cload vout vcm 1p

* DFT PRODUCTS
bout_sin out_sin 0 v=(v(vout)-v(vcm))*sin(2*pi*fin*time)
bout_cos out_cos 0 v=(v(vout)-v(vcm))*cos(2*pi*fin*time)
bin_sin in_sin 0 v=(v(vin)-v(vcm))*sin(2*pi*fin*time)
bin_cos in_cos 0 v=(v(vin)-v(vcm))*cos(2*pi*fin*time)

.control
set num_threads=1

* The window of window_clocks periods must hold a whole number of input periods (1 MHz and 20 MHz both do).
* The integrals are then a single-bin DFT with no leakage from the clock ripple.
tran $&t_step $&t_stop 0 $&t_step
meas tran out_sin integ v(out_sin) from=$&t_start to=$&t_stop
meas tran out_cos integ v(out_cos) from=$&t_start to=$&t_stop
meas tran in_sin integ v(in_sin) from=$&t_start to=$&t_stop
meas tran in_cos integ v(in_cos) from=$&t_start to=$&t_stop
let gain = sqrt(out_sin^2+out_cos^2)/sqrt(in_sin^2+in_cos^2)
print gain
.endc

.end
