set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root lib]
package require atisr
source [file join $root tech sky130.tcl]
if {[info exists env(PDK_ROOT)]} {
    set pdk $env(PDK_ROOT)
} else {
    set pdk /opt/pdk
}
if {[llength $argv] > 1} {
    error "usage: tclsh tech/characterise/run.tcl ?folder?"
}
set folder [expr {[llength $argv] == 1 ? [lindex $argv 0] : "/tmp/characterise_runs"}]
set jobs 3
set tolerance 0.02 ;# per-width scaling from 10 to 40 um

set conditions [dict get $tech conditions]
set devices {nfet_01v8 n pfet_01v8 p}
set diffusion 0.29

# Mismatch runs. Every finger is 10/0.15 um at the bias of g_per_um.
set fingers 50 ;# of each device in a deck
set seeds {1 10}
set parallel 12 ;# fingers of the second-method switch
set parallel_condition ss_cold
set parallel_seeds {{101 120} {121 140} {141 160} {161 180}}
set agreement 0.25 ;# second method against the fingers

proc figure {figures condition name} {
    if {![dict exists $figures $condition $name]} {
        error "no $name in the ngspice output at $condition"
    }
    return [dict get $figures $condition $name]
}

# True when value lies more than limit (relative) from reference.
proc outside {value reference limit} {
    expr {abs($value / $reference - 1) > $limit}
}

proc percent {value reference} {
    format %+.1f [expr {100.0 * ($value / $reference - 1)}]
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_deck {path template map} {
    set lines [split [string map $map $template] \n]
    lset lines 0 "[lindex $lines 0], written by tech/characterise/run.tcl"
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

# Every "draw SAMPLE NAME g = G" line of a mismatch log, as a dict of name to
# a list of sample and g. An error line or a draw that does not parse fails.
proc draws {log} {
    set draws [dict create]
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error|aborted} $line]} {
            error "ngspice reports: [string trim $line]"
        }
        if {![regexp {^\s*draw\M} $line]} continue
        if {![regexp {^draw (\d+) (\w+) g = (\S+)$} $line -> sample name value]
                || ![atisr::ramp::finite $value] || $value <= 0} {
            error "cannot read the draw \"$line\""
        }
        dict lappend draws $name $sample $value
    }
    return $draws
}

# Values of the named fingers over the samples first to last, checked for
# one draw a finger and sample. Fingers must differ within a sample and a
# finger between samples, or the kit has not drawn each instance apart.
proc sampled {draws names first last} {
    set expected {}
    for {set sample $first} {$sample <= $last} {incr sample} {
        lappend expected $sample
    }
    set table [dict create]
    foreach name $names {
        if {![dict exists $draws $name]} {
            error "no draws of $name"
        }
        set samples [lmap {sample value} [dict get $draws $name] {set sample}]
        if {$samples ne $expected} {
            error "$name has samples $samples, not $first to $last"
        }
        dict for {sample value} [dict get $draws $name] {
            dict set table $sample $name $value
        }
    }
    dict for {sample row} $table {
        set values [dict values $row]
        if {[llength [lsort -unique -real $values]] != [llength $values]} {
            error "sample $sample draws equal values for different fingers"
        }
    }
    foreach name $names {
        set previous {}
        dict for {sample row} $table {
            if {$previous ne "" && [dict get $row $name] == $previous} {
                error "$name draws the same value in samples [expr {$sample - 1}] and $sample"
            }
            set previous [dict get $row $name]
        }
    }
    return $table
}

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc sigma {values} {
    if {[llength $values] < 2} {
        error "a sigma needs two values or more"
    }
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    expr {sqrt($sum / ([llength $values] - 1))}
}

proc correlation {pairs} {
    set xs {}
    set ys {}
    foreach {x y} $pairs {
        lappend xs $x
        lappend ys $y
    }
    set mx [mean $xs]
    set my [mean $ys]
    set sxy 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    expr {$sxy / ([llength $xs] - 1) / ([sigma $xs] * [sigma $ys])}
}

