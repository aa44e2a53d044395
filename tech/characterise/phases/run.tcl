set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
lappend auto_path [file join $root lib]
package require atisr
source [file join $here decks.tcl]
set started [clock milliseconds]

# OPTIONS
set usage "usage: tclsh tech/characterise/phases/run.tcl \[-jobs N\] \[-stages \"1 3 5\"\] \[-reference\]"
set jobs 3
set counts {}
set reference 0
set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments flag]
    switch -- $flag {
        -reference {
            set reference 1
        }
        -jobs - -stages {
            if {[llength $arguments] == 0} {
                puts stderr $usage
                exit 2
            }
            set arguments [lassign $arguments value]
            if {$flag eq "-jobs"} {
                set jobs $value
            } else {
                set counts $value
            }
        }
        default {
            puts stderr $usage
            exit 2
        }
    }
}
if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 4} {
    puts stderr "phases: -jobs takes 1 to 4, not $jobs"
    exit 2
}
foreach count $counts {
    if {![string is integer -strict $count] || $count < 1 || $count % 2 != 1} {
        puts stderr "phases: a delay chain must be an odd number of inverters, not $count"
        exit 2
    }
}

# SETTINGS
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set folder [expr {[info exists env(ATISR_PHASES_RUNS)] ? $env(ATISR_PHASES_RUNS) : "/tmp/phases_runs"}]
set design_path [file join $root designs sw2r.tcl]
set design [atisr::size::load_design $design_path]
set conditions [atisr::size::conditions $design]
set corners [dict get $design corners]
set clock_hz [dict get $design clock_hz]
set period [expr {1.0 / $clock_hz}]
set own [dict get $design delay_stages]
if {[llength $counts] == 0} {
    set counts [list $own]
}
set counts [lsort -integer -unique $counts]

# EMITTED CELLS
# The design's own chain is read from the build, which must be current.
# Any other chain is sized and emitted from a copy of the design.
set build [file join $root build]
set sizes [atisr::emit::load_sizes [file join $build sw2r sizes.tcl] $design $design_path]
set built [phases::stages_of [file join $build cells]]
if {$built != $own || [dict get $sizes phases delay_stages] != $own} {
    puts stderr "phases: build/cells has $built inverters in each delay chain and the design asks for $own; run atisr size and atisr emit again"
    exit 1
}

proc emitted {count} {
    global root build own folder design_path
    if {$count == $own} {
        return [file join $build cells]
    }
    set place [file join $folder stages$count]
    file mkdir $place
    set channel [open $design_path]
    set text [read $channel]
    close $channel
    if {[regsub -all -line {^(dict set design delay_stages\s+)\S+} $text "\\1$count" text] != 1} {
        error "phases: the design file does not set delay_stages on one line"
    }
    set copy [file join $place sw2r.tcl]
    set channel [open $copy w]
    puts -nonewline $channel $text
    close $channel
    set atisr [file join $root bin atisr]
    exec tclsh $atisr size $copy -o [file join $place sw2r sizes.tcl] 2>@1
    exec tclsh $atisr emit $copy -o $place 2>@1
    return [file join $place cells]
}

