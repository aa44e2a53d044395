namespace eval atisr::emit {

    lappend writers atisr::emit::sw2r_schematics

    # MOS LINES
    # count repeated instances of one device, never m=.
    proc mos_lines {design prefix count drain gate source body type w l} {
        set lines {}
        for {set index 1} {$index <= $count} {incr index} {
            lappend lines [format "X%s%d %s %s %s %s sky130_fd_pr__%sfet_01v8 w=%s l=%s %s" \
                $prefix $index $drain $gate $source $body $type [number $w] [number $l] \
                [junctions $design $w]]
        }
        return $lines
    }

    # Fingers of the switch step that make up a width.
    proc fingers_of {design width what} {
        set step [dict get $design switch_step_um]
        set count [expr {$width / $step}]
        if {abs($count - round($count)) > 1e-6 || round($count) < 1} {
            error "atisr: $what of $width um is not a whole number of $step um fingers"
        }
        return [expr {int(round($count))}]
    }

    # Repeated instances of one subcircuit, all on the same nets.
    proc repeat_lines {prefix count nets cell} {
        set lines {}
        for {set index 1} {$index <= $count} {incr index} {
            lappend lines "x${prefix}_$index $nets $cell"
        }
        return $lines
    }

    proc trim_ports {sizes prefix} {
        set ports {}
        for {set bit 0} {$bit < [dict get $sizes trim bits]} {incr bit} {
            lappend ports $prefix$bit
        }
        return [join $ports]
    }

    proc sw2r_schematics {design sizes} {
        set files [dict create]
        set unit [dict get $sizes phases logic_unit]
        dict with unit {}

        # LOGIC CELLS
        set lines [list "* unit inverter"]
        lappend lines {*}[mos_lines $design N 1 y a vss vss n $wn $l]
        lappend lines {*}[mos_lines $design P 1 y a vdd vdd p $wp $l]
        dict set files cells/inv.spice "[subckt inv "a y vdd vss" $lines]\n"

        set lines [list "* two-input NAND, its nfets at twice the unit's width"]
        lappend lines {*}[mos_lines $design NA 1 y a mid vss n [expr {2 * $wn}] $l]
        lappend lines {*}[mos_lines $design NB 1 mid b vss vss n [expr {2 * $wn}] $l]
        lappend lines {*}[mos_lines $design PA 1 y a vdd vdd p $wp $l]
        lappend lines {*}[mos_lines $design PB 1 y b vdd vdd p $wp $l]
        dict set files cells/nand2.spice "[subckt nand2 "a b y vdd vss" $lines]\n"

        # PHASE GENERATOR
        # Cross-coupled NAND gates: a phase rises only once the delay chain
        # of the other says that it has fallen, which makes the gap. Each
        # switch gate has its own tapered driver, fed from the phase (a1,
        # a2) or its complement (n1, n2) as its count of stages asks, so
        # that phi is high and phib low while a set conducts.
        set stages [dict get $sizes phases delay_stages]
        if {![string is integer -strict $stages] || $stages < 1 || $stages % 2 != 1} {
            error "atisr: the sizes give $stages delay stages, which must be odd for the phases not to overlap"
        }
        set lines [list "* non-overlapping two-phase generator, $stages inverters in each delay chain"]
        lappend lines "xclkb clk clkb vdd vss inv" \
            "xnand1 clk fb2 n1 vdd vss nand2" \
            "xnand2 clkb fb1 n2 vdd vss nand2" \
            "xa1 n1 a1 vdd vss inv" \
            "xa2 n2 a2 vdd vss inv"
        foreach phase {1 2} {
            set node a$phase
            for {set stage 1} {$stage <= $stages} {incr stage} {
                set next [expr {$stage == $stages ? "fb$phase" : "d${phase}_$stage"}]
                lappend lines "xd${phase}_$stage $node $next vdd vss inv"
                set node $next
            }
        }
        foreach phase {1 2} {
            foreach type {n p} output [list phi$phase phi${phase}b] {
                set units [dict get $sizes phases driver_$type]
                set count [llength $units]
                # The p driver's output must be the complement of the n
                # driver's, so its feed takes the other parity.
                set inverting [expr {($count % 2) == ($type eq "n" ? 1 : 0)}]
                set node [expr {$inverting ? "n$phase" : "a$phase"}]
                lappend lines "* driver of $output, [join $units {, }] units"
                for {set stage 1} {$stage <= $count} {incr stage} {
                    set next [expr {$stage == $count ? $output : "${output}_$stage"}]
                    lappend lines {*}[repeat_lines ${output}_s$stage [lindex $units $stage-1] \
                        "$node $next vdd vss" inv]
                    set node $next
                }
            }
        }
        dict set files cells/phases.spice "[subckt phases "clk phi1 phi1b phi2 phi2b vdd vss" $lines]\n"

        # SWITCH
        set switch [dict get $sizes switch]
        set lines [list "* transmission gate, fingers of [number [dict get $design switch_step_um]] um"]
        lappend lines {*}[mos_lines $design N [fingers_of $design [dict get $switch wn] "the switch nfet"] \
            a on b vss n [dict get $design switch_step_um] [dict get $switch l]]
        lappend lines {*}[mos_lines $design P [fingers_of $design [dict get $switch wp] "the switch pfet"] \
            a onb b vdd p [dict get $design switch_step_um] [dict get $switch l]]
        dict set files cells/tgate.spice "[subckt tgate "a b on onb vdd vss" $lines]\n"

        # TRIM SWITCHES
        # A set bit's nfet joins its group's top plate to vg; a clear bit's
        # minimum transmission gate shorts it to out. The bit's own
        # inverter makes the complement. The trim inputs are static.
        set trim [dict get $sizes trim]
        set lines [list "* trim switches, bit 0 the smallest group"]
        for {set bit 0} {$bit < [dict get $trim bits]} {incr bit} {
            set join [lindex [dict get $trim join_wn] $bit]
            lappend lines "* bit $bit" "xinv$bit trim$bit trim${bit}_b vdd vss inv"
            lappend lines {*}[mos_lines $design J${bit}_ [fingers_of $design $join "the joining nfet of bit $bit"] \
                top$bit trim$bit vg vss n [dict get $design switch_step_um] [dict get $trim join_l]]
            lappend lines {*}[mos_lines $design S${bit}N 1 top$bit trim${bit}_b out vss n \
                [dict get $trim short_wn] [dict get $trim short_l]]
            lappend lines {*}[mos_lines $design S${bit}P 1 top$bit trim$bit out vdd p \
                [dict get $trim short_wp] [dict get $trim short_l]]
        }
        set tops [trim_ports $sizes top]
        dict set files cells/trim.spice \
            "[subckt trim "vg out $tops [trim_ports $sizes trim] vdd vss" $lines]\n"

        # MIM ARRAY
        # C's fixed units and the trim groups, all with their bottom plate
        # at out.
        set lines [list "* integrating capacitor: [dict get $trim fixed] fixed units and the trim groups"]
        lappend lines {*}[repeat_lines c [dict get $trim fixed] "vg out" mim_unit]
        for {set bit 0} {$bit < [dict get $trim bits]} {incr bit} {
            lappend lines {*}[repeat_lines c$bit [expr {[dict get $trim lsb] << $bit}] "top$bit out" mim_unit]
        }
        dict set files cells/mim_array.spice "[subckt mim_array "vg out $tops" $lines]\n"

        # RESISTOR ARRAY
        set lines [list "* R1in, R1fb, R2in and R2fb as strings of res_seg, bodies on b"]
        foreach {name from to} {R1in vin x1 R1fb vout x1 R2in vin x2 R2fb vout x2} {
            set set [dict get $sizes resistors $name]
            lappend lines {*}[string_lines [string tolower $name] $from $to \
                [dict get $set series] [dict get $set parallel] res_seg b]
        }
        dict set files cells/res_array.spice "[subckt res_array "vin vout x1 x2 b" $lines]\n"

        # INTEGRATOR
        set bits [trim_ports $sizes trim]
        set lines [list "* Switched-2R lossy integrator"]
        lappend lines "xres vin vout x1 x2 vss res_array" \
            "xs1 x1 vg phi1 phi1b vdd vss tgate" \
            "xs2 x2 vg phi2 phi2b vdd vss tgate" \
            "xphases clk phi1 phi1b phi2 phi2b vdd vss phases" \
            "xcap vg vout $tops mim_array" \
            "xtrim vg vout $tops $bits vdd vss trim" \
            "xamp vcm vg vout iref vdd vss opamp"
        dict set files cells/sw2r.spice "[subckt sw2r "vin vout vcm clk iref $bits vdd vss" $lines]\n"
        return $files
    }
}