# CONDITIONS
foreach name {tt ss_hot ss_cold ff_hot ff_cold} {
    if {![dict exists $conditions $name]} {
        error "tech/sky130.tcl has no condition $name"
    }
}
dict for {condition bias} $conditions {
    foreach key {process vdd temp} {
        if {![dict exists $bias $key]} {
            error "condition $condition has no $key"
        }
    }
    if {[dict get $bias process] ni {tt ss ff sf fs}} {
        error "condition $condition has no kit section [dict get $bias process]"
    }
}
if {![dict exists $conditions $parallel_condition]} {
    error "no condition $parallel_condition for the second method"
}

# DECKS
file mkdir $folder
set template [read_text [file join $here switch.cir]]
set on_template [read_text [file join $here switch_on.cir]]
set mismatch_template [read_text [file join $here switch_mismatch.cir]]

set decks {}
set finger_names [dict create]
set lines {}
foreach {device tag} $devices {
    set terminals [expr {$tag eq "n" ? "high end low" : "low end high"}]
    for {set k 1} {$k <= $fingers} {incr k} {
        dict lappend finger_names $device $tag$k
        lappend lines "v$tag$k $tag$k 0 {vcm+step}" \
            "x$tag$k $tag$k $terminals sky130_fd_pr__$device w=10 l=0.15"
    }
}
set finger_lines [join $lines \n]
set names [concat {*}[dict values $finger_names]]

dict for {condition bias} $conditions {
    dict with bias {}
    set deck [file join $folder $condition.cir]
    write_deck $deck $template [list {$PDK_ROOT} $pdk {$FETS} $process {$TEMP} $temp \
        {$VDD} $vdd {$DIFFUSION} $diffusion {$CONDITION} $condition]
    dict set decks $condition $deck

    set deck [file join $folder on_$condition.cir]
    write_deck $deck $on_template [list {$PDK_ROOT} $pdk {$FETS} $process {$TEMP} $temp \
        {$VDD} $vdd {$DIFFUSION} $diffusion {$CONDITION} $condition]
    dict set decks on_$condition $deck

    lassign $seeds first last
    set deck [file join $folder mismatch_$condition.cir]
    write_deck $deck $mismatch_template [list {$PDK_ROOT} $pdk {$SECTION} ${process}_mm \
        {$TEMP} $temp {$VDD} $vdd {$CONDITION} $condition {$FIRST} $first {$LAST} $last \
        {$SWITCHES} $finger_lines {$NAMES} $names]
    dict set decks mismatch_$condition $deck
}

set lines [list "vs s 0 {vcm+step}"]
for {set k 1} {$k <= $parallel} {incr k} {
    lappend lines "xs$k s high end low sky130_fd_pr__nfet_01v8 w=10 l=0.15"
}
dict with conditions $parallel_condition {}
set part 0
foreach range $parallel_seeds {
    lassign $range first last
    set deck [file join $folder parallel_[incr part].cir]
    write_deck $deck $mismatch_template [list {$PDK_ROOT} $pdk {$SECTION} ${process}_mm \
        {$TEMP} $temp {$VDD} $vdd {$CONDITION} $parallel_condition {$FIRST} $first \
        {$LAST} $last {$SWITCHES} [join $lines \n] {$NAMES} s]
    dict set decks parallel_$part $deck
}

set logs [atisr::ngspice::run [dict values $decks] $jobs]
set outputs [dict create]
dict for {name deck} $decks {
    set log [dict get $logs $deck]
    set channel [open [file join $folder $name.log] w]
    puts $channel "ngspice output of $name.cir, saved by tech/characterise/run.tcl"
    puts -nonewline $channel $log
    close $channel
    dict set outputs $name $log
}