proc write_deck {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# DECKS
set runs {}
foreach count $counts {
    set cells [emitted $count]
    if {[phases::stages_of $cells] != $count} {
        error "phases: $cells does not hold a chain of $count"
    }
    set duties [dict create]
    dict for {name corner} $conditions {
        dict set duties [list $name 0.5] $corner
    }
    foreach m {0.2 0.8} {
        dict set duties [list tt $m] [dict get $conditions tt]
    }
    dict for {key corner} $duties {
        lassign $key name m
        set path [file join $folder stages$count gap_${name}_m[expr {round(100 * $m)}].cir]
        write_deck $path [phases::gap_deck $pdk $corner $cells $clock_hz $m]
        dict set runs $path [list gap $count $name $m]
    }
}
if {$reference && $own in $counts} {
    set path [file join $folder stages$own reference_tt_m50.cir]
    write_deck $path [phases::gap_deck $pdk [dict get $conditions tt] [file join $build cells] \
        $clock_hz 0.5 $phases::reference]
    dict set runs $path [list reference $own tt 0.5]
}
dict for {name corner} $corners {
    foreach state {open closed held} {
        set path [file join $folder vg_${name}_$state.cir]
        write_deck $path [phases::vg_deck $pdk $corner [file join $build cells] $state]
        dict set runs $path [list vg $state $name]
    }
}

set logs [atisr::ngspice::run [dict keys $runs] $jobs phases]

# FIGURES
set gaps [dict create]
set vg [dict create]
dict for {path run} $runs {
    set log [dict get $logs $path]
    write_deck [file rootname $path].log $log
    switch -- [lindex $run 0] {
        gap {
            lassign $run - count name m
            dict set gaps $count [list $name $m] [phases::gap_figures $log $clock_hz $m]
        }
        reference {
            set reference_figures [phases::gap_figures $log $clock_hz 0.5]
        }
        vg {
            lassign $run - state name
            set vdd [dict get $corners $name vdd]
            dict set vg $name $state [phases::vg_farads $log $vdd [expr {$state ne "held"}]]
            if {$state eq "held"} {
                dict set vg $name held_inn [expr {[dict get [atisr::ngspice::figures $log inn_volts] inn_volts]
                    - $vdd / 2.0}]
            }
        }
    }
}

proc ps {seconds} {
    format %.1f [expr {1e12 * $seconds}]
}

# GAP TABLES
set format "%-13s %4s %5s %9s %9s %9s %10s %10s %11s"
dict for {count table} $gaps {
    puts "Delay chain of $count inverters, T = [format %g [expr {1e9 * $period}]] ns"
    puts [format $format condition m vdd on1_ns on2_ns gap_ps to_set1_ps to_set2_ps supply_uA]
    set separations [dict create]
    dict for {key figures} $table {
        lassign $key name m
        puts [format $format $name $m [dict get $conditions $name vdd] \
            [format %.4f [expr {1e9 * [dict get $figures on1]}]] \
            [format %.4f [expr {1e9 * [dict get $figures on2]}]] \
            [ps [dict get $figures gap]] [ps [dict get $figures to_1]] [ps [dict get $figures to_2]] \
            [format %.1f [expr {1e6 * [dict get $figures supply]}]]]
        dict set separations $key [dict get $figures separation]
    }
    set tightest [phases::least $separations]
    puts "least separation [ps [dict get $separations $tightest]] ps ($tightest, into\
        set [string index [dict get $table $tightest tightest] end])"
    puts ""
}
puts "on1 and on2 are the times phi1 and phi2 spend above vdd/2 and gap is"
puts "(T - on1 - on2)/2. A separation runs from the later of phi falling and"
puts "phib rising of the set turning off to the earlier of phi rising and phib"
puts "falling of the set turning on. supply is the phases cell's mean current."
set choice [phases::stage_choice $gaps]
puts "smallest delay chain with [ps $phases::separation_min] ps or more everywhere: $choice inverters"
puts ""

if {[dict exists $gaps $own]} {
    puts "gap_s for delay_stages $own:"
    set words {}
    dict for {name corner} $conditions {
        lappend words $name [format %.0fe-12 [expr {1e12 * [dict get $gaps $own [list $name 0.5] gap]}]]
    }
    foreach {first last} {0 9 10 17 18 end} {
        puts "    [join [lrange $words $first $last]]"
    }
    puts ""
}

if {[info exists reference_figures]} {
    set figures [dict get $gaps $own {tt 0.5}]
    puts "tt against a 1 ps step with the default tolerances: gap [format %+.2f [expr {1e12 * ([dict get $figures gap] - [dict get $reference_figures gap])}]] ps,\
        separation [format %+.2f [expr {1e12 * ([dict get $figures separation] - [dict get $reference_figures separation])}]] ps,\
        supply [format %+.3f [expr {100 * ([dict get $figures supply] / [dict get $reference_figures supply] - 1)}]] %"
    puts ""
}

# VG TABLE
set format "%-13s %9s %11s %11s %13s"
puts [format $format corner open_fF closed_fF held_fF held_inn_mV]
set open [dict create]
dict for {name states} $vg {
    puts [format $format $name {*}[lmap state {open closed held} {
        format %.1f [expr {1e15 * [dict get $states $state]}]
    }] [format %+.1f [expr {1e3 * [dict get $states held_inn]}]]]
    dict set open $name [dict get $states open]
}
set widest [phases::greatest $open]
puts "C at vg at [format %g [expr {$phases::vg_hz / 1e6}]] MHz besides C and the trim, both switches open"
puts "(open), S1 closed (closed) and with out on a source at vdd/2 (held)."
puts "held_inn is inn less vdd/2 in the held state."
puts "greatest open: [format %.1f [expr {1e15 * [dict get $open $widest]}]] fF at $widest"
puts ""

# CLOCK CURRENT
set failures {}
if {[dict exists $gaps $own]} {
    set measured [dict get $gaps $own {tt 0.5} supply]
    set budget [expr {[dict get $sizes opamp supply_amps tt] - [dict get $sizes opamp opamp_amps]}]
    set ratio [expr {$measured / $budget}]
    puts "clock and driver current at tt: [format %.1f [expr {1e6 * $measured}]] uA measured,\
        [format %.1f [expr {1e6 * $budget}]] uA in the sizing ([format %+.1f [expr {100 * ($ratio - 1)}]] %)"
    if {abs($ratio - 1) > 0.2} {
        lappend failures "the tt clock current is more than 20 % from the sizing's"
    }
    set separations [dict create]
    dict for {key figures} [dict get $gaps $own] {
        dict set separations $key [dict get $figures separation]
    }
    if {[dict get $separations [phases::least $separations]] < $phases::separation_min} {
        lappend failures "the design's delay chain of $own separates the sets by less than [ps $phases::separation_min] ps"
    }
}
puts "run time [format %.1f [expr {([clock milliseconds] - $started) / 60000.0}]] min"
foreach failure $failures {
    puts "phases: $failure"
}
exit [expr {[llength $failures] > 0}]
