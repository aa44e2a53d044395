namespace eval atisr::emit {

    # INSTANCES
    # Fingers and unit devices are repeated instances, never m=.
    proc kit_lines {prefix count drain gate source body group} {
        variable design
        set lines {}
        set model sky130_fd_pr__[dict get $group device]
        set junctions [junctions $design [dict get $group w]]
        for {set index 1} {$index <= $count} {incr index} {
            lappend lines [format "X%s%d %s %s %s %s %s w=%s l=%s %s" $prefix $index \
                $drain $gate $source $body $model [dict get $group w] [dict get $group l] $junctions]
        }
        return $lines
    }

    proc subckt {name ports lines} {
        return [join [list ".subckt $name $ports" {*}$lines ".ends $name"] \n]
    }

    # OP-AMP SCHEMATIC
    proc opamp_text {given sizes} {
        variable design $given
        set devices [dict get $sizes opamp devices]
        set counts [dict get $devices counts]
        dict with devices {}
        set blocks {}

        # BIAS
        # iref sinks into the diode, and every source below is a whole unit.
        set lines [list "* iref diode and the units it sets"]
        lappend lines {*}[kit_lines N 1 iref iref vss vss $unit_n]
        lappend lines {*}[kit_lines T [dict get $counts tail] tail iref vss vss $unit_n]
        lappend lines {*}[kit_lines B [dict get $counts bottom] bottom iref vss vss $unit_n]
        lappend lines {*}[kit_lines S [dict get $counts sink] sink iref vss vss $unit_n]
        lappend lines {*}[kit_lines R [dict get $counts reference] reference iref vss vss $unit_n]
        lappend lines "* pfet reference and its sources"
        lappend lines {*}[kit_lines P 1 reference reference vdd vdd $unit_p]
        lappend lines {*}[kit_lines U [dict get $counts top] top reference vdd vdd $top]
        lappend lines {*}[kit_lines V [dict get $counts source] source reference vdd vdd $unit_p]
        lappend blocks [subckt opamp_bias "iref tail top bottom sink source vdd vss" $lines]

        # CASCODE
        # The gates sit at the non-inverting input, which the integrator holds
        # at vcm, so the pair keeps its vds at every corner.
        set count [dict get $cascode fingers]
        set lines [kit_lines A $count drain_a gate source_a vss $cascode]
        lappend lines {*}[kit_lines B $count drain_b gate source_b vss $cascode]
        lappend blocks [subckt opamp_cascode "source_a source_b drain_a drain_b gate vss" $lines]

        # MIRROR
        set count [dict get $mirror fingers]
        set lines [kit_lines A $count diode diode vdd vdd $mirror]
        lappend lines {*}[kit_lines B $count out diode vdd vdd $mirror]
        lappend blocks [subckt opamp_mirror "diode out vdd" $lines]

        # CLASS-AB CONTROL
        set lines [list "* floating pair"]
        lappend lines {*}[kit_lines FP [dict get $counts floating] ngate bias_p pgate vdd $float_p]
        lappend lines {*}[kit_lines FN [dict get $counts floating] pgate bias_n ngate vss $float_n]
        lappend lines "* stacks that set the quiescent current"
        set stack [dict get $counts stack]
        lappend lines {*}[kit_lines RP $stack stack_p stack_p vdd vdd $driver_p_replica]
        lappend lines {*}[kit_lines QP $stack bias_p bias_p stack_p vdd $float_p]
        lappend lines {*}[kit_lines QN $stack bias_n bias_n stack_n vss $float_n]
        lappend lines {*}[kit_lines RN $stack stack_n stack_n vss vss $driver_n_replica]
        lappend blocks [subckt opamp_class_ab "pgate ngate bias_p bias_n vdd vss" $lines]

        # OUTPUT STAGE
        set lines [kit_lines P [dict get $driver_p fingers] out pgate vdd vdd $driver_p]
        lappend lines {*}[kit_lines N [dict get $driver_n fingers] out ngate vss vss $driver_n]
        lappend blocks [subckt opamp_output "pgate ngate out vdd vss" $lines]

        # TOP
        # The first stage's output is the inp side of the mirror, so inn
        # rising lowers out.
        set lines {
            xbias iref tail pgate ngate bias_p bias_n vdd vss opamp_bias
            xpair inp inn pair_a pair_b tail vss pair
            xcascode pair_a pair_b pgate diode inp vss opamp_cascode
            xmirror diode pgate vdd opamp_mirror
            xcontrol pgate ngate bias_p bias_n vdd vss opamp_class_ab
            xoutput pgate ngate out vdd vss opamp_output
        }
        set lines [lmap line [split [string trim $lines] \n] {string trim $line}]
        lappend lines "* nulling resistor and Cc"
        lappend lines {*}[string_lines rz pgate cc_top [dict get $nulling segments] \
            [dict get $nulling strings] res_null vss]
        for {set index 1} {$index <= $cc_units} {incr index} {
            lappend lines "xcc$index cc_top out mim_unit"
        }
        lappend blocks [subckt opamp "inp inn out iref vdd vss" $lines]
        return "[join $blocks \n\n]\n"
    }
}
