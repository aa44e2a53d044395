On-state capacitance of the switch devices at $CONDITION
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" $FETS
.temp $TEMP

.param vdd = $VDD
.param vcm = {vdd/2}
.param diffusion = $DIFFUSION ; drawn source/drain length (um)

* SUPPLIES
vhigh high 0 {vdd}
vlow low 0 0

* ON DEVICES WITH BOTH ENDS DRIVEN
von10 on10 0 dc {vcm} ac 1
xon10 on10 high on10 low sky130_fd_pr__nfet_01v8 w=10 l=0.15
+ ad={diffusion*10} as={diffusion*10} pd={2*(10+diffusion)} ps={2*(10+diffusion)}
von40 on40 0 dc {vcm} ac 1
xon40 on40 high on40 low sky130_fd_pr__nfet_01v8 w=40 l=0.15
+ ad={diffusion*40} as={diffusion*40} pd={2*(40+diffusion)} ps={2*(40+diffusion)}
vop10 op10 0 dc {vcm} ac 1
xop10 op10 low op10 high sky130_fd_pr__pfet_01v8 w=10 l=0.15
+ ad={diffusion*10} as={diffusion*10} pd={2*(10+diffusion)} ps={2*(10+diffusion)}
vop40 op40 0 dc {vcm} ac 1
xop40 op40 low op40 high sky130_fd_pr__pfet_01v8 w=40 l=0.15
+ ad={diffusion*40} as={diffusion*40} pd={2*(40+diffusion)} ps={2*(40+diffusion)}

.control
set num_threads=1
ac lin 1 1meg 1meg
foreach name on10 on40 op10 op40
  let c = -imag(i(v$name))/(2*pi*1meg)
  echo "c_$name = $&c"
end
.endc
.end
