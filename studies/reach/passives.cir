Switched-2R integrator passives at one corner
.include corner.spice
.include sizes.spice
.include case.spice

.param vcm_level={vdd/2} probe_volts=10m
.csparam probe_volts={probe_volts}

* COMMON MODE
vcm vcm 0 {vcm_level}

* INTEGRATOR RESISTORS
vr1in r1in 0 {vcm_level+probe_volts}
xr1in r1in vcm 0 sky130_fd_pr__res_xhigh_po_5p73 l={l_r1in}
vr1fb r1fb 0 {vcm_level+probe_volts}
xr1fb r1fb vcm 0 sky130_fd_pr__res_xhigh_po_5p73 l={l_r1fb}
vr2in r2in 0 {vcm_level+probe_volts}
xr2in r2in vcm 0 sky130_fd_pr__res_xhigh_po_5p73 l={l_r2in}
vr2fb r2fb 0 {vcm_level+probe_volts}
xr2fb r2fb vcm 0 sky130_fd_pr__res_xhigh_po_5p73 l={l_r2fb}

* RESISTOR PROBES
vr_short r_short 0 {vcm_level+probe_volts}
xr_short r_short vcm 0 sky130_fd_pr__res_xhigh_po_5p73 l={l_short}
vr_long r_long 0 {vcm_level+probe_volts}
xr_long r_long vcm 0 sky130_fd_pr__res_xhigh_po_5p73 l={l_long}

* INTEGRATOR CAPACITOR
vc c 0 dc {vcm_level} ac 1
xc c vcm sky130_fd_pr__cap_mim_m3_1 w={side_c} l={side_c}

* CAPACITOR PROBES
vc_small c_small 0 dc {vcm_level} ac 1
xc_small c_small vcm sky130_fd_pr__cap_mim_m3_1 w={side_small} l={side_small}
vc_large c_large 0 dc {vcm_level} ac 1
xc_large c_large vcm sky130_fd_pr__cap_mim_m3_1 w={side_large} l={side_large}

.control
set num_threads=1

op
let r1in = probe_volts/(-i(vr1in))
let r1fb = probe_volts/(-i(vr1fb))
let r2in = probe_volts/(-i(vr2in))
let r2fb = probe_volts/(-i(vr2fb))
let r_short = probe_volts/(-i(vr_short))
let r_long = probe_volts/(-i(vr_long))
print r1in r1fb r2in r2fb r_short r_long

ac lin 1 1meg 1meg
let c = abs(imag(i(vc)))/(2*pi*frequency)
let c_small = abs(imag(i(vc_small)))/(2*pi*frequency)
let c_large = abs(imag(i(vc_large)))/(2*pi*frequency)
print c c_small c_large
.endc

.end
