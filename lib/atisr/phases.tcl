namespace eval atisr::size {

    # PHASE GENERATOR
    # Every gate of the generator is built of unit inverters and two-input
    # NAND gates. Each switch gate has a tapered driver of its own, stages
    # of unit inverters in parallel, whose first stage is one unit. The
    # stage count is the least that keeps the taper at or under
    # driver_taper, as in the driver characterisation (tech/characterise,
    # driver.md), whose 300/40 um gate took four and three stages.
    proc unit_gate_farads {design process} {
        set unit [dict get $design logic_unit]
        set cgg [dict get $process cgg_f_per_um2]
        return [expr {([dict get $unit wn] * [dict get $cgg nfet_01v8]
                       + [dict get $unit wp] * [dict get $cgg pfet_01v8]) * [dict get $unit l]}]
    }

    # Units of each stage, the first stage first.
    proc driver_stages {load first taper_max} {
        atisr::ramp::check "driver load" $load
        atisr::ramp::check "driver input" $first
        if {![string is double -strict $taper_max] || $taper_max <= 1} {
            error "atisr: driver_taper = $taper_max must be greater than 1"
        }
        set ratio [expr {double($load) / $first}]
        set count [expr {$ratio <= $taper_max ? 1 : int(ceil(log($ratio) / log($taper_max) - 1e-9))}]
        set taper [expr {$ratio ** (1.0 / $count)}]
        set units {}
        for {set stage 0} {$stage < $count} {incr stage} {
            lappend units [expr {max(1, round($taper ** $stage))}]
        }
        return $units
    }

    proc phase_sizes {design tech switch} {
        set process [dict get $tech opamp]
        set cgg [dict get $process cgg_f_per_um2]
        set first [unit_gate_farads $design $process]
        set taper [dict get $design driver_taper]
        set stages [dict get $design delay_stages]
        if {$stages != round($stages) || round($stages) % 2 != 1} {
            error "atisr: delay_stages = $stages must be an odd whole number, so that each phase holds the other's NAND gate low"
        }
        set l [dict get $switch l]
        set result [dict create logic_unit [dict get $design logic_unit] delay_stages [expr {round($stages)}]]
        foreach type {n p} {
            set load [expr {[dict get $switch w$type] * $l * [dict get $cgg ${type}fet_01v8]}]
            dict set result driver_$type [driver_stages $load $first $taper]
        }
        return $result
    }
}
