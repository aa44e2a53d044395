proc draw_res_seg {given} {
    set params [draw::options {width length} $given]
    lassign [draw::xpo_segment 0 0 [dict get $params width] [dict get $params length]] low high outline
    draw::pin r0 metal1 {*}$low
    draw::pin r1 metal1 {*}$high

    # BODY PIN
    # The body is the substrate and the segment has no tap of its own, so
    # b is a label on pwell, which the GDS carries as the substrate's pin.
    # Segments tiled side by side therefore share one body net.
    draw::rect pwell {*}$outline
    draw::pin b pwell {*}$outline
}