# PER-WIDTH FIGURES
set figures [dict create]
foreach condition [dict keys $conditions] {
    dict set figures $condition [dict merge \
        [atisr::ngspice::printed [dict get $outputs $condition]] \
        [atisr::ngspice::printed [dict get $outputs on_$condition]]]
}
set switch [dict create]
set rows {}
set spread {}
foreach {device tag} $devices {
    set entry [dict create l 0.15 diffusion $diffusion]
    foreach condition [dict keys $conditions] {
        set g10 [expr {[figure $figures $condition g_g${tag}10] / 10.0}]
        set g40 [expr {[figure $figures $condition g_g${tag}40] / 40.0}]
        set c10 [expr {[figure $figures $condition c_j${tag}10] / 10.0}]
        set c40 [expr {[figure $figures $condition c_j${tag}40] / 40.0}]
        set on10 [expr {[figure $figures $condition c_o${tag}10] / 10.0}]
        set on40 [expr {[figure $figures $condition c_o${tag}40] / 40.0}]
        set bare [expr {[figure $figures $condition c_c${tag}10] / 10.0}]
        set vth [figure $figures $condition vth_${tag}10]

        dict set entry g_per_um $condition [format %.4e $g10]
        dict set entry c_off_per_um $condition [format %.4e $c10]
        if {$tag eq "n"} {
            dict set entry c_on_per_um $condition [format %.4e $on10]
        }
        dict set entry vth $condition [format %.4f $vth]

        lappend rows [list $device $condition [format %.4e $g10] [percent $g40 $g10] \
            [format %.4e $c10] [percent $c40 $c10] [format %.4e $on10] [percent $on40 $on10] \
            [format %.4e $bare] [format %.3f $vth]]
        foreach {name value reference} [list g $g40 $g10 c_off $c40 $c10 c_on $on40 $on10] {
            if {[outside $value $reference $tolerance]} {
                lappend spread "$device $name at $condition: [percent $value $reference] %"
            }
        }
    }
    dict set switch $device $entry
}

# MISMATCH OF ONE FINGER
lassign $seeds first last
set mismatch_rows {}
foreach {device tag} $devices {
    foreach condition [dict keys $conditions] {
        set draws [draws [dict get $outputs mismatch_$condition]]
        set table [sampled $draws [dict get $finger_names $device] $first $last]
        set values {}
        set pairs {}
        dict for {sample row} $table {
            lappend values {*}[dict values $row]
            foreach {one two} [dict values $row] {
                lappend pairs $one $two
            }
        }
        set relative [expr {[sigma $values] / [mean $values]}]
        dict set switch $device g_sigma_finger $condition [format %.4f $relative]
        set nominal [expr {10 * [dict get $switch $device g_per_um $condition]}]
        lappend mismatch_rows [list $device $condition [llength $values] \
            [percent [mean $values] $nominal] [format %.2f [expr {100 * $relative}]] \
            [format %+.3f [correlation $pairs]]]
    }
}

# SECOND METHOD
set values {}
set part 0
foreach range $parallel_seeds {
    lassign $range first last
    set table [sampled [draws [dict get $outputs parallel_[incr part]]] s $first $last]
    dict for {sample row} $table {
        lappend values [dict get $row s]
    }
}
set measured [expr {[sigma $values] / [mean $values]}]
set predicted [expr {[dict get $switch nfet_01v8 g_sigma_finger $parallel_condition] / sqrt($parallel)}]
set parallel_count [llength $values]

# SNIPPET
puts "dict set tech switch \{"
puts "    finger_um 10.0"
foreach {device tag} $devices {
    set entry [dict get $switch $device]
    puts "    $device \{l [dict get $entry l] diffusion [dict get $entry diffusion]"
    set keys {}
    foreach key {g_per_um c_off_per_um c_on_per_um g_sigma_finger vth} {
        if {[dict exists $entry $key]} {
            lappend keys $key
        }
    }
    foreach key $keys {
        set line [format "        %-14s %s" $key [list [dict get $entry $key]]]
        if {$key eq [lindex $keys end]} {
            append line "\}"
        }
        puts $line
    }
}
puts "\}"
puts ""

