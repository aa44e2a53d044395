namespace eval atisr::ramp {

    # TABLE I CONDITIONS
    variable table1 {T 10e-9 C 3e-12 R0 2500 R1 4000 R2 7000 k 1.0 G 1.0}
    variable table1_duty {0.25 0.5 0.75}

    # The state is u = v - G k (t - R C), the distance of the inverted
    # output from the continuous-R output. In a phase through Ri it relaxes
    # toward G k (R - Ri) C with time constant Ri C, and in the Switched-1R
    # hold it falls at G k. The offsets a, b and c are the values of u that
    # make the response periodic, so they carry the unit of G k times time.

    # INPUT CHECKS
    # Tcl takes nan and inf for numbers, and no input or figure may be either.
    proc finite {value} {
        return [expr {[string is double -strict $value] && $value == $value
                      && abs($value) < 1e300}]
    }

    proc check {name value {above 0} {below {}}} {
        if {![string is double -strict $value]} {
            error "atisr: $name \"$value\" is not a number"
        }
        if {![finite $value]} {
            error "atisr: $name = $value is out of range"
        }
        if {$value <= $above || ($below ne "" && $value >= $below)} {
            if {$below eq ""} {
                error "atisr: $name = $value must be above $above"
            }
            error "atisr: $name = $value must lie between $above and $below"
        }
    }

    # DECAY OVER A PHASE
    # Returns exp(-x) and 1 - exp(-x). The difference is taken from expm1
    # in Kahan's form, because 1 - exp(-x) keeps only the digits of x that
    # lie above the rounding of 1 (about half of them at x = 1e-8). With
    # digits the factor is rounded first, as in the paper's math column.
    proc decay {x digits} {
        set factor [expr {exp(-$x)}]
        if {$digits ne ""} {
            set scale [expr {10.0 ** $digits}]
            set factor [expr {round($factor * $scale) / $scale}]
            return [list $factor [expr {1 - $factor}]]
        }
        if {$factor == 1.0} {
            return [list $factor $x]
        }
        if {$factor == 0.0} {
            return [list $factor 1.0]
        }
        return [list $factor [expr {($factor - 1) * $x / log($factor)}]]
    }

    # 1 / (1 - exp(-x)) - 1 / x, which tends to 1/2 for small x. Below 0.1
    # the two terms cancel, so the Bernoulli series is used there.
    variable series_limit 0.1
    proc excess {x {digits {}}} {
        variable series_limit
        if {$digits eq "" && $x < $series_limit} {
            set square [expr {$x * $x}]
            return [expr {0.5 + $x / 12.0 * (1 - $square / 60.0 * (1 - $square / 42.0
                          * (1 - $square / 40.0 * (1 - $square * 5.0 / 198.0))))}]
        }
        lassign [decay $x $digits] - fall
        return [expr {1.0 / $fall - 1.0 / $x}]
    }

    # An overflow inside the formulas stops with the inputs, not with a
    # bare domain error.
    proc finish {title inputs script} {
        if {[catch {uplevel 1 $script} result options]} {
            if {[lindex [dict get $options -errorcode] 0] ne "ARITH"} {
                return -options $options $result
            }
            set result {}
        }
        set bad [expr {[dict size $result] == 0}]
        foreach value [dict values $result] {
            if {![finite $value]} {
                set bad 1
            }
        }
        if {$bad} {
            set shown {}
            dict for {name value} $inputs {
                lappend shown "$name = $value"
            }
            error "atisr: the $title slopes are out of range at [join $shown {, }]"
        }
        return $result
    }

    proc check_all {m T C resistors k G} {
        check m $m 0 1
        check T $T
        check C $C
        dict for {name value} $resistors {
            check $name $value
        }
        check G $G
        if {![string is double -strict $k]} {
            error "atisr: k \"$k\" is not a number"
        }
        if {![finite $k]} {
            error "atisr: k = $k is out of range"
        }
    }

    # SWITCHED-1R
    # R0 conducts for m T, then the capacitor holds for (1 - m) T.
    proc one_r {m T C R0 {k 1.0} {G 1.0} {digits {}}} {
        check_all $m $T $C [list R0 $R0] $k $G
        finish Switched-1R [list m $m T $T C $C R0 $R0 k $k G $G] {
            set input [expr {$G * $k}]
            set tau [expr {$R0 * $C}]
            set x [expr {$m * $T / $tau}]
            set a [expr {$input * (1 - $m) * $T * [excess $x $digits]}]
            set slope [expr {$input / $m + $a / $tau}]
            dict create a $a R [expr {$R0 / $m}] s1r $slope
        }
    }

    # SWITCHED-2R
    # R1 conducts for m T and R2 for (1 - m) T. R - R1 and R - R2 are
    # written as products, because at m near 0 or 1 the difference of R
    # and a resistor keeps few digits.
    proc two_r {m T C R1 R2 {k 1.0} {G 1.0} {digits {}}} {
        check_all $m $T $C [list R1 $R1 R2 $R2] $k $G
        if {$R1 > $R2} {
            error "atisr: R1 = $R1 must not exceed R2 = $R2"
        }
        finish Switched-2R [list m $m T $T C $C R1 $R1 R2 $R2 k $k G $G] {
            set input [expr {$G * $k}]
            set R [expr {1.0 / ($m / $R1 + (1 - $m) / $R2)}]
            set tau1 [expr {$R1 * $C}]
            set tau2 [expr {$R2 * $C}]
            lassign [decay [expr {$m * $T / $tau1}] $digits] decay1 fall1
            lassign [decay [expr {(1 - $m) * $T / $tau2}] $digits] decay2 fall2
            set target1 [expr {$input * $R * (1 - $m) * ($R2 - $R1) / $R2 * $C}]
            set target2 [expr {-$input * $R * $m * ($R2 - $R1) / $R1 * $C}]

            # u starts phase 1 at -b and ends it at c
            set b [expr {-($target2 * $fall2 + $decay2 * $target1 * $fall1)
                         / ($fall1 + $decay1 * $fall2)}]
            set c [expr {$target1 * $fall1 - $b * $decay1}]

            set low [expr {($input * $R * $C + $b) / $tau1}]
            set high [expr {($input * $R * $C - $c) / $tau2 * $decay2 + $input * $fall2}]
            dict create b $b c $c R $R s2r_low $low s2r_high $high
        }
    }

    # Slopes at the Table I conditions
    proc table1 {m {digits {}}} {
        variable table1
        dict with table1 {
            set one [one_r $m $T $C $R0 $k $G $digits]
            set two [two_r $m $T $C $R1 $R2 $k $G $digits]
        }
        return [dict merge $one [dict remove $two R]]
    }

    # THE FORMS AS PRINTED
    # The paper's expressions for a, b and c, kept to show that they do not
    # give its own Table I.
    proc printed_a {m T C R0 {k 1.0}} {
        set R [expr {$R0 / $m}]
        set decay [expr {exp(-$m * $T / ($R0 * $C))}]
        return [expr {$k * ((1 - $m) * $T + ($R0 - $R) * $C * $decay) / (1 - $decay)}]
    }

    proc printed_bc {m T C R1 R2 {k 1.0}} {
        set R [expr {1.0 / ($m / $R1 + (1 - $m) / $R2)}]
        set full2 [expr {exp(-$T / ($R2 * $C))}]
        set full1 [expr {exp(-$T / ($R1 * $C))}]
        set b [expr {$k * $C * (($R1 - $R2) * exp(-(1 - $m) * $T / ($R2 * $C))
                     + ($R - $R1) * $full2 + ($R2 - $R)) / (1 - $full2)}]
        set c [expr {$k * $C * (($R1 - $R2) * exp(-$m * $T / ($R1 * $C))
                     + ($R2 - $R) * $full1 + ($R - $R1)) / (1 - $full1)}]
        return [list $b $c]
    }
}
