namespace eval sw2r_twotone {

    proc library {corner} {
        global env
        if {![info exists env(PDK_ROOT)]} {
            error "sw2r_twotone: PDK_ROOT must name the folder that holds sky130A"
        }
        return [atisr::deck::kit_library $env(PDK_ROOT) $corner]
    }

    # Returns the deck of the two tones of the design at its middle duty
    # cycle and at one of its corners, with the ideal op-amp, for the sizes
    # that atisr size writes.
    proc deck {sizes design name {options {}}} {
        set corner [dict get $design corners $name]
        set tones [lassign [dict get $design tones_hz] first]
        set settings [dict create corner $name library [library $corner] \
            vdd [dict get $corner vdd] temp [dict get $corner temp] \
            tones $tones amplitude [dict get $design tone_volts] \
            load_ohms [dict get $design load_ohms] load_farads [dict get $design load_farads] \
            window 1e-6 measure peaks method gear]
        return [sw2r_fc::deck $sizes [dict get $design duty_middle] $first \
            [dict get $design gap_s $name] [dict merge $settings $options]]
    }

    # The slope and current that a deck's log prints. Each must be above 0
    # and finite, because ngspice gives 0 for a measure over no points and
    # Tcl takes nan and inf for numbers.
    proc figures {log} {
        set figures [atisr::deck::figures $log {slope current}]
        dict for {name value} $figures {
            if {!($value > 0 && $value < Inf)} {
                error "sw2r_twotone: the deck printed a $name of $value"
            }
        }
        return $figures
    }
}
