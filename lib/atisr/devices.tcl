namespace eval atisr::size {

    # RES_XHIGH_PO SEGMENT
    # The ngspice model leaves out the body's temperature coefficients,
    # because ngspice does not apply them to a resistor whose r is an
    # expression. The silicon model keeps every coefficient of the kit.
    proc segment_ohms {tech corner width length model} {
        set res [dict get $tech res_xhigh_po]
        set sheet [dict get $res sheet [dict get $corner res]]
        set delta [expr {[dict get $corner temp] - [dict get $res tnom]}]
        lassign [dict get $res body_tc1] tc_a tc_b
        set body_tc [expr {1 + ($tc_a + $tc_b * $sheet) * $delta + [dict get $res body_tc2] * $delta ** 2}]
        set head_tc [expr {1 + [dict get $res head_tc1] * $delta + [dict get $res head_tc2] * $delta ** 2}]
        if {$model eq "ngspice"} {
            set body_tc 1.0
        }
        set weff [expr {$width - [dict get $res width_cut]}]
        set body [expr {$sheet * ($length - [dict get $res length_cut]) / $weff * $body_tc}]
        set head [expr {[dict get $res head_ohm_um] / ($weff + [dict get $res head_width])
                        * [dict get $res head_factor [dict get $corner res]] * $head_tc}]
        return [expr {$body + 2 * $head}]
    }

    proc segment_substrate {tech corner width length} {
        set res [dict get $tech res_xhigh_po]
        return [expr {[dict get $res substrate_f_per_um2] * ($width - [dict get $res width_cut])
                      * ($length + [dict get $res substrate_length_add])
                      * [dict get $res substrate_factor [dict get $corner cap]]}]
    }

    proc segment_sigma {tech width length} {
        set res [dict get $tech res_xhigh_po]
        set weff [expr {$width - [dict get $res width_cut]}]
        set body [expr {[dict get $res sheet nom] * ($length - [dict get $res length_cut]) / $weff}]
        set head [expr {[dict get $res head_ohm_um] / ($weff + [dict get $res head_width])}]
        return [expr {sqrt(([dict get $res body_mismatch] * $body / sqrt($width * $length)) ** 2
                           + 2 * ([dict get $res head_mismatch] * $head / sqrt($width)) ** 2)
                      / ($body + 2 * $head)}]
    }

    # MIM UNIT
    proc mim_farads {tech corner side} {
        set mim [dict get $tech cap_mim_m3_1]
        set add [dict get $mim side_add [dict get $corner cap]]
        return [expr {[dict get $mim f_per_um2 [dict get $corner cap]] * ($side + $add) ** 2}]
    }

    # SWITCHES
    proc condition {tech corner} {
        dict for {name values} [dict get $tech conditions] {
            if {[dict get $values process] eq [dict get $corner process]
                    && abs([dict get $values vdd] - [dict get $corner vdd]) < 1e-6
                    && abs([dict get $values temp] - [dict get $corner temp]) < 1e-6} {
                return $name
            }
        }
        error [format "atisr: the process numbers have no device figures for %s at %g V and %g C" \
            [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]]
    }

    proc device {tech corner type figure} {
        return [dict get $tech switch $type $figure [condition $tech $corner]]
    }

    proc ron {tech corner wn wp} {
        return [expr {1.0 / ([device $tech $corner nfet_01v8 g_per_um] * $wn
                             + [device $tech $corner pfet_01v8 g_per_um] * $wp)}]
    }

    proc switch_farads {tech corner wn wp} {
        return [expr {[device $tech $corner nfet_01v8 c_off_per_um] * $wn
                      + [device $tech $corner pfet_01v8 c_off_per_um] * $wp}]
    }

    # Sigma over mean of the on-conductance. Every finger draws its own
    # threshold, so the sigma falls with the finger count.
    proc switch_sigma {tech corner wn wp} {
        set finger [dict get $tech switch finger_um]
        set variance 0.0
        set conductance 0.0
        foreach type {nfet_01v8 pfet_01v8} width [list $wn $wp] {
            set fingers [expr {$width / $finger}]
            set g [expr {[device $tech $corner $type g_per_um] * $finger}]
            set variance [expr {$variance + $fingers * ($g * [device $tech $corner $type g_sigma_finger]) ** 2}]
            set conductance [expr {$conductance + $fingers * $g}]
        }
        return [expr {sqrt($variance) / $conductance}]
    }
}
