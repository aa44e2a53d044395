namespace eval atisr::size {

    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # DESIGN FILE
    variable design_keys {
        name kit topology fc_hz duty_middle duty_range clock_hz span_target
        tones_hz tone_volts headroom gain_min load_ohms load_farads tau_sigma
        gbw_hz vg_farads gap_s c_farads switch_length_um
        switch_share switch_step_um switch_p_fraction tau_switch_fraction ratio_max
        corners crossings trim_bits trim_step_max trim_zero_hz
        cc_farads offset_3sigma_mv mirror_gm_ratio class_ab_margin iref_amps
        output_quiescent_amps phase_logic_amps top_source_ratio nulling_segments
        nulling_strings nulling_ohms float_units stack_units opamp_devices pair_length_um pair_fingers
        logic_unit delay_stages driver_taper cutoff_gbw_hz
    }
    variable corner_keys {process vdd temp res cap}

    proc load_design {path} {
        variable design_keys
        variable corner_keys
        if {![file readable $path]} {
            error "atisr: cannot read the design file $path"
        }
        set reader [interp create -safe]
        set status [catch {
            $reader eval {set design [dict create]}
            set channel [open $path]
            set text [read $channel]
            close $channel
            $reader eval $text
            $reader eval {set design}
        } design]
        interp delete $reader
        if {$status} {
            error "atisr: the design file $path does not read: $design"
        }
        foreach key $design_keys {
            if {![dict exists $design $key]} {
                error "atisr: the design file $path has no $key"
            }
        }
        dict for {key value} $design {
            if {$key ni $design_keys} {
                error "atisr: the design file $path has an unknown key $key"
            }
        }
        foreach key {fc_hz duty_middle clock_hz span_target tone_volts headroom
                gain_min load_ohms load_farads tau_sigma gbw_hz vg_farads c_farads
                switch_length_um switch_share switch_step_um ratio_max
                trim_bits trim_zero_hz
                cc_farads offset_3sigma_mv mirror_gm_ratio class_ab_margin iref_amps
                output_quiescent_amps phase_logic_amps top_source_ratio nulling_segments
                nulling_strings nulling_ohms float_units stack_units pair_length_um pair_fingers driver_taper} {
            atisr::ramp::check $key [dict get $design $key]
        }
        foreach key {switch_p_fraction tau_switch_fraction trim_step_max} {
            atisr::ramp::check $key [dict get $design $key] 0 1
        }
        set bits [dict get $design trim_bits]
        if {$bits != round($bits) || $bits > 8} {
            error "atisr: trim_bits = $bits must be a whole number from 1 to 8"
        }
        set fingers [dict get $design pair_fingers]
        if {$fingers != round($fingers)} {
            error "atisr: pair_fingers = $fingers must be a whole number"
        }
        foreach key {nulling_segments nulling_strings float_units stack_units} {
            set count [dict get $design $key]
            if {$count != round($count)} {
                error "atisr: $key = $count must be a whole number"
            }
        }
        dict for {group values} [dict get $design opamp_devices] {
            if {[catch {dict size $values}] || ![dict exists $values device] || ![dict exists $values l]} {
                error "atisr: opamp_devices $group needs a device and an l"
            }
            foreach key {w l fingers} {
                if {[dict exists $values $key]} {
                    atisr::ramp::check "opamp_devices $group $key" [dict get $values $key]
                }
            }
        }
        set gbw [dict get $design cutoff_gbw_hz]
        if {![string is double -strict $gbw] || $gbw < 0} {
            error "atisr: cutoff_gbw_hz = $gbw must be 0 (an ideal op-amp) or a bandwidth in Hz"
        }
        foreach key {wn wp l} {
            if {[catch {dict get [dict get $design logic_unit] $key} value]} {
                error "atisr: logic_unit needs a $key"
            }
            atisr::ramp::check "logic_unit $key" $value
        }
        lassign [dict get $design duty_range] low high
        atisr::ramp::check "duty range low end" $low 0 1
        atisr::ramp::check "duty range high end" $high $low 1
        atisr::ramp::check duty_middle [dict get $design duty_middle] $low $high
        foreach tone [dict get $design tones_hz] {
            atisr::ramp::check tone $tone
        }
        if {[llength [dict get $design tones_hz]] != 2} {
            error "atisr: tones_hz must hold two tones"
        }
        if {![dict exists $design corners tt]} {
            error "atisr: the design has no tt corner"
        }
        dict for {corner values} [dict get $design crossings] {
            if {[dict exists $design corners $corner]} {
                error "atisr: crossing $corner has the name of a corner"
            }
        }
        dict for {corner values} [conditions $design] {
            foreach key $corner_keys {
                if {![dict exists $values $key]} {
                    error "atisr: corner $corner has no $key"
                }
            }
            if {[dict get $values process] ni {tt ss ff sf fs}} {
                error "atisr: corner $corner has an unknown process [dict get $values process]"
            }
            foreach key {res cap} {
                if {[dict get $values $key] ni {nom low high}} {
                    error "atisr: corner $corner has an unknown $key corner [dict get $values $key]"
                }
            }
            atisr::ramp::check "vdd of $corner" [dict get $values vdd]
            if {![string is double -strict [dict get $values temp]]} {
                error "atisr: corner $corner has a temperature that is not a number"
            }
            if {![dict exists $design gap_s $corner]} {
                error "atisr: the design gives no gap for corner $corner"
            }
        }
        dict for {corner gap} [dict get $design gap_s] {
            if {![dict exists [conditions $design] $corner]} {
                error "atisr: gap given for an unknown corner $corner"
            }
            atisr::ramp::check "gap at $corner" $gap
        }
        return $design
    }

    proc conditions {design} {
        return [dict merge [dict get $design corners] [dict get $design crossings]]
    }

    # PROCESS FILE
    proc load_tech {root kit} {
        set path [file join $root tech $kit.tcl]
        if {![regexp {^[a-z0-9_]+$} $kit] || ![file readable $path]} {
            error "atisr: no process numbers for kit $kit (no tech/$kit.tcl)"
        }
        set tech [dict create]
        source $path
        foreach key {res_xhigh_po cap_mim_m3_1 conditions switch minimum clock_driver opamp} {
            if {![dict exists $tech $key]} {
                error "atisr: tech/$kit.tcl has no $key"
            }
        }
        foreach key {widths segment_width extract_add} {
            if {![dict exists $tech res_xhigh_po $key]} {
                error "atisr: tech/$kit.tcl has no res_xhigh_po $key"
            }
        }
        set width [dict get $tech res_xhigh_po segment_width]
        if {![string is double -strict $width]
                || [lsearch -real [dict get $tech res_xhigh_po widths] $width] < 0} {
            error "atisr: tech/$kit.tcl gives a segment width of $width um, which is not one of its res_xhigh_po widths"
        }
        atisr::ramp::check "res_xhigh_po extract_add" [dict get $tech res_xhigh_po extract_add]
        return $tech
    }
}
