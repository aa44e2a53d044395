namespace eval atisr::size {

    # CUTOFF MODEL
    # Each set acts as Rfb + Ron (1 + Rfb / Rin) for the part of its phase
    # that the gap leaves, and each floating x node dumps
    # Cx (G vin + vout) / (1 + G) into the virtual ground once a period.
    # The op-amp is a single pole at gbw (0 for an ideal one), loaded by
    # the noise gain at vg.
    proc duties {circuit name m} {
        set T [expr {1.0 / [dict get $circuit clock]}]
        set gap [dict get $circuit gaps $name]
        set duty1 [expr {$m - $gap / $T}]
        set duty2 [expr {1 - $m - $gap / $T}]
        if {$duty1 <= 0 || $duty2 <= 0} {
            error "atisr: the gap leaves no conduction at m = $m"
        }
        return [list $duty1 $duty2]
    }

    # The long strings of the high-R set need a good part of a phase to
    # settle. While its set is open, a floating x node charges through
    # Rin || Rfb, and while it is closed the strings give up their charge
    # with their slowest mode, RC / pi^2, so only part of the charge is
    # dumped each period. The switch's junction empties at once through
    # Ron.
    proc dump {circuit name duty1 duty2} {
        variable pi
        set clock [dict get $circuit clock]
        set T [expr {1.0 / $clock}]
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
        return $dump
    }

    # SETS AS THEY ACT
    # Returns the gain, the two phases' duties, the switched sets'
    # conductance and the dump of the x nodes at duty cycle m.
    proc sets {circuit name m} {
        foreach key {R1in R1fb R2in R2fb} {
            set $key [dict get $circuit resistors $name $key]
        }
        set on [dict get $circuit ron $name]
        lassign [duties $circuit $name $m] duty1 duty2
        return [dict create gain [expr {$R1fb / $R1in}] duty1 $duty1 duty2 $duty2 \
            switched [expr {$duty1 / ($R1fb + $on * (1 + $R1fb / $R1in))
                            + $duty2 / ($R2fb + $on * (1 + $R2fb / $R2in))}] \
            dump [dump $circuit $name $duty1 $duty2]]
    }

    proc cutoff {circuit name m {gbw {}}} {
        variable pi
        set parts [sets $circuit $name $m]
        dict with parts {}
        set gf [expr {$switched + $dump / (1 + $gain)}]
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

    # TERMS OF THE CUTOFF
    # fc = (1 + gap + switch + x_nodes + opamp) / (2 pi Reff C), with
    # 1/Reff = m/R1fb + (1 - m)/R2fb. Each share is the change that its
    # correction makes, over 1/(2 pi Reff C). dump_farads is the charge
    # that the x nodes give up each period over the step that sets it.
    proc terms {circuit name m gbw} {
        variable pi
        set R1fb [dict get $circuit resistors $name R1fb]
        set R2fb [dict get $circuit resistors $name R2fb]
        set parts [sets $circuit $name $m]
        dict with parts {}
        set ideal [expr {$m / $R1fb + (1 - $m) / $R2fb}]
        set gapped [expr {$duty1 / $R1fb + $duty2 / $R2fb}]
        set c [dict get $circuit cint $name]
        set rc [expr {$ideal / (2 * $pi * $c)}]
        set fc [cutoff $circuit $name $m $gbw]
        set shares [dict create \
            gap [expr {$gapped / $ideal - 1}] \
            switch [expr {($switched - $gapped) / $ideal}] \
            x_nodes [expr {$dump / (1 + $gain) / $ideal}] \
            opamp [expr {($fc - [cutoff $circuit $name $m 0]) / $rc}]]
        return [dict create m $m reff [expr {1 / $ideal}] farads $c rc_hz $rc \
            gap_s [dict get $circuit gaps $name] cx [dict get $circuit cx $name] dump_farads [expr {$dump / [dict get $circuit clock]}] \
            shares $shares fc $fc]
    }

    # CIRCUIT AT EVERY CORNER
    # choice holds the gain as {fb in} segments a set, the R2/R1 ratio as
    # {s q}, the strings in parallel, the segment length, the switch
    # widths {wn wp}, the trim {fixed lsb nominal} in MiM units and the
    # unit's side. C is that of the nominal code.
    proc circuit {design tech choice model} {
        dict with choice {}
        lassign $switch wn wp
        lassign $gain fb in
        lassign $ratio s q
        set counts [dict create R1fb [expr {$fb * $q}] R1in [expr {$in * $q}] \
            R2fb [expr {$fb * $s}] R2in [expr {$in * $s}]]
        set width [dict get $tech res_xhigh_po segment_width]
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

    # CUTOFFS AND SPANS
    proc cutoffs {design tech choice m} {
        set values [dict create]
        foreach model [models] {
            set circuit [circuit $design $tech $choice $model]
            foreach name [dict keys [dict get $design corners]] {
                dict set values "$name $model" [cutoff $circuit $name $m [dict get $design cutoff_gbw_hz]]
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

    proc opamp_words {design} {
        set gbw [dict get $design cutoff_gbw_hz]
        if {$gbw == 0} {
            return "ideal op-amp"
        }
        return "op-amp at [format %g [expr {$gbw / 1e6}]] MHz"
    }

    # PREDICTION FOR WRITTEN SIZES
    # gbw 0 is an ideal op-amp.
    proc predict {design tech sizes name code m model {gbw 0}} {
        if {$model ni [models]} {
            error "atisr: model $model is neither [join [models] { nor }]"
        }
        set conditions [conditions $design]
        if {![dict exists $conditions $name]} {
            error "atisr: no corner or crossing $name in the design"
        }
        set circuit [circuit $design $tech [dict get $sizes choice] $model]
        set circuit [atisr::trim::at_code $circuit $tech [dict get $conditions $name] $name $code]
        return [cutoff $circuit $name $m $gbw]
    }
}
