#!/usr/bin/env tclsh

# PATHS
set study_dir [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname $study_dir]] lib]
package require atisr
if {![info exists env(PDK_ROOT)]} {
    puts stderr "PDK_ROOT must name the directory that holds sky130A"
    exit 1
}
set run_root /tmp/reach_runs
if {[info exists env(REACH_RUNS)]} {
    set run_root $env(REACH_RUNS)
}
set max_jobs 3

# CORNERS
dict set corners tt   {fets tt vdd 1.80 temp 27 resistors nom capacitors nom}
dict set corners slow {fets ss vdd 1.71 temp 85 resistors low capacitors low}
dict set corners fast {fets ff vdd 1.89 temp 85 resistors low capacitors low}

# NOMINAL VALUES
set gain_nominal 0.8
set nominal [dict create r1fb 3800.0 r2fb 8750.0 c 3e-12]
dict set nominal r1in [expr {[dict get $nominal r1fb]/$gain_nominal}]
dict set nominal r2in [expr {[dict get $nominal r2fb]/$gain_nominal}]
set sheet_estimate 2000.0 ;# ohm per square at w = 5.73 um
set width 5.73
set area_estimate 2e-15   ;# F per um2
set grid 0.005

# PROBE SIZES
set probes [dict create l_short 10.0 l_long 30.0 side_small 20.0 side_large 40.0]

# CASES
set transient_cases {
    tt 0.2 tt 0.5 tt 0.8
    slow 0.2 slow 0.5 slow 0.8
    fast 0.2
}
set frequencies {1e6 20e6}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc snap {value} {
    global grid
    return [format %.3f [expr {round($value/$grid)*$grid}]]
}

proc corner_header {name} {
    global corners env
    set corner [dict get $corners $name]
    set models [atisr::deck::kit_library $env(PDK_ROOT) [dict create process [dict get $corner fets] \
        res [dict get $corner resistors] cap [dict get $corner capacitors]]]
    return "$models\n"
}

proc sizes_text {sizes} {
    global probes
    set lines {}
    dict for {name value} [dict merge $sizes $probes] {
        lappend lines ".param $name=$value"
    }
    return "[join $lines \n]\n"
}

proc prepare {folder corner deck sizes parameters} {
    global corners study_dir
    file mkdir $folder
    write_file [file join $folder corner.spice] [corner_header $corner]
    write_file [file join $folder sizes.spice] [sizes_text $sizes]
    set vdd [dict get $corners $corner vdd]
    set temp [dict get $corners $corner temp]
    write_file [file join $folder case.spice] ".param vdd=$vdd $parameters\n.temp $temp\n"
    file copy -force [file join $study_dir $deck] $folder
    return [list $folder $deck]
}

# JOB QUEUE
proc launch {} {
    global pending running max_jobs
    while {$running < $max_jobs && [llength $pending] > 0} {
        lassign [lindex $pending 0] folder deck
        set pending [lrange $pending 1 end]
        set command [list ngspice -b [file join $folder $deck] -o [file join $folder ngspice.log]]
        set channel [open |[linsert $command end 2>@1] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list finished $channel $folder]
        incr running
    }
}

proc finished {channel folder} {
    global running
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        puts stderr "$folder: $message"
    }
    incr running -1
    launch
}

proc run_jobs {jobs} {
    global pending running
    set pending $jobs
    set running 0
    launch
    while {$running > 0} {
        vwait running
    }
}

proc results {folder} {
    set channel [open [file join $folder ngspice.log]]
    set values [dict create]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)(,[-+0-9.eE]+)?\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    close $channel
    return $values
}

proc require {values names folder} {
    foreach name $names {
        if {![dict exists $values $name]} {
            puts stderr "$folder: no value for $name, see ngspice.log"
            exit 1
        }
    }
}

# SIZE ESTIMATE
set estimate [dict create]
foreach name {r1in r1fb r2in r2fb} {
    dict set estimate l_$name [snap [expr {[dict get $nominal $name]/$sheet_estimate*$width}]]
}
dict set estimate side_c [snap [expr {sqrt([dict get $nominal c]/$area_estimate)}]]

