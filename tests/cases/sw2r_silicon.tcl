# Decks of the silicon-column check (design review R14): switched
# transients of the integrator with kit switches, the trim drawn at its
# code and an ideal op-amp, at the two ends that the reach rows hold.
# studies/silicon/run.tcl runs them and writes studies/silicon/record.tcl,
# and tests/silicon.test writes the same decks again to find out whether
# that record still belongs to them. Needs sw2r_fc.tcl and sw2r_twotone.tcl.
package require md5

namespace eval sw2r_silicon {
    # Input frequency and DFT window of the two decks of a point.
    variable windows {2e6 1e-6 20e6 2e-7}

    # The highest-fc corner at its lowest cutoff (every bit set, m = 0.2)
    # and the lowest-fc corner at its highest (no bit set, m = 0.8).
    proc points {sizes} {
        return [dict create \
            fast [dict create code [atisr::trim::last [dict get $sizes trim]] m 0.2] \
            cold_high_rc [dict create code 0 m 0.8]]
    }

    # The kit's own body temperature factor at each point's corner.
    proc factors {pdk design points} {
        set factors [dict create]
        dict for {name point} $points {
            dict set factors $name [sw2r_fc::body_factor $pdk [dict get $design corners $name]]
        }
        return $factors
    }

    # The deck texts, keyed by point, model and input frequency. The
    # ngspice deck draws the sized lengths, and the silicon deck scales
    # every body by the kit's temperature factor.
    #
    # At the fast corner vout carries over 100 mV of clock ripple against a
    # few mV of signal at 20 MHz. At the default 1 ns step and reltol 1e-4
    # the gain of one 20 MHz period scatters by about 0.5 % and lies about
    # 1 % high, which the halves of a window cannot hold to 0.2 %. At 0.1 ns
    # and 1e-5 the periods agree within 0.05 %. At 2 MHz, 1 ns and 1e-4 the
    # halves of the fast silicon deck differ by 0.7 %.
    proc decks {sizes design points factors} {
        variable windows
        set decks [dict create]
        dict for {frequency window} $windows {
            dict for {name point} $points {
                set corner [dict get $design corners $name]
                set options [dict create corner $name library [sw2r_twotone::library $corner] \
                    vdd [dict get $corner vdd] temp [dict get $corner temp] \
                    window $window max_step 0.1e-9 tstep 1e-9 reltol 1e-5 trim [dict get $point code]]
                foreach model {ngspice silicon} {
                    dict set options body_factor [expr {$model eq "silicon" ? [dict get $factors $name] : ""}]
                    dict set decks $name $model $frequency [sw2r_fc::deck $sizes [dict get $point m] \
                        $frequency [dict get $design gap_s $name] $options]
                }
            }
        }
        return $decks
    }

    # MD5 of a deck text with the kit's folder written as PDK_ROOT, so that
    # a record made with the kit elsewhere still matches.
    proc digest {text pdk} {
        return [string tolower [md5::md5 -hex [string map [list $pdk PDK_ROOT] $text]]]
    }

    # The lines of a log that atisr::ngspice::figures reads: every
    # "name = value" line and every error line.
    proc printed {log} {
        set lines {}
        foreach line [split $log \n] {
            if {[regexp {^\s*\w+\s*=} $line] || [regexp -nocase {^\s*error} $line]} {
                lappend lines [string trim $line]
            }
        }
        return [join $lines \n]
    }
}
