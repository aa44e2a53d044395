namespace eval atisr::emit {

    lappend writers atisr::emit::sw2r_benches

    # BENCH SETTINGS
    # The cutoff is fitted to the gains at two tones, which one transient
    # takes together. Each half of the window holds whole periods of both
    # tones and the clock, and a gain is printed only when the halves
    # agree within steady.
    #
    # The kit's resistor bodies are behavioural, and the resistor segments
    # take nine tenths of the load time. A 2 MHz low tone, which
    # studies/fc_method chose for an ideal op-amp, needs a 1 us window, so
    # the low tone is 5 MHz, which read fc 0.4 % low in that study. At tt,
    # m = 0.5, the halves' gains at the default reltol (1e-3) lay within
    # 0.2 % with 0.2 V tones and fc read 1 % above a run at 3e-4 with
    # 0.1 V tones, whose halves agreed within 0.03 %. The tighter run takes
    # about 2.5 times as long, which the sign-off's share of CI cannot
    # hold for 25 cases, so the bench runs at 1e-3 with 0.2 V tones. There
    # the halves of two tt cases lay 0.7 and 0.8 % apart on the final
    # sizes (sign-off run of 2026-12-24, 21:37 UTC), so steady is 1.5 %.
    variable tuning {
        low 5e6 high 20e6 amplitude 0.2 settle 200e-9 window 400e-9
        steady 15e-3 edge 20e-12 delay 1e-9 max_step 1e-9 reltol 1e-3
    }
    # The time constants are read from an ac sweep with the clock held,
    # 200 points a decade, the corner taken 3.0103 dB under the gain at
    # the sweep's first point.
    variable tau {from 100e3 to 1e9 points 200}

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
    # The operating point starts with the virtual ground and the x nodes
    # at mid-supply, and falls back on source stepping, never on gmin
    # stepping. From 0 V the kit's resistor bodies leave the matrix
    # singular, and gmin stepping settled with out above vdd and vg below
    # vss in 1 of 40 samples at tt and 2 of 40 at cold with the clock
    # held high (signoff sim tau, 2026-12-24). Source stepping found the
    # true point in those, but failed in another cold sample until the
    # op-amp's own nodes were started near their usual levels too.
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
            ".nodeset v(out)={vdd/2} v(xdut.vg)={vdd/2} v(xdut.x1)={vdd/2} v(xdut.x2)={vdd/2}" \
            ".nodeset v(xdut.xamp.pgate)={vdd-0.7} v(xdut.xamp.ngate)=0.8 v(xdut.xamp.diode)={vdd-1.2} v(xdut.xamp.tail)=0.15" \
            ".option gminsteps=0"
        return $lines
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

    # Lines that take the gain of each tone over both halves of the
    # window and, where they agree, print fc_<name>_mhz. The fit is
    # G / sqrt(1 + (f / fc)^2) through the gains at the low and the high
    # tone.
    proc fit_lines {name settings {input vin} {output out} {reference cm}} {
        dict with settings {}
        set half [expr {$window / 2}]
        set lines [list "let vi = v($input) - v($reference)" "let vo = v($output) - v($reference)"]
        set checks {}
        set missing {}
        foreach tone {low high} {
            set f [set $tone]
            foreach part {sin cos} {
                lappend lines "let pi_$part = vi * ${part}(2 * pi * [fmt $f] * time)" \
                    "let po_$part = vo * ${part}(2 * pi * [fmt $f] * time)"
            }
            foreach suffix {a b} from [list $settle [expr {$settle + $half}]] {
                set to [expr {$from + $half}]
                foreach signal {i o} {
                    foreach part {sin cos} {
                        lappend lines "meas tran ${signal}_${part}_$suffix integ p${signal}_$part from=[fmt $from] to=[fmt $to]"
                    }
                }
                lappend lines "let ${tone}_$suffix = sqrt(o_sin_$suffix^2 + o_cos_$suffix^2) / sqrt(i_sin_$suffix^2 + i_cos_$suffix^2)"
            }
            lappend lines "let ${tone}_gain = sqrt((o_sin_a + o_sin_b)^2 + (o_cos_a + o_cos_b)^2) / sqrt((i_sin_a + i_sin_b)^2 + (i_cos_a + i_cos_b)^2)" \
                "let ${tone}_input = sqrt((i_sin_a + i_sin_b)^2 + (i_cos_a + i_cos_b)^2) / [fmt [expr {$amplitude * $window / 2}]]"
            # ngspice reads > in a control line as a redirection, so the
            # comparison is gt.
            lappend checks "(abs(${tone}_b - ${tone}_a) gt [fmt $steady] * ${tone}_gain)"
            lappend missing "(abs(${tone}_input - 1) gt 0.01)"
        }

        # A drift of the output adds the same to both halves' tone bins,
        # so the halves' means are compared too. A ramp whose means differ
        # by d moves the low tone's gain by 2 d / (2 pi low half A G), and
        # d is held to twice steady of that. The tail of the start, which
        # lies mostly in the first half, gives up far less to the tones
        # than a ramp of the same d. A first-order stand-in at 3 MHz shows
        # about half that limit after 200 ns (tests/tuning_bench.test).
        foreach suffix {a b} from [list $settle [expr {$settle + $half}]] {
            lappend lines "meas tran mean_$suffix integ vo from=[fmt $from] to=[fmt [expr {$from + $half}]]"
        }
        lappend checks "(abs(mean_b - mean_a) gt [fmt [expr {2 * $steady * acos(-1) * $low * $half ** 2 * $amplitude}]] * low_gain)"
        lappend lines "let missing = [join $missing { or }]" \
            "let unsettled = [join $checks { or }]" \
            "let ratio = (low_gain / high_gain)^2" \
            "let square = ([fmt $high]^2 - ratio * [fmt $low]^2) / (ratio - 1)" \
            "if missing" \
            "print low_input high_input" \
            "echo \"error: the input of $name lacks a tone\"" \
            "else" \
            "if unsettled" \
            "print low_a low_b high_a high_b mean_a mean_b" \
            "echo \"error: the gains of $name have not settled\"" \
            "else" \
            "if (ratio le 1) or (square le 0)" \
            "echo \"error: the gains of $name fit no first-order low-pass\"" \
            "else" \
            "let fc_${name}_mhz = sqrt(square) / 1e6" \
            "print low_gain high_gain fc_${name}_mhz" \
            "end" \
            "end" \
            "end"
        return $lines
    }

    # One deck a case, which the bench's command runs side by side.
    proc tuning_texts {design sizes} {
        variable tuning
        set settings $tuning
        dict with settings {}
        set clock [dict get $design clock_hz]
        set half [expr {$window / 2}]
        foreach {what f} [list "low tone" $low "high tone" $high clock $clock] {
            set periods [expr {$half * $f}]
            if {abs($periods - round($periods)) > 1e-6 || round($periods) < 1} {
                error "atisr: half the tuning window holds [fmt $periods] periods of the $what, not a whole number"
            }
        }
        set body [sw2r_supply_lines $design $sizes rload cload]
        lappend body "vunit unit 0 pulse(0 1 [fmt $delay] [fmt $edge] [fmt $edge] [fmt [expr {0.5 / $clock - $edge}]] [fmt [expr {1.0 / $clock}]])" \
            "vlow vin tone 0 sin(0 [fmt $amplitude] [fmt $low])" \
            "vhigh tone cm 0 sin(0 [fmt $amplitude] [fmt $high])"
        set stop [expr {$settle + $window}]
        set texts [dict create]
        foreach {name m code} [tuning_cases $design $sizes] {
            set lines [list "* cutoff of the Switched-2R integrator, $name: m = $m, trim code $code" \
                ".option reltol=[fmt $reltol]" {*}$body \
                ".control" "set num_threads=1" \
                "alter @vunit\[pulse\] = [clock_pulse $m $clock $edge $delay]" \
                {*}[code_lines $sizes $code] \
                "tran [fmt $max_step] [fmt $stop] 0 [fmt $max_step]" \
                {*}[fit_lines $name $settings] \
                ".endc" ".end"]
            dict set texts benches/tuning/$name.sp "[join $lines \n]\n"
        }
        return $texts
    }

    # TIME CONSTANTS
    # tau1 with the clock held high (S1 closed), tau2 held low, at the
    # nominal code, each 1 / (2 pi f3dB) of vout over vin.
    proc tau_text {design sizes} {
        variable tau
        dict with tau {}
        # An operating point that the transient fallback settled falsely
        # gave a flat gain of -179, -100 and +5 dB in three of about 480
        # runs at cold, so a gain more than 0.5 dB from G voids the run.
        set gain_db [expr {20 * log10([dict get $sizes G])}]
        set lines [list "* time constants tau1 and tau2 of the Switched-2R integrator, clock held"]
        lappend lines {*}[sw2r_supply_lines $design $sizes]
        lappend lines "vunit unit 0 dc 1" "vsignal vin cm dc 0 ac 1"
        lappend lines ".control" "set num_threads=1" {*}[code_lines $sizes [dict get $sizes trim nominal]]
        foreach phase {1 2} level {1 0} {
            lappend lines "* clock held [expr {$level ? "high" : "low"}]" \
                "alter vunit dc=$level" \
                "ac dec $points [fmt $from] [fmt $to]" \
                "let gain_db = db(v(out))" \
                "meas ac flat_db find gain_db at=[fmt $from]" \
                "if abs(flat_db - [fmt $gain_db]) gt 0.5" \
                "echo \"error: the gain with the clock held [expr {$level ? "high" : "low"}] is not G, a false operating point\"" \
                "end" \
                "let corner_db = flat_db - 3.0103" \
                "meas ac f3db when gain_db=corner_db" \
                "let tau${phase}_ns = 1e9 / (2 * pi * f3db)" \
                "print tau${phase}_ns" \
                "set tau$phase = \"\$&tau${phase}_ns\"" \
                "destroy all"
        }
        lappend lines "let tau_ratio = \$tau1 / \$tau2" "print tau_ratio" ".endc" ".end"
        return "[join $lines \n]\n"
    }
}
