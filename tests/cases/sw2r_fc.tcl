namespace eval sw2r_fc {

    # diffusion is the drawn source and drain length (um) that the switch
    # capacitance in tech/sky130.tcl assumes.
    variable defaults {
        clock 100e6 vdd 1.8 temp 27 edge 20e-12 amplitude 10e-3
        settle 200e-9 window 2e-6 max_step 1e-9 reltol 1e-4 gain 1e5
        load_ohms 10e3 load_farads 1e-12 finger 10.0 diffusion 0.29 steady 2e-3
        corner tt library {} tones {} measure gain guard 0.5e-9 method {}
        trim {} body_factor {} tstep {} peak {}
    }

    variable length_cut 0.0592   ;# um, the kit's leff = l - 0.0592 of res_xhigh_po

    variable ends {
        R1in {vin x1} R1fb {vout x1} R2in {vin x2} R2fb {vout x2}
    }

    proc number {value} {
        return [format %.9g $value]
    }

    proc whole {value} {
        return [expr {abs($value - round($value)) < 1e-6}]
    }

    # Pulse source of a clock phase that is high from rise to fall, both
    # taken at the middle of the edge and within one period. A phase that
    # wraps over the period is written as a low pulse, so that it starts
    # high.
    proc phase {name rise fall T edge vdd} {
        if {$rise < $fall} {
            set levels [list 0 $vdd]
        } else {
            lassign [list $fall $rise] rise fall
            set levels [list $vdd 0]
        }
        return "v$name $name 0 pulse($levels [number [expr {$rise - $edge / 2}]] [number $edge] [number $edge] [number [expr {$fall - $rise - $edge}]] [number $T])"
    }

    # Returns the deck of the Switched-2R integrator at tt for the sizes
    # that atisr size writes, at duty cycle m and input frequency fin, with
    # gap seconds between the phases at both ends.
    #
    # For other corners, library holds the model lines that replace the
    # kit's tt section and corner names the corner in the title. tones adds
    # sines of the same amplitude in series with the input. With measure
    # peaks the deck prints the largest output slope and op-amp current of
    # the window instead of the gain, and method sets the integration.
    # peak shifts every tone so that all of them rise through zero at that
    # time, which must lie in the window on a whole clock period. The
    # largest slope of the beat then falls there and the window need not
    # hold whole periods of the tones.
    #
    # trim draws the C trim at that code with its gates instead of the
    # nominal C as plain units. body_factor scales the body of every
    # resistor segment, leff = l - length_cut, by that factor. tstep sets
    # the gain deck's print step apart from max_step.
    proc deck {sizes m fin gap {options {}}} {
        variable defaults
        variable ends
        variable length_cut
        global env
        set options [dict merge $defaults $options]
        dict with options {}
        atisr::ramp::check m $m 0 1
        atisr::ramp::check "input frequency" $fin
        atisr::ramp::check gap $gap
        if {![info exists env(PDK_ROOT)]} {
            error "sw2r_fc: PDK_ROOT must name the folder that holds sky130A"
        }
        set T [expr {1.0 / $clock}]
        set half [expr {$window / 2}]
        if {$measure eq "gain"} {
            set span "half the window"
            set counts [list "input periods" [expr {$half * $fin}] "clock periods" [expr {$half * $clock}]]
            foreach tone $tones {
                lappend counts "periods of [number $tone] Hz" [expr {$half * $tone}]
            }
        } elseif {$measure eq "peaks"} {
            set span "the window"
            set counts [list "clock periods" [expr {$window * $clock}]]
            if {$peak eq ""} {
                foreach tone [list $fin {*}$tones] {
                    lappend counts "periods of [number $tone] Hz" [expr {$window * $tone}]
                }
            }
        } else {
            error "sw2r_fc: measure $measure is neither gain nor peaks"
        }
        foreach {what value} $counts {
            if {![whole $value] || round($value) < 1} {
                error "sw2r_fc: $span holds [number $value] $what, not a whole number"
            }
        }
        if {$m * $T - $gap <= $edge || (1 - $m) * $T - $gap <= $edge} {
            error "sw2r_fc: the gap leaves no conduction at m = $m"
        }
        if {$measure eq "peaks" && ($m * $T - $gap <= 2 * $guard || (1 - $m) * $T - $gap <= 2 * $guard)} {
            error "sw2r_fc: the guard leaves nothing of a phase at m = $m"
        }
        set vcm [expr {$vdd / 2}]
        set stop [expr {$settle + $window}]
        if {$peak ne ""} {
            atisr::ramp::check peak $peak
            if {$peak <= $settle || $peak >= $stop} {
                error "sw2r_fc: the peak at [number $peak] s lies outside the window"
            }
            if {![whole [expr {$peak * $clock}]]} {
                error "sw2r_fc: the peak at [number $peak] s falls between clock periods"
            }
        }

        set tones [linsert $tones 0 $fin]
        set input "fin = [number $fin] Hz"
        if {[llength $tones] > 1} {
            set input "tones [join [lmap tone $tones {number $tone}] {, }] Hz"
        }
        set title "Switched-2R lossy integrator at $corner, m = $m, $input"
        if {$trim ne ""} {
            append title ", trim code $trim"
        }
        if {$body_factor ne ""} {
            append title ", resistor bodies times [number $body_factor]"
        }
        if {$peak ne ""} {
            append title ", in phase at [number $peak] s"
        }
        set lines [list $title]
        if {$library eq ""} {
            lappend lines ".lib \"[file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" tt"
        } else {
            lappend lines [string trimright $library \n]
        }
        lappend lines ".temp $temp"

        # The default reltol of 1e-3 scatters the gain by up to 0.3 %,
        # because the 10 mV signal rides on charges set by 0.9 V. At 1e-4
        # and a 1 ns step the gain lies within 0.05 % of runs at 5 ps.
        lappend lines ".option reltol=[number $reltol]"
        # Trapezoidal integration makes the capacitor and VCVS currents ring
        # from one point to the next, to about twice their value at tt, so
        # decks that take a peak current must set method gear.
        if {$method ne ""} {
            lappend lines ".option method=$method"
        }
        lappend lines "" "* SUPPLIES" \
            "vdd vdd 0 $vdd" \
            "vcm vcm 0 [number $vcm]"
        set count [llength $tones]
        for {set index 1} {$index <= $count} {incr index} {
            set from [expr {$index == 1 ? "vin" : "vin_$index"}]
            set to [expr {$index == $count ? "vcm" : "vin_[expr {$index + 1}]"}]
            set tone [lindex $tones $index-1]
            set shift {}
            if {$peak ne ""} {
                set degrees [expr {round(-360e6 * $tone * $peak) % 360000000 / 1e6}]
                set shift " 0 0 [number $degrees]"
            }
            lappend lines "$from $from $to sin(0 [number $amplitude] [number $tone]$shift)"
        }

        lappend lines "" "* RESISTORS"
        set length [dict get $sizes segment length]
        if {$body_factor ne ""} {
            atisr::ramp::check "body factor" $body_factor
            set length [number [expr {$length_cut + ($length - $length_cut) * $body_factor}]]
        }
        dict for {name pins} $ends {
            lassign $pins from to
            lappend lines {*}[atisr::emit::string_lines [string tolower $name] $from $to \
                [dict get $sizes resistors $name series] [dict get $sizes resistors $name parallel] \
                "sky130_fd_pr__res_xhigh_po_5p73 l=$length"]
        }

        lappend lines "" "* SWITCHES"
        set length [dict get $sizes switch l]
        set area [number [expr {$diffusion * $finger}]]
        set perimeter [number [expr {2 * ($finger + $diffusion)}]]
        foreach set {1 2} {
            foreach type {n p} gate [list phi$set phi${set}b] body {0 vdd} {
                set fingers [expr {[dict get $sizes switch w$type] / $finger}]
                if {![whole $fingers] || round($fingers) < 1} {
                    error "sw2r_fc: w$type = [dict get $sizes switch w$type] um is not a whole number of $finger um fingers"
                }
                for {set index 1} {$index <= round($fingers)} {incr index} {
                    lappend lines "xs$set${type}_$index x$set $gate vg $body sky130_fd_pr__${type}fet_01v8 w=$finger l=$length ad=$area as=$area pd=$perimeter ps=$perimeter"
                }
            }
        }

        lappend lines "" "* INTEGRATOR"
        set side [dict get $sizes C side_um]
        set units [dict get $sizes C units]
        if {$trim ne ""} {
            set side [dict get $sizes trim side_um]
            set units [dict get $sizes trim fixed]
        }
        for {set unit 1} {$unit <= $units} {incr unit} {
            lappend lines "xc_$unit vg vout sky130_fd_pr__cap_mim_m3_1 w=$side l=$side"
        }
        lappend lines "eamp vout vcm vcm vg [number $gain]" \
            "rload vout vcm [number $load_ohms]" \
            "cload vout vcm [number $load_farads]"
        if {$trim ne ""} {
            lappend lines {*}[trim_lines [dict get $sizes trim] $trim $finger $diffusion]
        }

        # Place the start of the run in the middle of phase 2, so that set 2
        # conducts at the operating point and no edge falls at time 0. With
        # both sets open, vg would have no DC path.
        lappend lines "" "* PHASES"
        set start [expr {((1 - $m) * $T + $gap) / 2}]
        foreach {name rise fall} [list \
                phi1 $start [expr {$start + $m * $T - $gap}] \
                phi2 [expr {$start + $m * $T}] [expr {$start - $gap}]] {
            lappend lines [phase $name $rise $fall $T $edge $vdd] \
                [phase ${name}b $fall $rise $T $edge $vdd]
        }

        if {$measure eq "peaks"} {
            lappend lines {*}[peaks $start $T $m $gap $guard $settle $stop $max_step]
            return "[join $lines \n]\n"
        }

        # With several tones each has its own bins and gain, numbered in
        # the order fin, tones (gain1, gain2 and so on).
        set labels {{}}
        if {$count > 1} {
            set labels {}
            for {set index 1} {$index <= $count} {incr index} {
                lappend labels $index
            }
        }
        lappend lines "" "* DFT PRODUCTS"
        set products {}
        foreach label $labels tone $tones {
            foreach signal {in out} node {vin vout} {
                foreach part {sin cos} {
                    lappend lines "b$signal${label}_$part $signal${label}_$part 0 v=(v($node)-v(vcm))*${part}(2*pi*[number $tone]*time)"
                    lappend products $signal${label}_$part
                }
            }
        }

        # ngspice takes its first steps from tstep. At a max_step of 0.1 ns
        # and the same tstep, the fast deck with every trim bit set stops
        # within the first 30 ps with "timestep too small", and at a tstep
        # of 1 ns it runs.
        if {$tstep eq ""} {
            set tstep $max_step
        }
        lappend lines "" ".control" "set num_threads=1" \
            "save [join $products]" \
            "tran [number $tstep] [number $stop] 0 [number $max_step]"

        # One bin for each half of the window, and the gain of the whole
        # window is printed only when the halves agree. Numerical noise
        # keeps them up to 0.05 % apart after settling, so steady is 0.2 %.
        set checks {}
        set prints {}
        foreach label $labels {
            foreach suffix {_first _second} from [list $settle [expr {$settle + $half}]] {
                set to [expr {$from + $half}]
                foreach signal {in out} {
                    foreach part {sin cos} {
                        lappend lines "meas tran $signal${label}_$part$suffix integ v($signal${label}_$part) from=[number $from] to=[number $to]"
                    }
                }
                lappend lines "let gain$label$suffix = sqrt(out${label}_sin$suffix^2 + out${label}_cos$suffix^2) / sqrt(in${label}_sin$suffix^2 + in${label}_cos$suffix^2)"
            }
            set sums {}
            foreach signal {in out} {
                set squares {}
                foreach part {sin cos} {
                    lappend squares "($signal${label}_${part}_first + $signal${label}_${part}_second)^2"
                }
                lappend sums "sqrt([join $squares { + }])"
            }
            lappend lines "let gain$label = [lindex $sums 1] / [lindex $sums 0]"
            # ngspice takes > in a control line as an output redirect, so
            # the comparison is written gt.
            lappend checks "abs(gain${label}_second - gain${label}_first) gt [number $steady] * gain$label"
            lappend prints "print gain${label}_first" "print gain${label}_second" "print gain$label"
        }
        if {$count > 1} {
            set checks [lmap check $checks {string cat ( $check )}]
        }
        lappend lines "let unsettled = [join $checks { or }]" \
            "if unsettled" "echo \"error: the gain has not settled\"" "else" \
            {*}$prints "end" "quit" ".endc" ".end"
        return "[join $lines \n]\n"
    }

    # Trim groups at a code, each with its bottom plate at vout and its
    # top plate t<bit>. A set bit's nfet joins the top plate to vg, and a
    # clear bit's transmission gate shorts it to vout.
    proc trim_lines {trim code finger diffusion} {
        set bits [dict get $trim bits]
        set last [expr {(1 << $bits) - 1}]
        if {![string is integer -strict $code] || $code < 0 || $code > $last} {
            error "sw2r_fc: trim code $code is outside 0 to $last"
        }
        if {[llength [dict get $trim join_wn]] != $bits} {
            error "sw2r_fc: the trim has [llength [dict get $trim join_wn]] joining gates for $bits bits"
        }
        set side [dict get $trim side_um]
        set lines {}
        for {set bit 0} {$bit < $bits} {incr bit} {
            set top t$bit
            set on [expr {($code >> $bit) & 1}]
            lappend lines "" "* TRIM BIT $bit, [expr {$on ? "SET" : "CLEAR"}]"
            for {set unit 1} {$unit <= [dict get $trim lsb] << $bit} {incr unit} {
                lappend lines "xt${bit}_$unit $top vout sky130_fd_pr__cap_mim_m3_1 w=$side l=$side"
            }

            set width [lindex [dict get $trim join_wn] $bit]
            set fingers [expr {$width / $finger}]
            if {![whole $fingers] || round($fingers) < 1} {
                error "sw2r_fc: join_wn = $width um of bit $bit is not a whole number of $finger um fingers"
            }
            set gate [expr {$on ? "vdd" : "0"}]
            set geometry [drain $finger $diffusion]
            for {set index 1} {$index <= round($fingers)} {incr index} {
                lappend lines "xj${bit}_$index $top $gate vg 0 sky130_fd_pr__nfet_01v8 w=$finger l=[dict get $trim join_l] $geometry"
            }

            foreach type {n p} on_gate {vdd 0} off_gate {0 vdd} body {0 vdd} {
                set width [dict get $trim short_w$type]
                set gate [expr {$on ? $off_gate : $on_gate}]
                lappend lines "xk${bit}$type $top $gate vout $body sky130_fd_pr__${type}fet_01v8 w=$width l=[dict get $trim short_l] [drain $width $diffusion]"
            }
        }
        return $lines
    }

    proc drain {width diffusion} {
        set area [number [expr {$diffusion * $width}]]
        set perimeter [number [expr {2 * ($width + $diffusion)}]]
        return "ad=$area as=$area pd=$perimeter ps=$perimeter"
    }

    # Control lines that print the largest |d vout / dt| (slope) and the
    # largest |current| out of the op-amp (current) over the window. The
    # slope is taken from vout, the node that the op-amp drives, rather
    # than from the capacitor current over C, which would need C at the
    # corner and differs from it only by the motion of vg (vout / 1e5).
    #
    # Both leave out guard seconds either side of every phase edge. At each
    # edge the x nodes and channels dump charge into vg and the ideal
    # op-amp answers with a step of some millivolts within the edge, which
    # a real op-amp settles at its own bandwidth and does not slew. After a
    # set closes the slope overshoots and settles within about 0.1 ns, so
    # the default guard of 0.5 ns leaves under 0.1 V/us of the overshoot
    # and loses 1 to 2 % of the phase's opening slope.
    proc peaks {start T m gap guard settle stop max_step} {
        set fractions {}
        foreach {from to} [list 0 [expr {$m - $gap / $T}] $m [expr {1 - $gap / $T}]] {
            lappend fractions [number [expr {$from + $guard / $T}]] [number [expr {$to - $guard / $T}]]
        }
        lassign $fractions first_from first_to second_from second_to
        set lines [list "" ".control" "set num_threads=1" \
            "save vout eamp#branch" \
            "tran [number $max_step] [number $stop] 0 [number $max_step]" \
            "let cycles = (time - [number $start]) / [number $T]" \
            "let place = cycles - floor(cycles)" \
            "let kept = ((place gt $first_from) and (place lt $first_to)) or ((place gt $second_from) and (place lt $second_to))" \
            "let rate = abs(deriv(v(vout))) * kept" \
            "let drive = abs(i(eamp)) * kept" \
            "meas tran rate_max max rate from=[number $settle] to=[number $stop]" \
            "meas tran drive_max max drive from=[number $settle] to=[number $stop]" \
            "let slope = rate_max" "let current = drive_max" \
            "print slope" "print current" "quit" ".endc" ".end"]
        return $lines
    }

    # KIT BODY COEFFICIENTS
    # Read from the kit's own model files rather than tech/sky130.tcl, so
    # that a wrong coefficient there shows against a transient.
    variable numeral {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    # The one line of a kit file that starts with prefix, matched in full
    # by pattern. Returns the pattern's groups.
    proc kit_line {path prefix pattern} {
        if {![file readable $path]} {
            error "sw2r_fc: cannot read $path"
        }
        set channel [open $path]
        set text [read $channel]
        close $channel
        set found {}
        foreach line [split $text \n] {
            if {[string first $prefix $line] == 0} {
                lappend found [string trimright $line]
            }
        }
        if {[llength $found] != 1} {
            error "sw2r_fc: [file tail $path] has [llength $found] lines that start with \"$prefix\", not one"
        }
        set groups [regexp -inline "^$pattern\$" [lindex $found 0]]
        if {[llength $groups] == 0} {
            error "sw2r_fc: cannot read \"[lindex $found 0]\" in [file tail $path]"
        }
        return [lrange $groups 1 end]
    }

    # tc1, tc2, tnom and the sheet resistance of the res_xhigh_po body for
    # the resistor parameter file res (nom, low or high). The sheet is
    # taken at corner_factor 1 and without process spread, as
    # atisr::ngspice::kit_library sets them.
    proc body_coefficients {pdk res} {
        variable numeral
        if {$res ni {nom low high}} {
            error "sw2r_fc: no resistor parameter file for res $res"
        }
        set folder [file join $pdk sky130A libs.tech combined continuous]
        set n "($numeral)"
        lassign [kit_line [file join $folder models_resistors.spice] ".model resbody " \
            "\\.model resbody r tc1 = \\{$n\\s*(\[-+\])\\s*$n\\*sw_sky130_fd_pr__res_xhigh_po_rs\\} tc2 = $n tnom = $n"] \
            constant sign slope tc2 tnom
        lassign [kit_line [file join $folder parameters_res_$res.spice] ".param sw_sky130_fd_pr__res_xhigh_po_rs " \
            "\\.param sw_sky130_fd_pr__res_xhigh_po_rs = \\{$n\\+corner_factor\\*$n\\} \\+ process_mc_factor\\*MC_PR_SWITCH\\*GAUSS\\($numeral,$numeral,1\\)"] \
            base shift
        set sheet [expr {$base + $shift}]
        set tc1 [expr {$constant + ($sign eq "-" ? -$slope : $slope) * $sheet}]
        return [dict create tc1 $tc1 tc2 [expr {double($tc2)}] tnom [expr {double($tnom)}] sheet $sheet]
    }

    # Temperature factor of the body at a corner {res temp ...}.
    proc body_factor {pdk corner} {
        set coefficients [body_coefficients $pdk [dict get $corner res]]
        dict with coefficients {}
        set delta [expr {[dict get $corner temp] - $tnom}]
        return [expr {1 + $tc1 * $delta + $tc2 * $delta ** 2}]
    }

    # The gain that a deck's log prints, which must be a positive number.
    proc gain {log {name gain}} {
        set gain [dict get [atisr::ngspice::figures $log $name] $name]
        if {$gain <= 0} {
            error "sw2r_fc: the deck printed a gain of $gain"
        }
        return $gain
    }

    # Returns {G fc} of G / sqrt(1 + (f / fc)^2) through the gains at two
    # frequencies, low first.
    proc fit {low low_gain high high_gain} {
        set square 0
        if {$high > $low && $high_gain > 0 && $low_gain > $high_gain} {
            set ratio [expr {($low_gain / $high_gain) ** 2}]
            set square [expr {($high ** 2 - $ratio * $low ** 2) / ($ratio - 1)}]
        }
        if {$square <= 0} {
            error "sw2r_fc: gains $low_gain at $low Hz and $high_gain at $high Hz fit no first-order low-pass"
        }
        set fc [expr {sqrt($square)}]
        return [list [expr {$low_gain * sqrt(1 + ($low / $fc) ** 2)}] $fc]
    }
}
