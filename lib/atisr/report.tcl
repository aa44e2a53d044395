namespace eval atisr::size {

    # RESULT
    proc report_dict {design tech choice} {
        set duties {0.2 0.35 0.5 0.65 0.8}
        lassign [dict get $design duty_range] low high
        if {$low ni $duties} {lappend duties $low}
        if {$high ni $duties} {lappend duties $high}
        set duties [lsort -real $duties]
        set gbw [dict get $design cutoff_gbw_hz]
        set width [dict get $tech res_xhigh_po segment_width]
        set length [dict get $choice length]
        set parallel [dict get $choice parallel]
        set result [dict create design [dict get $design name] choice $choice]
        lassign [dict get $choice gain] fb in
        lassign [dict get $choice ratio] s q
        dict set result G [expr {double($fb) / $in}]
        dict set result ratio [expr {double($s) / $q}]
        dict set result segment [dict create width $width length $length \
            body_length [expr {$length - [dict get $tech res_xhigh_po extract_add]}]]
        set string [string_segments [dict get $choice gain] [dict get $choice ratio]]
        dict set result segments [dict create string $string parallel $parallel \
            total [expr {$string * $parallel}]]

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
                dict set result corners $name terms $model \
                    [terms $circuit $name [dict get $design duty_middle] $gbw]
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
        set result [opamp $design $tech $result $ngspice $silicon]
        dict set result phases [phase_sizes $design $tech [dict get $result switch]]
        return $result
    }

    # REPORT
    proc text {result design} {
        set lines {}
        set G [dict get $result G]
        lassign [dict get $result gain_limit] gain_max limiting
        lappend lines [format "Sizing of %s" [dict get $result design]] ""
        lappend lines [format "G           %.3f (%s segments fb:in), headroom allows %.3f at %s" \
            $G [join [dict get $result choice gain] :] $gain_max $limiting]
        lappend lines [format "R2/R1       %.3f (%s)" [dict get $result ratio] [join [dict get $result choice ratio] /]]
        lappend lines [format "segments    %d, %d a string of R1in, R1fb, R2in and R2fb, %d strings" \
            [dict get $result segments total] [dict get $result segments string] [dict get $result segments parallel]]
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
        lappend lines "" "Cutoff (MHz) against m, [opamp_words $design].\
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
        lappend lines {*}[terms_text $result $design]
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

    # Every figure that the cutoff model adds to 1/(2 pi Reff C), so that
    # the cutoff can be recomputed from the printed lines.
    proc terms_text {result design} {
        set middle [dict get $design duty_middle]
        set lines [list "" [format "Cutoff terms at m = %g and a %g MHz clock: fc = (1 + shares) / (2 pi Reff C),\
            with 1/Reff = m/R1fb + (1 - m)/R2fb." $middle [expr {[dict get $design clock_hz] / 1e6}]]]
        lappend lines "Once a period the x nodes give up the charge of dump into vg, which adds f dump / (1 + G) to 1/Reff."
        lappend lines [format "%-12s %-8s %10s %6s %8s %8s %8s %8s %9s %7s %8s %8s %8s %8s" corner model \
            "Reff (ohm)" "C (pF)" "RC (MHz)" "gap (ps)" "Cx1 (fF)" "Cx2 (fF)" "dump (fF)" "gap %" "switch %" \
            "x node %" "op-amp %" "fc (MHz)"]
        dict for {name values} [dict get $result corners] {
            foreach model [models] {
                set terms [dict get $values terms $model]
                set shares [dict get $terms shares]
                lappend lines [format "%-12s %-8s %10.1f %6.3f %8.4f %8.1f %8.1f %8.1f %9.1f %+7.2f %+8.2f %+8.2f %+8.2f %8.3f" \
                    $name $model [dict get $terms reff] [expr {[dict get $terms farads] * 1e12}] \
                    [expr {[dict get $terms rc_hz] / 1e6}] [expr {[dict get $terms gap_s] * 1e12}] \
                    [expr {[dict get $terms cx 1] * 1e15}] [expr {[dict get $terms cx 2] * 1e15}] \
                    [expr {[dict get $terms dump_farads] * 1e15}] \
                    [expr {100 * [dict get $shares gap]}] [expr {100 * [dict get $shares switch]}] \
                    [expr {100 * [dict get $shares x_nodes]}] [expr {100 * [dict get $shares opamp]}] \
                    [expr {[dict get $terms fc] / 1e6}]]
            }
        }
        return $lines
    }

    # SIZES FILE
    proc write {result path design_path} {
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts $channel "# written by atisr size from $design_path"
        puts $channel [list set sizes $result]
        close $channel
    }
}
