Switch devices of the Switched-2R integrator at $CONDITION
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" $FETS
.temp $TEMP

.param vdd = $VDD
.param vcm = {vdd/2}
.param step = 5m
.param diffusion = $DIFFUSION ; drawn source/drain length (um)

* SUPPLIES
vhigh high 0 {vdd}
vlow low 0 0
vmid mid 0 {vcm}

* ON DEVICES
vgn10 gn10 0 {vcm+step}
xgn10 gn10 high mid_gn10 low sky130_fd_pr__nfet_01v8 w=10 l=0.15
vsn10 mid_gn10 0 {vcm-step}
vgn40 gn40 0 {vcm+step}
xgn40 gn40 high mid_gn40 low sky130_fd_pr__nfet_01v8 w=40 l=0.15
vsn40 mid_gn40 0 {vcm-step}
vgp10 gp10 0 {vcm+step}
xgp10 gp10 low mid_gp10 high sky130_fd_pr__pfet_01v8 w=10 l=0.15
vsp10 mid_gp10 0 {vcm-step}
vgp40 gp40 0 {vcm+step}
xgp40 gp40 low mid_gp40 high sky130_fd_pr__pfet_01v8 w=40 l=0.15
vsp40 mid_gp40 0 {vcm-step}

* TRANSMISSION GATE 20/40
vgate gate 0 {vcm+step}
xgaten gate high mid_gate low sky130_fd_pr__nfet_01v8 w=20 l=0.15
xgatep gate low mid_gate high sky130_fd_pr__pfet_01v8 w=40 l=0.15
vsgate mid_gate 0 {vcm-step}

* OFF DEVICES WITHOUT DIFFUSION
vcn10 cn10 0 dc {vcm} ac 1
xcn10 cn10 low mid low sky130_fd_pr__nfet_01v8 w=10 l=0.15
vcn40 cn40 0 dc {vcm} ac 1
xcn40 cn40 low mid low sky130_fd_pr__nfet_01v8 w=40 l=0.15
vcp10 cp10 0 dc {vcm} ac 1
xcp10 cp10 high mid high sky130_fd_pr__pfet_01v8 w=10 l=0.15
vcp40 cp40 0 dc {vcm} ac 1
xcp40 cp40 high mid high sky130_fd_pr__pfet_01v8 w=40 l=0.15

* OFF DEVICES WITH DRAWN DIFFUSION
vjn10 jn10 0 dc {vcm} ac 1
xjn10 jn10 low mid low sky130_fd_pr__nfet_01v8 w=10 l=0.15
+ ad={diffusion*10} as={diffusion*10} pd={2*(10+diffusion)} ps={2*(10+diffusion)}
vjn40 jn40 0 dc {vcm} ac 1
xjn40 jn40 low mid low sky130_fd_pr__nfet_01v8 w=40 l=0.15
+ ad={diffusion*40} as={diffusion*40} pd={2*(40+diffusion)} ps={2*(40+diffusion)}
vjp10 jp10 0 dc {vcm} ac 1
xjp10 jp10 high mid high sky130_fd_pr__pfet_01v8 w=10 l=0.15
+ ad={diffusion*10} as={diffusion*10} pd={2*(10+diffusion)} ps={2*(10+diffusion)}
vjp40 jp40 0 dc {vcm} ac 1
xjp40 jp40 high mid high sky130_fd_pr__pfet_01v8 w=40 l=0.15
+ ad={diffusion*40} as={diffusion*40} pd={2*(40+diffusion)} ps={2*(40+diffusion)}

.control
set num_threads=1
op
foreach name gn10 gn40 gp10 gp40 gate
  let g = -i(v$name)/10m
  echo "g_$name = $&g"
end
let vth = @m.xgn10.msky130_fd_pr__nfet_01v8[vth]
echo "vth_n10 = $&vth"
let vth = @m.xgn40.msky130_fd_pr__nfet_01v8[vth]
echo "vth_n40 = $&vth"
let vth = @m.xgp10.msky130_fd_pr__pfet_01v8[vth]
echo "vth_p10 = $&vth"
let vth = @m.xgp40.msky130_fd_pr__pfet_01v8[vth]
echo "vth_p40 = $&vth"

ac lin 1 1meg 1meg
foreach name cn10 cn40 cp10 cp40 jn10 jn40 jp10 jp40
  let c = -imag(i(v$name))/(2*pi*1meg)
  echo "c_$name = $&c"
end
.endc
.end
