namespace eval atisr::size {

    # SLOPES
    # The ramp bound is 2 pi A (f1 + f2). The sine part, 2 pi A sum f |H(f)|,
    # is what reaches the output's continuous part.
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

    # S-2R low-R factor of the sets with their switches, which scales
    # G times the input slope.
    proc slope_factor {circuit name m} {
        set on [dict get $circuit ron $name]
        set rows [dict get $circuit resistors $name]
        set gain [expr {[dict get $rows R1fb] / [dict get $rows R1in]}]
        set r1 [expr {[dict get $rows R1fb] + $on * (1 + $gain)}]
        set r2 [expr {[dict get $rows R2fb] + $on * (1 + $gain)}]
        set T [expr {1.0 / [dict get $circuit clock]}]
        return [dict get [atisr::ramp::two_r $m $T [dict get $circuit cint $name] $r1 $r2] s2r_low]
    }

    proc slew_flag {tail cc need} {
        return [expr {$tail / $cc < $need}]
    }

    # INPUT PAIR
    # Outside the table {current gm_over_id ...} the end value is held.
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

    # OUTPUT CURRENT
    # Over 1 us of the two tones the output carries the closed set's
    # feedback, the open set's path from vout to vin, the load, and C, Cc
    # and the load capacitor at the output slope. The capacitors' share
    # takes the slope factor of the switched output.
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

    # OFFSET
    # The mirror's threshold mismatch is referred to the input through
    # gm3 / gm1 (ratio).
    proc offset_sigma {avt pair_area mirror_area ratio} {
        return [expr {sqrt([dict get $avt nfet_01v8] ** 2 / $pair_area
                           + ($ratio * [dict get $avt pfet_01v8]) ** 2 / $mirror_area)}]
    }

    # OP-AMP DEVICES
    # Currents are whole units of iref. Each group is {device w l fingers},
    # w a finger, and a group of unit devices carries its count.
    proc round_up {value step} {
        return [expr {ceil($value / $step - 1e-9) * $step}]
    }

    proc opamp_devices {design tech tail pair_area mirror_area} {
        set unit [dict get $design iref_amps]
        set given [dict get $design opamp_devices]
        foreach name {unit_n unit_p mirror cascode float_p float_n driver_p driver_n} {
            if {![dict exists $given $name]} {
                error "atisr: the design's opamp_devices has no $name"
            }
        }
        set minimum [dict get $tech minimum]
        set devices [dict create]

        # INPUT PAIR AND MIRROR
        # The pair is its own cell, drawn and written by emit.
        set pair [atisr::emit::pair_size $design [dict create opamp [dict create pair_area_um2 $pair_area]]]
        dict set devices pair [dict create device nfet_01v8 w [dict get $pair finger_width] \
            l [dict get $pair length] fingers [dict get $pair fingers]]
        set mirror [dict get $given mirror]
        set length [dict get $mirror l]
        set fingers [dict get $mirror fingers]
        dict set devices mirror [dict create device [dict get $mirror device] \
            w [format %.2f [round_up [expr {$mirror_area / $length / $fingers}] 0.01]] l $length fingers $fingers]
        dict set devices cascode [dict get $given cascode]

        # CURRENT SOURCES
        set tail_units [expr {max(1, round($tail / $unit))}]
        set quiescent [expr {max(1, round([dict get $design output_quiescent_amps] / $unit))}]
        dict set devices unit_n [dict merge [dict get $given unit_n] {fingers 1}]
        dict set devices unit_p [dict merge [dict get $given unit_p] {fingers 1}]
        dict set devices top [dict merge [dict get $given unit_p] [list fingers 1 \
            w [format %.2f [expr {[dict get $given unit_p w] * [dict get $design top_source_ratio]}]]]]
        set floating [dict get $design float_units]
        set stack [dict get $design stack_units]
        dict set devices counts [dict create tail $tail_units bottom [expr {2 * $floating}] \
            top [expr {2 * $floating}] sink $stack source $stack reference 1 floating $floating \
            stack $stack]

        # CLASS-AB CONTROL AND OUTPUT
        # Each replica finger carries one unit, a stack stack_units of them,
        # and the drivers the quiescent count.
        foreach name {float_p float_n} {
            dict set devices $name [dict merge [dict get $given $name] {fingers 1}]
        }
        foreach name {driver_p driver_n} {
            set driver [dict get $given $name]
            set fingers [dict get $driver fingers]
            set width [expr {[dict get $driver w] * $quiescent / $fingers}]
            if {$width < [dict get $minimum w]} {
                error "atisr: the $name fingers would be [format %.3f $width] um wide"
            }
            dict set devices $name [dict merge $driver [list w [format %.2f [round_up $width 0.01]]]]
            dict set devices ${name}_replica [dict merge $driver [list fingers 1 w [dict get $driver w]]]
        }
        dict set devices quiescent_units $quiescent
        dict set devices iref_amps $unit

        return $devices
    }

