proc draw_mim_unit {given} {
    set params [draw::options {width length} $given]
    lassign [draw::mim_unit 0 0 [dict get $params width] [dict get $params length]] top bottom
    draw::pin top metal4 {*}$top
    draw::pin bot metal3 {*}$bottom
}
