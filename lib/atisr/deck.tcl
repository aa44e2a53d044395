namespace eval atisr::deck {

    # DECK DEFAULTS
    # The switches change at the middle of the pulse edge, so a window
    # starts one edge after its phase begins and ends where the next edge
    # starts.
    variable defaults {
        k 1e6 gain 1e6 edge 1e-12 steps 1000 settle 60 window 0 steady 1e-4
    }
    variable tolerance 0.001 ;# deck against engine, relative

    # Phase windows of period n
    proc windows {m T edge n} {
        set start [expr {$n * $T}]
        return [list \
            [list [expr {$start + $edge}] [expr {$start + $m * $T}]] \
            [list [expr {$start + $m * $T + $edge}] [expr {$start + $T}]]]
    }

    proc number {value} {
        return [format %.9g $value]
    }

    # IDEAL-SWITCH DECK
    # A window of 0 takes the largest capacitor current in the phase, and a
    # longer one the mean output slope over that window. ngspice keeps a
    # measure to 7 digits, so the output difference resolves a window
    # under about 1 ns poorly.
    proc text {kind m T C resistors {options {}} {phases {}}} {
        variable defaults
        set options [dict merge $defaults $options]
        dict with options {}
        atisr::ramp::check m $m 0 1
        atisr::ramp::check T $T
        atisr::ramp::check C $C
        foreach value $resistors {
            atisr::ramp::check R $value
        }
        set last [expr {$settle + 1}]
        set stop [expr {($last + 1) * $T}]
        set step [expr {$T / $steps}]
        if {$phases eq ""} {
            set phases [list [windows $m $T $edge [expr {$last - 1}]] [windows $m $T $edge $last]]
        }
        set high [expr {$m * $T - $edge}]

        set lines {}
        if {$kind eq "1r"} {
            if {[llength $resistors] != 1} {
                error "atisr: a Switched-1R deck takes one resistor"
            }
            lassign $resistors R0
            lappend lines "Switched-1R ramp response with ideal switches, m = $m"
            lappend lines "* written by atisr deck"
            lappend lines "rin in x1 [number $R0]" "rfb out x1 [number $R0]" \
                "s1 x1 vg phase1 0 ideal"
            set figures {s1r}
        } elseif {$kind eq "2r"} {
            if {[llength $resistors] != 2} {
                error "atisr: a Switched-2R deck takes two resistors"
            }
            lassign $resistors R1 R2
            if {$R1 > $R2} {
                error "atisr: R1 = $R1 must not exceed R2 = $R2"
            }
            lappend lines "Switched-2R ramp response with ideal switches, m = $m"
            lappend lines "* written by atisr deck"
            lappend lines "r1in in x1 [number $R1]" "r1fb out x1 [number $R1]" \
                "s1 x1 vg phase1 0 ideal" \
                "r2in in x2 [number $R2]" "r2fb out x2 [number $R2]" \
                "s2 x2 vg phase2 0 ideal"
            set figures {s2r_low s2r_high}
        } else {
            error "atisr: deck kind $kind is neither 1r nor 2r"
        }

        lappend lines "" "* INTEGRATOR" \
            "vin in 0 pwl(0 0 [number $stop] [number [expr {$k * $stop}]])" \
            "vsense vg vc 0" \
            "cint vc out [number $C]" \
            "eamp out 0 0 vg [number $gain]" \
            "" "* PHASES" \
            "vphase1 phase1 0 pulse(0 1 0 [number $edge] [number $edge] [number $high] [number $T])" \
            "vphase2 phase2 0 pulse(1 0 0 [number $edge] [number $edge] [number $high] [number $T])" \
            ".model ideal sw vt=0.5 vh=0 ron=1m roff=1e12" \
            "" ".control" "set num_threads=1" \
            "tran [number $step] [number $stop] [number [expr {($last - 1) * $T}]] [number $step]" \
            "let slope = i(vsense) / [number [expr {$C * $k}]]" \
            "let rate = -deriv(v(out)) / [number $k]"

        # A figure is measured in each of the last two periods and printed
        # only where the two agree, so an unsettled deck prints no slope.
        foreach period {0 1} suffix {_before {}} {
            lassign [lindex $phases $period] one two
            foreach figure $figures {
                set phase [expr {$figure eq "s2r_high" ? $two : $one}]
                lassign $phase from to
                if {$window == 0} {
                    lappend lines "meas tran peak_$figure$suffix max slope from=[number $from] to=[number $to]" \
                        "let $figure$suffix = peak_$figure$suffix"
                    continue
                }
                if {$figure eq "s2r_high"} {
                    set from [expr {$to - $window}]
                } else {
                    set to [expr {$from + $window}]
                }
                lappend lines \
                    "meas tran start_$figure$suffix find v(out) at=[number $from]" \
                    "meas tran end_$figure$suffix find v(out) at=[number $to]" \
                    "let $figure$suffix = (start_$figure$suffix - end_$figure$suffix) / [number [expr {$window * $k}]]"
            }
        }
        set steady_checks {}
        foreach figure $figures {
            lappend steady_checks "abs($figure - ${figure}_before) gt [number $steady] * abs($figure)"
        }
        # ngspice takes > in a control line as an output redirect, so the
        # comparison is written gt.
        lappend lines "let unsettled = [join $steady_checks { or }]" \
            "if unsettled" "echo \"error: the response has not settled\"" "else"
        foreach figure $figures {
            lappend lines "print $figure"
        }
        lappend lines "end" "quit" ".endc" ".end"
        return "[join $lines \n]\n"
    }

    # TABLE I DECKS
    # Named by kind and duty in percent, s1r_25 to s2r_75
    proc conditions {} {
        set conditions [dict create]
        foreach kind {1r 2r} {
            foreach m $atisr::ramp::table1_duty {
                dict set conditions [format s%s_%02d $kind [expr {round($m * 100)}]] [list $kind $m]
            }
        }
        return $conditions
    }

    proc table1 {folder {options {}}} {
        file mkdir $folder
        set written {}
        set table $atisr::ramp::table1
        dict with table {}
        dict for {name condition} [conditions] {
            lassign $condition kind m
            set resistors [expr {$kind eq "1r" ? [list $R0] : [list $R1 $R2]}]
            set path [file join $folder $name.sp]
            set channel [open $path w]
            puts -nonewline $channel [text $kind $m $T $C $resistors $options]
            close $channel
            lappend written $path
        }
        return $written
    }

    # COMPARISON
    proc compare {measured reference tolerance} {
        set off {}
        dict for {name value} $reference {
            if {![dict exists $measured $name]} {
                error "atisr: no measured $name to compare"
            }
            set got [dict get $measured $name]
            foreach number [list $got $value] {
                if {![atisr::ramp::finite $number]} {
                    error "atisr: $name \"$number\" is not a number"
                }
            }
            if {abs($got - $value) > $tolerance * abs($value)} {
                lappend off $name $got $value
            }
        }
        return $off
    }

    proc engine {name} {
        set conditions [conditions]
        if {![dict exists $conditions $name]} {
            error "atisr: $name is not a Table I deck (s1r_25 to s2r_75)"
        }
        lassign [dict get $conditions $name] kind m
        set slopes [atisr::ramp::table1 $m]
        set figures [expr {$kind eq "1r" ? {s1r} : {s2r_low s2r_high}}]
        return [dict filter $slopes script {figure value} {expr {$figure in $figures}}]
    }

    proc expected {name} {
        return [dict keys [engine $name]]
    }
}