    # NULLING RESISTOR
    # Strings of segments of the arrays' width, each segment as long as
    # the value at tt asks. A segment is linear in its length.
    proc nulling {design tech} {
        set width [dict get $tech res_xhigh_po segment_width]
        set series [dict get $design nulling_segments]
        set parallel [dict get $design nulling_strings]
        set corner [dict merge [dict get $design corners tt] {name tt}]
        set short [segment_ohms $tech $corner $width 1.0 ngspice]
        set long [segment_ohms $tech $corner $width 2.0 ngspice]
        set wanted [expr {[dict get $design nulling_ohms] * $parallel / $series}]
        set length [expr {1.0 + ($wanted - $short) / ($long - $short)}]
        set length [expr {round($length / 0.005) * 0.005}]
        if {$length <= [dict get $tech res_xhigh_po extract_add]} {
            error [format "atisr: a nulling resistor of %g ohm in %d segments and %d strings leaves its segments no body" \
                [dict get $design nulling_ohms] $series $parallel]
        }
        return [dict create segments $series strings $parallel width $width length $length \
            ohms [expr {[segment_ohms $tech $corner $width $length ngspice] * $series / $parallel}]]
    }

    # OP-AMP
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

        # DEVICES AND COMPENSATION
        set devices [opamp_devices $design $tech $tail $pair_area $mirror_area]
        set side [dict get $result C side_um]
        set unit_farads [expr {[dict get $tech cap_mim_m3_1 f_per_um2 nom]
                               * ($side + [dict get $tech cap_mim_m3_1 side_add nom]) ** 2}]
        dict set devices cc_units [expr {max(1, round($cc / $unit_farads))}]
        dict set devices nulling [nulling $design $tech]
        set counts [dict get $devices counts]
        set branches [expr {1 + [dict get $counts tail] + [dict get $counts reference]
                            + [dict get $counts top] * [dict get $design top_source_ratio]
                            + [dict get $counts sink] + [dict get $counts source]
                            + [dict get $devices quiescent_units]}]
        set opamp_amps [expr {$branches * [dict get $design iref_amps]}]

        # SUPPLY CURRENT
        # Each of the two switch gates is charged once a period through its
        # driver chain. The op-amp's branches include iref itself.
        set gates [expr {[dict get $result switch wn] * [dict get $result switch l]
                         * [dict get $process cgg_f_per_um2 nfet_01v8]
                         + [dict get $result switch wp] * [dict get $result switch l]
                         * [dict get $process cgg_f_per_um2 pfet_01v8]}]
        set supplies [dict create]
        dict for {name corner} [dict get $design corners] {
            set factor [dict get $tech clock_driver charge_factor [condition $tech $corner]]
            set clock [expr {$factor * 2 * $gates * [dict get $corner vdd] * [dict get $design clock_hz]
                             + [dict get $design phase_logic_amps]}]
            dict set supplies $name [expr {$opamp_amps + $clock}]
        }

        dict set result opamp [dict create \
            slew_need_sine $need slew_need_sine_corner $need_corner \
            slew_need_ramp [dict get $ramps $need_corner] \
            slew_need_range [dict get $ranges $range_corner] slew_need_range_corner $range_corner \
            gm1 $gm1 tail_amps $tail cc_farads $cc slew_rate [expr {$tail / $cc}] slew_flag $flagged \
            output_peak_amps [dict get $peaks $peak_corner] output_peak_corner $peak_corner \
            class_ab_peak_amps [expr {[dict get $design class_ab_margin] * [dict get $peaks $peak_corner]}] \
            pair_area_um2 $pair_area mirror_area_um2 $mirror_area offset_3sigma_mv $offset \
            opamp_amps $opamp_amps devices $devices \
            supply_amps $supplies supply_corner [worst $supplies max] \
            needs $needs peaks $peaks]
        return $result
    }
}
