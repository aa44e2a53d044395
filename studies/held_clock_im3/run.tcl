#!/usr/bin/env tclsh
# Held-clock two-tone of the emitted Switched-2R integrator at the cold
# corner (design review R17). Usage: run.tcl ?-jobs N?

set study held_clock_im3
set study_dir [file dirname [file normalize [info script]]]
source [file join [file dirname $study_dir] study.tcl]
set design_path [file join $root designs sw2r.tcl]

set jobs [jobs_argument $argv 3]

set corner_name cold
set settle 200e-9
set window 1e-6
set products {4e6 7e6}
set opamp_gain 1e5

# Each run: clock level, the change to the integrator, maximum step and
# reltol. The fine run repeats the drawn one to show that the step and
# reltol do not set the products.
set runs {
    drawn          1 {}            1e-9    1e-4
    linear_switch  1 linear_switch 1e-9    1e-4
    ideal_opamp    1 ideal_opamp   1e-9    1e-4
    drawn_low      0 {}            1e-9    1e-4
    drawn_fine     1 {}            0.25e-9 1e-5
}

# SIZES AND CELLS
set sizes_path [sized_run $design_path]
source $sizes_path
set design [atisr::size::load_design $design_path]
set corner [dict get $design corners $corner_name]
set cells [file join $run_root cells]
set header [join [list \
    [atisr::ngspice::kit_library $env(PDK_ROOT) $corner] \
    ".temp [dict get $corner temp]" \
    ".param vdd=[dict get $corner vdd]"] \n]

# SWITCH ON-RESISTANCE
# A DC run of S1's transmission gate, fully on, with both ends at vcm.
set folder [file join $run_root switch]
file mkdir $folder
set switch_deck [file join $folder deck.sp]
write_file $switch_deck [join [list \
    "* on-resistance of the switch at $corner_name, both ends at vcm" \
    $header \
    ".include \"[file join $cells tgate.spice]\"" \
    "vsupply vdd 0 {vdd}" \
    "va a 0 {vdd/2 + 0.5e-3}" \
    "vb b 0 {vdd/2 - 0.5e-3}" \
    "xswitch a b vdd 0 vdd 0 tgate" \
    ".control" \
    "set num_threads=1" \
    "op" \
    "let on_ohms = 1e-3 / abs(i(va))" \
    "print on_ohms" \
    ".endc" \
    ".end"] \n]\n
if {[catch {atisr::ngspice::run [list $switch_deck] 1} logs]} {
    fail $logs
}
set log [dict get $logs $switch_deck]
write_file [file join $folder ngspice.log] $log
set on_ohms [dict get [atisr::ngspice::figures $log on_ohms] on_ohms]
puts [format "%s: S1 on-resistance at %s, vcm %.1f ohm" $study $corner_name $on_ohms]

# INTEGRATOR VARIANTS
set drawn [read_text [file join $cells sw2r.spice]]
set s1_line "xs1 x1 vg phi1 phi1b vdd vss tgate"
set amp_line "xamp vcm vg vout iref vdd vss opamp"
foreach line [list $s1_line $amp_line] {
    if {[string first $line\n $drawn] < 0} {
        fail "sw2r.spice holds no line \"$line\""
    }
}
# The VCVS leaves iref without a path, so a resistor takes the bench's
# 10 uA.
set integrators [dict create \
    {} $drawn \
    linear_switch [string map [list $s1_line "rs1 x1 vg [number $on_ohms]"] $drawn] \
    ideal_opamp [string map [list $amp_line "eamp vout vcm vcm vg [number $opamp_gain]\nriref iref vss 100e3"] $drawn]]