# TABLES
set format "%-10s %-8s %11s %6s %11s %6s %11s %6s %11s %6s"
puts [format $format device condition g/um 40um% c_off/um 40um% c_on/um 40um% bare_c/um vth]
foreach row $rows {
    puts [format $format {*}$row]
}
puts ""
puts "g/um in S/um at W = 10 um, c_off/um in F/um of one end with the device off,"
puts "c_on/um in F/um of both ends tied with the device on, both with ad = as ="
puts "$diffusion*W um2 and pd = ps = 2*(W + $diffusion) um, bare_c/um as c_off/um without"
puts "ad, as, pd or ps, vth in V (the pfet figure is its magnitude). The 40um%"
puts "columns give the 40 um device against the 10 um one."
if {[llength $spread] > 0} {
    puts ""
    puts "Width scaling outside [expr {round(100 * $tolerance)}] %:"
    foreach line $spread {
        puts "  $line"
    }
}

puts ""
set format "%-10s %-8s %6s %7s %8s %8s"
puts [format $format device condition draws mean% sigma% pairs_r]
foreach row $mismatch_rows {
    puts [format $format {*}$row]
}
lassign $seeds first last
set sections [lsort -unique [lmap bias [dict values $conditions] {
    string cat [dict get $bias process] _mm
}]]
puts "On-conductance of single 10/0.15 um fingers under the kit's mismatch"
puts "(sections [join $sections {, }]), $fingers fingers of each device a sample,"
puts "seeds $first to $last."
puts "mean% is the mean g against the nominal one, sigma% the sigma of g over"
puts "its mean (g_sigma_finger), pairs_r the correlation of fingers 1 and 2, 3"
puts "and 4 and so on within a sample."

puts ""
set first [lindex $parallel_seeds 0 0]
set last [lindex $parallel_seeds end end]
set off [expr {$measured / $predicted - 1}]
puts [format "%d x 10/0.15 um nfet_01v8 switch at %s, %d samples (seeds %d to %d):" \
    $parallel $parallel_condition $parallel_count $first $last]
puts [format "  sigma of g over its mean %.2f %%, g_sigma_finger / sqrt(%d) %.2f %% (%+.1f %%)" \
    [expr {100 * $measured}] $parallel [expr {100 * $predicted}] [expr {100 * $off}]]

# TRANSMISSION GATES
puts ""
puts [format "%-8s %10s %10s %7s %10s %10s" condition per-um direct diff% off_fF on_fF]
foreach condition [dict keys $conditions] {
    set g [expr {20 * [dict get $switch nfet_01v8 g_per_um $condition]
        + 40 * [dict get $switch pfet_01v8 g_per_um $condition]}]
    set scaled [expr {1.0 / $g}]
    set direct [expr {1.0 / [figure $figures $condition g_gate]}]
    set off_c [expr {1e15 * ([figure $figures $condition c_jn10] + [figure $figures $condition c_jp10])}]
    set on_c [expr {1e15 * ([figure $figures $condition c_on10] + [figure $figures $condition c_op10])}]
    puts [format "%-8s %10.1f %10.1f %7s %10.2f %10.2f" $condition $scaled $direct \
        [percent $scaled $direct] $off_c $on_c]
}
puts "On-resistance in ohm of a gate of wn = 20 um, wp = 40 um, and the"
puts "capacitance in fF of a gate finger of wn = wp = 10 um, off at one end and"
puts "on with both ends tied."

if {[outside $measured $predicted $agreement]} {
    puts stderr "The $parallel-finger switch lies [format %+.1f [expr {100 * $off}]] % from\
        g_sigma_finger / sqrt($parallel), outside [expr {round(100 * $agreement)}] %."
    exit 1
}
