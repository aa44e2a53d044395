proc draw_pair {given} {
    set params [draw::options {width length fingers} $given]
    dict with params {}
    if {$fingers < 4 || $fingers % 4 != 0 || $fingers != int($fingers)} {
        error "draw: pair fingers $fingers is not a multiple of 4"
    }
    set fingers [expr {int($fingers)}]
    # A longer gate raises the pair's Vgs at the cold corner past what the
    # tail can take.
    if {$length > 1.0} {
        error "draw: pair length $length um is over 1.0 um"
    }

    # GATE ORDER
    # D A A B B B B A A D, so both devices share one centroid. A is inp
    # (drain on dp), B is inn (drain on dn). The end dummies sit off with
    # their gates on vss.
    set order {}
    for {set group 0} {$group < $fingers / 4} {incr group} {
        lappend order A A B B B B A A
    }
    set gates [list D {*}[lrange $order 0 [expr {2 * $fingers - 1}]] D]
    set sides {}
    foreach gate $gates {
        lappend sides [dict get {D top A top B bottom} $gate]
    }
    set row [draw::mos_row nfet_01v8 0 0 $width $length $sides]
    set columns [dict get $row columns]
    set pads [dict get $row pads]
    lassign [dict get $row diffusion] x0 y0 x1 y1

    # COLUMN NETS
    # Column i lies left of gate i. The active gates come in pairs that
    # share a drain, so the drains are the even columns inside the dummies.
    set nets {}
    set last [expr {[llength $columns] - 2}]
    for {set index 0} {$index < [llength $columns]} {incr index} {
        if {$index >= 2 && $index <= $last && $index % 2 == 0} {
            lappend nets [dict get {A dp B dn} [lindex $gates [expr {$index - 1}]]]
        } else {
            lappend nets tail
        }
    }

    # DRAIN AND TAIL BUSES ON METAL2
    set bus_height 0.5
    set bus_y [dict create \
        tail [expr {$y0 + 0.2 * $width}] \
        dp   [expr {$y0 + 0.5 * $width}] \
        dn   [expr {$y0 + 0.8 * $width}]]
    set bus_x0 [expr {[lindex $columns 0 0]}]
    set bus_x1 [expr {[lindex $columns end 2]}]
    dict for {net y} $bus_y {
        draw::rect metal2 $bus_x0 [expr {$y - $bus_height / 2}] $bus_x1 [expr {$y + $bus_height / 2}]
    }
    foreach column $columns net $nets {
        set x [expr {([lindex $column 0] + [lindex $column 2]) / 2.0}]
        draw::via1 $x [dict get $bus_y $net]
    }

    # GATE BUSES ON METAL1
    set bus_width 0.4
    foreach {name device} {inp A inn B} {
        set chosen {}
        foreach gate $gates pad $pads {
            if {$gate eq $device} {
                lappend chosen $pad
            }
        }
        set b0 [lindex $chosen 0 0]
        set b1 [lindex $chosen end 2]
        if {$device eq "A"} {
            set p0 [lindex $chosen 0 1]
            draw::rect metal1 $b0 $p0 $b1 [expr {$p0 + $bus_width}]
            set bus($name) [list $b0 $p0 $b1 [expr {$p0 + $bus_width}]]
        } else {
            set p1 [lindex $chosen 0 3]
            draw::rect metal1 $b0 [expr {$p1 - $bus_width}] $b1 $p1
            set bus($name) [list $b0 [expr {$p1 - $bus_width}] $b1 $p1]
        }
    }

    # GUARD RING
    set margin 0.8
    set top [expr {[lindex $bus(inp) 3] + $margin}]
    set bottom [expr {[lindex $bus(inn) 1] - $margin}]
    set left [expr {$x0 - $margin}]
    set right [expr {$x1 + $margin}]
    set ring [draw::tap_ring $left $bottom $right $top]

    # DUMMY GATES TO THE RING
    # The dummies' pads join the ring's li sideways, clear of the inp bus.
    foreach pad [list [lindex $pads 0] [lindex $pads end]] toward [list $left $right] {
        lassign $pad p0 q0 p1 q1
        if {$toward < $p0} {
            draw::rect li $toward [expr {$q0 + 0.03}] $p1 [expr {$q1 - 0.03}]
        } else {
            draw::rect li $p0 [expr {$q0 + 0.03}] $toward [expr {$q1 - 0.03}]
        }
    }

    # PINS
    draw::pin inp metal1 {*}$bus(inp)
    draw::pin inn metal1 {*}$bus(inn)
    dict for {net y} $bus_y {
        draw::pin $net metal2 $bus_x0 [expr {$y - $bus_height / 2}] $bus_x1 [expr {$y + $bus_height / 2}]
    }
    lassign $ring r0 r1 r2 r3
    draw::pin vss metal1 $r0 $r1 $r2 $bottom
}
