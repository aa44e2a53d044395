Op-amp input pair and mirror devices at one corner
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" $FETS
.temp $TEMP

.param vdd = $VDD
.param vcm = {vdd/2}
.param vtail = 0.25

* The gate loops stop short of their currents by up to 1 % at the
* default reltol, so the tolerance is tightened.
.options reltol=1e-6

* SUPPLIES
vhigh high 0 {vdd}
vlow low 0 0
vmid mid 0 {vcm}
vtail tail 0 {vtail}

* PAIR DEVICES
* The CCCS takes the drain current back out of the gate node, so each gate
* settles where the drain current equals its bias while the drain and the
* source stay at fixed voltages.
.subckt pair_device gate mid tail low w=40 l=1 id=60u
vsense mid drain 0
xm drain gate tail low sky130_fd_pr__nfet_01v8 w={w} l={l}
ibias low gate {id}
fcopy gate low vsense 1
.ends

xn40_30 gn40_30 mid tail low pair_device w=40 l=1 id=30u
xn40_60 gn40_60 mid tail low pair_device w=40 l=1 id=60u
xn40_90 gn40_90 mid tail low pair_device w=40 l=1 id=90u
xn20_30 gn20_30 mid tail low pair_device w=20 l=0.5 id=30u
xn20_60 gn20_60 mid tail low pair_device w=20 l=0.5 id=60u
xn20_90 gn20_90 mid tail low pair_device w=20 l=0.5 id=90u
.nodeset v(gn40_30)=0.8 v(gn40_60)=0.85 v(gn40_90)=0.9
.nodeset v(gn20_30)=0.8 v(gn20_60)=0.85 v(gn20_90)=0.9

* MIRROR DEVICES
xp6_30 dp6_30 dp6_30 high high sky130_fd_pr__pfet_01v8 w=20 l=6
ip6_30 dp6_30 low 30u
xp6_60 dp6_60 dp6_60 high high sky130_fd_pr__pfet_01v8 w=20 l=6
ip6_60 dp6_60 low 60u
xp6_90 dp6_90 dp6_90 high high sky130_fd_pr__pfet_01v8 w=20 l=6
ip6_90 dp6_90 low 90u
xp2_30 dp2_30 dp2_30 high high sky130_fd_pr__pfet_01v8 w=80 l=2
ip2_30 dp2_30 low 30u
xp2_60 dp2_60 dp2_60 high high sky130_fd_pr__pfet_01v8 w=80 l=2
ip2_60 dp2_60 low 60u
xp2_90 dp2_90 dp2_90 high high sky130_fd_pr__pfet_01v8 w=80 l=2
ip2_90 dp2_90 low 90u

* GATE CAPACITANCE, 10/0.15 IN STRONG INVERSION
vcn cn low dc {vdd} ac 1
xcn low cn low low sky130_fd_pr__nfet_01v8 w=10 l=0.15
vcp cp high dc {-vdd} ac 1
xcp high cp high high sky130_fd_pr__pfet_01v8 w=10 l=0.15

.control
set num_threads=1
op
foreach name 40_30 40_60 40_90 20_30 20_60 20_90
  let gm = @m.xn{$name}.xm.msky130_fd_pr__nfet_01v8[gm]
  let id = @m.xn{$name}.xm.msky130_fd_pr__nfet_01v8[id]
  let ratio = gm/id
  let vgs = v(gn$name) - v(tail)
  echo "id_n$name = $&id"
  echo "gm_id_n$name = $&ratio"
  echo "vgs_n$name = $&vgs"
end
foreach name 6_30 6_60 6_90 2_30 2_60 2_90
  let gm = @m.xp{$name}.msky130_fd_pr__pfet_01v8[gm]
  let id = @m.xp{$name}.msky130_fd_pr__pfet_01v8[id]
  let ratio = gm/abs(id)
  let vsg = v(high) - v(dp$name)
  echo "id_p$name = $&id"
  echo "gm_id_p$name = $&ratio"
  echo "vsg_p$name = $&vsg"
end

ac lin 1 1meg 1meg
foreach name cn cp
  let c = abs(imag(i(v$name)))/(2*pi*1meg)
  echo "cgg_$name = $&c"
end
.endc
.end
