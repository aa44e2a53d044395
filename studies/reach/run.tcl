#!/usr/bin/env tclsh

# PATHS
set study_dir [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $study_dir]]
lappend auto_path [file join $root lib]
package require atisr
if {![info exists env(PDK_ROOT)]} {
    puts stderr "PDK_ROOT must name the directory that holds sky130A"
    exit 1
}
set run_root /tmp/reach_runs
if {[info exists env(REACH_RUNS)]} {
    set run_root $env(REACH_RUNS)
}
set design_path [file join $root designs sw2r.tcl]
set max_jobs 3

# TRANSIENT
set frequencies {2e6 20e6}
set steps_per_clock 10
set settle_clocks 25
set window_clocks 50

# OPTIONS
# -sizes takes a sizes file that atisr size has already written.
set sizes_path ""
if {[llength $argv] == 2 && [lindex $argv 0] eq "-sizes"} {
    set sizes_path [file normalize [lindex $argv 1]]
} elseif {[llength $argv] != 0} {
    puts stderr "usage: run.tcl ?-sizes SIZES?"
    exit 1
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc fail {message} {
    puts stderr "reach: $message"
    exit 1
}

# SIZES
file mkdir $run_root
if {$sizes_path eq ""} {
    set sizes_path [file join $run_root sizes.tcl]
    puts "sizing designs/sw2r.tcl"
    if {[catch {exec [info nameofexecutable] [file join $root bin atisr] size $design_path -o $sizes_path} output]} {
        fail "atisr size failed: $output"
    }
    write_file [file join $run_root sizing.txt] "$output\n"
}
if {[catch {source $sizes_path} message] || ![info exists sizes]} {
    fail "cannot read the sizes in $sizes_path: $message"
}
set design [atisr::size::load_design $design_path]
set clock_period [expr {1.0/[dict get $design clock_hz]}]
foreach frequency $frequencies {
    set periods [expr {$window_clocks*$clock_period*$frequency}]
    if {abs($periods-round($periods)) > 1e-6 || round($periods) < 1} {
        fail "the window of $window_clocks clocks holds $periods periods of $frequency Hz, not a whole number"
    }
}

set trim [dict get $sizes trim]
set last [atisr::trim::last $trim]
set nominal [dict get $trim nominal]
if {[atisr::trim::units $trim $nominal] != [dict get $sizes C units]} {
    fail "the nominal trim code gives [atisr::trim::units $trim $nominal] units, not the [dict get $sizes C units] of C"
}

# POINTS
# Each point is a duty cycle, a trim code, the C it reads from the
# passives deck and the column of the trim table at that duty cycle. Every
# corner runs the reach rows' two ends and the nominal code at the middle
# duty cycle, and tt also runs the nominal code at both ends of the range.
lassign [dict get $design duty_range] m_low m_high
set m_middle [dict get $design duty_middle]
set points [list \
    [list $m_low $last set 1] \
    [list $m_middle $nominal nominal 2] \
    [list $m_high 0 clear 3]]
set span_corner tt
set span_points [list \
    [list $m_low $nominal nominal 1] \
    [list $m_high $nominal nominal 3]]

proc corner_points {name} {
    global points span_corner span_points
    if {$name eq $span_corner} {
        return [concat $points $span_points]
    }
    return $points
}
set corners [dict get $design corners]

# NETWORK
# Every resistor is a string of kit segments and C is a bank of MiM units.
# With plain resistances given, each string is one ideal resistor of that
# value instead.
#
# The bits of the bank are decoded from its code parameter, and each bit's
# group is joined to the top plate when set and shorted to the bottom
# plate when clear. The trim switches are static, so they are resistors of
# 1 mohm or 1 Tohm. An sw element would do in the transient, but in the
# AC analysis of the passives deck ngspice left every sw open.
proc network_text {sizes {plain {}}} {
    set length [dict get $sizes segment length]
    set lines [list "* written by studies/reach/run.tcl from the sizes of atisr size" "" \
        ".model switch_ideal sw vt=0.5 vh=0 ron=1m roff=1e12"]

    foreach name {R1in R1fb R2in R2fb} {
        set series [dict get $sizes resistors $name series]
        set parallel [dict get $sizes resistors $name parallel]
        lappend lines "" ".subckt string_[string tolower $name] a b"
        if {[dict exists $plain $name]} {
            lappend lines "r a b [dict get $plain $name]" ".ends"
            continue
        }
        for {set string 1} {$string <= $parallel} {incr string} {
            set node a
            for {set segment 1} {$segment <= $series} {incr segment} {
                set next [expr {$segment == $series ? "b" : "n${string}_$segment"}]
                lappend lines "x${string}_$segment $node $next 0 sky130_fd_pr__res_xhigh_po_5p73 l=$length"
                set node $next
            }
        }
        lappend lines ".ends"
    }

    set trim [dict get $sizes trim]
    set side [dict get $sizes C side_um]
    set unit "sky130_fd_pr__cap_mim_m3_1 w=$side l=$side"
    lappend lines "" ".subckt trim_bank top bottom code=0"
    for {set index 1} {$index <= [dict get $trim fixed]} {incr index} {
        lappend lines "xfixed_$index top bottom $unit"
    }
    for {set bit 0} {$bit < [dict get $trim bits]} {incr bit} {
        set weight [expr {1 << $bit}]
        lappend lines ".param set_$bit={floor(code/$weight)-2*floor(code/[expr {2 * $weight}])}" \
            "rjoin_$bit t_$bit top {set_$bit > 0.5 ? 1e-3 : 1e12}" \
            "rshort_$bit t_$bit bottom {set_$bit > 0.5 ? 1e12 : 1e-3}"
        for {set index 1} {$index <= $weight * [dict get $trim lsb]} {incr index} {
            lappend lines "xbit${bit}_$index t_$bit bottom $unit"
        }
    }
    lappend lines ".ends"
    return "[join $lines \n]\n"
}

proc prepare {folder name deck parameters network} {
    global corners study_dir env
    set corner [dict get $corners $name]
    file mkdir $folder
    set written "* written by studies/reach/run.tcl for corner $name"
    write_file [file join $folder corner.spice] "$written\n[atisr::ngspice::kit_library $env(PDK_ROOT) $corner]\n"
    write_file [file join $folder network.spice] $network
    write_file [file join $folder case.spice] \
        "$written\n.param vdd=[dict get $corner vdd] $parameters\n.temp [dict get $corner temp]\n"
    file copy -force [file join $study_dir $deck] $folder
    return [list $folder $deck]
}

# JOB QUEUE
proc launch {} {
    global pending running max_jobs started
    while {$running < $max_jobs && [llength $pending] > 0} {
        set pending [lassign $pending job]
        lassign $job folder deck
        set here [pwd]
        cd $folder
        set channel [open |[list ngspice -b $deck 2>@1] r]
        cd $here
        fconfigure $channel -blocking 0
        fileevent $channel readable [list finished $channel $folder]
        dict set started $folder [clock milliseconds]
        incr running
    }
}

proc finished {channel folder} {
    global running done total started logs failures
    dict append logs $folder [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel}]} {
        lappend failures $folder
    }
    write_file [file join $folder ngspice.log] [dict get $logs $folder]
    incr done
    set seconds [expr {([clock milliseconds] - [dict get $started $folder]) / 1000.0}]
    puts [format "\[%2d/%d\] %s, %.0f s" $done $total [file tail $folder] $seconds]
    flush stdout
    incr running -1
    launch
}