# CALIBRATION AT TT
# R is linear in l (body plus two fixed heads) and sqrt(C) is linear in the
# side of a square MIM cap, so the two probes of each kind give exact sizes.
file mkdir $run_root
set folder [file join $run_root calibrate]
run_jobs [list [prepare $folder tt passives.cir $estimate {}]]
set probe [results $folder]
require $probe {r_short r_long c_small c_large} $folder

dict with probes {
    set slope [expr {([dict get $probe r_long]-[dict get $probe r_short])/($l_long-$l_short)}]
    set offset [expr {[dict get $probe r_short]-$slope*$l_short}]
    set root_small [expr {sqrt([dict get $probe c_small])}]
    set root_large [expr {sqrt([dict get $probe c_large])}]
    set root_slope [expr {($root_large-$root_small)/($side_large-$side_small)}]
    set side_offset [expr {$root_small/$root_slope-$side_small}]
}
set sizes [dict create]
foreach name {r1in r1fb r2in r2fb} {
    dict set sizes l_$name [snap [expr {([dict get $nominal $name]-$offset)/$slope}]]
}
dict set sizes side_c [snap [expr {sqrt([dict get $nominal c])/$root_slope-$side_offset}]]

# CORNER PASSIVES AND TRANSIENTS
set jobs {}
foreach corner [dict keys $corners] {
    lappend jobs [prepare [file join $run_root passives_$corner] $corner passives.cir $sizes {}]
}
foreach {corner duty} $transient_cases {
    foreach frequency $frequencies {
        set folder [file join $run_root [format %s_m%s_f%s $corner $duty $frequency]]
        lappend jobs [prepare $folder $corner integrator.cir $sizes "duty=$duty fin=$frequency"]
    }
}
run_jobs $jobs

# FIT AND HAND VALUES
# Two gains fix G and fc of |H| = G/sqrt(1+(f/fc)^2) exactly.
lassign $frequencies f_low f_high
set pi [expr {acos(-1)}]
set rows {}
foreach {corner duty} $transient_cases {
    set folder [file join $run_root passives_$corner]
    set passive [results $folder]
    require $passive {r1in r1fb r2in r2fb c} $folder
    set gains {}
    foreach frequency $frequencies {
        set folder [file join $run_root [format %s_m%s_f%s $corner $duty $frequency]]
        set values [results $folder]
        require $values gain $folder
        lappend gains [dict get $values gain]
    }
    lassign $gains gain_low gain_high
    set ratio [expr {($gain_low/$gain_high)**2}]
    set inverse_square [expr {($ratio-1)/($f_high**2-$ratio*$f_low**2)}]
    set fc_transient [expr {1/sqrt($inverse_square)}]
    set gain_fit [expr {$gain_low*sqrt(1+$f_low**2*$inverse_square)}]

    set r1fb [dict get $passive r1fb]
    set r2fb [dict get $passive r2fb]
    set c [dict get $passive c]
    set conductance [expr {$duty/$r1fb+(1-$duty)/$r2fb}]
    set fc_hand [expr {$conductance/(2*$pi*$c)}]

    lappend rows [format "| %s | %s | %.3f | %.2f | %.2f | %.4f | %.4f | %.4f |" \
        $corner $duty $gain_fit \
        [expr {$fc_transient/1e6}] [expr {$fc_hand/1e6}] \
        [expr {$r1fb/[dict get $nominal r1fb]}] [expr {$r2fb/[dict get $nominal r2fb]}] \
        [expr {$c/[dict get $nominal c]}]]
}

# REPORT
set lines {}
lappend lines "Sizes at tt, 27 C (um):"
dict for {name value} $sizes {
    lappend lines "  $name = $value"
}
lappend lines ""
lappend lines "| Corner | m | G fit | fc transient (MHz) | fc hand (MHz) | R1fb factor | R2fb factor | C factor |"
lappend lines "|---|---|---|---|---|---|---|---|"
lappend lines {*}$rows
set report "[join $lines \n]\n"
write_file [file join $run_root results.md] $report
puts -nonewline $report
