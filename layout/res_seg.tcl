proc draw_res_seg {given} {
    set params [draw::options [list width [dict get $draw::tech res_xhigh_po segment_width] length 10.0] $given]
    lassign [draw::xpo_segment 0 0 [dict get $params width] [dict get $params length]] low high
    draw::pin r0 metal1 {*}$low
    draw::pin r1 metal1 {*}$high
}
