namespace eval sw2r_twotone {

    proc library {corner} {
        global env
        if {![info exists env(PDK_ROOT)]} {
            error "sw2r_twotone: PDK_ROOT must name the folder that holds sky130A"
        }
        return [atisr::ngspice::kit_library $env(PDK_ROOT) $corner]
    }

    # Returns the deck of the two tones of the design at its middle duty
    # cycle and at one of its corners, with the ideal op-amp, for the sizes
    # that atisr size writes.
    #
    # The 5 and 6 MHz tones beat once a microsecond, and the largest slope
    # lies at one of the two crests nearest the point where both rise
    # together (77 ns before it at tt and 103 ns after it at slow). The
    # tones are shifted to rise together at 300 ns, so the window runs
    # 150 ns either side of that instead of a whole beat after the settle.
    proc deck {sizes design name {options {}}} {
        set corner [dict get $design corners $name]
        set tones [lassign [dict get $design tones_hz] first]
        set settings [dict create corner $name library [library $corner] \
            vdd [dict get $corner vdd] temp [dict get $corner temp] \
            tones $tones amplitude [dict get $design tone_volts] \
            load_ohms [dict get $design load_ohms] load_farads [dict get $design load_farads] \
            settle 150e-9 window 300e-9 peak 300e-9 measure peaks method gear]
        return [sw2r_fc::deck $sizes [dict get $design duty_middle] $first \
            [dict get $design gap_s $name] [dict merge $settings $options]]
    }

    # The slope and current that a deck's log prints. Each must be above 0
    # and finite, because ngspice gives 0 for a measure over no points and
    # Tcl takes nan and inf for numbers.
    proc figures {log} {
        set figures [atisr::ngspice::figures $log {slope current}]
        dict for {name value} $figures {
            if {!($value > 0 && $value < Inf)} {
                error "sw2r_twotone: the deck printed a $name of $value"
            }
        }
        return $figures
    }
}