# DECKS
# Each tone output is read by a single-bin DFT over the window, the
# integrals of v sin and v cos in the control block. The same DFT of the
# input gives the floor of the method.
proc deck_text {name level change max_step reltol} {
    global header cells integrators design sizes settle window products corner_name
    set from [number $settle]
    set to [number [expr {$settle + $window}]]
    set tones [dict get $design tones_hz]
    set amplitude [dict get $design tone_volts]
    set lines [list "* held-clock two-tone at $corner_name, $name" $header]
    foreach path [lsort [glob -directory $cells *.spice]] {
        if {[file tail $path] ne "sw2r.spice"} {
            lappend lines ".include \"$path\""
        }
    }
    lappend lines [string trimright [dict get $integrators $change]]
    # The VCVS has no inner nets, so their nodesets are left out. The
    # output check below voids a false point.
    foreach line [atisr::emit::sw2r_supply_lines $design $sizes] {
        if {$change eq "ideal_opamp"} {
            if {[string match .nodeset* $line]} {
                regsub -all {\s*v\(xdut\.xamp\.[^)]*\)=\S+} $line {} line
                if {$line eq ".nodeset"} continue
            }
        }
        lappend lines $line
    }
    lassign $tones low high
    lappend lines \
        "vunit unit 0 dc $level" \
        "vlow vin tone dc 0 sin(0 [number $amplitude] [number $low])" \
        "vhigh tone cm dc 0 sin(0 [number $amplitude] [number $high])" \
        ".option reltol=[number $reltol] method=gear" \
        ".control" \
        "set num_threads=1" \
        {*}[atisr::emit::code_lines $sizes [dict get $sizes trim nominal]] \
        "tran [number $max_step] $to 0 [number $max_step]" \
        "rusage time"
    # operating point check
    lappend lines \
        "meas tran out_mean avg v(out) from=$from to=$to" \
        "if abs(out_mean - vdd/2) gt 0.05" \
        "echo \"error: the output sits off vcm, a false operating point\"" \
        "end"
    foreach signal {output input} net {out vin} {
        lappend lines "let ${signal}_ac = v($net) - v(cm)"
        foreach frequency [concat $tones $products] {
            set bin [expr {round($frequency / 1e6)}]
            foreach part {sin cos} {
                lappend lines \
                    "let product = ${signal}_ac * ${part}(2 * pi * [number $frequency] * time)" \
                    "meas tran ${signal}_${part}_$bin integ product from=$from to=$to"
            }
            lappend lines "let ${signal}_$bin = 2 / [number $window] * sqrt(${signal}_sin_$bin^2 + ${signal}_cos_$bin^2)"
        }
    }
    set base [expr {round($low / 1e6)}]
    foreach frequency $products {
        set bin [expr {round($frequency / 1e6)}]
        lappend lines \
            "let im3_$bin = db(output_$bin / output_$base)" \
            "let floor_$bin = db(input_$bin / input_$base)"
    }
    lappend lines \
        "meas tran vg_max max v(xdut.vg) from=$from to=$to" \
        "meas tran vg_min min v(xdut.vg) from=$from to=$to" \
        "let vg_swing = vg_max - vg_min" \
        "let points = length(time)" \
        "print output_$base" \
        "print [join [lmap frequency $products {format im3_%d [expr {round($frequency / 1e6)}]}] { }]" \
        "print [join [lmap frequency $products {format floor_%d [expr {round($frequency / 1e6)}]}] { }]" \
        "print vg_swing points" \
        ".endc" ".end"
    return "[join $lines \n]\n"
}

set paths {}
foreach {name level change max_step reltol} $runs {
    set folder [file join $run_root $name]
    file mkdir $folder
    set path [file join $folder deck.sp]
    write_file $path [deck_text $name $level $change $max_step $reltol]
    lappend paths $path
}
puts "$study: running [llength $paths] decks, $jobs at a time, in $run_root"
flush stdout
if {[catch {atisr::ngspice::run $paths $jobs $study} logs]} {
    fail $logs
}

# FIGURES
set names {output_5 im3_4 im3_7 floor_4 floor_7 vg_swing points}
set lines [list \
    "| Run | Clock | 5 MHz out (mV) | IM3 4 MHz (dBc) | IM3 7 MHz (dBc) | IM3 (dBc) | vg swing (mV pp) | Floor (dBc) | Points | CPU (s) |" \
    "|---|---|---|---|---|---|---|---|---|---|"]
foreach {name level change max_step reltol} $runs {
    set path [file join $run_root $name deck.sp]
    set log [dict get $logs $path]
    write_file [file join $run_root $name ngspice.log] $log
    if {[catch {atisr::ngspice::figures $log $names} figures]} {
        fail "$name: $figures"
    }
    if {![regexp -line {^Total analysis time \(seconds\) = (\S+)} $log -> seconds]} {
        fail "$name: the log holds no analysis time"
    }
    dict with figures {}
    lappend lines [format "| %s | %s | %.1f | %.1f | %.1f | %.1f | %.2f | %.1f | %d | %.1f |" \
        $name [expr {$level ? "high" : "low"}] [expr {1e3 * $output_5}] $im3_4 $im3_7 \
        [expr {max($im3_4, $im3_7)}] [expr {1e3 * $vg_swing}] [expr {max($floor_4, $floor_7)}] \
        [expr {round($points)}] $seconds]
}
set report "[join $lines \n]\n"
write_file [file join $run_root results.md] $report
puts [format "%s: S1 on-resistance %.1f ohm, opamp gain %g in ideal_opamp" $study $on_ohms $opamp_gain]
puts -nonewline $report
