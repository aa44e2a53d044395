namespace eval atisr::trim {

    # CODES
    # trim holds fixed, lsb and nominal in MiM units, and bits.
    proc units {trim code} {
        return [expr {[dict get $trim fixed] + $code * [dict get $trim lsb]}]
    }

    proc last {trim} {
        return [expr {(1 << [dict get $trim bits]) - 1}]
    }

    # STEPS
    # A step is taken over the smaller of its two capacitances.
    proc largest_step {capacitances} {
        set largest 0.0
        foreach low [lrange $capacitances 0 end-1] high [lrange $capacitances 1 end] {
            if {$high <= $low} {
                error "atisr: the trim capacitance does not rise with the code ($low then $high)"
            }
            set largest [expr {max($largest, ($high - $low) / $low)}]
        }
        return $largest
    }

    proc step_check {capacitances limit} {
        set step [largest_step $capacitances]
        if {$step >= $limit} {
            error [format "atisr: a trim step of %.2f %% is not under the limit of %.2f %%" \
                [expr {100 * $step}] [expr {100 * $limit}]]
        }
        return $step
    }

    # JOINING GATES
    # Each bit's nfet places the zero of its on-resistance and its group at
    # trim_zero_hz where that zero is lowest, in whole fingers.
    proc join_widths {design tech circuit} {
        set trim [dict get $circuit trim]
        set finger [dict get $tech switch finger_um]
        set pi [expr {acos(-1)}]
        set widths {}
        for {set bit 0} {$bit < [dict get $trim bits]} {incr bit} {
            set width 0.0
            dict for {name corner} [dict get $design corners] {
                set group [expr {(1 << $bit) * [dict get $trim lsb] * [dict get $circuit unit $name]}]
                set g [atisr::size::device $tech $corner nfet_01v8 g_per_um]
                set width [expr {max($width, 2 * $pi * [dict get $design trim_zero_hz] * $group / $g)}]
            }
            lappend widths [expr {$finger * max(1, round($width / $finger))}]
        }
        return $widths
    }

    # A set bit's gate is on and puts its whole channel on vg, a clear
    # bit's gate only its junction.
    proc vg_farads {tech corner widths code} {
        set farads 0.0
        set bit 0
        foreach width $widths {
            set figure [expr {($code >> $bit) & 1 ? "c_on_per_um" : "c_off_per_um"}]
            set farads [expr {$farads + $width * [atisr::size::device $tech $corner nfet_01v8 $figure]}]
            incr bit
        }
        return $farads
    }

    proc at_code {circuit tech corner name code} {
        set trim [dict get $circuit trim]
        if {$code < 0 || $code > [last $trim] || $code != round($code)} {
            error "atisr: trim code $code is outside 0 to [last $trim]"
        }
        dict set circuit cint $name [expr {[units $trim $code] * [dict get $circuit unit $name]}]
        dict set circuit vg_trim $name [vg_farads $tech $corner [dict get $circuit joins] $code]
        return $circuit
    }

    proc cutoff {circuits design tech name model code m} {
        set corner [dict get [atisr::size::conditions $design] $name]
        set circuit [at_code [dict get $circuits $model] $tech $corner $name $code]
        return [atisr::size::cutoff $circuit $name $m [dict get $design cutoff_gbw_hz]]
    }

    # COVER
    # lows holds fc at the largest C and highs fc at the smallest C. The
    # highest of lows must lie under the target and the lowest of highs
    # above it, each by half the step at that end. The smaller margin is
    # returned, negative on a miss, with its key and end.
    proc cover {lows highs target step_low step_high} {
        set top [atisr::size::worst $lows max]
        set bottom [atisr::size::worst $highs min]
        set top_margin [expr {$target / (1 + $step_low / 2) / [dict get $lows $top] - 1}]
        set bottom_margin [expr {[dict get $highs $bottom] / ($target * (1 + $step_high / 2)) - 1}]
        if {$top_margin < $bottom_margin} {
            return [list $top_margin $top largest]
        }
        return [list $bottom_margin $bottom smallest]
    }

    proc ends {design tech choice candidate} {
        set trim [dict merge [dict get $choice trim] $candidate]
        set choice [dict replace $choice trim $trim side [side $design $tech $trim]]
        set circuits [dict create]
        foreach model [atisr::size::models] {
            dict set circuits $model [atisr::size::circuit $design $tech $choice $model]
        }
        set lows [dict create]
        set highs [dict create]
        set middle [dict get $design duty_middle]
        foreach name [dict keys [atisr::size::conditions $design]] {
            foreach model [atisr::size::models] {
                dict set lows "$name $model" [cutoff $circuits $design $tech $name $model [last $trim] $middle]
                dict set highs "$name $model" [cutoff $circuits $design $tech $name $model 0 $middle]
            }
        }
        return [list $lows $highs]
    }

    # MIM UNIT
    proc side {design tech trim} {
        set mim [dict get $tech cap_mim_m3_1]
        set unit [expr {[dict get $design c_farads] / [units $trim [dict get $trim nominal]]}]
        set side [expr {sqrt($unit / [dict get $mim f_per_um2 nom]) - [dict get $mim side_add nom]}]
        # Printed to the grid, so that the sizes, the schematic and the
        # layout carry the same side (9.245 came out as 9.245000000000001).
        return [expr {double([format %.3f [expr {round($side / 0.005) * 0.005}]])}]
    }

    # CHOICE
    # The cutoff scales nearly as 1/C, so candidates are screened with
    # the present circuit's cutoffs scaled by C and then checked in full.
    # The finest step that covers wins, and of those the most centred.
    proc choose {design tech choice circuits} {
        set bits [dict get $design trim_bits]
        set codes [expr {1 << $bits}]
        set target [dict get $design fc_hz]
        set limit [dict get $design trim_step_max]
        set middle [dict get $design duty_middle]
        set present [dict get $choice trim]
        set nominal_units [units $present [dict get $present nominal]]
        set reference [dict create]
        foreach name [dict keys [atisr::size::conditions $design]] {
            foreach model [atisr::size::models] {
                dict set reference "$name $model" \
                    [atisr::size::cutoff [dict get $circuits $model] $name $middle [dict get $design cutoff_gbw_hz]]
            }
        }
        set best {}
        for {set lsb 1} {$lsb <= 8} {incr lsb} {
            set found {}
            set least [expr {int(floor($lsb / $limit)) + 1}]
            for {set fixed $least} {$fixed < $least + $codes * $lsb} {incr fixed} {
                set first [expr {double($fixed)}]
                set last [expr {double($fixed + ($codes - 1) * $lsb)}]
                set step_low [expr {$lsb / ($last - $lsb)}]
                set step_high [expr {$lsb / $first}]
                for {set nominal 0} {$nominal < $codes} {incr nominal} {
                    set units [expr {$fixed + $nominal * $lsb}]
                    set lows [dict map {key fc} $reference {expr {$fc * $units / $last}}]
                    set highs [dict map {key fc} $reference {expr {$fc * $units / $first}}]
                    set screen [cover $lows $highs $target $step_low $step_high]
                    if {$best eq "" || [lindex $screen 0] > [lindex $best 0]} {
                        set best [list {*}$screen [dict create fixed $fixed lsb $lsb nominal $nominal]]
                    }
                    if {[lindex $screen 0] < -0.01} continue
                    set candidate [dict create fixed $fixed lsb $lsb nominal $nominal]
                    set capacitances {}
                    for {set code 0} {$code < $codes} {incr code} {
                        lappend capacitances [expr {$fixed + $code * $lsb}]
                    }
                    if {[catch {step_check $capacitances $limit}]} continue
                    lassign [ends $design $tech $choice $candidate] lows highs
                    set checked [cover $lows $highs $target $step_low $step_high]
                    if {[lindex $checked 0] >= 0 && ($found eq "" || [lindex $checked 0] > [lindex $found 0])} {
                        set found [list {*}$checked $candidate]
                    }
                }
            }
            if {$found ne ""} {
                return [dict merge $present [lindex $found 3]]
            }
        }
        set candidate [lindex $best 3]
        set lsb [dict get $candidate lsb]
        set fixed [dict get $candidate fixed]
        lassign [ends $design $tech $choice $candidate] lows highs
        lassign [cover $lows $highs $target [expr {double($lsb) / ($fixed + ($codes - 2) * $lsb)}] \
            [expr {double($lsb) / $fixed}]] margin key end
        lassign $key name model
        error [format "atisr: %d trim bits cannot cover %g MHz at every corner and crossing, the best trim (%d fixed units, %d a step, nominal code %d) misses by %.1f %% at %s (%s model) with the %s C" \
            $bits [expr {$target / 1e6}] $fixed $lsb [dict get $candidate nominal] \
            [expr {-100 * $margin}] $name $model $end]
    }

    # RESULT
    proc report {design tech choice circuits} {
        set trim [dict get $choice trim]
        set target [dict get $design fc_hz]
        set middle [dict get $design duty_middle]
        lassign [dict get $design duty_range] low high
        set minimum [dict get $tech minimum]
        set joins [dict get $circuits ngspice joins]
        set result [dict merge $trim [dict create side_um [dict get $choice side] \
            join_wn $joins join_l [dict get $minimum l] \
            short_wn [dict get $minimum w] short_wp [dict get $minimum w] short_l [dict get $minimum l]]]

        set capacitances {}
        for {set code 0} {$code <= [last $trim]} {incr code} {
            set farads [expr {[units $trim $code] * [dict get $circuits ngspice unit tt]}]
            lappend capacitances $farads
            dict set result codes $code [dict create units [units $trim $code] farads $farads]
        }
        dict set result step_max [largest_step $capacitances]

        dict for {name corner} [dict get $design corners] {
            dict set result vg $name [lmap code [dict keys [dict get $result codes]] {
                vg_farads $tech $corner $joins $code
            }]
            foreach model [atisr::size::models] {
                set rows {}
                set nearest {}
                for {set code 0} {$code <= [last $trim]} {incr code} {
                    set row [list $code]
                    foreach m [list $low $middle $high] {
                        lappend row [cutoff $circuits $design $tech $name $model $code $m]
                    }
                    lappend rows $row
                    set distance [expr {abs(log([lindex $row 2] / $target))}]
                    if {$nearest eq "" || $distance < [lindex $nearest 1]} {
                        set nearest [list $code $distance]
                    }
                }
                dict set result table $name $model $rows
                dict set result given $name $model [lindex $nearest 0]
            }
        }

        set lows [dict create]
        set highs [dict create]
        foreach name [dict keys [atisr::size::conditions $design]] {
            foreach model [atisr::size::models] {
                dict set lows "$name $model" [cutoff $circuits $design $tech $name $model [last $trim] $middle]
                dict set highs "$name $model" [cutoff $circuits $design $tech $name $model 0 $middle]
            }
        }
        set lsb [dict get $trim lsb]
        set step_low [expr {double($lsb) / ([units $trim [last $trim]] - $lsb)}]
        set step_high [expr {double($lsb) / [dict get $trim fixed]}]
        dict set result ends [dict create largest $lows smallest $highs]
        dict set result cover [cover $lows $highs $target $step_low $step_high]
        return $result
    }

    # REPORT
    proc text {trim design} {
        lassign [dict get $design duty_range] low high
        set middle [dict get $design duty_middle]
        set lines [list "" "Trim table: fc (MHz) at m = $low, $middle and $high,\
            [atisr::size::opamp_words $design], C at tt"]
        set header [format "%4s %5s %8s" code units "C (pF)"]
        set names [dict keys [dict get $trim table]]
        foreach name $names {
            append header [format " | %-23s" $name]
        }
        foreach model [atisr::size::models] {
            lappend lines "" "$model model" $header
            dict for {code values} [dict get $trim codes] {
                set line [format "%4d %5d %8.3f" $code [dict get $values units] [expr {[dict get $values farads] * 1e12}]]
                foreach name $names {
                    lassign [lindex [dict get $trim table $name $model] $code] - first second third
                    append line [format " | %7.3f %7.3f %7.3f" [expr {$first / 1e6}] [expr {$second / 1e6}] [expr {$third / 1e6}]]
                }
                lappend lines $line
            }
        }

        lappend lines "" [format "Code given at each corner, the nearest to %g MHz at m = %g" \
            [expr {[dict get $design fc_hz] / 1e6}] $middle]
        lappend lines [format "%-12s %8s %8s" corner ngspice silicon]
        foreach name $names {
            lappend lines [format "%-12s %8d %8d" $name [dict get $trim given $name ngspice] [dict get $trim given $name silicon]]
        }

        lassign [dict get $trim cover] margin key end
        set lows [dict get $trim ends largest]
        set highs [dict get $trim ends smallest]
        set top [atisr::size::worst $lows max]
        set bottom [atisr::size::worst $highs min]
        lappend lines "" [format "Ends of the trim over the corners and crossings at m = %g: highest fc with every bit set %.3f MHz (%s), lowest with none %.3f MHz (%s)" \
            $middle [expr {[dict get $lows $top] / 1e6}] $top [expr {[dict get $highs $bottom] / 1e6}] $bottom]
        lappend lines [format "Least margin past half a step: %.2f %% (%s, %s C)" [expr {100 * $margin}] $key $end]
        return $lines
    }
}
