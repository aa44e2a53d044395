namespace eval atisr::emit {

    lappend writers atisr::emit::sw2r_benches

    # BENCH SETTINGS
    # Each tuning case first sweeps vin at DC from mid-supply to step
    # volts above it, for the output level and the flat gain (either set
    # alone has the gain of the pair). A transient with that step at the
    # clock edge that opens period step_period then gives the pole of the
    # averaged integrator: the means of vout over whole clock periods fall
    # geometrically, and the ratio of their differences places the tones.
    # That pole is not the -3 dB point of the response at the fundamental:
    # the x nodes dump their charge once a period, the op-amp adds a mode
    # of its own, and a 1 ns max step reads a first-order pole 1.9 % high
    # (tests/tuning_bench.test). At tt and m = 0.5 the step read 10.21 MHz
    # against 10.35 from the tones (signoff sim of 2026-12-25). So a second
    # transient puts one tone of amplitude volts at clock/n, the nearest
    # such frequency to the pole, and another at half of it, and a
    # first-order response through both gives the case's fc. Their window
    # is 2 n clock periods and opens once the step's ratio has fallen to
    # settled, and no sooner than settle_min periods.
    #
    # The fit through two tones an octave apart reads the -3 dB point only
    # where the response has the first-order shape. With no bit set at
    # m = 0.8 it read 7.5 % under the point that single tones gave at
    # cold_high_rc and 0.3 % under it at tt, where the step read 8.6 % over
    # and 4.6 % under (study "Second methods for the tuning bench's
    # cutoff"). So where the fit and the step disagree by more than
    # confirm, a third transient puts one tone at p/q of the clock nearest
    # the fit (q up to confirm_q) and the case reads fc from that tone's
    # gain under the flat gain by the first-order form, which is exact
    # where the tone lies on the -3 dB point.
    #
    # The ratio is taken over differences three periods apart from the
    # second period after the step, where the faster modes have died. Where
    # the pole lies above about 19 MHz, those differences fall to the size
    # of the output's own ripple from period to period: at fast with no
    # bit set they gave a ratio of -0.012 and no figure (signoff sim of
    # 2026-12-25). So where the ratio of differences two periods apart from
    # the first period lies under early_rho, the case takes that one.
    #
    # The output's means over the window's halves moved by a few tenths of
    # a percent of the low tone whatever the settling (8 to 25 periods at
    # slow and fast, where the gains moved by 0.05 % at most), so they
    # cannot tell a start that has not died away. The case instead requires
    # the fit and the step to agree within agree.
    #
    # Trapezoidal integration left period-to-period ripple of about 1 %
    # in the step's differences at any reltol down to 1e-5, so both
    # transients use Gear. Gear read the 10 MHz tone's gain 0.2 % above a
    # run at reltol 1e-4 with reltol 1e-3 and 0.08 % above with 3e-4, yet
    # the fit through both tones moved by 0.25 % only (10.283 against
    # 10.258 MHz at tt, m = 0.5), while 3e-4 cost the tones' transient
    # half as much again (scratch runs of 2026-12-25). The tones therefore
    # run at tone_reltol, which is the step's reltol.
    variable tuning {
        step 0.2 flat_step 0.02 step_period 1 periods 7 early_rho 0.3 amplitude 0.1 settled 1e-3
        settle_min 8 edge 20e-12 delay 1e-9 max_step 1e-9 reltol 1e-3 tone_reltol 1e-3
        level 0.3 gain_db 0.5 agree 0.3 under_low 1.5 under_high 6.0 confirm 0.05 confirm_q 25
    }
    # The time constants are read from an ac sweep with the clock held,
    # 200 points a decade, the corner taken 3.0103 dB under the gain at
    # the sweep's first point.
    variable tau {from 100e3 to 1e9 points 200 shunt 1e12}

    proc sw2r_benches {design sizes} {
        return [dict merge [tuning_texts $design $sizes] \
            [dict create benches/tau.sp [tau_text $design $sizes]]]
    }

    # COMMON PARTS
    # The clock is a unit pulse times vdd, so that the control lines can
    # change its duty cycle, and each trim bit is a unit source times vdd.
    # rload and cload are the names of the row's load parameters, or
    # empty for the design's load.
    #
    # The operating point starts from nodesets on the virtual ground, the
    # x nodes, the trim groups' top plates, the output and four of the
    # op-amp's nets, and then takes ngspice's own order (gmin stepping,
    # then source stepping). With gmin stepping left out, source stepping
    # failed at tt with the trim code set and ngspice fell back on its
    # transient operating point, which ended with iref at 0.04 V and out
    # 0.6 V above mid-supply. With every bit clear the top plates hang on
    # the 0.42 um shorting switches alone, and without their nodesets
    # gmin stepping ended at tt with vg at -0.91 V and out 2.58 V above
    # mid-supply under signoff's ngspice settings (scratch runs of
    # 2026-12-25). A false start is therefore caught by the benches' own
    # checks, and a nodeset on a net that is gone (an extracted cell that
    # lost its label) fails the run, because the control block reads
    # every such net.
    proc sw2r_supply_lines {design sizes {rload {}} {cload {}}} {
        set lines [list \
            "vsupply vdd 0 {vdd}" \
            "vmid cm 0 {vdd/2}" \
            [format "iref vdd iref %s" [dict get $design iref_amps]] \
            "eclk clk 0 unit 0 {vdd}"]
        for {set bit 0} {$bit < [dict get $sizes trim bits]} {incr bit} {
            lappend lines "vbit$bit b$bit 0 dc 0" "ebit$bit trim$bit 0 b$bit 0 {vdd}"
        }
        lappend lines \
            "xdut vin out cm clk iref [trim_ports $sizes trim] vdd 0 sw2r" \
            [format "rload out cm %s" [expr {$rload eq "" ? [dict get $design load_ohms] : "\{$rload\}"}]] \
            [format "cload out cm %s" [expr {$cload eq "" ? [dict get $design load_farads] : "\{$cload\}"}]] \
            ".nodeset [join [lmap {net value} [nodesets $sizes] {format "v(%s)=%s" $net $value}]]"
        return $lines
    }

    proc nodesets {sizes} {
        set nets {out {{vdd/2}} xdut.vg {{vdd/2}} xdut.x1 {{vdd/2}} xdut.x2 {{vdd/2}}}
        for {set bit 0} {$bit < [dict get $sizes trim bits]} {incr bit} {
            lappend nets xdut.top$bit {{vdd/2}}
        }
        return [concat $nets [amp_nodesets xdut.xamp]]
    }

    # Nodesets on four of the op-amp's nets, by its instance's path
    proc amp_nodesets {instance} {
        return [list $instance.pgate {{vdd-0.7}} $instance.ngate 0.8 $instance.diode {{vdd-1.2}} \
            $instance.tail 0.15]
    }

    # A control line that fails with an ngspice error when any net that a
    # nodeset names is missing, because ngspice itself only warns.
    proc nodeset_check {sizes} {
        return "let started = [join [lmap {net value} [nodesets $sizes] {format "v(%s)" $net}] { + }]"
    }

    proc code_lines {sizes code} {
        set lines {}
        for {set bit 0} {$bit < [dict get $sizes trim bits]} {incr bit} {
            lappend lines "alter vbit$bit dc=[expr {($code >> $bit) & 1}]"
        }
        return $lines
    }

    proc full_code {sizes} {
        return [expr {(1 << [dict get $sizes trim bits]) - 1}]
    }

    # TUNING
    # One transient for each case: the nominal code at the middle and both
    # ends of the duty range, every bit set at the low end, none at the
    # high end.
    proc tuning_cases {design sizes} {
        lassign [dict get $design duty_range] low high
        set nominal [dict get $sizes trim nominal]
        return [list \
            mid [dict get $design duty_middle] $nominal \
            span_low $low $nominal \
            span_high $high $nominal \
            low $low [full_code $sizes] \
            high $high 0]
    }

    # Clock pulse of duty m, its edges timed at their middles.
    proc clock_pulse {m clock edge delay} {
        set T [expr {1.0 / $clock}]
        set high [expr {$m * $T - $edge}]
        if {$high <= 0 || $high + 2 * $edge >= $T} {
            error "atisr: a clock of duty $m leaves no high or low time with edges of $edge s"
        }
        return [format "\[ 0 1 %s %s %s %s %s \]" [fmt $delay] [fmt $edge] [fmt $edge] [fmt $high] [fmt $T]]
    }

    proc fmt {value} {
        return [format %.9g $value]
    }

    # Lines that take the gain of vout over vin at the frequency held in
    # the control block's vector FREQUENCY_hz over each window {suffix
    # from to}, as gain_SUFFIX.
    proc tone_gain_lines {frequency windows {input vin} {output out} {reference cm}} {
        set lines {}
        foreach signal {i o} net [list $input $output] {
            foreach part {sin cos} {
                lappend lines "let p${signal}_$part = (v($net) - v($reference)) * ${part}(2 * pi * ${frequency}_hz * time)"
            }
        }
        foreach {suffix from to} $windows {
            foreach signal {i o} {
                foreach part {sin cos} {
                    lappend lines "meas tran ${signal}_${part}_$suffix integ p${signal}_$part from=$from to=$to"
                }
            }
            lappend lines "let gain_$suffix = sqrt(o_sin_$suffix^2 + o_cos_$suffix^2) / sqrt(i_sin_$suffix^2 + i_cos_$suffix^2)"
        }
        return $lines
    }

    # Control lines of one tuning case after its trim alters. Every check
    # opens an if whose condition holds where the case may go on, so a
    # condition that ngspice cannot evaluate (a missing vector, the log of
    # a negative number) takes the else branch, which prints an error
    # line and no figure.
    proc pole_lines {name settings clock sizes {output out} {reference cm}} {
        set gain [dict get $sizes G]
        dict with settings {}
        set T [expr {1.0 / $clock}]
        set s $step_period
        if {$s < 1 || $periods < $s + 6} {
            error "atisr: the step needs a period before it and six after it, not $s and [expr {$periods - $s}]"
        }
        set errors {}

        # Level and flat gain
        # A separate operating point with vin a step above mid-supply
        # settled falsely at fast with every bit set (flat gain 4.59), so
        # the flat gain comes from a DC sweep that starts each point from
        # the last. A sweep to 0.2 V failed there as well: the points at
        # 0.18 and 0.2 V above vcm (not 0.175, 0.185 or 0.19) did not
        # converge from the point before, even with itl2 at 500, and gmin
        # stepping then settled with vg at -0.8 V (scratch runs of
        # 2026-12-25). The sweep goes to flat_step in two points.
        set lines [list "* OPERATING POINTS" "alter @vstep\[pwl\] = \[ 0 0 1 0 \]" \
            "dc vflat 0 [fmt $flat_step] [fmt [expr {$flat_step / 2}]]" [nodeset_check $sizes] \
            "let level = v($output)\[0\] - v($reference)\[0\]" \
            "let moved = v($output)\[2\] - v($reference)\[2\]" \
            "let flat = (level - moved) / [fmt $flat_step]" \
            "print level flat" \
            "if abs(level) lt [fmt $level]"]
        lappend errors "the output of $name sits [fmt $level] V or more from mid-supply, a false operating point"
        lappend lines "if (flat gt 0) and (abs(20 * log10(flat / [fmt $gain])) le [fmt $gain_db])" \
            "set flat = \"\$&flat\""
        lappend errors "the flat gain of $name is not G within [fmt $gain_db] dB, a false operating point"

        # Step and the means over whole clock periods
        set at [expr {$delay + $s * $T}]
        lappend lines "* STEP" \
            "alter @vstep\[pwl\] = \[ 0 0 [fmt $at] 0 [fmt [expr {$at + $edge}]] [fmt $step] \]" \
            "tran [fmt $max_step] [fmt [expr {$delay + $periods * $T}]] 0 [fmt $max_step]"
        for {set k 0} {$k < $periods} {incr k} {
            set from [expr {$delay + $k * $T}]
            lappend lines "meas tran y$k avg v($output) from=[fmt $from] to=[fmt [expr {$from + $T}]]"
        }

        # ngspice reads > in a control line as a redirection, so the
        # comparisons are gt and lt.
        # Differences two periods apart, from the first period after the
        # step, give rho_early. Where it lies under early_rho, the late
        # differences have fallen to the size of the output's own
        # period-to-period ripple, so rho_early is taken.
        lappend lines \
            "let rho_late = (y[expr {$s + 5}] - y[expr {$s + 2}]) / (y[expr {$s + 4}] - y[expr {$s + 1}])" \
            "let rho_early = (y[expr {$s + 3}] - y[expr {$s + 1}]) / (y[expr {$s + 2}] - y[expr {$s}])" \
            "let rho = rho_late" \
            "if (rho_early gt 0) and (rho_early lt [fmt $early_rho])" \
            "let rho = rho_early" \
            "end" \
            "print rho_early rho_late" \
            "let flat = \$flat" \
            "print rho" \
            "if (rho gt 0) and (rho lt 1)" \
            "let fc_step_mhz = -ln(rho) / (2 * pi * [fmt $T]) / 1e6" \
            "print fc_step_mhz"
        lappend errors "the step of $name does not decay geometrically"

        # Tones at the step's pole and half of it
        lappend lines \
            "* TONES" \
            "let n = floor([fmt $clock] / (fc_step_mhz * 1e6) + 0.5)" \
            "if n lt 3" \
            "let n = 3" \
            "end" \
            "let high_hz = [fmt $clock] / n" \
            "let low_hz = high_hz / 2" \
            "let settle = ceil(ln([fmt $settled]) / ln(rho))" \
            "if settle lt [fmt $settle_min]" \
            "let settle = [fmt $settle_min]" \
            "end" \
            "let t1 = [fmt $delay] + settle * [fmt $T]" \
            "let t2 = t1 + n * [fmt $T]" \
            "let t3 = t2 + n * [fmt $T]" \
            "alter @vstep\[pwl\] = \[ 0 0 1 0 \]" \
            "alter @vhigh\[sin\] = \[ 0 [fmt $amplitude] \$&high_hz \]" \
            "alter @vlow\[sin\] = \[ 0 [fmt $amplitude] \$&low_hz \]"

        lappend lines {*}[carried_lines {high_hz low_hz flat fc_step_mhz t1 t2 t3} \
            "option reltol=[fmt $tone_reltol]" "tran [fmt $max_step] \$t3 0 [fmt $max_step]"]
        lappend lines \
            {*}[tone_gain_lines high {high $&t1 $&t3} vin $output $reference] \
            {*}[tone_gain_lines low {low $&t1 $&t3} vin $output $reference] \
            "let under_db = 20 * log10(flat / gain_high)" \
            "print high_hz gain_high gain_low under_db" \
            "if (under_db ge [fmt $under_low]) and (under_db le [fmt $under_high]) and (gain_low gt gain_high)" \
            "let fit_mhz = sqrt((gain_high^2 * high_hz^2 - gain_low^2 * low_hz^2) / (gain_low^2 - gain_high^2)) / 1e6" \
            "print fit_mhz"
        lappend errors "the high tone of $name lies too far from the -3 dB point for a first-order fit"
        lappend lines "if abs(fit_mhz / fc_step_mhz - 1) le [fmt $agree]"
        lappend errors "the tones and the step of $name disagree by more than [fmt [expr {100 * $agree}]] %"
        lappend lines \
            "if abs(fit_mhz / fc_step_mhz - 1) le [fmt $confirm]" \
            "let fc_${name}_mhz = fit_mhz" \
            "print fc_${name}_mhz" \
            "else" \
            {*}[confirm_lines $name $settings $clock $output $reference] \
            "end"
        foreach message [lreverse $errors] {
            lappend lines "else" "echo \"error: $message\"" "end"
        }
        return $lines
    }

    # A new transient makes a new current plot, so the figures that the
    # lines after it need cross over as variables around its lines.
    proc carried_lines {figures args} {
        set lines [lmap figure $figures {format "set %s = \"\$&%s\"" $figure $figure}]
        lappend lines {*}$args
        lappend lines {*}[lmap figure $figures {format "let %s = \$%s" $figure $figure}]
        return $lines
    }

    # One tone at p/q of the clock nearest the fit, q up to confirm_q or
    # up to a tenth past clock/fit where the fit lies lower, over a window
    # of q clock periods after the same settling. Its gain under
    # the flat gain gives fc by the first-order form, which reads the -3 dB
    # point itself where the tone lies on it.
    proc confirm_lines {name settings clock output reference} {
        dict with settings {}
        set T [expr {1.0 / $clock}]
        set lines [list "* CONFIRMING TONE" \
            "let target = fit_mhz * 1e6" \
            "let best_error = 1e9" \
            "let best_p = 1" \
            "let best_q = 3" \
            "let q_last = floor(1.1 * [fmt $clock] / target) + 1" \
            "if q_last lt [fmt $confirm_q]" \
            "let q_last = [fmt $confirm_q]" \
            "end" \
            "let q = 3" \
            "while q le q_last" \
            "let p = floor(target * q / [fmt $clock] + 0.5)" \
            "if p ge 1" \
            "let off = abs(p * [fmt $clock] / q / target - 1)" \
            "if off lt best_error" \
            "let best_error = off" \
            "let best_p = p" \
            "let best_q = q" \
            "end" "end" \
            "let q = q + 1" \
            "end" \
            "let confirm_hz = best_p * [fmt $clock] / best_q" \
            "let t4 = t1 + best_q * [fmt $T]" \
            "alter @vhigh\[sin\] = \[ 0 0 [fmt $clock] \]" \
            "alter @vlow\[sin\] = \[ 0 0 [fmt $clock] \]" \
            "alter @vconfirm\[sin\] = \[ 0 [fmt $amplitude] \$&confirm_hz \]"]
        lappend lines {*}[carried_lines {confirm_hz flat t1 t4} "tran [fmt $max_step] \$t4 0 [fmt $max_step]"]
        lappend lines \
            {*}[tone_gain_lines confirm {confirm $&t1 $&t4} vin $output $reference] \
            "let under_confirm_db = 20 * log10(flat / gain_confirm)" \
            "print confirm_hz gain_confirm under_confirm_db" \
            "if (under_confirm_db ge [fmt $under_low]) and (under_confirm_db le [fmt $under_high])" \
            "let fc_${name}_mhz = confirm_hz / sqrt(10^(under_confirm_db / 10) - 1) / 1e6" \
            "print fc_${name}_mhz" \
            "else" \
            "echo \"error: the confirming tone of $name lies too far from the -3 dB point\"" \
            "end"
        return $lines
    }

    # One deck a case, which the bench's command runs one after another.
    proc tuning_texts {design sizes} {
        variable tuning
        set settings $tuning
        dict with settings {}
        set clock [dict get $design clock_hz]
        set T [expr {1.0 / $clock}]
        set body [sw2r_supply_lines $design $sizes rload cload]
        lappend body "vunit unit 0 pulse(0 1 [fmt $delay] [fmt $edge] [fmt $edge] [fmt [expr {0.5 / $clock - $edge}]] [fmt $T])" \
            "vflat vin flat dc 0" \
            "vstep flat stepped pwl(0 0 1 0)" \
            "vhigh stepped tones sin(0 0 [fmt $clock])" \
            "vlow tones confirmed sin(0 0 [fmt $clock])" \
            "vconfirm confirmed cm sin(0 0 [fmt $clock])"
        set texts [dict create]
        foreach {name m code} [tuning_cases $design $sizes] {
            set lines [list "* cutoff of the Switched-2R integrator, $name: m = $m, trim code $code" \
                ".option reltol=[fmt $reltol] method=gear" {*}$body \
                ".control" "set num_threads=1" \
                "alter @vunit\[pulse\] = [clock_pulse $m $clock $edge $delay]" \
                {*}[code_lines $sizes $code] \
                {*}[pole_lines $name $settings $clock $sizes] \
                ".endc" ".end"]
            dict set texts benches/tuning/$name.sp "[join $lines \n]\n"
        }
        return $texts
    }

    # TIME CONSTANTS
    # tau1 with the clock held high (S1 closed), tau2 held low, at the
    # nominal code, each 1 / (2 pi f3dB) of vout over vin. An operating
    # point that the transient fallback settled falsely gave a flat gain
    # of -179, -100 and +5 dB in three of about 480 runs at cold, so a run
    # whose output sits level volts or more from mid-supply, or whose flat
    # gain lies more than gain_db from G, prints no figure.
    #
    # Each held phase's operating point is taken by source stepping alone
    # with a shunt of shunt ohms from every node to ground, and again by
    # ngspice's gmin stepping where its output sits level volts or more
    # from mid-supply. In 160 mismatch runs at tt, slow, cold and fast,
    # gmin stepping alone met ngspice's error of a power out of range in a
    # kit resistor's body on its way in seven runs and settled at a false
    # point in four, and any ngspice error voids a run. Source stepping
    # alone settled ten of those eleven and left one 0.87 V above vcm, and
    # met the same error in two other runs at cold. With the shunt, source
    # stepping settled all thirteen without an error (signoff sims and
    # scratch runs of 2026-12-25). At tt sample 7 the shunt moved no
    # printed digit of tau1, tau2 or their ratio.
    proc tau_text {design sizes} {
        variable tau
        variable tuning
        dict with tau {}
        set level [dict get $tuning level]
        set limit [dict get $tuning gain_db]
        set gain_db [expr {20 * log10([dict get $sizes G])}]
        set lines [list "* time constants tau1 and tau2 of the Switched-2R integrator, clock held"]
        lappend lines {*}[sw2r_supply_lines $design $sizes]
        lappend lines "vunit unit 0 dc 1" "vsignal vin cm dc 0 ac 1"
        lappend lines ".control" "set num_threads=1" {*}[code_lines $sizes [dict get $sizes trim nominal]]
        foreach phase {1 2} held {high low} {
            lappend lines "* clock held $held" \
                "alter vunit dc=[expr {$held eq "high"}]" \
                "option rshunt=[fmt $shunt] gminsteps=0" \
                "op" \
                [nodeset_check $sizes] \
                "let level$phase = v(out) - v(cm)" \
                "if abs(level$phase) lt [fmt $level]" \
                "let retried$phase = 0" \
                "else" \
                "option gminsteps=1" \
                "op" \
                "let retried$phase = 1" \
                "end" \
                "set retried$phase = \"\$&retried$phase\"" \
                "let level$phase = v(out) - v(cm)" \
                "set level$phase = \"\$&level$phase\"" \
                "ac dec $points [fmt $from] [fmt $to]" \
                "let gain_db = db(v(out))" \
                "meas ac flat_db find gain_db at=[fmt $from]" \
                "let corner_db = flat_db - 3.0103" \
                "meas ac f3db when gain_db=corner_db" \
                "let tau${phase}_ns = 1e9 / (2 * pi * f3db)" \
                "set flat$phase = \"\$&flat_db\"" \
                "set tau$phase = \"\$&tau${phase}_ns\"" \
                "destroy all"
        }
        lappend lines "* FIGURES"
        foreach phase {1 2} {
            lappend lines "let level$phase = \$level$phase" "let flat$phase = \$flat$phase" \
                "let retried$phase = \$retried$phase"
        }
        # Each check holds where the run may go on, so one that ngspice
        # cannot evaluate prints the error.
        lappend lines "print level1 level2 flat1 flat2 retried1 retried2" \
            "if (abs(level1) lt [fmt $level]) and (abs(level2) lt [fmt $level])" \
            "if (abs(flat1 - ([fmt $gain_db])) le [fmt $limit]) and (abs(flat2 - ([fmt $gain_db])) le [fmt $limit])" \
            "let tau1_ns = \$tau1" \
            "let tau2_ns = \$tau2" \
            "let tau_ratio = tau1_ns / tau2_ns" \
            "print tau1_ns tau2_ns tau_ratio" \
            "else" \
            "echo \"error: the gain with the clock held is not G within [fmt $limit] dB, a false operating point\"" \
            "end" \
            "else" \
            "echo \"error: the output sits [fmt $level] V or more from mid-supply with the clock held, a false operating point\"" \
            "end" ".endc" ".end"
        return "[join $lines \n]\n"
    }
}