proc run_jobs {jobs} {
    global pending running done total failures max_jobs run_root
    set pending $jobs
    set running 0
    set done 0
    set total [llength $jobs]
    set failures {}
    puts "running [llength $jobs] decks, $max_jobs at a time, in $run_root"
    flush stdout
    launch
    while {$running > 0} {
        vwait running
    }
    if {[llength $failures] > 0} {
        fail "ngspice failed in [join $failures {, }]"
    }
}

proc figures {folder names} {
    global logs
    if {[catch {atisr::ngspice::figures [dict get $logs $folder] $names} values]} {
        fail "$folder: $values"
    }
    return $values
}

proc transient_folder {name m code {kind kit}} {
    global run_root
    return [file join $run_root ${name}_m${m}_code${code}_$kind]
}

# Returns {G fc} of G/sqrt(1+(f/fc)^2) through the gains of a transient.
# Two gains fix both exactly.
proc fit {folder} {
    global f_low f_high
    set gains [figures $folder {gain_low gain_high}]
    set gain_low [dict get $gains gain_low]
    set gain_high [dict get $gains gain_high]
    set inverse_square 0
    if {$gain_low > $gain_high && $gain_high > 0} {
        set ratio [expr {($gain_low/$gain_high)**2}]
        set inverse_square [expr {($ratio-1)/($f_high**2-$ratio*$f_low**2)}]
    }
    if {$inverse_square <= 0} {
        fail "$folder: gains $gain_low and $gain_high fit no first-order low-pass"
    }
    return [list [expr {$gain_low*sqrt(1+$f_low**2*$inverse_square)}] [expr {1/sqrt($inverse_square)}]]
}

