namespace eval atisr::emit {

    lappend writers atisr::emit::opamp_schematic atisr::emit::opamp_benches

    proc opamp_schematic {design sizes} {
        return [dict create cells/opamp.spice [opamp_text $design $sizes]]
    }

    proc opamp_benches {design sizes} {
        return [dict create \
            benches/opamp_ac.sp [opamp_ac_text $design $sizes] \
            benches/offset.sp [offset_text $design $sizes]]
    }

    # SUPPLIES
    # signoff sets vdd at each corner. iref is pushed into the block.
    proc supply_lines {design} {
        return [list \
            "vsupply vdd 0 {vdd}" \
            "vmid cm 0 {vdd/2}" \
            [format "iref vdd iref %s" [dict get $design iref_amps]]]
    }

    # OFFSET
    proc offset_text {design sizes} {
        set lines [list "* op-amp input offset, follower at vcm"]
        lappend lines {*}[supply_lines $design]
        lappend lines \
            "xdut cm out out iref vdd 0 opamp" \
            [format "rload out cm %s" [dict get $design load_ohms]] \
            [format "cload out cm %s" [dict get $design load_farads]] \
            ".control" \
            "set num_threads=1" \
            "op" \
            "let vos_mv = 1000 * (v(out) - v(cm))" \
            "print vos_mv" \
            ".endc" \
            ".end"
        return "[join $lines \n]\n"
    }

    # RESISTOR STRINGS
    # Each set is parallel strings of series segments, their bodies on body.
    proc string_lines {name from to series parallel {element res_seg} {body 0}} {
        set lines {}
        for {set string 1} {$string <= $parallel} {incr string} {
            set node $from
            for {set index 1} {$index <= $series} {incr index} {
                set next [expr {$index == $series ? $to : "${name}_${string}_$index"}]
                lappend lines "x${name}_${string}_$index $node $next $body $element"
                set node $next
            }
        }
        return $lines
    }

    # JUNCTIONS
    # Every MOS device carries its drain and source diffusion, drawn as
    # long as in the switch characterisation. Without them the kit's
    # models have no junctions, and some operating points settle with
    # nodes a volt outside the rails.
    proc diffusion {design} {
        variable diffusions
        set kit [dict get $design kit]
        if {![info exists diffusions($kit)]} {
            set tech [atisr::size::load_tech $atisr::size::root $kit]
            set diffusions($kit) [dict get $tech switch nfet_01v8 diffusion]
        }
        return $diffusions($kit)
    }

    proc junctions {design width} {
        set diffusion [diffusion $design]
        set area [number [expr {$diffusion * $width}]]
        set perimeter [number [expr {2 * ($width + $diffusion)}]]
        return "ad=$area as=$area pd=$perimeter ps=$perimeter"
    }

    proc code_states {sizes code} {
        set states [dict create]
        for {set bit 0} {$bit < [dict get $sizes trim bits]} {incr bit} {
            dict set states trim$bit [expr {($code >> $bit) & 1}]
        }
        return $states
    }

    proc phase_states {phase} {
        lassign [dict get {s1 {1 0} s2 {0 1} gap {0 0}} $phase] one two
        return [dict create s1_n $one s1_p [expr {1 - $one}] s2_n $two s2_p [expr {1 - $two}]]
    }

    # LOOP GAIN
    # Run after an ac sweep with the current injected, where the plot
    # named voltage holds the sweep with the voltage injected. The nodes
    # carry the suffix of their copy.
    proc loop_lines {voltage {suffix {}}} {
        return [list \
            "let tv = -$voltage.v(vg$suffix) / $voltage.v(inn$suffix)" \
            "let ti = -(1 + i(vinj$suffix)) / i(vinj$suffix)" \
            "let loop = (tv * ti - 1) / (tv + ti + 2)" \
            "let loop_db = db(loop)" \
            "let loop_phase = 180 / pi * cph(loop)" \
            "let tv_db = db(tv)" \
            "let tv_phase = 180 / pi * cph(tv)" \
            "meas ac crossing find loop_phase when loop_db=0" \
            "meas ac crossing_tv find tv_phase when tv_db=0" \
            "meas ac unity_hz when loop_db=0" \
            "let phase_margin_deg = 180 + crossing" \
            "let phase_margin_tv_deg = 180 + crossing_tv" \
            "print phase_margin_deg phase_margin_tv_deg"]
    }

    # Run after an ac sweep with the signal at vin, so that vg stays a
    # virtual ground.
    proc gain_lines {{suffix {}}} {
        return [list \
            "let gain_db = db(-v(out$suffix) / v(inn$suffix))" \
            "meas ac dc_gain_db find gain_db at=10"]
    }

