namespace eval atisr::ramp {

    # The state is u = v - (k t - k R C), the distance of the (inverted)
    # output from the continuous-R output. In a phase through resistor Ri,
    # u relaxes toward k (R - Ri) C with time constant Ri C, and the output
    # slope is (k R C - u) / (Ri C). In the hold phase of the Switched-1R
    # integrator u falls at k. The offsets a, b and c are the values of u
    # that make the response periodic.

    # Decay factors rounded to a number of decimals, or exact where digits
    # is empty. Four decimals reproduce the paper's math column of Table I.
    proc decay {exponent digits} {
        set value [expr {exp($exponent)}]
        if {$digits eq ""} {
            return $value
        }
        set scale [expr {10.0 ** $digits}]
        return [expr {round($value * $scale) / $scale}]
    }

    proc check {name value {above 0} {below {}}} {
        if {![string is double -strict $value]} {
            error "atisr: $name \"$value\" is not a number"
        }
        if {$value <= $above || ($below ne "" && $value >= $below)} {
            if {$below eq ""} {
                error "atisr: $name = $value must be above $above"
            }
            error "atisr: $name = $value must lie between $above and $below"
        }
    }

    # SWITCHED-1R
    # R0 conducts for m T, then the capacitor holds for (1 - m) T.
    proc one_r {m T C R0 {k 1.0} {G 1.0} {digits {}}} {
        check m $m 0 1
        check T $T
        check C $C
        check R0 $R0
        check G $G
        if {![string is double -strict $k]} {
            error "atisr: k \"$k\" is not a number"
        }
        set input [expr {$G * $k}]
        set R [expr {$R0 / $m}]
        set tau [expr {$R0 * $C}]
        set decay [decay [expr {-$m * $T / $tau}] $digits]
        set target [expr {$input * ($R - $R0) * $C}]

        set start [expr {$target - $input * (1 - $m) * $T / (1 - $decay)}]
        set a [expr {-$start}]
        set slope [expr {($input * $R * $C + $a) / $tau}]
        return [dict create a $a R $R s1r $slope]
    }

    # SWITCHED-2R
    # R1 conducts for m T and R2 for (1 - m) T.
    proc two_r {m T C R1 R2 {k 1.0} {G 1.0} {digits {}}} {
        check m $m 0 1
        check T $T
        check C $C
        check R1 $R1
        check R2 $R2
        check G $G
        if {![string is double -strict $k]} {
            error "atisr: k \"$k\" is not a number"
        }
        if {$R1 > $R2} {
            error "atisr: R1 = $R1 must not exceed R2 = $R2"
        }
        set input [expr {$G * $k}]
        set R [expr {1.0 / ($m / $R1 + (1 - $m) / $R2)}]
        set tau1 [expr {$R1 * $C}]
        set tau2 [expr {$R2 * $C}]
        set decay1 [decay [expr {-$m * $T / $tau1}] $digits]
        set decay2 [decay [expr {-(1 - $m) * $T / $tau2}] $digits]
        set target1 [expr {$input * ($R - $R1) * $C}]
        set target2 [expr {$input * ($R - $R2) * $C}]

        # u starts phase 1 at -b and ends it at c
        set b [expr {-($target2 * (1 - $decay2) + $decay2 * $target1 * (1 - $decay1))
                     / (1 - $decay1 * $decay2)}]
        set c [expr {$target1 * (1 - $decay1) - $b * $decay1}]

        set low [expr {($input * $R * $C + $b) / $tau1}]
        set high [expr {($input * $R * $C - $c) / $tau2 * $decay2 + $input * (1 - $decay2)}]
        return [dict create b $b c $c R $R s2r_low $low s2r_high $high]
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