# PASSIVES
set logs [dict create]
set network [network_text $sizes]
set jobs {}
dict for {name corner} $corners {
    lappend jobs [prepare [file join $run_root passives_$name] $name passives.cir \
        "code_set=$last code_clear=0 code_nominal=$nominal" $network]
}
run_jobs $jobs
set passives [dict create]
dict for {name corner} $corners {
    dict set passives $name [figures [file join $run_root passives_$name] \
        {r1in r1fb r2in r2fb c_set c_clear c_nominal}]
}

# TRANSIENTS
# The plain decks replace every string by the resistance that the passives
# deck measured at the same corner, and run after the kit decks because
# they take a few seconds.
lassign $frequencies f_low f_high
set timing "clock_period=$clock_period steps_per_clock=$steps_per_clock settle_clocks=$settle_clocks window_clocks=$window_clocks"
set jobs {}
foreach kind {kit plain} {
    dict for {name corner} $corners {
        set plain {}
        if {$kind eq "plain"} {
            foreach resistor {R1in R1fb R2in R2fb} {
                dict set plain $resistor [dict get $passives $name [string tolower $resistor]]
            }
        }
        set network [network_text $sizes $plain]
        foreach point [corner_points $name] {
            lassign $point m code
            lappend jobs [prepare [transient_folder $name $m $code $kind] $name integrator.cir \
                "$timing duty=$m f_low=$f_low f_high=$f_high code=$code" $network]
        }
    }
}
run_jobs $jobs

# TABLES
set pi [expr {acos(-1)}]
set rows {}
set predictions {}
dict for {name corner} $corners {
    set passive [dict get $passives $name]
    set r1fb [dict get $passive r1fb]
    set r2fb [dict get $passive r2fb]
    foreach point [corner_points $name] {
        lassign $point m code bank column
        lassign [fit [transient_folder $name $m $code kit]] gain_fit fc_transient
        lassign [fit [transient_folder $name $m $code plain]] - fc_plain

        set c [dict get $passive c_$bank]
        set conductance [expr {$m/$r1fb+(1-$m)/$r2fb}]
        set fc_hand [expr {$conductance/(2*$pi*$c)}]

        lappend rows [format "| %s | %s | %d | %.3f | %.3f | %.3f | %.3f | %.4f | %.4f | %.4f |" \
            $name $m $code $gain_fit [expr {$fc_transient/1e6}] [expr {$fc_hand/1e6}] \
            [expr {$fc_plain/1e6}] [expr {$r1fb/1e3}] [expr {$r2fb/1e3}] [expr {$c*1e12}]]

        set predicted {}
        foreach model {ngspice silicon} {
            lappend predicted [lindex [dict get $sizes trim table $name $model] $code $column]
        }
        lassign $predicted ngspice silicon
        lappend predictions [format "| %s | %s | %d | %.3f | %.3f | %.3f |" \
            $name $m $code [expr {$ngspice/1e6}] [expr {$silicon/1e6}] [expr {$silicon/$ngspice}]]
    }
}

# REPORT
set lines [list "written by studies/reach/run.tcl from $sizes_path" ""]
lappend lines "Sizes: segments of l = [dict get $sizes segment length] um,\
    R1in [dict get $sizes resistors R1in series] x [dict get $sizes resistors R1in parallel],\
    R1fb [dict get $sizes resistors R1fb series] x [dict get $sizes resistors R1fb parallel],\
    R2in [dict get $sizes resistors R2in series] x [dict get $sizes resistors R2in parallel],\
    R2fb [dict get $sizes resistors R2fb series] x [dict get $sizes resistors R2fb parallel]\
    (series x parallel), MiM unit side [format %g [dict get $sizes C side_um]] um,\
    C = [dict get $trim fixed] + [dict get $trim lsb] code units, nominal code $nominal, last code $last"
lappend lines "" "Transient with ideal switches and op-amp, against 1/(2 pi Reff C) from the passives deck\
    and the transient with plain resistors of the measured values"
lappend lines "" "| Corner | m | Code | G fit | fc transient (MHz) | fc hand (MHz) | fc plain R (MHz) | R1fb (kohm) | R2fb (kohm) | C (pF) |"
lappend lines "|---|---|---|---|---|---|---|---|---|---|"
lappend lines {*}$rows
lappend lines "" "Cutoff that atisr size predicts at the same points, with its switches and an\
    [atisr::size::opamp_words $design]"
lappend lines "" "| Corner | m | Code | ngspice model (MHz) | silicon model (MHz) | silicon / ngspice |"
lappend lines "|---|---|---|---|---|---|"
lappend lines {*}$predictions
set report "[join $lines \n]\n"
write_file [file join $run_root results.md] $report
puts ""
puts -nonewline $report
