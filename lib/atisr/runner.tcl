namespace eval atisr::runner {

    # TUNING BENCH
    # signoff runs this once a corner with the corner's models and
    # parameters in SIGNOFF_HEADER and the cells in SIGNOFF_NETLIST, and
    # runs the corners side by side, so the case decks of the folder run
    # one after another, each in an ngspice of its own under SIGNOFF_DIR.
    # Every case must print its fc_<case>_mhz once, or nothing is printed
    # and the command fails. A line on stderr marks each case's end.
    proc tuning {folder {environment {}} {jobs 1}} {
        if {$environment eq ""} {
            set environment [array get ::env]
        }
        foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
            if {![dict exists $environment $name] || [dict get $environment $name] eq ""} {
                error "atisr: $name is not set; signoff sets it for a bench's command"
            }
        }
        foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
            if {![file readable [dict get $environment $name]]} {
                error "atisr: cannot read $name [dict get $environment $name]"
            }
        }
        set cases [lsort [glob -nocomplain -directory $folder *.sp]]
        set names [lmap path $cases {file rootname [file tail $path]}]
        foreach name {mid span_low span_high low high} {
            if {$name ni $names} {
                error "atisr: the tuning folder $folder has no $name.sp"
            }
        }

        set decks {}
        foreach path $cases name $names {
            set channel [open $path]
            set text [read $channel]
            close $channel
            set first [string first \n $text]
            set here [file join [dict get $environment SIGNOFF_DIR] $name]
            file mkdir $here
            set deck [file join $here run.sp]
            set channel [open $deck w]
            puts -nonewline $channel [string range $text 0 $first]
            puts $channel ".include \"[file normalize [dict get $environment SIGNOFF_HEADER]]\""
            puts $channel ".include \"[file normalize [dict get $environment SIGNOFF_NETLIST]]\""
            puts -nonewline $channel [string range $text $first+1 end]
            close $channel
            lappend decks $deck
        }
        # Every case's log is written before any failure is reported.
        set failed [catch {atisr::ngspice::run $decks $jobs tuning} logs]
        if {$failed} {
            set logs $atisr::ngspice::logs
        }
        set problems {}
        set figures [dict create]
        foreach deck $decks name $names {
            set log [expr {[dict exists $logs $deck] ? [dict get $logs $deck] : ""}]
            set channel [open [file rootname $deck].log w]
            puts -nonewline $channel $log
            close $channel
            if {[catch {case_figure $name $log} value]} {
                lappend problems "$value (see [file rootname $deck].log)"
            } else {
                dict set figures $name $value
            }
        }
        if {$failed && [llength $problems] == 0} {
            error "atisr: ngspice failed on a case of the tuning bench: $logs"
        }
        if {[llength $problems] > 0} {
            error "atisr: [join $problems {; }]"
        }
        set lines {}
        foreach name $names {
            lappend lines "fc_${name}_mhz = [format %.9g [dict get $figures $name]]"
        }
        lappend lines "span = [format %.9g [expr {[dict get $figures span_high] / [dict get $figures span_low]}]]"
        return [join $lines \n]
    }

    proc case_figure {name log} {
        set figure fc_${name}_mhz
        if {[string trim $log] eq ""} {
            error "the $name case left no output"
        }
        # ngspice only warns of a nodeset on a net that does not exist
        if {[regexp -line {^.*Nodeset on non-existent node.*$} $log line]} {
            error "the $name case starts from a nodeset on a missing net: [string trim $line]"
        }
        if {[llength [regexp -all -inline -line "^\\s*$figure\\s*=" $log]] > 1} {
            error "the $name case printed $figure more than once"
        }
        if {[catch {atisr::ngspice::figures $log $figure} found]} {
            error "the $name case failed: [regsub {^atisr: } $found {}]"
        }
        set value [dict get $found $figure]
        if {$value <= 0} {
            error "the $name case printed $figure = $value"
        }
        return $value
    }
}
