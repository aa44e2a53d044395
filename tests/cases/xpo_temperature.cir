res_xhigh_po body resistance against temperature
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt

vprobe a 0 1
xr a 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=100

.control
set num_threads=1
set temp = 27
op
let r27 = 1/(-i(vprobe))
echo "r27 = $&r27"
set temp = 85
op
let r85 = 1/(-i(vprobe))
echo "r85 = $&r85"
.endc
.end
