# The nulling resistor's segment is drawn as the arrays' segment is, at
# its own length.
source [file join [file dirname [info script]] res_seg.tcl]

proc draw_res_null {given} {
    draw_res_seg $given
}
