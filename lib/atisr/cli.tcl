namespace eval atisr::cli {

    # USAGE
    variable usage {
        slopes {
  atisr slopes -m M -T T -C C -R0 R0 -R1 R1 -R2 R2 [-k K] [-G G]
  atisr slopes --sweep m -T T -C C -R0 R0 -R1 R1 -R2 R2 [-k K] [-G G]
  atisr slopes --sweep T -m M -C C -R0 R0 -R1 R1 -R2 R2 [-k K] [-G G]}
        table1 {
  atisr table1}
        deck {
  atisr deck table1 DIR
  atisr deck run DIR}
        size {
  atisr size DESIGN [-o SIZES]}
        emit {
  atisr emit DESIGN [-o DIR]}
        bench {
  atisr bench tuning DIR}
    }

    proc usage {{command {}}} {
        variable usage
        if {$command eq ""} {
            set text "usage:[join [dict values $usage] {}]\n  atisr \[CMD\] --help\n  atisr --version"
        } else {
            set text "usage:[dict get $usage $command]"
        }
        if {$command in {{} slopes}} {
            append text "\nValues take SPICE suffixes (10n, 3p, 2.5k, 1meg)."
        }
        return $text
    }

    proc number {name text} {
        set suffixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
        if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+))(e[-+]?[0-9]+)?(meg|[fpnumkgt])?$} \
                $text -> digits exponent suffix]} {
            error "atisr: $name \"$text\" is not a number"
        }
        set value [expr {double("$digits$exponent")}]
        if {$suffix ne ""} {
            set value [expr {$value * [dict get $suffixes [string tolower $suffix]]}]
        }
        # 1e400 reads as inf and 1e-400 as 0, so both are caught here with
        # the text as given.
        if {![atisr::ramp::finite $value] || ($digits != 0 && abs($value) < 1e-300)} {
            error "atisr: $name \"$text\" is out of range"
        }
        return $value
    }

    proc options {arguments required known} {
        set values [dict create]
        set sweep ""
        while {[llength $arguments] > 0} {
            set arguments [lassign $arguments flag]
            if {[llength $arguments] == 0} {
                error "atisr: $flag has no value"
            }
            set arguments [lassign $arguments text]
            if {$flag eq "--sweep"} {
                if {$text ni {m T}} {
                    error "atisr: --sweep takes m or T, not $text"
                }
                set sweep $text
                continue
            }
            set name [string range $flag 1 end]
            if {[string index $flag 0] ne "-" || $name ni $known} {
                error "atisr: unknown option $flag"
            }
            dict set values $name [number $name $text]
        }
        if {$sweep ne ""} {
            set required [lsearch -all -inline -not -exact $required $sweep]
            if {[dict exists $values $sweep]} {
                error "atisr: -$sweep is swept and cannot also be given"
            }
        }
        foreach name $required {
            if {![dict exists $values $name]} {
                error "atisr: -$name is missing"
            }
        }
        return [list $values $sweep]
    }

    proc slopes_at {values} {
        dict with values {}
        set one [atisr::ramp::one_r $m $T $C $R0 $k $G]
        set two [atisr::ramp::two_r $m $T $C $R1 $R2 $k $G]
        return [dict merge $one [dict remove $two R]]
    }

    # SLOPES
    proc slopes {arguments} {
        lassign [options $arguments {m T C R0 R1 R2} {m T C R0 R1 R2 k G}] values sweep
        set values [dict merge {k 1.0 G 1.0} $values]
        set k [dict get $values k]
        if {$k == 0} {
            error "atisr: k must not be zero"
        }

        if {$sweep eq ""} {
            set result [slopes_at $values]
            puts [format "m = %g, T = %g ns, C = %g pF, R0 = %g, R1 = %g, R2 = %g ohm, k = %g V/s, G = %g" \
                [dict get $values m] [expr {[dict get $values T] * 1e9}] \
                [expr {[dict get $values C] * 1e12}] [dict get $values R0] \
                [dict get $values R1] [dict get $values R2] $k [dict get $values G]]
            puts ""
            puts [format "%-18s %12s" quantity value]
            # The offsets scale with G k and G has no unit, so over k they
            # are times.
            foreach {name key scale unit} {
                a a 1e9 ns  b b 1e9 ns  c c 1e9 ns
                S-1R s1r 1 {}  {S-2R low-R} s2r_low 1 {}  {S-2R high-R} s2r_high 1 {}
            } {
                set value [expr {[dict get $result $key] / $k * $scale}]
                set label "$name / k"
                if {$unit ne ""} {
                    append label " ($unit)"
                }
                puts [format "%-18s %12.4f" $label $value]
            }
            return
        }

        if {$sweep eq "m"} {
            set points {}
            for {set step 1} {$step <= 19} {incr step} {
                lappend points [expr {$step * 0.05}]
            }
            puts [format "%-8s %10s %12s %12s" m S-1R S-2R_low S-2R_high]
        } else {
            set points {}
            for {set step 1} {$step <= 40} {incr step} {
                lappend points [expr {$step * 1e-9}]
            }
            puts [format "%-8s %10s %12s %12s" T_ns S-1R S-2R_low S-2R_high]
        }
        foreach point $points {
            set result [slopes_at [dict replace $values $sweep $point]]
            set shown [expr {$sweep eq "T" ? $point * 1e9 : $point}]
            puts [format "%-8.4g %10.4f %12.4f %12.4f" $shown \
                [expr {[dict get $result s1r] / $k}] \
                [expr {[dict get $result s2r_low] / $k}] \
                [expr {[dict get $result s2r_high] / $k}]]
        }
    }

    # TABLE I
    # Decay factors at four decimals reproduce the paper's math column.
    proc table1 {arguments} {
        if {[llength $arguments] > 0} {
            error "atisr: table1 takes no arguments"
        }
        set duty $atisr::ramp::table1_duty
        set table $atisr::ramp::table1
        dict with table {
            puts [format "Table I conditions: C = %g pF, R0 = %g kohm, R1 = %g kohm, R2 = %g kohm, T = %g ns, k = %g" \
                [expr {$C * 1e12}] [expr {$R0 / 1e3}] [expr {$R1 / 1e3}] [expr {$R2 / 1e3}] \
                [expr {$T * 1e9}] $k]
        }
        puts "m = [join $duty {, }] for both integrators (the header's 0.43 and 0.56 do not fit the 1R column)"
        puts ""
        foreach {title digits} {{exact} {} {decay factors at four decimals} 4} {
            puts "math column, $title"
            puts [format "%-12s %8s %8s %8s" slope {*}$duty]
            set rows {s1r S-1R s2r_low {S-2R low-R} s2r_high {S-2R high-R}}
            foreach {key name} $rows {
                set line [format "%-12s" $name]
                foreach m $duty {
                    set value [dict get [atisr::ramp::table1 $m $digits] $key]
                    append line [format " %8.[expr {$digits eq {} ? 4 : 3}]f" $value]
                }
                puts $line
            }
            puts ""
        }
    }

    # IDEAL-SWITCH DECKS
    proc cores {} {
        if {[catch {exec nproc} count] || ![string is integer -strict $count]} {
            return 2
        }
        return $count
    }

    proc deck {arguments} {
        lassign $arguments action folder
        if {[llength $arguments] != 2 || $action ni {table1 run}} {
            error "atisr: deck takes table1 DIR or run DIR"
        }
        if {$action eq "table1"} {
            foreach path [atisr::deck::table1 $folder] {
                puts $path
            }
            return
        }

        set decks [lsort [glob -nocomplain -directory $folder *.sp]]
        if {[llength $decks] == 0} {
            error "atisr: no decks in $folder"
        }
        set engines [dict create]
        foreach deck $decks {
            set name [file rootname [file tail $deck]]
            dict set engines $deck [atisr::deck::engine $name]
        }
        set logs [atisr::ngspice::run $decks [cores]]
        set tolerance $atisr::deck::tolerance
        set off {}
        puts [format "%-8s %-10s %10s %10s %9s" deck figure deck engine "diff (%)"]
        dict for {deck engine} $engines {
            set name [file rootname [file tail $deck]]
            set figures [atisr::ngspice::figures [dict get $logs $deck] [dict keys $engine]]
            dict for {figure value} $engine {
                set measured [dict get $figures $figure]
                set difference [expr {100 * ($measured / $value - 1)}]
                puts [format "%-8s %-10s %10.4f %10.4f %9.3f" $name $figure $measured $value $difference]
            }
            foreach {figure measured value} [atisr::deck::compare $figures $engine $tolerance] {
                lappend off [format "%s %s (%+.3f %%)" $name $figure [expr {100 * ($measured / $value - 1)}]]
            }
        }
        if {[llength $off] > 0} {
            error [format "atisr: past %g %% of the engine: %s" [expr {100 * $tolerance}] [join $off {, }]]
        }
    }

    # One design file and an optional -o
    proc design_and_output {command arguments output} {
        set rest {}
        while {[llength $arguments] > 0} {
            set arguments [lassign $arguments word]
            if {$word eq "-o"} {
                if {[llength $arguments] == 0} {
                    error "atisr: -o has no value"
                }
                set arguments [lassign $arguments output]
            } elseif {[string index $word 0] eq "-"} {
                error "atisr: unknown option $word"
            } else {
                lappend rest $word
            }
        }
        if {[llength $rest] != 1} {
            error "atisr: $command takes one design file"
        }
        return [list [lindex $rest 0] $output]
    }

    # SIZING
    # Everything is read and sized before anything is written, so a bad
    # input leaves no file behind.
    proc size {arguments} {
        lassign [design_and_output size $arguments ""] path output
        set design [atisr::size::load_design $path]
        set tech [atisr::size::load_tech $atisr::size::root [dict get $design kit]]
        set result [atisr::size::run $design $tech]
        if {$output eq ""} {
            set output [file join build [dict get $design name] sizes.tcl]
        }
        puts [atisr::size::text $result $design]
        atisr::size::write $result $output $path
        puts "\nwrote $output"
    }

    # VIEWS FROM THE SIZES
    proc emit {arguments} {
        lassign [design_and_output emit $arguments build] path folder
        foreach written [atisr::emit::run $path $folder] {
            puts "wrote $written"
        }
    }

    proc bench {arguments} {
        if {[llength $arguments] != 2 || [lindex $arguments 0] ne "tuning"} {
            error "atisr: bench takes tuning DIR"
        }
        puts [atisr::runner::tuning [lindex $arguments 1]]
    }

    proc main {arguments} {
        variable usage
        set arguments [lassign $arguments command]
        if {[dict exists $usage $command]
                && ([lsearch -exact $arguments --help] >= 0 || [lsearch -exact $arguments -h] >= 0)} {
            puts [usage $command]
            return 0
        }
        if {[catch {
            switch -- $command {
                slopes {slopes $arguments}
                table1 {table1 $arguments}
                deck {deck $arguments}
                size {size $arguments}
                emit {emit $arguments}
                bench {bench $arguments}
                help - -h - --help {puts [usage]}
                --version {puts "atisr [package present atisr]"}
                default {error "atisr: unknown command \"$command\"\n[usage]"}
            }
        } message]} {
            puts stderr $message
            return 1
        }
        return 0
    }
}
