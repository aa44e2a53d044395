Threshold mismatch of op-amp device pairs, kit mismatch at tt
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt_mm

.param vdd = 1.8
.param vcm = {vdd/2}

* SUPPLIES
vhigh high 0 {vdd}
vlow low 0 0
vmid mid 0 {vcm}
vtail tail 0 0.25

* DEVICE PAIRS
xna1 mid mid tail low sky130_fd_pr__nfet_01v8 w=40 l=1
xnb1 mid mid tail low sky130_fd_pr__nfet_01v8 w=40 l=1
xna2 mid mid tail low sky130_fd_pr__nfet_01v8 w=20 l=0.5
xnb2 mid mid tail low sky130_fd_pr__nfet_01v8 w=20 l=0.5
xpa1 mid mid high high sky130_fd_pr__pfet_01v8 w=20 l=6
xpb1 mid mid high high sky130_fd_pr__pfet_01v8 w=20 l=6
xpa2 mid mid high high sky130_fd_pr__pfet_01v8 w=20 l=8
xpb2 mid mid high high sky130_fd_pr__pfet_01v8 w=20 l=8
xpa3 mid mid high high sky130_fd_pr__pfet_01v8 w=80 l=2
xpb3 mid mid high high sky130_fd_pr__pfet_01v8 w=80 l=2

.control
set num_threads=1
* The kit draws its AGAUSS terms when the netlist is parsed. setseed
* followed by reset gives a fresh, repeatable draw for each sample, while
* the rndseed variable has no effect on reset.
let sample = 1
while sample <= $SAMPLES
  setseed $&sample
  reset
  op
  let n1 = @m.xna1.msky130_fd_pr__nfet_01v8[vth] - @m.xnb1.msky130_fd_pr__nfet_01v8[vth]
  let n2 = @m.xna2.msky130_fd_pr__nfet_01v8[vth] - @m.xnb2.msky130_fd_pr__nfet_01v8[vth]
  let p1 = @m.xpa1.msky130_fd_pr__pfet_01v8[vth] - @m.xpb1.msky130_fd_pr__pfet_01v8[vth]
  let p2 = @m.xpa2.msky130_fd_pr__pfet_01v8[vth] - @m.xpb2.msky130_fd_pr__pfet_01v8[vth]
  let p3 = @m.xpa3.msky130_fd_pr__pfet_01v8[vth] - @m.xpb3.msky130_fd_pr__pfet_01v8[vth]
  echo "dvth $&sample $&n1 $&n2 $&p1 $&p2 $&p3"
  let sample = sample + 1
end
.endc
.end
