set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname $here]] lib]
package require atisr
if {[info exists env(PDK_ROOT)]} {
    set pdk $env(PDK_ROOT)
} else {
    set pdk /opt/pdk
}
set folder /tmp/characterise_runs
set jobs 3
set tolerance 0.02 ;# per-width scaling from 10 to 40 um

set corners {
    tt   {fets tt vdd 1.80 temp 27}
    slow {fets ss vdd 1.71 temp 85}
    cold {fets ss vdd 1.71 temp -40}
    fast {fets ff vdd 1.89 temp 85}
}
set devices {nfet_01v8 n pfet_01v8 p}
set diffusion 0.29

proc figure {figures corner name} {
    if {![dict exists $figures $corner $name]} {
        error "no $name in the ngspice output at $corner"
    }
    return [dict get $figures $corner $name]
}

proc percent {value reference} {
    format %+.1f [expr {100.0 * ($value / $reference - 1)}]
}

# DECKS
file mkdir $folder
set channel [open [file join $here switch.cir]]
set template [read $channel]
close $channel

set decks {}
dict for {corner bias} $corners {
    set text [string map [list {$PDK_ROOT} $pdk {$FETS} [dict get $bias fets] \
        {$TEMP} [dict get $bias temp] {$VDD} [dict get $bias vdd] {$DIFFUSION} $diffusion] $template]
    set deck [file join $folder $corner.cir]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    lappend decks $corner $deck
}

set logs [atisr::deck::run [dict values $decks] $jobs]
set figures [dict create]
dict for {corner deck} $decks {
    set log [dict get $logs $deck]
    set channel [open [file join $folder $corner.log] w]
    puts -nonewline $channel $log
    close $channel
    dict set figures $corner [atisr::deck::printed $log]
}

# PER-WIDTH FIGURES
set switch [dict create]
set rows {}
set spread {}
foreach {device tag} $devices {
    set entry [dict create l 0.15 diffusion $diffusion]
    foreach corner [dict keys $corners] {
        set g10 [expr {[figure $figures $corner g_g${tag}10] / 10.0}]
        set g40 [expr {[figure $figures $corner g_g${tag}40] / 40.0}]
        set c10 [expr {[figure $figures $corner c_j${tag}10] / 10.0}]
        set c40 [expr {[figure $figures $corner c_j${tag}40] / 40.0}]
        set bare [expr {[figure $figures $corner c_c${tag}10] / 10.0}]
        set vth [figure $figures $corner vth_${tag}10]

        dict set entry g_per_um $corner [format %.4e $g10]
        dict set entry c_off_per_um $corner [format %.4e $c10]
        dict set entry vth $corner [format %.4f $vth]

        lappend rows [list $device $corner [format %.4e $g10] [percent $g40 $g10] \
            [format %.4e $c10] [percent $c40 $c10] [format %.4e $bare] [format %.3f $vth]]
        foreach {name value reference} [list g $g40 $g10 c_off $c40 $c10] {
            if {abs($value / $reference - 1) > $tolerance} {
                lappend spread "$device $name at $corner: [percent $value $reference] %"
            }
        }
    }
    dict set switch $device $entry
}

# SNIPPET
dict for {device entry} $switch {
    puts "$device [list $entry]"
}
puts ""

# TABLE
set format "%-10s %-5s %11s %7s %11s %7s %11s %7s"
puts [format $format device corner g/um 40um% c_off/um 40um% bare_c/um vth]
foreach row $rows {
    puts [format $format {*}$row]
}
puts ""
puts "g/um in S/um at W = 10 um, c_off/um in F/um with ad = as = $diffusion*W um2 and"
puts "pd = ps = 2*(W + $diffusion) um, bare_c/um without ad, as, pd or ps, vth in V"
puts "(the pfet figure is its magnitude). The 40um% columns give the 40 um device"
puts "against the 10 um one."
if {[llength $spread] > 0} {
    puts ""
    puts "Width scaling outside [expr {round(100 * $tolerance)}] %:"
    foreach line $spread {
        puts "  $line"
    }
}

# TRANSMISSION GATE 20/40
puts ""
puts [format "%-5s %12s %12s %7s" corner per-um direct diff%]
foreach corner [dict keys $corners] {
    set g [expr {20 * [dict get $switch nfet_01v8 g_per_um $corner]
        + 40 * [dict get $switch pfet_01v8 g_per_um $corner]}]
    set scaled [expr {1.0 / $g}]
    set direct [expr {1.0 / [figure $figures $corner g_gate]}]
    puts [format "%-5s %12.1f %12.1f %7s" $corner $scaled $direct [percent $scaled $direct]]
}
puts "On-resistance in ohm of a gate of wn = 20 um, wp = 40 um."
