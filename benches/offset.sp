* written by atisr emit from designs/sw2r.tcl
* op-amp input offset, follower at vcm
vsupply vdd 0 {vdd}
vmid cm 0 {vdd/2}
iref vdd iref 10e-6
xdut cm out out iref vdd 0 opamp
rload out cm 10e3
cload out cm 1e-12
.control
set num_threads=1
op
let vos_mv = 1000 * (v(out) - v(cm))
print vos_mv
.endc
.end
