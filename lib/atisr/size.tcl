namespace eval atisr::size {

    variable pi [expr {acos(-1)}]
    variable segment_width 5.73 ;# um, the widest modelled res_xhigh_po, where head mismatch is least
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # DESIGN AND PROCESS FILES
    variable design_keys {
        name kit topology fc_hz duty_middle duty_range clock_hz span_target
        tones_hz tone_volts headroom gain_min load_ohms load_farads tau_sigma
        gbw_hz vg_farads gap_s c_farads switch_length_um
        switch_share switch_step_um switch_p_fraction tau_switch_fraction ratio_max
        corners crossings trim_bits trim_step_max trim_zero_hz
        cc_farads offset_3sigma_mv mirror_gm_ratio class_ab_margin bias_amps
        class_ab_amps output_quiescent_amps phase_logic_amps
    }
    variable corner_keys {process vdd temp res cap}

    proc load_design {path} {
        variable design_keys
        variable corner_keys
        if {![file readable $path]} {
            error "atisr: cannot read the design file $path"
        }
        set reader [interp create -safe]
        set status [catch {
            $reader eval {set design [dict create]}
            set channel [open $path]
            set text [read $channel]
            close $channel
            $reader eval $text
            $reader eval {set design}
        } design]
        interp delete $reader
        if {$status} {
            error "atisr: the design file $path does not read: $design"
        }
        foreach key $design_keys {
            if {![dict exists $design $key]} {
                error "atisr: the design file $path has no $key"
            }
        }
        dict for {key value} $design {
            if {$key ni $design_keys} {
                error "atisr: the design file $path has an unknown key $key"
            }
        }
        foreach key {fc_hz duty_middle clock_hz span_target tone_volts headroom
                gain_min load_ohms load_farads tau_sigma gbw_hz vg_farads c_farads
                switch_length_um switch_share switch_step_um ratio_max
                trim_bits trim_zero_hz
                cc_farads offset_3sigma_mv mirror_gm_ratio class_ab_margin bias_amps
                class_ab_amps output_quiescent_amps phase_logic_amps} {
            atisr::ramp::check $key [dict get $design $key]
        }
        foreach key {switch_p_fraction tau_switch_fraction trim_step_max} {
            atisr::ramp::check $key [dict get $design $key] 0 1
        }
        set bits [dict get $design trim_bits]
        if {$bits != round($bits) || $bits > 8} {
            error "atisr: trim_bits = $bits must be a whole number from 1 to 8"
        }
        lassign [dict get $design duty_range] low high
        atisr::ramp::check "duty range low end" $low 0 1
        atisr::ramp::check "duty range high end" $high $low 1
        atisr::ramp::check duty_middle [dict get $design duty_middle] $low $high
        foreach tone [dict get $design tones_hz] {
            atisr::ramp::check tone $tone
        }
        if {[llength [dict get $design tones_hz]] != 2} {
            error "atisr: tones_hz must hold two tones"
        }
        if {![dict exists $design corners tt]} {
            error "atisr: the design has no tt corner"
        }
        dict for {corner values} [dict get $design crossings] {
            if {[dict exists $design corners $corner]} {
                error "atisr: crossing $corner has the name of a corner"
            }
        }
        dict for {corner values} [conditions $design] {
            foreach key $corner_keys {
                if {![dict exists $values $key]} {
                    error "atisr: corner $corner has no $key"
                }
            }
            if {[dict get $values process] ni {tt ss ff sf fs}} {
                error "atisr: corner $corner has an unknown process [dict get $values process]"
            }
            foreach key {res cap} {
                if {[dict get $values $key] ni {nom low high}} {
                    error "atisr: corner $corner has an unknown $key corner [dict get $values $key]"
                }
            }
            atisr::ramp::check "vdd of $corner" [dict get $values vdd]
            if {![string is double -strict [dict get $values temp]]} {
                error "atisr: corner $corner has a temperature that is not a number"
            }
            if {![dict exists $design gap_s $corner]} {
                error "atisr: the design gives no gap for corner $corner"
            }
        }
        dict for {corner gap} [dict get $design gap_s] {
            if {![dict exists [conditions $design] $corner]} {
                error "atisr: gap given for an unknown corner $corner"
            }
            atisr::ramp::check "gap at $corner" $gap
        }
        return $design
    }

    # Corners and crossings, each of which the trim must cover.
    proc conditions {design} {
        return [dict merge [dict get $design corners] [dict get $design crossings]]
    }

    proc load_tech {root kit} {
        set path [file join $root tech $kit.tcl]
        if {![regexp {^[a-z0-9_]+$} $kit] || ![file readable $path]} {
            error "atisr: no process numbers for kit $kit (no tech/$kit.tcl)"
        }
        set tech [dict create]
        source $path
        foreach key {res_xhigh_po cap_mim_m3_1 conditions switch minimum clock_driver opamp} {
            if {![dict exists $tech $key]} {
                error "atisr: tech/$kit.tcl has no $key"
            }
        }
        return $tech
    }

    # PASSIVES
    # Model is "silicon" (every temperature coefficient of the kit's
    # model) or "ngspice", which drops those of the res_xhigh_po body
    # because its resistance is an expression there.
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

    # Length of a segment of the given resistance at the typical corner
    # and 27 C, with the ngspice model.
    proc segment_length {tech width ohms} {
        set tt {res nom temp 27}
        set low 0.5
        set high 1000.0
        if {$ohms <= [segment_ohms $tech $tt $width $low ngspice]} {
            error "atisr: a segment of $ohms ohm is shorter than the kit allows"
        }
        for {set step 0} {$step < 60} {incr step} {
            set middle [expr {($low + $high) / 2}]
            if {[segment_ohms $tech $tt $width $middle ngspice] < $ohms} {
                set low $middle
            } else {
                set high $middle
            }
        }
        return [expr {round($high / 0.005) * 0.005}]
    }

    proc segment_substrate {tech corner width length} {
        set res [dict get $tech res_xhigh_po]
        return [expr {[dict get $res substrate_f_per_um2] * ($width - [dict get $res width_cut])
                      * ($length + [dict get $res substrate_length_add])
                      * [dict get $res substrate_factor [dict get $corner cap]]}]
    }

    proc mim_farads {tech corner side} {
        set mim [dict get $tech cap_mim_m3_1]
        set add [dict get $mim side_add [dict get $corner cap]]
        return [expr {[dict get $mim f_per_um2 [dict get $corner cap]] * ($side + $add) ** 2}]
    }

    # SWITCHES
    # Name of the device condition of the process numbers with the
    # corner's process, supply and temperature.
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

    # Sigma over mean of the switch's on-conductance. Every finger draws
    # its own mismatch.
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

    # Key of the largest (max) or smallest (min) value of a dict.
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

    # CUTOFF MODEL
    # The averaged integrator at one corner. Each set acts as
    # Rfb + Ron (1 + Rfb / Rin) for the part of its phase that the gap
    # leaves, and each floating x node dumps Cx (G vin + vout) / (1 + G)
    # into the virtual ground once a period. The op-amp is a single pole
    # at gbw (0 for an ideal one), loaded by the noise gain at vg.
    proc cutoff {circuit name m {gbw {}}} {
        variable pi
        set clock [dict get $circuit clock]
        set gap [dict get $circuit gaps $name]
        set T [expr {1.0 / $clock}]
        foreach key {R1in R1fb R2in R2fb} {
            set $key [dict get $circuit resistors $name $key]
        }
        set on [dict get $circuit ron $name]
        set duty1 [expr {$m - $gap / $T}]
        set duty2 [expr {1 - $m - $gap / $T}]
        if {$duty1 <= 0 || $duty2 <= 0} {
            error "atisr: the gap leaves no conduction at m = $m"
        }
        set gain [expr {$R1fb / $R1in}]
        # The long strings of the high-R set need a good part of a phase
        # to settle. While its set is open, a floating x node charges
        # through Rin || Rfb, and while it is closed the strings give up
        # their charge with their slowest mode, RC / pi^2, so only part of
        # the charge is dumped each period. The switch's junction empties
        # at once through Ron.
        set dump 0.0
        foreach set {1 2} closed [list $duty1 $duty2] {
            set cx [dict get $circuit cx $name $set]
            set cj [dict get $circuit cj $name]
            set in [dict get $circuit resistors $name R${set}in]
            set fb [dict get $circuit resistors $name R${set}fb]
            set line 0.0
            foreach key [list R${set}in R${set}fb] {
                set line [expr {max($line, [dict get $circuit resistors $name $key]
                    * [dict get $circuit substrate $name $key] / $pi ** 2)}]
            }
            set a [expr {$cx > 0 ? exp(-(1 - $closed) * $T / ($cx * $in * $fb / ($in + $fb))) : 0.0}]
            set b [expr {$line > 0 ? exp(-$closed * $T / $line) : 0.0}]
            set dump [expr {$dump + $clock * ($cj * (1 - $a)
                + ($cx - $cj) * (1 - $a) * (1 - $b) / (1 - $a * $b))}]
        }
        set gf [expr {$duty1 / ($R1fb + $on * (1 + $R1fb / $R1in))
                      + $duty2 / ($R2fb + $on * (1 + $R2fb / $R2in))
                      + $dump / (1 + $gain)}]
        set gi [expr {$gain * $gf}]
        set c [dict get $circuit cint $name]
        if {$gbw eq "" || $gbw == 0} {
            return [expr {$gf / (2 * $pi * $c)}]
        }
        set wt [expr {2 * $pi * $gbw}]
        set cvg [expr {$c + [dict get $circuit vg]}]
        if {[dict exists $circuit vg_trim $name]} {
            set cvg [expr {$cvg + [dict get $circuit vg_trim $name]}]
        }
        set low 0.0
        set high [expr {10 * $gf / $c}]
        for {set step 0} {$step < 80} {incr step} {
            set w [expr {($low + $high) / 2}]
            set real [expr {$gf - $w * $w * $cvg / $wt}]
            set imag [expr {$w * ($c + ($gi + $gf) / $wt)}]
            if {hypot($real, $imag) < sqrt(2) * $gf} {
                set low $w
            } else {
                set high $w
            }
        }
        return [expr {$low / (2 * $pi)}]
    }

    # CIRCUIT AT EVERY CORNER
    # From a choice of sizes: gain as {fb in} segment counts a set, the
    # R2/R1 ratio as {s q}, strings in parallel, segment length, switch
    # widths {wn wp}, the trim {fixed lsb nominal} in MiM units and the
    # unit's side. C is that of the nominal code.
    proc circuit {design tech choice model} {
        dict with choice {}
        lassign $switch wn wp
        lassign $gain fb in
        lassign $ratio s q
        set counts [dict create R1fb [expr {$fb * $q}] R1in [expr {$in * $q}] \
            R2fb [expr {$fb * $s}] R2in [expr {$in * $s}]]
        variable segment_width
        set width $segment_width
        set circuit [dict create clock [dict get $design clock_hz] \
            gaps [dict get $design gap_s] vg [dict get $design vg_farads] counts $counts]
        dict for {name corner} [conditions $design] {
            dict set corner name $name
            set segment [segment_ohms $tech $corner $width $length $model]
            set substrate [segment_substrate $tech $corner $width $length]
            dict for {key count} $counts {
                dict set circuit resistors $name $key [expr {$segment * $count / $parallel}]
                dict set circuit substrate $name $key [expr {$substrate * $count * $parallel}]
            }
            dict set circuit ron $name [ron $tech $corner $wn $wp]
            set junction [switch_farads $tech $corner $wn $wp]
            dict set circuit cj $name $junction
            # A resistor string whose end steps by dV gives up a third of
            # its distributed charge C dV at that end.
            foreach set {1 2} {
                dict set circuit cx $name $set [expr {$junction
                    + ([dict get $circuit substrate $name R${set}in]
                       + [dict get $circuit substrate $name R${set}fb]) / 3.0}]
            }
            dict set circuit unit $name [mim_farads $tech $corner $side]
        }
        dict set circuit trim $trim
        dict set circuit joins [atisr::trim::join_widths $design $tech $circuit]
        dict for {name corner} [conditions $design] {
            set circuit [atisr::trim::at_code $circuit $tech $corner $name [dict get $trim nominal]]
        }
        return $circuit
    }

    proc models {} {
        return {ngspice silicon}
    }

    # Cutoff at every corner and both models for one duty cycle.
    proc cutoffs {design tech choice m} {
        set values [dict create]
        foreach model [models] {
            set circuit [circuit $design $tech $choice $model]
            foreach name [dict keys [dict get $design corners]] {
                dict set values "$name $model" [cutoff $circuit $name $m [dict get $design gbw_hz]]
            }
        }
        return $values
    }

    proc spans {design tech choice} {
        lassign [dict get $design duty_range] low high
        set lows [cutoffs $design $tech $choice $low]
        set highs [cutoffs $design $tech $choice $high]
        set values [dict create]
        dict for {key value} $lows {
            dict set values $key [expr {[dict get $highs $key] / $value}]
        }
        return $values
    }

    # Fraction s/q (q up to 4) at or above value. Of those within 10 %
    # of value the one with the fewest segments (s + q) is taken, because
    # every segment adds two heads; otherwise the smallest fraction.
    proc ratio_above {value} {
        set best {}
        set fewest {}
        for {set q 1} {$q <= 4} {incr q} {
            set s [expr {int(ceil($value * $q - 1e-9))}]
            if {$best eq "" || $s * [lindex $best 1] < [lindex $best 0] * $q} {
                set best [list $s $q]
            }
            if {$s <= 1.1 * $value * $q && ($fewest eq "" || $s + $q < [tcl::mathop::+ {*}$fewest])} {
                set fewest [list $s $q]
            }
        }
        return [expr {$fewest ne "" ? $fewest : $best}]
    }

    # Largest fraction fb/in (in up to 8, fb up to in) at or below value.
    proc gain_below {value} {
        set best {}
        for {set in 1} {$in <= 8} {incr in} {
            set fb [expr {min($in, int(floor($value * $in + 1e-9)))}]
            if {$fb < 1} continue
            if {$best eq "" || $fb * [lindex $best 1] > [lindex $best 0] * $in} {
                set best [list $fb $in]
            }
        }
        return $best
    }

    # LIMITS
    # The spans at the largest ratio considered must reach the target at
    # every corner.
    proc span_reach {spans target ratio_max} {
        set least [worst $spans min]
        if {[dict get $spans $least] < $target} {
            error [format "atisr: the span target %g is out of reach, R2/R1 = %g gives %.4f at %s" \
                $target $ratio_max [dict get $spans $least] $least]
        }
    }

    # The gain that the output headroom allows at the tightest corner must
    # not fall under the design's minimum. Returns it with that corner.
    proc gain_floor {allowed gain_min} {
        set tightest [worst $allowed min]
        set gain_max [dict get $allowed $tightest]
        if {$gain_max < $gain_min} {
            error [format "atisr: the output headroom allows G = %.3f at %s, under the minimum %g" \
                $gain_max $tightest $gain_min]
        }
        return [list $gain_max $tightest]
    }

    # Segment length that brings the cutoff at m = duty_middle and tt to
    # the target. The cutoff falls with the length until the strings' own
    # substrate capacitance, dumped every period, takes over, so the
    # search walks up from short segments first.
    proc length_for_cutoff {design tech choice} {
        set target [dict get $design fc_hz]
        set middle [dict get $design duty_middle]
        set gbw [dict get $design gbw_hz]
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

    # RATIO SIGMA
    # Sigma over mean of one segment, body and both heads.
    proc segment_sigma {tech width length} {
        set res [dict get $tech res_xhigh_po]
        set weff [expr {$width - [dict get $res width_cut]}]
        set body [expr {[dict get $res sheet nom] * ($length - [dict get $res length_cut]) / $weff}]
        set head [expr {[dict get $res head_ohm_um] / ($weff + [dict get $res head_width])}]
        return [expr {sqrt(([dict get $res body_mismatch] * $body / sqrt($width * $length)) ** 2
                           + 2 * ([dict get $res head_mismatch] * $head / sqrt($width)) ** 2)
                      / ($body + 2 * $head)}]
    }

    # Sigma of tau1/tau2 from the switches at one corner. Each set acts as
    # Rfb + Ron (1 + Rfb / Rin), so its switch enters with the weight of
    # that term.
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
    proc run {design tech} {
        variable segment_width
        set res [dict get $tech res_xhigh_po]
        set mismatch [dict get $tech res_xhigh_po body_mismatch]
        set sigma [dict get $design tau_sigma]
        set resistor_sigma [expr {$sigma * sqrt(1 - [dict get $design tau_switch_fraction])}]
        set switch_budget [expr {$sigma * sqrt([dict get $design tau_switch_fraction])}]
        set target [dict get $design fc_hz]
        set middle [dict get $design duty_middle]
        set step [dict get $design switch_step_um]
        set amplitude [dict get $design tone_volts]
        set bits [dict get $design trim_bits]

        # Start from a trim of 10 % steps with the nominal code in the middle.
        set trim [dict create bits $bits fixed 11 lsb 1 nominal [expr {1 << ($bits - 1)}]]
        set choice [dict create gain {1 1} ratio {7 3} parallel 1 length 10.0 \
            switch [list [expr {4 * $step}] $step] trim $trim]
        dict set choice side [atisr::trim::side $design $tech $trim]
        set visited {}
        set damped 0
        for {set pass 0} {$pass < 30} {incr pass} {
            set before $choice
            if {[dict remove $choice gain_limit] in $visited} {
                set damped 1
            }
            lappend visited [dict remove $choice gain_limit]

            # STRINGS IN PARALLEL AND SEGMENT LENGTH
            # The fewest strings whose body area, at the length that gives
            # the cutoff at tt, meets the resistors' share of the sigma.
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

            # SWITCH WIDTH FOR ITS SHARE AND ITS PART OF THE SIGMA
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
            set span_target [dict get $design span_target]
            # The search keeps q, so R1 stays where the length put it. A
            # span out of reach takes the largest ratio here and fails once
            # the rest has settled.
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
            # Each of the ratio and the gain moves the segment count, and so
            # the heads' and the substrate's share, which moves the others.
            # Once the passes repeat, the strings, the switch and the ratio
            # may only rise and the gain only fall.
            set ratio [ratio_above $high]
            if {!$damped || [lindex $ratio 0] * $q > $s * [lindex $ratio 1]} {
                dict set choice ratio $ratio
            }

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
            set gain [gain_below [lindex $limit 0]]
            if {!$damped || [lindex $gain 0] * $in < $fb * [lindex $gain 1]} {
                dict set choice gain $gain
            }
            dict set choice gain_limit $limit

            # TRIM FOR THE SPREAD OF THE CUTOFF
            # Only once the rest has settled, because the trim answers the
            # spread about a cutoff that is 10 MHz at tt.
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
            error "atisr: the sizing did not settle in 30 passes"
        }
        return [report_dict $design $tech $choice]
    }

    # RESULT
    proc report_dict {design tech choice} {
        set duties {0.2 0.35 0.5 0.65 0.8}
        lassign [dict get $design duty_range] low high
        if {$low ni $duties} {lappend duties $low}
        if {$high ni $duties} {lappend duties $high}
        set duties [lsort -real $duties]
        variable segment_width
        set gbw [dict get $design gbw_hz]
        set width $segment_width
        set length [dict get $choice length]
        set parallel [dict get $choice parallel]
        set result [dict create design [dict get $design name] choice $choice]
        lassign [dict get $choice gain] fb in
        lassign [dict get $choice ratio] s q
        dict set result G [expr {double($fb) / $in}]
        dict set result ratio [expr {double($s) / $q}]
        dict set result segment [dict create width $width length $length \
            body_length [expr {$length - 0.16}]]

        set ngspice [circuit $design $tech $choice ngspice]
        set silicon [circuit $design $tech $choice silicon]
        dict for {key count} [dict get $ngspice counts] {
            set area [expr {$count * $parallel * $width * $length}]
            dict set result resistors $key [dict create series $count parallel $parallel \
                segments [expr {$count * $parallel}] ohms [dict get $ngspice resistors tt $key] \
                body_um2 [format %.1f $area]]
        }

        # RATIO SIGMA FROM THE SEGMENTS
        set segment_sigma [segment_sigma $tech $width $length]
        set variance 0.0
        foreach key {R1fb R2fb} {
            set count [expr {[dict get $ngspice counts $key] * $parallel}]
            set variance [expr {$variance + $segment_sigma ** 2 / $count}]
        }
        set resistor_sigma [expr {sqrt($variance)}]
        dict set result tau_ratio_sigma_resistors $resistor_sigma

        set trim [dict get $choice trim]
        dict set result C [dict create units [atisr::trim::units $trim [dict get $trim nominal]] \
            side_um [dict get $choice side] farads [dict get $ngspice cint tt]]
        lassign [dict get $choice switch] wn wp
        dict set result switch [dict create device_n nfet_01v8 device_p pfet_01v8 \
            wn $wn wp $wp l [dict get $design switch_length_um]]

        dict for {name corner} [dict get $design corners] {
            dict set corner name $name
            set terms {}
            foreach model [models] {
                lappend terms [switch_term [set $model] $tech $corner $name $wn $wp]
            }
            set term [tcl::mathfunc::max {*}$terms]
            dict set result corners $name tau_sigma_switch $term
            dict set result corners $name tau_sigma [expr {hypot($resistor_sigma, $term)}]
            dict set result corners $name switch_sigma [switch_sigma $tech $corner $wn $wp]
        }
        set sigmas [dict map {name values} [dict get $result corners] {dict get $values tau_sigma}]
        set worst [worst $sigmas max]
        dict set result tau_ratio_sigma [dict get $sigmas $worst]
        dict set result tau_ratio_sigma_corner $worst

        dict for {name corner} [dict get $design corners] {
            set on [dict get $ngspice ron $name]
            dict set result corners $name ron $on
            dict set result corners $name share [expr {$on * (1 + [dict get $result G])
                / [dict get $ngspice resistors $name R1fb]}]
            dict set result corners $name cx [dict get $ngspice cx $name]
            foreach model [models] {
                set circuit [set $model]
                set values {}
                foreach m $duties {
                    lappend values $m [cutoff $circuit $name $m $gbw]
                }
                dict set result corners $name fc $model $values
                dict set result corners $name span $model \
                    [expr {[dict get $values $high] / [dict get $values $low]}]
            }
        }
        set values {}
        foreach m $duties {
            lappend values $m [cutoff $ngspice tt $m 0]
        }
        dict set result fc_ideal_opamp_tt $values
        dict set result gain_limit [dict get $choice gain_limit]
        dict set result trim [atisr::trim::report $design $tech $choice [dict create ngspice $ngspice silicon $silicon]]
        return [opamp $design $tech $result $ngspice $silicon]
    }

    proc text {result design} {
        set lines {}
        set G [dict get $result G]
        lassign [dict get $result gain_limit] gain_max limiting
        lappend lines [format "Sizing of %s" [dict get $result design]] ""
        lappend lines [format "G           %.3f (%s segments fb:in), headroom allows %.3f at %s" \
            $G [join [dict get $result choice gain] :] $gain_max $limiting]
        lappend lines [format "R2/R1       %.3f (%s)" [dict get $result ratio] [join [dict get $result choice ratio] /]]
        lappend lines [format "segment     res_xhigh_po w = %.2f um, l = %.3f um (body %.3f um)" \
            [dict get $result segment width] [dict get $result segment length] [dict get $result segment body_length]]
        set trim [dict get $result trim]
        lappend lines [format "C           %d MiM units of %.3f um at the nominal code %d, %.3f pF at tt" \
            [dict get $result C units] [dict get $result C side_um] [dict get $trim nominal] \
            [expr {[dict get $result C farads] * 1e12}]]
        lappend lines [format "trim        %d bits, %d fixed units, %d units a step, steps up to %.2f %% of C" \
            [dict get $trim bits] [dict get $trim fixed] [dict get $trim lsb] [expr {100 * [dict get $trim step_max]}]]
        lappend lines [format "            joining nfet_01v8 %s um (bit 0 first), l = %.2f um, shorting gates %.2f/%.2f um" \
            [join [lmap width [dict get $trim join_wn] {format %g $width}] ", "] [dict get $trim join_l] \
            [dict get $trim short_wn] [dict get $trim short_l]]
        lappend lines [format "switches    nfet_01v8 %.1f um, pfet_01v8 %.1f um, l = %.2f um" \
            [dict get $result switch wn] [dict get $result switch wp] [dict get $result switch l]]
        set line [format "tau ratio   sigma %.3f %% at worst (%s), design target %.3f %%, resistors %.3f %%, with the switches" \
            [expr {100 * [dict get $result tau_ratio_sigma]}] [dict get $result tau_ratio_sigma_corner] \
            [expr {100 * [dict get $design tau_sigma]}] [expr {100 * [dict get $result tau_ratio_sigma_resistors]}]]
        dict for {name values} [dict get $result corners] {
            append line [format " %s %.3f %%," $name [expr {100 * [dict get $values tau_sigma]}]]
        }
        lappend lines [string trimright $line ,]
        lappend lines "" [format "%-6s %8s %8s %10s %10s" resistor series parallel "ohm (tt)" "body um2"]
        foreach key {R1fb R1in R2fb R2in} {
            set values [dict get $result resistors $key]
            lappend lines [format "%-6s %8d %8d %10.1f %10.1f" $key [dict get $values series] \
                [dict get $values parallel] [dict get $values ohms] [dict get $values body_um2]]
        }
        lappend lines "" "Cutoff (MHz) against m, op-amp at [format %g [expr {[dict get $design gbw_hz] / 1e6}]] MHz.\
            ngspice drops the res_xhigh_po body temperature coefficient, silicon keeps it."
        set duties [dict keys [dict get $result fc_ideal_opamp_tt]]
        set header [format "%-12s %-8s %6s %6s" corner model "Ron" share]
        foreach m $duties {
            append header [format " %7s" "m=$m"]
        }
        append header [format " %6s" span]
        lappend lines $header
        dict for {name values} [dict get $result corners] {
            foreach model [models] {
                set line [format "%-12s %-8s %6.0f %6.3f" $name $model [dict get $values ron] [dict get $values share]]
                foreach {m fc} [dict get $values fc $model] {
                    append line [format " %7.3f" [expr {$fc / 1e6}]]
                }
                append line [format " %6.3f" [dict get $values span $model]]
                lappend lines $line
            }
        }
        set line [format "%-12s %-8s %6s %6s" tt ideal "" ""]
        foreach {m fc} [dict get $result fc_ideal_opamp_tt] {
            append line [format " %7.3f" [expr {$fc / 1e6}]]
        }
        lappend lines $line "(ideal: the same circuit with an ideal op-amp)"
        lappend lines {*}[atisr::trim::text $trim $design]

        set opamp [dict get $result opamp]
        dict with opamp {}
        lappend lines "" "Op-amp"
        lappend lines [format "slew need   %.1f V/us, sine tones at m = %g (%s), ramp bound %.1f V/us" \
            [expr {$slew_need_sine / 1e6}] [dict get $design duty_middle] $slew_need_sine_corner \
            [expr {$slew_need_ramp / 1e6}]]
        lappend lines [format "            %.1f V/us over m = %s, ramp bound (%s)" \
            [expr {$slew_need_range / 1e6}] [join [dict get $design duty_range] " to "] $slew_need_range_corner]
        lappend lines [format "tail        %.1f uA with Cc = %.2f pF for %g MHz (gm1 %.3f mS), slew rate %.1f V/us%s" \
            [expr {$tail_amps * 1e6}] [expr {$cc_farads * 1e12}] [expr {[dict get $design gbw_hz] / 1e6}] \
            [expr {$gm1 * 1e3}] [expr {$slew_rate / 1e6}] \
            [expr {$slew_flag ? ", FLAG: under the sine slew need" : ""}]]
        lappend lines [format "output      %.0f uA peak at %s, class-AB stage must deliver %.0f uA" \
            [expr {$output_peak_amps * 1e6}] $output_peak_corner [expr {$class_ab_peak_amps * 1e6}]]
        lappend lines [format "matching    input pair %.1f um2 a device, mirror %.1f um2 a device, offset 3 sigma %.2f mV" \
            $pair_area_um2 $mirror_area_um2 $offset_3sigma_mv]
        set line "supply     "
        dict for {name amps} $supply_amps {
            append line [format " %s %.0f uA," $name [expr {$amps * 1e6}]]
        }
        lappend lines "[string trimright $line ,] (limit 1 mA)"
        return [join $lines \n]
    }

    proc write {result path design_path} {
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts $channel "# written by atisr size from $design_path"
        puts $channel [list set sizes $result]
        close $channel
    }

    # OP-AMP
    # Largest input slope of the two tones, 2 pi A (f1 + f2), and the part
    # of it that reaches the output's continuous part, 2 pi A sum f |H(f)|.
    proc tone_slopes {design fc} {
        variable pi
        set amplitude [dict get $design tone_volts]
        set ramp 0.0
        set sine 0.0
        foreach tone [dict get $design tones_hz] {
            set ramp [expr {$ramp + 2 * $pi * $amplitude * $tone}]
            set sine [expr {$sine + 2 * $pi * $amplitude * $tone / sqrt(1 + ($tone / $fc) ** 2)}]
        }
        return [list $ramp $sine]
    }

    # Output slope that the op-amp must follow at one corner and duty
    # cycle: the S-2R low-R factor of the sets as they act, with their
    # switches, times G and the input slope.
    proc slope_factor {circuit name m} {
        set on [dict get $circuit ron $name]
        set rows [dict get $circuit resistors $name]
        set gain [expr {[dict get $rows R1fb] / [dict get $rows R1in]}]
        set r1 [expr {[dict get $rows R1fb] + $on * (1 + $gain)}]
        set r2 [expr {[dict get $rows R2fb] + $on * (1 + $gain)}]
        set T [expr {1.0 / [dict get $circuit clock]}]
        return [dict get [atisr::ramp::two_r $m $T [dict get $circuit cint $name] $r1 $r2] s2r_low]
    }

    # The tail is flagged when its slew rate, I / Cc, falls short of the
    # sine slew need at the IM3 row's duty cycle.
    proc slew_flag {tail cc need} {
        return [expr {$tail / $cc < $need}]
    }

    # Gm/Id of the input device at a drain current, interpolated in the
    # process table {current gm_over_id ...} of one corner.
    proc interpolate {table current} {
        set points [lsort -real -index 0 [lmap {x y} $table {list $x $y}]]
        if {$current <= [lindex $points 0 0]} {
            return [lindex $points 0 1]
        }
        foreach point [lrange $points 1 end] previous [lrange $points 0 end-1] {
            lassign $previous x0 y0
            lassign $point x1 y1
            if {$current <= $x1} {
                return [expr {$y0 + ($y1 - $y0) * ($current - $x0) / ($x1 - $x0)}]
            }
        }
        return [lindex $points end 1]
    }

    # Largest current that the output stage delivers over 1 us of the two
    # tones: the closed set's feedback, the open set's path from vout to
    # vin, the load, and C, Cc and the load capacitor at the output slope.
    # The switched part of the slope scales the capacitors' share by the
    # slope factor.
    proc output_peak {design circuit name fc factor} {
        variable pi
        set amplitude [dict get $design tone_volts]
        set rows [dict get $circuit resistors $name]
        set gain [expr {[dict get $rows R1fb] / [dict get $rows R1in]}]
        set on [dict get $circuit ron $name]
        set farads [expr {[dict get $circuit cint $name] + [dict get $design cc_farads] + [dict get $design load_farads]}]
        set peak 0.0
        set tones [dict get $design tones_hz]
        for {set step 0} {$step < 4000} {incr step} {
            set t [expr {$step * 1e-6 / 4000}]
            set vin 0.0
            set vout 0.0
            set slope 0.0
            foreach tone $tones {
                set w [expr {2 * $pi * $tone}]
                set magnitude [expr {1 / sqrt(1 + ($tone / $fc) ** 2)}]
                set phase [expr {-atan($tone / $fc)}]
                set vin [expr {$vin + $amplitude * sin($w * $t)}]
                set vout [expr {$vout - $gain * $amplitude * $magnitude * sin($w * $t + $phase)}]
                set slope [expr {$slope - $gain * $amplitude * $magnitude * $w * cos($w * $t + $phase)}]
            }
            foreach closed {1 2} open {2 1} {
                set feedback [expr {$vout / [dict get $rows R${closed}fb]}]
                set across [expr {($vout - $vin) / ([dict get $rows R${open}fb] + [dict get $rows R${open}in])}]
                set current [expr {$feedback + $across + $vout / [dict get $design load_ohms]
                                   + $farads * $slope * $factor}]
                set peak [expr {max($peak, abs($current))}]
            }
        }
        return $peak
    }

    # Sigma of the input offset in mV from the pair's and the mirror's
    # threshold mismatch, the mirror's part referred through gm3 / gm1.
    proc offset_sigma {avt pair_area mirror_area ratio} {
        return [expr {sqrt([dict get $avt nfet_01v8] ** 2 / $pair_area
                           + ($ratio * [dict get $avt pfet_01v8]) ** 2 / $mirror_area)}]
    }

    proc opamp {design tech result ngspice silicon} {
        set G [dict get $result G]
        set cc [dict get $design cc_farads]
        set middle [dict get $design duty_middle]
        lassign [dict get $design duty_range] low high
        if {![dict exists $tech opamp]} {
            error "atisr: the process numbers have no op-amp devices (opamp)"
        }
        set process [dict get $tech opamp]

        # SLEW NEED
        set needs [dict create]
        set ranges [dict create]
        set ramps [dict create]
        set peaks [dict create]
        dict for {name corner} [dict get $design corners] {
            foreach model [models] {
                set circuit [set $model]
                set fc [dict get $result corners $name fc $model $middle]
                lassign [tone_slopes $design $fc] ramp sine
                set factor [slope_factor $circuit $name $middle]
                dict set needs "$name $model" [expr {$G * $factor * $sine}]
                dict set ramps "$name $model" [expr {$G * $factor * $ramp}]
                set widest 0.0
                for {set step 0} {$step <= 12} {incr step} {
                    set m [expr {$low + ($high - $low) * $step / 12.0}]
                    set widest [expr {max($widest, [slope_factor $circuit $name $m])}]
                }
                dict set ranges "$name $model" [expr {$G * $widest * $ramp}]
                dict set peaks "$name $model" [output_peak $design $circuit $name $fc $factor]
            }
        }
        set need_corner [worst $needs max]
        set range_corner [worst $ranges max]
        set peak_corner [worst $peaks max]

        # TAIL AND CC FOR THE BANDWIDTH
        set gm1 [expr {2 * acos(-1) * [dict get $design gbw_hz] * $cc}]
        set tail [expr {2 * $gm1 / [dict get $process pair_gm_over_id tt 60e-6]}]
        for {set step 0} {$step < 20} {incr step} {
            set ratio [interpolate [dict get $process pair_gm_over_id tt] [expr {$tail / 2}]]
            set tail [expr {2 * $gm1 / $ratio}]
        }
        set need [dict get $needs $need_corner]
        set flagged [slew_flag $tail $cc $need]

        # PAIR AND MIRROR FROM THE OFFSET TARGET
        set sigma [expr {[dict get $design offset_3sigma_mv] / 3.0}]
        set avt [dict get $process avt_mv_um]
        set ratio [dict get $design mirror_gm_ratio]
        set pair_area [expr {2 * [dict get $avt nfet_01v8] ** 2 / $sigma ** 2}]
        set mirror_area [expr {2 * ($ratio * [dict get $avt pfet_01v8]) ** 2 / $sigma ** 2}]
        set offset [expr {3 * [offset_sigma $avt $pair_area $mirror_area $ratio]}]

        # SUPPLY CURRENT
        # Two switches, each gate charged once a period through its chain.
        set gates [expr {[dict get $result switch wn] * [dict get $result switch l]
                         * [dict get $process cgg_f_per_um2 nfet_01v8]
                         + [dict get $result switch wp] * [dict get $result switch l]
                         * [dict get $process cgg_f_per_um2 pfet_01v8]}]
        set supplies [dict create]
        dict for {name corner} [dict get $design corners] {
            set factor [dict get $tech clock_driver charge_factor [condition $tech $corner]]
            set clock [expr {$factor * 2 * $gates * [dict get $corner vdd] * [dict get $design clock_hz]
                             + [dict get $design phase_logic_amps]}]
            dict set supplies $name [expr {[dict get $design bias_amps] + $tail
                + [dict get $design class_ab_amps] + [dict get $design output_quiescent_amps] + $clock}]
        }

        dict set result opamp [dict create \
            slew_need_sine $need slew_need_sine_corner $need_corner \
            slew_need_ramp [dict get $ramps $need_corner] \
            slew_need_range [dict get $ranges $range_corner] slew_need_range_corner $range_corner \
            gm1 $gm1 tail_amps $tail cc_farads $cc slew_rate [expr {$tail / $cc}] slew_flag $flagged \
            output_peak_amps [dict get $peaks $peak_corner] output_peak_corner $peak_corner \
            class_ab_peak_amps [expr {[dict get $design class_ab_margin] * [dict get $peaks $peak_corner]}] \
            pair_area_um2 $pair_area mirror_area_um2 $mirror_area offset_3sigma_mv $offset \
            supply_amps $supplies supply_corner [worst $supplies max] \
            needs $needs peaks $peaks]
        return $result
    }
}
