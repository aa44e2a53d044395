namespace eval draw {

    # PROCESS FILE
    variable tech [apply {{path} {
        set tech [dict create]
        source $path
        return $tech
    }} [file join [file dirname [file dirname [file normalize [info script]]]] tech sky130.tcl]]

    # DESIGN RULES USED BY THE PROCEDURES (um)
    variable rules [dict create]
    dict set rules grid            0.005 ;# manufacturing grid
    dict set rules xpo_widths      [dict get $tech res_xhigh_po widths]
    dict set rules xpo_length_min  0.50  ;# kit model minimum
    dict set rules xpo_head        2.16  ;# licon.1c + 2 x li.5
    dict set rules xpo_extract_add [dict get $tech res_xhigh_po extract_add]
    dict set rules xpo_contact_in  0.26  ;# mcon row inside the head
    dict set rules licon_width     0.17  ;# licon.1
    dict set rules tap_licon_end   0.12  ;# licon.7
    dict set rules tap_width       0.41  ;# licon.1 + 2 x licon.7
    dict set rules mcon_width      0.17  ;# mcon.1
    dict set rules met1_mcon_side  0.03  ;# met1.4
    dict set rules met1_mcon_end   0.06  ;# met1.5
    dict set rules poly_endcap     0.13  ;# poly.8
    dict set rules poly_space      0.21  ;# poly.2
    dict set rules gate_length_min 0.15  ;# poly.1a
    dict set rules lvt_length_min  0.35  ;# poly.1b
    dict set rules met1_area_min   0.083 ;# met1.6
    dict set rules gate_width_min  0.42  ;# narrowest width with a kit model
    dict set rules sd_width        0.50  ;# diffusion between gates as drawn
    dict set rules diff_licon_end  0.06  ;# licon.5c
    dict set rules li_licon_end    0.08  ;# li.5
    dict set rules pc_diff_space   0.25  ;# licon.14 is 0.19
    dict set rules poly_pc_side    0.05  ;# licon.8
    dict set rules poly_pc_end     0.08  ;# licon.8a
    dict set rules via1_width      0.26  ;# via.1a + 2 x via.4a
    dict set rules met_via1_end    0.03  ;# via.5a, met2.5
    dict set rules nwell_over_diff 0.18  ;# diff/tap.8, diff/tap.10
    dict set rules mim_width_min   1.00  ;# capm.1
    dict set rules mim_met3_over   0.14  ;# capm.3
    dict set rules mim_contact_in  0.08  ;# capm.4 less via3.4
    dict set rules mim_tab         1.00  ;# bottom plate tab for the port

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

    # CELL PARAMETERS
    # Every size comes from the layout parameters, so each name must be
    # given and none has a default.
    proc options {names given} {
        if {[catch {dict size $given}]} {
            error "draw: parameters \"$given\" are not a list of names and values"
        }
        dict for {key value} $given {
            if {$key ni $names} {
                error "draw: unknown parameter $key (known: $names)"
            }
            if {![string is double -strict $value]} {
                error "draw: parameter $key = \"$value\" is not a number"
            }
        }
        foreach name $names {
            if {![dict exists $given $name]} {
                error "draw: no parameter $name given (needs: $names)"
            }
        }
        return $given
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
    # The inner edge lies on the box x0 y0 x1 y1. The tap overlaps each
    # contact row by licon.7 on all four sides, so the rule holds along
    # and across every side of the ring.
    proc tap_ring {x0 y0 x1 y1 {width {}} {kind ptap}} {
        switch -- $kind {
            ptap {set tap psd; set contact psc}
            ntap {set tap nsd; set contact nsc}
            default {error "draw: tap ring kind $kind is neither ptap nor ntap"}
        }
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
            rect $tap {*}$side
            rect li {*}$side
            rect metal1 {*}$side
        }
        if {$kind eq "ntap"} {
            set over [rule nwell_over_diff]
            rect nwell [expr {$ox0 - $over}] [expr {$oy0 - $over}] \
                [expr {$ox1 + $over}] [expr {$oy1 + $over}]
        }

        set cut [rule licon_width]
        set inset [expr {($width - $cut) / 2.0}]
        set end [rule tap_licon_end]
        set mcon [rule mcon_width]
        set mcon_inset [expr {($width - $mcon) / 2.0}]
        foreach {a0 a1 b} [list $oy0 $oy1 $ox0 $oy0 $oy1 $x1] {
            set c0 [expr {$a0 + $end}]
            set c1 [expr {$a1 - $end}]
            rect $contact [expr {$b + $inset}] $c0 [expr {$b + $width - $inset}] $c1
            rect mcon [expr {$b + $mcon_inset}] $c0 \
                [expr {$b + $width - $mcon_inset}] $c1
        }
        foreach {a0 a1 b} [list $x0 $x1 $oy0 $x0 $x1 $y1] {
            set c0 [expr {$a0 + $end}]
            set c1 [expr {$a1 - $end}]
            rect $contact $c0 [expr {$b + $inset}] $c1 [expr {$b + $width - $inset}]
            rect mcon $c0 [expr {$b + $mcon_inset}] \
                $c1 [expr {$b + $width - $mcon_inset}]
        }
        return [list $ox0 $oy0 $ox1 $oy1]
    }

    # MOS ROW
    # One diffusion with a gate for each entry of sides (top, bottom or
    # none for its contact). Columns run left to right, and a gate with no
    # contact has the pad {}.
    proc mos_row {device x0 y0 width length sides} {
        switch -- $device {
            nfet_01v8     {set diff ndiff; set gate nfet;    set contact ndc}
            pfet_01v8     {set diff pdiff; set gate pfet;    set contact pdc}
            pfet_01v8_lvt {set diff pdiff; set gate pfetlvt; set contact pdc}
            default {error "draw: no drawing for device $device"}
        }
        set length_min [rule gate_length_min]
        if {$gate eq "pfetlvt"} {
            set length_min [rule lvt_length_min]
        }
        foreach {name value min} [list width $width [rule gate_width_min] \
                length $length $length_min] {
            if {![string is double -strict $value] || $value < $min} {
                error "draw: $device $name $value um is under $min um"
            }
        }
        foreach side $sides {
            if {$side ni {top bottom none}} {
                error "draw: gate contact side $side is not top, bottom or none"
            }
        }
        set count [llength $sides]
        if {$count == 0} {
            error "draw: a MOS row needs at least one gate"
        }

        set sd [rule sd_width]
        set pitch [expr {$length + $sd}]
        set x1 [expr {$x0 + $count * $pitch + $sd}]
        set y1 [expr {$y0 + $width}]
        rect $diff $x0 $y0 $x1 $y1
        if {$diff eq "pdiff"} {
            set over [rule nwell_over_diff]
            rect nwell [expr {$x0 - $over}] [expr {$y0 - $over}] \
                [expr {$x1 + $over}] [expr {$y1 + $over}]
        }

        # DIFFUSION COLUMNS
        set cut [rule licon_width]
        set end [rule diff_licon_end]
        set li_end [rule li_licon_end]
        set via [rule via1_width]
        set columns {}
        for {set index 0} {$index <= $count} {incr index} {
            set middle [expr {$x0 + $index * $pitch + $sd / 2.0}]
            set c0 [expr {$middle - $cut / 2.0}]
            set c1 [expr {$middle + $cut / 2.0}]
            rect $contact $c0 [expr {$y0 + $end}] $c1 [expr {$y1 - $end}]
            rect li $c0 [expr {$y0 + $end - $li_end}] $c1 [expr {$y1 - $end + $li_end}]
            rect mcon $c0 [expr {$y0 + $end}] $c1 [expr {$y1 - $end}]
            set column [list [expr {$middle - $via / 2.0}] $y0 \
                [expr {$middle + $via / 2.0}] $y1]
            rect metal1 {*}$column
            lappend columns $column
        }

        # GATES AND THEIR PADS
        set endcap [rule poly_endcap]
        set space [rule pc_diff_space]
        set side_over [rule poly_pc_side]
        set end_over [rule poly_pc_end]
        set pad_width [expr {max($length, $cut + 2 * $end_over)}]
        set pads {}
        for {set index 0} {$index < $count} {incr index} {
            set g0 [expr {$x0 + $sd + $index * $pitch}]
            set g1 [expr {$g0 + $length}]
            rect $gate $g0 $y0 $g1 $y1
            set side [lindex $sides $index]
            if {$side ne "bottom"} {
                rect poly $g0 [expr {$y0 - $endcap}] $g1 $y0
            }
            if {$side ne "top"} {
                rect poly $g0 $y1 $g1 [expr {$y1 + $endcap}]
            }
            if {$side eq "none"} {
                lappend pads {}
                continue
            }

            set middle [expr {($g0 + $g1) / 2.0}]
            set p0 [expr {$middle - $pad_width / 2.0}]
            set p1 [expr {$middle + $pad_width / 2.0}]
            set k0 [expr {$middle - $pad_width / 2.0 + $end_over}]
            set k1 [expr {$middle + $pad_width / 2.0 - $end_over}]
            if {$side eq "top"} {
                set c0 [expr {$y1 + $space}]
                rect poly $g0 $y1 $g1 $c0
            } else {
                set c0 [expr {$y0 - $space - $cut}]
                rect poly $g0 [expr {$c0 + $cut}] $g1 $y0
            }
            set c1 [expr {$c0 + $cut}]
            rect poly $p0 [expr {$c0 - $side_over}] $p1 [expr {$c1 + $side_over}]
            rect pc $k0 $c0 $k1 $c1
            rect li [expr {$k0 - $li_end}] $c0 [expr {$k1 + $li_end}] $c1
            rect mcon $k0 $c0 $k1 $c1
            # A short gate's pad is widened to the metal1 minimum area.
            set pad_height [expr {$cut + 2 * [rule met1_mcon_side]}]
            set reach [expr {max(($k1 - $k0) / 2.0 + [rule met1_mcon_end], \
                [rule met1_area_min] / $pad_height / 2.0 + 0.005)}]
            set pad [list [expr {$middle - $reach}] [expr {$c0 - [rule met1_mcon_side]}] \
                [expr {$middle + $reach}] [expr {$c1 + [rule met1_mcon_side]}]]
            rect metal1 {*}$pad
            lappend pads $pad
        }
        return [dict create diffusion [list $x0 $y0 $x1 $y1] \
            columns $columns pads $pads]
    }

    # VIA1 AT A POINT
    proc via1 {x y} {
        set half [expr {[rule via1_width] / 2.0}]
        set over [expr {$half + [rule met_via1_end]}]
        rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        rect metal1 [expr {$x - $half}] [expr {$y - $over}] [expr {$x + $half}] [expr {$y + $over}]
        rect metal2 [expr {$x - $half}] [expr {$y - $over}] [expr {$x + $half}] [expr {$y + $over}]
    }

    # RES_XHIGH_PO SEGMENT
    # The body runs along y from x0 y0. Returns the lower terminal, the
    # upper one and the outline of the segment.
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
        return [list {*}$terminals [list $x0 $y0 $x1 [expr {$top + $head}]]]
    }

    # MIM UNIT
    # The bottom plate (metal3) reaches past the plate on the left by tab
    # to take a port.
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
