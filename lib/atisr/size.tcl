namespace eval atisr::size {

    variable pi [expr {acos(-1)}]

    # PICKS
    proc worst {values pick} {
        set chosen ""
        dict for {key value} $values {
            if {$chosen eq "" || ($pick eq "max" && $value > $best)
                    || ($pick eq "min" && $value < $best)} {
                set chosen $key
                set best $value
            }
        }
        if {$chosen eq ""} {
            error "atisr: no values to pick the $pick of"
        }
        return $chosen
    }

    # FRACTIONS OF G AND R2/R1
    # G = fb/in (in up to 8) and R2/R1 = s/q (q up to 4) are whole counts
    # of one segment. A string of the four resistors holds
    # (fb + in)(s + q) segments, and every segment costs simulation time
    # and adds its heads and substrate to the x nodes, so the pair with
    # the fewest is taken. Ties go to the higher gain, then to the lower
    # ratio.
    proc string_segments {gain ratio} {
        lassign $gain fb in
        lassign $ratio s q
        return [expr {($fb + $in) * ($s + $q)}]
    }

    proc fewest {pairs} {
        set best {}
        foreach pair $pairs {
            lassign $pair gain ratio
            if {$best eq ""} {
                set best $pair
                continue
            }
            lassign $best best_gain best_ratio
            set count [string_segments $gain $ratio]
            set best_count [string_segments $best_gain $best_ratio]
            set higher [expr {[lindex $gain 0] * [lindex $best_gain 1] - [lindex $best_gain 0] * [lindex $gain 1]}]
            set lower [expr {[lindex $ratio 0] * [lindex $best_ratio 1] - [lindex $best_ratio 0] * [lindex $ratio 1]}]
            if {$count < $best_count || ($count == $best_count
                    && ($higher > 0 || ($higher == 0 && $lower < 0)))} {
                set best $pair
            }
        }
        if {$best eq ""} {
            error "atisr: no fractions of G and R2/R1 to choose from"
        }
        return $best
    }

    proc gcd {a b} {
        while {$b} {
            lassign [list $b [expr {$a % $b}]] a b
        }
        return $a
    }

    # Every pair in lowest terms with gain_min <= G <= gain_max and
    # ratio_min <= R2/R1 <= ratio_max.
    proc fraction_pairs {gain_min gain_max ratio_min ratio_max} {
        set gains {}
        for {set in 1} {$in <= 8} {incr in} {
            for {set fb 1} {$fb <= $in} {incr fb} {
                if {[gcd $fb $in] == 1 && $fb >= $gain_min * $in - 1e-9
                        && $fb <= $gain_max * $in + 1e-9} {
                    lappend gains [list $fb $in]
                }
            }
        }
        set ratios {}
        for {set q 1} {$q <= 4} {incr q} {
            for {set s [expr {$q + 1}]} {$s <= $ratio_max * $q + 1e-9} {incr s} {
                if {[gcd $s $q] == 1 && $s >= $ratio_min * $q - 1e-9} {
                    lappend ratios [list $s $q]
                }
            }
        }
        set pairs {}
        foreach gain $gains {
            foreach ratio $ratios {
                lappend pairs [list $gain $ratio]
            }
        }
        return $pairs
    }

    # LIMITS
    proc span_reach {spans target ratio_max} {
        set least [worst $spans min]
        if {[dict get $spans $least] < $target} {
            error [format "atisr: the span target %g is out of reach, R2/R1 = %g gives %.4f at %s" \
                $target $ratio_max [dict get $spans $least] $least]
        }
    }

    proc gain_floor {allowed gain_min} {
        set tightest [worst $allowed min]
        set gain_max [dict get $allowed $tightest]
        if {$gain_max < $gain_min} {
            error [format "atisr: the output headroom allows G = %.3f at %s, under the minimum %g" \
                $gain_max $tightest $gain_min]
        }
        return [list $gain_max $tightest]
    }

    # SEGMENT LENGTH FOR THE CUTOFF
    # The cutoff falls with the length until the strings' own substrate
    # capacitance, dumped every period, takes over, so the search walks up
    # from short segments first.
    proc length_for_cutoff {design tech choice} {
        set target [dict get $design fc_hz]
        set middle [dict get $design duty_middle]
        set gbw [dict get $design cutoff_gbw_hz]
        set low 0.6
        set high $low
        while {1} {
            dict set choice length $high
            if {[cutoff [circuit $design $tech $choice ngspice] tt $middle $gbw] <= $target} break
            set low $high
            set high [expr {$high * 1.25}]
            if {$high > 500} {
                error "atisr: no segment up to 500 um brings the cutoff down to $target Hz"
            }
        }
        for {set search 0} {$search < 50} {incr search} {
            set length [expr {($low + $high) / 2}]
            dict set choice length $length
            if {[cutoff [circuit $design $tech $choice ngspice] tt $middle $gbw] > $target} {
                set low $length
            } else {
                set high $length
            }
        }
        return [expr {round($length / 0.005) * 0.005}]
    }

    # RATIO SIGMA FROM THE SWITCHES
    proc switch_term {circuit tech corner name wn wp} {
        set on [dict get $circuit ron $name]
        set sigma [switch_sigma $tech $corner $wn $wp]
        set variance 0.0
        foreach set {1 2} {
            set fb [dict get $circuit resistors $name R${set}fb]
            set series [expr {$on * (1 + $fb / [dict get $circuit resistors $name R${set}in])}]
            set variance [expr {$variance + ($sigma * $series / ($fb + $series)) ** 2}]
        }
        return [expr {sqrt($variance)}]
    }

    # SIZING
    proc run {design tech {passes 30}} {
        if {![string is integer -strict $passes] || $passes < 1} {
            error "atisr: the sizing takes a whole number of passes from 1, not \"$passes\""
        }
        set res [dict get $tech res_xhigh_po]
        set segment_width [dict get $res segment_width]
        set mismatch [dict get $tech res_xhigh_po body_mismatch]
        set sigma [dict get $design tau_sigma]
        set resistor_sigma [expr {$sigma * sqrt(1 - [dict get $design tau_switch_fraction])}]
        set switch_budget [expr {$sigma * sqrt([dict get $design tau_switch_fraction])}]
        set middle [dict get $design duty_middle]
        set step [dict get $design switch_step_um]
        set amplitude [dict get $design tone_volts]
        set bits [dict get $design trim_bits]

        # STARTING CHOICE
        set trim [dict create bits $bits fixed 11 lsb 1 nominal [expr {1 << ($bits - 1)}]]
        set choice [dict create gain {1 1} ratio {7 3} parallel 1 length 10.0 \
            switch [list [expr {4 * $step}] $step] trim $trim]
        dict set choice side [atisr::trim::side $design $tech $trim]
        set visited {}
        set damped 0
        for {set pass 0} {$pass < $passes} {incr pass} {
            set before $choice
            if {[dict remove $choice gain_limit] in $visited} {
                set damped 1
            }
            lappend visited [dict remove $choice gain_limit]

            # STRINGS IN PARALLEL AND SEGMENT LENGTH
            lassign [dict get $choice ratio] s q
            lassign [dict get $choice gain] fb in
            set need [expr {$mismatch ** 2 * (1 + double($q) / $s) / $resistor_sigma ** 2}]
            set parallel [expr {$damped ? [dict get $choice parallel] : 1}]
            for {} {1} {incr parallel} {
                if {$parallel > 40} {
                    error "atisr: no count of strings up to 40 meets the resistors' sigma"
                }
                dict set choice parallel $parallel
                dict set choice length [length_for_cutoff $design $tech $choice]
                set area [expr {$fb * $q * $parallel
                                * ($segment_width - [dict get $res width_cut])
                                * ([dict get $choice length] - [dict get $res length_cut])}]
                if {$area >= $need} break
            }

            # SWITCH WIDTH
            # The pfet is nearly off at vcm when cold, so it is a fixed
            # fraction of the nfet and the nfet alone is searched.
            set gain [expr {double($fb) / $in}]
            set circuits [dict create]
            set smallest {}
            foreach model [models] {
                dict set circuits $model [circuit $design $tech $choice $model]
                dict for {name values} [dict get $circuits $model resistors] {
                    lappend smallest [dict get $values R1fb]
                }
            }
            set r1fb [tcl::mathfunc::min {*}$smallest]
            set width [expr {$damped ? [lindex [dict get $choice switch] 0] : $step}]
            while {1} {
                set wp [expr {$step * max(1, ceil([dict get $design switch_p_fraction] * $width / $step - 1e-9))}]
                set shares {}
                set terms {}
                dict for {name corner} [dict get $design corners] {
                    dict set corner name $name
                    set on [ron $tech $corner $width $wp]
                    dict set shares $name [expr {$on * (1 + $gain) / $r1fb}]
                    foreach model [models] {
                        set trial [dict get $circuits $model]
                        dict set trial ron $name $on
                        dict set terms "$name $model" [switch_term $trial $tech $corner $name $width $wp]
                    }
                }
                if {[dict get $shares [worst $shares max]] <= [dict get $design switch_share]
                        && [dict get $terms [worst $terms max]] <= $switch_budget} break
                set width [expr {$width + $step}]
                if {$width > 1000} {
                    error "atisr: no switch up to 1000 um meets the share [dict get $design switch_share] and the sigma [format %.3g $switch_budget]"
                }
            }
            dict set choice switch [list $width $wp]

            # RATIO FOR THE SPAN
            # The search keeps q, so R1 stays where the length put it. A
            # span out of reach takes the largest ratio here and fails once
            # the rest has settled.
            set span_target [dict get $design span_target]
            lassign [dict get $choice ratio] s q
            set low 1.0
            set high [dict get $design ratio_max]
            for {set search 0} {$search < 40} {incr search} {
                set r [expr {($low + $high) / 2}]
                set spans [spans $design $tech [dict replace $choice ratio [list [expr {$r * $q}] $q]]]
                if {[dict get $spans [worst $spans min]] < $span_target} {
                    set low $r
                } else {
                    set high $r
                }
            }
            set ratio_min $high

            # GAIN FOR THE OUTPUT HEADROOM
            set allowed [dict create]
            set cutoffs [cutoffs $design $tech $choice $middle]
            dict for {key fc} $cutoffs {
                set name [lindex $key 0]
                set vdd [dict get $design corners $name vdd]
                set response 0.0
                foreach tone [dict get $design tones_hz] {
                    set response [expr {$response + 1 / sqrt(1 + ($tone / $fc) ** 2)}]
                }
                dict set allowed $key [expr {($vdd / 2 - [dict get $design headroom]) / ($amplitude * $response)}]
            }
            set limit [gain_floor $allowed [dict get $design gain_min]]
            dict set choice gain_limit $limit

            # FEWEST SEGMENTS
            # Each of the ratio and the gain moves the segment count, and so
            # the heads' and the substrate's share, which moves the others.
            # Once the passes repeat, a pair is only taken for one that no
            # longer meets the span or the headroom.
            set pairs [fraction_pairs [dict get $design gain_min] [lindex $limit 0] \
                $ratio_min [dict get $design ratio_max]]
            if {[llength $pairs] == 0} {
                # A span out of reach takes the largest ratio here and
                # fails once the rest has settled.
                set pairs [fraction_pairs [dict get $design gain_min] [lindex $limit 0] \
                    [dict get $design ratio_max] [dict get $design ratio_max]]
            }
            set current [list [dict get $choice gain] [dict get $choice ratio]]
            if {!$damped || $current ni $pairs} {
                lassign [fewest $pairs] gain ratio
                dict set choice gain $gain
                dict set choice ratio $ratio
            }

            # TRIM FOR THE SPREAD OF THE CUTOFF
            # The trim is chosen only once the rest has settled, because it
            # answers the spread about the cutoff at tt.
            if {$choice ne $before} continue
            lassign [dict get $choice ratio] s q
            span_reach [spans $design $tech $choice] $span_target [expr {double($s) / $q}]
            set circuits [dict create]
            foreach model [models] {
                dict set circuits $model [circuit $design $tech $choice $model]
            }
            set trim [atisr::trim::choose $design $tech $choice $circuits]
            dict set choice trim $trim
            dict set choice side [atisr::trim::side $design $tech $trim]

            if {$choice eq $before} break
        }
        if {$choice ne $before} {
            error "atisr: the sizing did not settle in $passes passes"
        }
        return [report_dict $design $tech $choice]
    }
}
