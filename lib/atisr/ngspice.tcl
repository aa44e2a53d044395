namespace eval atisr::ngspice {

    # KIT MODELS AT A CORNER
    # The kit's ss and ff sections pair the fets with nominal passives, so
    # the model lines are built from the continuous files, in the order of
    # the kit's sections, with the corner's own res and cap files.
    proc kit_library {pdk corner {mismatch 0}} {
        set kit [file join $pdk sky130A libs.tech combined]
        set fets [dict get $corner process]
        set resistors [dict get $corner res]
        set capacitors [dict get $corner cap]
        if {$fets ni {tt ss ff sf fs} || $resistors ni {nom low high} || $capacitors ni {nom low high}} {
            error "atisr: no kit models for corner $fets, res $resistors, cap $capacitors"
        }
        set rescap [string map {nom typical} "res_${resistors}__cap_${capacitors}"]
        set lines {}
        if {$mismatch ni {0 1}} {
            error "atisr: mismatch must be 0 or 1, not $mismatch"
        }
        foreach setting [list MC_MM_SWITCH=$mismatch MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1] {
            lappend lines ".param $setting"
        }
        foreach file [list \
                continuous/parameters_fet_$fets.spice \
                continuous/parameters_res_$resistors.spice \
                continuous/parameters_cap_$capacitors.spice \
                continuous/models_global.spice \
                continuous/models_fet.spice \
                continuous/models_bjt.spice \
                continuous/models_diodes.spice \
                continuous/models_resistors.spice \
                continuous/models_capacitors.spice \
                corners/$fets.spice \
                corners/$fets/specialized_cells.spice \
                rescap/$rescap.spice \
                rescap/${rescap}__lin.spice] {
            lappend lines ".include \"[file join $kit $file]\""
        }
        return [join $lines \n]
    }

    # PARALLEL RUNS
    # A deck whose ngspice exits non-zero fails the whole run. With a
    # label, a line a deck reports how many have ended.
    proc run {decks {jobs 2} {label {}}} {
        variable pending $decks
        variable running 0
        variable logs [dict create]
        variable failures {}
        variable progress [list $label 0 [llength $decks] [clock milliseconds]]
        while {[llength $pending] > 0 || $running > 0} {
            while {$running < $jobs && [llength $pending] > 0} {
                set pending [lassign $pending deck]
                # ngspice leaves files such as bsim4v5.out in its working
                # folder, so each run starts in its deck's folder.
                set here [pwd]
                cd [file dirname [file normalize $deck]]
                try {
                    set channel [open |[list ngspice -b [file tail $deck] 2>@1] r]
                } finally {
                    cd $here
                }
                fconfigure $channel -blocking 0
                fileevent $channel readable [list [namespace current]::collect $channel $deck]
                dict set logs $deck ""
                incr running
            }
            vwait [namespace current]::running
        }
        if {[llength $failures] > 0} {
            error "atisr: ngspice failed on [join $failures {, }]"
        }
        return $logs
    }

    proc collect {channel deck} {
        variable running
        variable logs
        variable failures
        dict append logs $deck [read $channel]
        if {![eof $channel]} {
            return
        }
        fconfigure $channel -blocking 1
        if {[catch {close $channel}]} {
            lappend failures [file tail $deck]
        }
        ended
        incr running -1
    }

    proc ended {} {
        variable progress
        lassign $progress label done count started
        incr done
        lset progress 1 $done
        if {$label ne ""} {
            puts stderr [format "%s: %d of %d decks done after %.1f min" $label $done $count \
                [expr {([clock milliseconds] - $started) / 60000.0}]]
            flush stderr
        }
    }

    # READING LOGS
    # For runs whose figures are not known ahead.
    proc printed {log} {
        set figures [dict create]
        foreach line [split $log \n] {
            if {[regexp {^(\w+) = ([-+0-9.eE]+)$} $line -> name value]} {
                dict set figures $name $value
            }
        }
        return $figures
    }

    # An error line fails even when every figure was printed.
    proc figures {log expected} {
        set figures [dict create]
        foreach line [split $log \n] {
            if {[regexp -nocase {^\s*error} $line]} {
                error "atisr: the deck reports: [string trim $line]"
            }
            foreach name $expected {
                if {![regexp "^\\s*$name\\s*=" $line]} continue
                if {![regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $line -> value]
                        || ![atisr::ramp::finite $value]} {
                    error "atisr: cannot read $name from \"[string trim $line]\""
                }
                dict set figures $name $value
            }
        }
        foreach name $expected {
            if {![dict exists $figures $name]} {
                error "atisr: the deck printed no $name"
            }
        }
        return $figures
    }
}
