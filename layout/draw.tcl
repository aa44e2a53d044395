namespace eval draw {

    # DESIGN RULES USED BY THE PROCEDURES (um)
    variable rules [dict create]
    dict set rules grid            0.005 ;# manufacturing grid
    dict set rules xpo_widths      {0.35 0.69 1.41 2.85 5.73} ;# modelled res_xhigh_po widths
    dict set rules xpo_length_min  0.50  ;# kit model minimum
    dict set rules xpo_head        2.16  ;# licon.1c + 2 x li.5
    dict set rules xpo_extract_add 0.16  ;# marker reach into both heads
    dict set rules xpo_contact_in  0.26  ;# mcon row inside the head
    dict set rules licon_width     0.17  ;# licon.1
    dict set rules tap_licon_end   0.12  ;# licon.7
    dict set rules tap_width       0.41  ;# licon.1 + 2 x licon.7
    dict set rules mcon_width      0.17  ;# mcon.1
    dict set rules met1_mcon_side  0.03  ;# met1.4
    dict set rules met1_mcon_end   0.06  ;# met1.5
    dict set rules mim_width_min   1.00  ;# capm.1
    dict set rules mim_met3_over   0.14  ;# capm.3
    dict set rules mim_contact_in  0.08  ;# capm.4 less via3.4
    dict set rules mim_tab         1.00  ;# bottom plate tab for the port

    # Magic reports a res_xhigh_po length 0.16 longer than the painted body,
    # because the resistor marker reaches 0.08 into each head. The body is
    # painted that much shorter than the device length asked for.

    proc rule {name} {
        variable rules
        return [dict get $rules $name]
    }

    proc um {value} {
        return [format %.3fum $value]
    }

    proc on_grid {value} {
        set grid [rule grid]
        return [expr {round($value / $grid) * $grid}]
    }

    # Merges a cell's parameters over its defaults and refuses unknown
    # keys and values that are not numbers.
    proc options {defaults given} {
        if {[catch {dict size $given}]} {
            error "draw: parameters \"$given\" are not a list of names and values"
        }
        dict for {key value} $given {
            if {![dict exists $defaults $key]} {
                error "draw: unknown parameter $key (known: [dict keys $defaults])"
            }
            if {![string is double -strict $value]} {
                error "draw: parameter $key = \"$value\" is not a number"
            }
        }
        return [dict merge $defaults $given]
    }

    proc rect {layer x0 y0 x1 y1} {
        if {$x1 <= $x0 || $y1 <= $y0} {
            error "draw: empty $layer rectangle $x0 $y0 $x1 $y1"
        }
        box [um $x0] [um $y0] [um $x1] [um $y1]
        paint $layer
    }

    # PIN ON METAL
    proc pin {name layer x0 y0 x1 y1 {direction inout}} {
        box [um $x0] [um $y0] [um $x1] [um $y1]
        label $name c $layer
        port make
        port use signal
        port class $direction
    }

    # CONTACT ROWS
    # A contact area in Magic becomes an array of cuts when the GDS is
    # written, so a row is the contact area with its metal above it.
    proc mcon_row {x0 y0 x1 y1} {
        set side [rule met1_mcon_side]
        set end [rule met1_mcon_end]
        rect mcon $x0 $y0 $x1 $y1
        if {$x1 - $x0 >= $y1 - $y0} {
            set area [list [expr {$x0 - $end}] [expr {$y0 - $side}] \
                [expr {$x1 + $end}] [expr {$y1 + $side}]]
        } else {
            set area [list [expr {$x0 - $side}] [expr {$y0 - $end}] \
                [expr {$x1 + $side}] [expr {$y1 + $end}]]
        }
        rect metal1 {*}$area
        return $area
    }

    # TAP RING
    # A closed p+ tap ring with its inner edge on the box x0 y0 x1 y1.
    # Every side carries licon, li, mcon and metal1 along its length. The
    # tap overlaps each contact row by licon.7 on all four sides, so the
    # rule holds along and across every side of the ring.
    proc tap_ring {x0 y0 x1 y1 {width {}}} {
        set min [rule tap_width]
        if {$width eq ""} {
            set width $min
        }
        if {![string is double -strict $width] || $width < $min} {
            error "draw: tap ring width $width um is under $min um"
        }
        if {$x1 - $x0 < $min || $y1 - $y0 < $min} {
            error "draw: tap ring box $x0 $y0 $x1 $y1 is under $min um on a side"
        }
        set ox0 [expr {$x0 - $width}]
        set oy0 [expr {$y0 - $width}]
        set ox1 [expr {$x1 + $width}]
        set oy1 [expr {$y1 + $width}]

        foreach side [list \
                [list $ox0 $oy0 $ox1 $y0] [list $ox0 $y1 $ox1 $oy1] \
                [list $ox0 $y0 $x0 $y1] [list $x1 $y0 $ox1 $y1]] {
            rect psd {*}$side
            rect li {*}$side
            rect metal1 {*}$side
        }

        set cut [rule licon_width]
        set inset [expr {($width - $cut) / 2.0}]
        set end [rule tap_licon_end]
        set mcon [rule mcon_width]
        set mcon_inset [expr {($width - $mcon) / 2.0}]
        foreach {a0 a1 b} [list $oy0 $oy1 $ox0 $oy0 $oy1 $x1] {
            set c0 [expr {$a0 + $end}]
            set c1 [expr {$a1 - $end}]
            rect psc [expr {$b + $inset}] $c0 [expr {$b + $width - $inset}] $c1
            rect mcon [expr {$b + $mcon_inset}] $c0 \
                [expr {$b + $width - $mcon_inset}] $c1
        }
        foreach {a0 a1 b} [list $x0 $x1 $oy0 $x0 $x1 $y1] {
            set c0 [expr {$a0 + $end}]
            set c1 [expr {$a1 - $end}]
            rect psc $c0 [expr {$b + $inset}] $c1 [expr {$b + $width - $inset}]
            rect mcon $c0 [expr {$b + $mcon_inset}] \
                $c1 [expr {$b + $width - $mcon_inset}]
        }
        return [list $ox0 $oy0 $ox1 $oy1]
    }

    # RES_XHIGH_PO SEGMENT
    # The body runs along y from the lower left corner x0 y0. Returns the
    # metal1 areas of the two terminals, lower one first.
    proc xpo_segment {x0 y0 width length} {
        set widths [rule xpo_widths]
        if {[lsearch -real $widths $width] < 0} {
            error "draw: res_xhigh_po width $width um is not one the kit models\
                (it has [join $widths {, }] um)"
        }
        set min [rule xpo_length_min]
        if {![string is double -strict $length] || $length < $min} {
            error "draw: res_xhigh_po length $length um is under $min um"
        }
        set body [on_grid [expr {$length - [rule xpo_extract_add]}]]
        set head [rule xpo_head]
        set x1 [expr {$x0 + $width}]
        set top [expr {$y0 + $head + $body}]

        rect xpc $x0 $y0 $x1 [expr {$y0 + $head}]
        rect uhrpoly $x0 [expr {$y0 + $head}] $x1 $top
        rect xpc $x0 $top $x1 [expr {$top + $head}]

        set edge [rule xpo_contact_in]
        set terminals {}
        foreach base [list $y0 $top] {
            lappend terminals [mcon_row [expr {$x0 + $edge}] [expr {$base + $edge}] \
                [expr {$x1 - $edge}] [expr {$base + $head - $edge}]]
        }
        return $terminals
    }

    # MIM UNIT
    # cap_mim_m3_1 with its plate from x0 y0. The bottom plate (metal3)
    # reaches past the plate on the left by tab to take a port. Returns
    # the top plate's metal4 area and the bottom plate's tab.
    proc mim_unit {x0 y0 width length} {
        set tab [rule mim_tab]
        set min [rule mim_width_min]
        foreach value [list $width $length] {
            if {![string is double -strict $value] || $value < $min} {
                error "draw: MiM plate side $value um is under $min um"
            }
        }
        set over [rule mim_met3_over]
        set inside [rule mim_contact_in]
        set x1 [expr {$x0 + $width}]
        set y1 [expr {$y0 + $length}]

        rect metal3 [expr {$x0 - $over - $tab}] [expr {$y0 - $over}] \
            [expr {$x1 + $over}] [expr {$y1 + $over}]
        rect mimcap $x0 $y0 $x1 $y1
        rect mimcc [expr {$x0 + $inside}] [expr {$y0 + $inside}] \
            [expr {$x1 - $inside}] [expr {$y1 - $inside}]
        rect metal4 $x0 $y0 $x1 $y1

        return [list [list $x0 $y0 $x1 $y1] \
            [list [expr {$x0 - $over - $tab}] [expr {$y0 - $over}] \
                [expr {$x0 - $over}] [expr {$y1 + $over}]]]
    }
}
