namespace eval atisr::deck {

    # Defaults of the ideal-switch decks. The pulse edge sets when the
    # switches change (at its middle), and the windows start one edge
    # after a phase begins and end where the next edge starts.
    variable defaults {
        k 1e6 gain 1e6 edge 1e-12 steps 1000 settle 60 window 0 steady 1e-4
    }

    # Phase windows of clock period n, as {start end} for phase 1 (R1, or
    # R0 conducting) and phase 2 (R2, or hold).
    proc windows {m T edge n} {
        set start [expr {$n * $T}]
        return [list \
            [list [expr {$start + $edge}] [expr {$start + $m * $T}]] \
            [list [expr {$start + $m * $T + $edge}] [expr {$start + $T}]]]
    }

    proc number {value} {
        return [format %.9g $value]
    }

    # Tcl takes nan and inf for numbers, and no figure may be either.
    proc finite {value} {
        return [expr {[string is double -strict $value] && $value == $value
                      && abs($value) < 1e300}]
    }

    # Writes a deck and returns its text. kind is 1r or 2r, resistors is
    # {R0} or {R1 R2}. A window of 0 takes the largest capacitor current
    # in the phase. A window above 0 takes the output's mean slope over
    # that long at the phase's start (low-R and 1R) or end (high-R).
    # Note that ngspice keeps a measure to 7 digits, so the output
    # difference resolves a window under about 1 ns poorly.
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
            lassign $resistors R0
            if {[llength $resistors] != 1} {
                error "atisr: a Switched-1R deck takes one resistor"
            }
            lappend lines "Switched-1R ramp response with ideal switches, m = $m"
            lappend lines "* written by atisr deck"
            lappend lines "rin in x1 [number $R0]" "rfb out x1 [number $R0]" \
                "s1 x1 vg phase1 0 ideal"
            set figures {s1r}
        } elseif {$kind eq "2r"} {
            lassign $resistors R1 R2
            if {[llength $resistors] != 2} {
                error "atisr: a Switched-2R deck takes two resistors"
            }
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

        # One measure a figure in each of the last two periods. The second
        # is printed only when the two agree, so that a deck that has not
        # settled prints nothing.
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

    # KIT MODELS AT A CORNER
    # The kit's ss and ff sections pair the fets with nominal passives, so
    # the model lines are built from the continuous files, in the order
    # that the kit's sections include them, with the corner's own resistor
    # and capacitor parameter files. corner holds process, res and cap.
    # With mismatch 1 the kit draws its per-device mismatch terms.
    proc kit_library {pdk corner {mismatch 0}} {
        set kit [file join $pdk sky130A libs.tech combined]
        set fets [dict get $corner process]
        set resistors [dict get $corner res]
        set capacitors [dict get $corner cap]
        if {$fets ni {tt ss ff sf fs} || $resistors ni {nom low high} || $capacitors ni {nom low high}} {
            error "atisr: no kit models for corner $fets, res $resistors, cap $capacitors"
        }
        set rescap [string map {nom typical} "res_${resistors}__cap_${capacitors}"]
        set lines {}
        if {$mismatch ni {0 1}} {
            error "atisr: mismatch must be 0 or 1, not $mismatch"
        }
        foreach setting [list MC_MM_SWITCH=$mismatch MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1] {
            lappend lines ".param $setting"
        }
        foreach file [list \
                continuous/parameters_fet_$fets.spice \
                continuous/parameters_res_$resistors.spice \
                continuous/parameters_cap_$capacitors.spice \
                continuous/models_global.spice \
                continuous/models_fet.spice \
                continuous/models_bjt.spice \
                continuous/models_diodes.spice \
                continuous/models_resistors.spice \
                continuous/models_capacitors.spice \
                corners/$fets.spice \
                corners/$fets/specialized_cells.spice \
                rescap/$rescap.spice \
                rescap/${rescap}__lin.spice] {
            lappend lines ".include \"[file join $kit $file]\""
        }
        return [join $lines \n]
    }

    # TABLE I DECKS
    variable conditions {
        s1r_25 {1r 0.25} s1r_50 {1r 0.5} s1r_75 {1r 0.75}
        s2r_25 {2r 0.25} s2r_50 {2r 0.5} s2r_75 {2r 0.75}
    }

    proc table1 {folder {options {}}} {
        variable conditions
        file mkdir $folder
        set written {}
        dict for {name condition} $conditions {
            lassign $condition kind m
            set resistors [expr {$kind eq "1r" ? {2500} : {4000 7000}}]
            set path [file join $folder $name.sp]
            set channel [open $path w]
            puts -nonewline $channel [text $kind $m 10e-9 3e-12 $resistors $options]
            close $channel
            lappend written $path
        }
        return $written
    }

    # Returns the figures of measured that lie more than tolerance
    # (relative) from reference, as name, measured and reference values.
    proc compare {measured reference tolerance} {
        set off {}
        dict for {name value} $reference {
            if {![dict exists $measured $name]} {
                error "atisr: no measured $name to compare"
            }
            set got [dict get $measured $name]
            foreach number [list $got $value] {
                if {![finite $number]} {
                    error "atisr: $name \"$number\" is not a number"
                }
            }
            if {abs($got - $value) > $tolerance * abs($value)} {
                lappend off $name $got $value
            }
        }
        return $off
    }

    # Slopes that the engine gives for a Table I deck.
    proc engine {name} {
        variable conditions
        lassign [dict get $conditions $name] kind m
        if {$kind eq "1r"} {
            return [dict create s1r [dict get [atisr::ramp::one_r $m 10e-9 3e-12 2500] s1r]]
        }
        set two [atisr::ramp::two_r $m 10e-9 3e-12 4000 7000]
        return [dict create s2r_low [dict get $two s2r_low] s2r_high [dict get $two s2r_high]]
    }

    proc expected {name} {
        return [dict keys [engine $name]]
    }

    # Every "name = number" line of a log, for runs whose figures are not
    # known ahead.
    proc printed {log} {
        set figures [dict create]
        foreach line [split $log \n] {
            if {[regexp {^(\w+) = ([-+0-9.eE]+)$} $line -> name value]} {
                dict set figures $name $value
            }
        }
        return $figures
    }

    # FIGURES FROM A RUN
    # Every "name = number" line of the log is a figure. A line that names
    # a figure but does not parse, an error line, or a figure that is
    # expected and absent fails.
    proc figures {log expected} {
        set figures [dict create]
        foreach line [split $log \n] {
            if {[regexp -nocase {^\s*error} $line]} {
                error "atisr: the deck reports: [string trim $line]"
            }
            foreach name $expected {
                if {![regexp "^\\s*$name\\s*=" $line]} continue
                if {![regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $line -> value]
                        || ![finite $value]} {
                    error "atisr: cannot read $name from \"[string trim $line]\""
                }
                dict set figures $name $value
            }
        }
        foreach name $expected {
            if {![dict exists $figures $name]} {
                error "atisr: the deck printed no $name"
            }
        }
        return $figures
    }

    # Runs decks with ngspice, at most jobs at once, and returns a dict of
    # each deck's log. A deck whose ngspice exits non-zero fails the run.
    proc run {decks {jobs 2}} {
        variable pending $decks
        variable running 0
        variable logs [dict create]
        variable failures {}
        while {[llength $pending] > 0 || $running > 0} {
            while {$running < $jobs && [llength $pending] > 0} {
                set pending [lassign $pending deck]
                # ngspice leaves files such as bsim4v5.out in its working
                # folder, so each run starts in its deck's folder.
                set here [pwd]
                cd [file dirname [file normalize $deck]]
                try {
                    set channel [open |[list ngspice -b [file tail $deck] 2>@1] r]
                } finally {
                    cd $here
                }
                fconfigure $channel -blocking 0
                fileevent $channel readable [list [namespace current]::collect $channel $deck]
                dict set logs $deck ""
                incr running
            }
            vwait [namespace current]::running
        }
        if {[llength $failures] > 0} {
            error "atisr: ngspice failed on [join $failures {, }]"
        }
        return $logs
    }

    proc collect {channel deck} {
        variable running
        variable logs
        variable failures
        dict append logs $deck [read $channel]
        if {![eof $channel]} {
            return
        }
        fconfigure $channel -blocking 1
        if {[catch {close $channel}]} {
            lappend failures [file tail $deck]
        }
        incr running -1
    }
}
