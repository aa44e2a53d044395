namespace eval sw2r_tau {

    # diffusion is the drawn source and drain length (um) of a switch
    # finger, as in the integrator decks.
    variable defaults {
        samples 40 step 10e-3 finger 10.0 diffusion 0.29 switches 1
    }

    variable ends {
        R1in {vin x1} R1fb {vout x1} R2in {vin x2} R2fb {vout x2}
    }

    proc number {value} {
        return [format %.9g $value]
    }

    proc whole {value} {
        return [expr {abs($value - round($value)) < 1e-6}]
    }

    # Returns the deck that draws the kit's mismatch samples times at a
    # corner {process vdd temp res cap} and prints the feedback conductance
    # of each resistor set with its switch closed. vin and both virtual
    # grounds sit at vcm and vout step volts above it. With switches 0 the
    # switches are 0 V sources, which leaves the resistors alone.
    proc deck {sizes corner {options {}}} {
        variable defaults
        variable ends
        global env
        set options [dict merge $defaults $options]
        dict with options {}
        if {![info exists env(PDK_ROOT)]} {
            error "sw2r_tau: PDK_ROOT must name the folder that holds sky130A"
        }
        if {![string is integer -strict $samples] || $samples < 2} {
            error "sw2r_tau: a run needs two samples or more, not \"$samples\""
        }
        if {$switches ni {0 1}} {
            error "sw2r_tau: switches must be 0 or 1, not \"$switches\""
        }
        set vdd [dict get $corner vdd]
        set vcm [expr {$vdd / 2}]

        set with [expr {$switches ? "with switches" : "with switches shorted"}]
        set lines [list [format "Tau ratio mismatch of the Switched-2R resistor sets, %s, at %s %s V %s C, res %s, cap %s" \
            $with [dict get $corner process] $vdd [dict get $corner temp] [dict get $corner res] [dict get $corner cap]]]
        lappend lines "* written by sw2r_tau::deck" [atisr::ngspice::kit_library $env(PDK_ROOT) $corner 1] \
            ".temp [dict get $corner temp]"

        lappend lines "" "* SUPPLIES" \
            "vdd vdd 0 [number $vdd]" \
            "vcm vcm 0 [number $vcm]" \
            "vin vin vcm 0" \
            "vout vout vcm [number $step]" \
            "vg1 vg1 vcm 0" \
            "vg2 vg2 vcm 0"

        lappend lines "" "* RESISTORS"
        dict for {name pins} $ends {
            lassign $pins from to
            lappend lines {*}[atisr::emit::string_lines [string tolower $name] $from $to \
                [dict get $sizes resistors $name series] [dict get $sizes resistors $name parallel] \
                "sky130_fd_pr__res_xhigh_po_5p73 l=[dict get $sizes segment length]"]
        }

        lappend lines "" "* SWITCHES"
        set length [dict get $sizes switch l]
        set area [number [expr {$diffusion * $finger}]]
        set perimeter [number [expr {2 * ($finger + $diffusion)}]]
        foreach set {1 2} {
            if {!$switches} {
                lappend lines "vs$set x$set vg$set 0"
                continue
            }
            foreach type {n p} gate {vdd 0} body {0 vdd} {
                set width [dict get $sizes switch w$type]
                set fingers [expr {$width / $finger}]
                if {![whole $fingers] || round($fingers) < 1} {
                    error "sw2r_tau: w$type = $width um is not a whole number of $finger um fingers"
                }
                for {set index 1} {$index <= round($fingers)} {incr index} {
                    lappend lines "xs$set${type}_$index x$set $gate vg$set $body sky130_fd_pr__${type}fet_01v8 w=$finger l=$length ad=$area as=$area pd=$perimeter ps=$perimeter"
                }
            }
        }

        # The kit draws its AGAUSS terms when the netlist is parsed, so
        # setseed and reset before every op give each sample its own,
        # repeatable draw. echo keeps six digits, which resolves the ratio
        # to about 1e-6, far below its sigma.
        lappend lines "" ".control" "set num_threads=1" \
            "let sample = 1" \
            "while sample <= $samples" \
            "  setseed \$&sample" \
            "  reset" \
            "  op" \
            "  let g1 = i(vg1) / [number $step]" \
            "  let g2 = i(vg2) / [number $step]" \
            "  echo \"sample \$&sample g1 = \$&g1 g2 = \$&g2\"" \
            "  let sample = sample + 1" \
            "end" \
            "quit" ".endc" ".end"
        return "[join $lines \n]\n"
    }

    # Returns the {g1 g2} pairs of a log. Every sample from 1 to count must
    # appear once and in order, with both conductances above 0.
    proc samples {log {count 40}} {
        set pairs {}
        foreach line [split $log \n] {
            set line [string trim $line]
            if {[regexp -nocase {^error|^fatal|aborted} $line]} {
                error "sw2r_tau: ngspice reports: $line"
            }
            if {![string match sample* $line]} {
                continue
            }
            if {![regexp {^sample (\d+) g1 = (\S+) g2 = (\S+)$} $line -> sample g1 g2]
                    || ![atisr::ramp::finite $g1] || ![atisr::ramp::finite $g2]} {
                error "sw2r_tau: cannot read \"$line\""
            }
            set expected [expr {[llength $pairs] + 1}]
            if {$sample != $expected} {
                error "sw2r_tau: sample $sample where sample $expected was due"
            }
            if {$g1 <= 0 || $g2 <= 0} {
                error "sw2r_tau: sample $sample has g1 = $g1 and g2 = $g2"
            }
            lappend pairs [list $g1 $g2]
        }
        if {[llength $pairs] != $count} {
            error "sw2r_tau: the log holds [llength $pairs] samples of $count"
        }
        return $pairs
    }

    # Sigma over mean of g2/g1 (tau1/tau2), with the sample sigma.
    proc ratio_sigma {log {count 40}} {
        if {![string is integer -strict $count] || $count < 2} {
            error "sw2r_tau: a sigma needs two samples or more, not \"$count\""
        }
        set ratios [lmap pair [samples $log $count] {
            expr {[lindex $pair 1] / [lindex $pair 0]}
        }]
        set mean [expr {[tcl::mathop::+ {*}$ratios] / double($count)}]
        set sum 0.0
        foreach ratio $ratios {
            set sum [expr {$sum + ($ratio - $mean) ** 2}]
        }
        return [expr {sqrt($sum / ($count - 1)) / $mean}]
    }
}