    # OP-AMP IN THE INTEGRATOR'S FEEDBACK
    # The loop is broken at vg by a voltage and a current injection, and
    # the loop gain is (Tv Ti - 1) / (Tv + Ti + 2) (Middlebrook). Tv
    # alone is printed beside it. The DC gain is -out/inn with the signal
    # at vin, so vg stays a virtual ground and R1fb loads the output fully.
    proc opamp_ac_text {design sizes} {
        set lines [list "* op-amp loop gain and DC gain in the integrator's feedback"]
        lappend lines "vsupply vdd 0 {vdd}" "vmid cm 0 {vdd/2}"

        # FEEDBACK NETWORK
        # Each switch state and trim code is a copy of its own with static
        # gates, so that one operating point holds them all. Solved one
        # state after another, some settled at a false point with out a
        # volt past a rail.
        set bits [dict get $sizes trim bits]
        set gates [list s1_n s1_p s2_n s2_p {*}[trim_ports $sizes trim]]
        lappend lines ".subckt feedback out vg vin cm vdd [join $gates]" \
            "* with both switches open only C closes the loop, so 1 Mohm holds the DC point" \
            "rhold out vg 1meg" \
            [format "rload out cm %s" [dict get $design load_ohms]] \
            [format "cload out cm %s" [dict get $design load_farads]]
        set tops [trim_ports $sizes top]
        lappend lines "xres vin out x1 x2 0 res_array" \
            "xs1 x1 vg s1_n s1_p vdd 0 tgate" \
            "xs2 x2 vg s2_n s2_p vdd 0 tgate" \
            "xcap vg out $tops mim_array" \
            "xtrim vg out $tops [trim_ports $sizes trim] vdd 0 trim" \
            ".ends feedback"

        # COPIES
        # Each copy starts from nodesets on its output, vg, the x nodes,
        # the trim groups' top plates and four of the op-amp's nets. With
        # the output and vg alone, the copy with S2 closed at the nominal
        # code settled at tt with its output 18 mV above ground and no
        # unity crossing (signoff sim of 2026-12-25).
        set codes [list [dict get $sizes trim nominal] [expr {(1 << $bits) - 1}]]
        set copies {}
        foreach code $codes {
            foreach phase {s1 s2 gap} {
                set suffix _${phase}_$code
                lappend copies $suffix $code $phase
                set states [dict merge [phase_states $phase] [code_states $sizes $code]]
                set nodes [lmap gate $gates {expr {[dict get $states $gate] ? "vdd" : "0"}}]
                lappend lines "* $phase, code $code" \
                    [format "iref%s vdd iref%s %s" $suffix $suffix [dict get $design iref_amps]] \
                    "xdut$suffix cm inn$suffix out$suffix iref$suffix vdd 0 opamp" \
                    "vinj$suffix inn$suffix vg$suffix dc 0 ac 1" \
                    "iinj$suffix 0 vg$suffix dc 0 ac 0" \
                    "vsignal$suffix vin$suffix cm dc 0 ac 0" \
                    "xfeedback$suffix out$suffix vg$suffix vin$suffix cm vdd [join $nodes] feedback" \
                    ".nodeset [join [lmap {net value} [copy_nodesets $sizes $suffix] {format "v(%s)=%s" $net $value}]]"
            }
        }

        # CONTROL
        # The line after the first analysis reads every net that a nodeset
        # names, so a missing one fails the run.
        set sweep "ac dec 20 1k 3g"
        set read {}
        foreach {suffix code phase} $copies {
            lappend read {*}[lmap {net value} [copy_nodesets $sizes $suffix] {format "v(%s)" $net}]
        }
        lappend lines ".control" "set num_threads=1" $sweep "let started = [join $read { + }]"
        foreach {suffix code phase} $copies {
            lappend lines "alter @vinj$suffix\[acmag\]=0" "alter @iinj$suffix\[acmag\]=1"
        }
        lappend lines $sweep
        foreach {suffix code phase} $copies {
            lappend lines "* $phase, code $code" {*}[loop_lines ac1 $suffix]
        }
        foreach {suffix code phase} $copies {
            lappend lines "alter @iinj$suffix\[acmag\]=0"
            if {$code == [lindex $codes 0] && $phase ne "gap"} {
                lappend lines "alter @vsignal$suffix\[acmag\]=1"
            }
        }
        lappend lines "ac lin 3 1 100"
        foreach {suffix code phase} $copies {
            if {$code == [lindex $codes 0] && $phase ne "gap"} {
                lappend lines "* $phase, code $code" {*}[gain_lines $suffix]
            }
        }
        lappend lines ".endc" ".end"
        return "[join $lines \n]\n"
    }

    # Nodesets of one copy of the op-amp and its feedback, by suffix
    proc copy_nodesets {sizes suffix} {
        set nets [list out$suffix {{vdd/2}} vg$suffix {{vdd/2}} xfeedback$suffix.x1 {{vdd/2}} \
            xfeedback$suffix.x2 {{vdd/2}}]
        for {set bit 0} {$bit < [dict get $sizes trim bits]} {incr bit} {
            lappend nets xfeedback$suffix.top$bit {{vdd/2}}
        }
        return [concat $nets [amp_nodesets xdut$suffix]]
    }
}
