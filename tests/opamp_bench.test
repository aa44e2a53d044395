source [file join [file dirname [file normalize [info script]]] preamble.tcl]
source [file join $root tests magic.tcl]

set pdk $env(PDK_ROOT)
set design [atisr::size::load_design [file join $root designs sw2r.tcl]]
set corners [dict get $design corners]

# EMITTED VIEWS
proc proof_build {} {
    return [file dirname [file dirname [proof_layout]]]
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc proof_sizes {} {
    source [file join [proof_build] sw2r sizes.tcl]
    return $sizes
}

# The bench text without its control block, and with the cells that
# signoff would supply.
proc bench_body {name} {
    set text [read_text [file join [proof_build] benches $name.sp]]
    set end [string first "\n.control" $text]
    if {$end < 0} {
        error "bench $name has no control block"
    }
    return [string range $text 0 $end]
}

# The bench's own control lines, without the thread setting
proc bench_control {name} {
    set lines [split [read_text [file join [proof_build] benches $name.sp]] \n]
    set start [lsearch -exact $lines .control]
    set end [lsearch -exact $lines .endc]
    if {$start < 0 || $end < $start} {
        error "bench $name has no control block"
    }
    return [lsearch -all -inline -not -exact [lrange $lines $start+1 $end-1] "set num_threads=1"]
}

proc bench_cells {} {
    set lines {}
    foreach path [lsort [glob [file join [proof_build] cells *.spice]]] {
        lappend lines ".include \"$path\""
    }
    return [join $lines \n]
}

# A deck at a corner: the title and the bench, then the models, the
# corner and the cells, then the given control lines.
proc corner_deck {folder name corner body control {mismatch 0}} {
    global pdk
    set lines [list "* $name at [dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] C"]
    lappend lines [atisr::ngspice::kit_library $pdk $corner $mismatch]
    lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]" [bench_cells]
    lappend lines [string range $body [string first \n $body] end]
    lappend lines ".control" "set num_threads=1" {*}$control ".endc" ".end"
    set path [file join $folder $name.cir]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc run_decks {decks} {
    return [atisr::ngspice::run $decks 4]
}

# Every value printed under a name, in order
proc printed_all {log name} {
    set values {}
    foreach line [split $log \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $line -> value]} {
            if {![string is double -strict $value]} {
                error "cannot read $name from \"[string trim $line]\""
            }
            lappend values $value
        }
    }
    return $values
}

# SMALL COMPLEX ARITHMETIC
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

# IDEAL LOOP
# A two-pole amplifier with a capacitor at its input, closed by Rf and
# Rg. Its loop gain is A(s) Zp / (Rf + Zp) with Zp = Rg || 1/(s Cin),
# which the bench's injection lines must find however the input loads the
# break.
proc ideal_loop {gain p1 p2 rf rg cin f} {
    set pi [expr {acos(-1)}]
    set w [expr {2 * $pi * $f}]
    set a [cdiv [list $gain 0] [cmul [list 1 [expr {$f / $p1}]] [list 1 [expr {$f / $p2}]]]]
    set zp [cdiv [list $rg 0] [list 1 [expr {$w * $rg * $cin}]]]
    return [cmul $a [cdiv $zp [cadd [list $rf 0] $zp]]]
}

proc ideal_margin {args} {
    set low 1.0
    set high 1e10
    for {set step 0} {$step < 200} {incr step} {
        set f [expr {sqrt($low * $high)}]
        lassign [ideal_loop {*}$args $f] re im
        if {hypot($re, $im) > 1} {
            set low $f
        } else {
            set high $f
        }
    }
    lassign [ideal_loop {*}$args $f] re im
    return [expr {180 + atan2($im, $re) * 180 / acos(-1)}]
}

proc ideal_deck {folder name gain p1 p2 rf rg cin} {
    set pi [expr {acos(-1)}]
    set c1 [expr {1 / (2 * $pi * 1e3 * $p1)}]
    set c2 [expr {1 / (2 * $pi * 1e3 * $p2)}]
    set lines [list "* ideal two-pole loop" \
        "vinj inn vg dc 0 ac 0" \
        "iinj 0 vg dc 0 ac 0" \
        "vsignal vin 0 dc 0 ac 0" \
        "cin inn 0 $cin" \
        "e1 n1 0 0 inn $gain" \
        "r1 n1 n2 1k" "c1 n2 0 $c1" \
        "e2 n3 0 n2 0 1" \
        "r2 n3 n4 1k" "c2 n4 0 $c2" \
        "e3 out 0 n4 0 1" \
        "rf out vg $rf" \
        "rg vg vin $rg" \
        ".control" \
        "alter @vinj\[acmag\]=1" \
        "ac dec 50 1 10g" \
        "alter @vinj\[acmag\]=0" "alter @iinj\[acmag\]=1" \
        "ac dec 50 1 10g"]
    lappend lines {*}[atisr::emit::loop_lines ac1]
    lappend lines "alter @iinj\[acmag\]=0" "alter @vsignal\[acmag\]=1" "ac lin 3 1 100" {*}[atisr::emit::gain_lines]
    lappend lines ".endc" ".end"
    set path [file join $folder $name.cir]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# IDEAL LOOP RUNS
# The second pole is placed for margins just under and just over 45
# degrees, and the gain for 60 dB either side by 0.1 dB.
set ideal_folder [makeDirectory ideal_loop]
set ideal_cases [dict create]
foreach {name gain p2} {under 1000 4.913e6 over 1000 5.021e6 low 988.55 5e6 high 1011.58 5e6} {
    dict set ideal_cases $name [list $gain 1e4 $p2 10e3 10e3 1e-12]
}
set ideal_logs [run_decks [lmap name [dict keys $ideal_cases] {
    ideal_deck $ideal_folder $name {*}[dict get $ideal_cases $name]
}]]
proc ideal_log {name} {
    global ideal_logs ideal_folder
    return [dict get $ideal_logs [file join $ideal_folder $name.cir]]
}

test bench-loop-ideal {the injection lines give the margin of a loaded two-pole loop within 0.2 degrees} -body {
    set found {}
    dict for {name values} $ideal_cases {
        set margin [printed_all [ideal_log $name] phase_margin_deg]
        set expected [ideal_margin {*}$values]
        lappend found [expr {abs($margin - $expected) < 0.2}]
    }
    set found
} -result {1 1 1 1}

test bench-loop-limit {margins just under and just over 45 degrees land on their own side} -body {
    list [expr {[printed_all [ideal_log under] phase_margin_deg] < 45}] \
        [expr {[printed_all [ideal_log over] phase_margin_deg] > 45}] \
        [expr {[ideal_margin {*}[dict get $ideal_cases under]] < 45}] \
        [expr {[ideal_margin {*}[dict get $ideal_cases over]] > 45}]
} -result {1 1 1 1}

test bench-loop-voltage {the voltage injection alone misreads the loaded loop, which the current injection corrects} -body {
    set log [ideal_log over]
    expr {abs([printed_all $log phase_margin_tv_deg] - [printed_all $log phase_margin_deg]) > 0.5}
} -result 1

test bench-gain-limit {a DC gain 0.1 dB either side of 60 dB lands on its own side} -body {
    list [expr {[printed_all [ideal_log low] dc_gain_db] < 60}] \
        [expr {[printed_all [ideal_log high] dc_gain_db] > 60}]
} -result {1 1}

test bench-read-missing {a log without the figure reads as no value, and a garbled one fails} -body {
    list [printed_all "phase_margin_tv_deg = 50" phase_margin_deg] \
        [catch {printed_all "phase_margin_deg = 5o.1" phase_margin_deg}]
} -result {{} 1}

# OP-AMP BENCHES AT TT
set tt [dict get $corners tt]
set folder [makeDirectory opamp_tt]
set sizes [proof_sizes]
set devices [dict get $sizes opamp devices]

# Operating point of the S1 state at the nominal code, which is the
# bench's own starting state, then its DC gain.
set copy _s1_[dict get $sizes trim nominal]
proc op_vector {path device parameter} {
    global copy
    return "@m.xdut$copy.$path.msky130_fd_pr__$device\[$parameter\]"
}
set probes {}
foreach {label path device fingers} [list \
        pair      xpair.xa           nfet_01v8     [dict get $devices pair fingers] \
        cascode   xcascode.xa        nfet_01v8_lvt [dict get $devices cascode fingers] \
        mirror    xmirror.xb         pfet_01v8     [dict get $devices mirror fingers] \
        top       xbias.xu           pfet_01v8     [dict get $devices counts top] \
        bottom    xbias.xb           nfet_01v8     [dict get $devices counts bottom] \
        float_p   xcontrol.xfp       pfet_01v8_lvt [dict get $devices counts floating] \
        float_n   xcontrol.xfn       nfet_01v8_lvt [dict get $devices counts floating] \
        driver_p  xoutput.xp         pfet_01v8_lvt [dict get $devices driver_p fingers] \
        driver_n  xoutput.xn         nfet_01v8     [dict get $devices driver_n fingers]] {
    foreach parameter {gm gds} {
        set terms {}
        for {set index 1} {$index <= $fingers} {incr index} {
            lappend terms [op_vector $path$index $device $parameter]
        }
        lappend probes "let ${label}_$parameter = [join $terms { + }]" "print ${label}_$parameter"
    }
}
set gain_deck [corner_deck $folder gain $tt [bench_body opamp_ac] \
    [list op {*}$probes "alter @vinj$copy\[acmag\]=0" "alter @vsignal$copy\[acmag\]=1" \
        "ac lin 3 1 100" {*}[atisr::emit::gain_lines $copy]]]
set bench_deck [corner_deck $folder bench $tt [bench_body opamp_ac] [bench_control opamp_ac]]
set logs [run_decks [list $gain_deck $bench_deck]]
set gain_log [dict get $logs $gain_deck]
set bench_log [dict get $logs $bench_deck]

proc figure {name} {
    global gain_log
    set values [printed_all $gain_log $name]
    if {[llength $values] != 1} {
        error "the gain run printed [llength $values] values of $name"
    }
    return [lindex $values 0]
}

# The first stage sees the mirror, the top sources, the cascoded pair and
# the bottom sources through the floating pair, whose far end follows
# pgate by k. The output sees both drivers, the feedback resistor on the
# virtual ground, the open set's path, the load and the hold resistor.
proc hand_gain {sizes design} {
    foreach label {pair cascode mirror top bottom float_p float_n driver_p driver_n} {
        foreach parameter {gm gds} {
            set $parameter\($label) [figure ${label}_$parameter]
        }
    }
    set link [expr {$gds(float_p) + $gds(float_n)}]
    set k [expr {($gm(float_p) + $link) / ($gm(float_n) + $link + $gds(bottom))}]
    set first [expr {$gds(mirror) + $gds(top) + $gds(cascode) * $gds(pair) / $gm(cascode)
                     + $gds(bottom) * $k}]
    set resistors [dict get $sizes resistors]
    set load [expr {1.0 / [dict get $resistors R1fb ohms]
                    + 1.0 / ([dict get $resistors R2fb ohms] + [dict get $resistors R2in ohms])
                    + 1.0 / [dict get $design load_ohms] + 1e-6}]
    set second [expr {$gds(driver_p) + $gds(driver_n) + $load}]
    set gain [expr {$gm(pair) / $first * ($gm(driver_p) + $k * $gm(driver_n)) / $second}]
    return [expr {20 * log10($gain)}]
}

test opamp-gain-hand {the DC gain at tt lies within 3 dB of gm over gds from the operating point} -body {
    set measured [figure dc_gain_db]
    set hand [hand_gain $sizes $design]
    expr {abs($measured - $hand) < 3.0 ? 1 : "measured $measured dB, hand $hand dB"}
} -result 1

test opamp-gain-aim {the DC gain at tt meets the aim of 66 dB} -body {
    expr {[figure dc_gain_db] >= 66}
} -result 1

test opamp-margin-voltage {each phase margin at tt lies within 5 degrees of the voltage injection's alone} -body {
    set full [printed_all $bench_log phase_margin_deg]
    set voltage [printed_all $bench_log phase_margin_tv_deg]
    set found [list [llength $full]]
    foreach a $full b $voltage {
        lappend found [expr {abs($a - $b) < 5}]
    }
    set found
} -result {6 1 1 1 1 1 1}

test opamp-bench-states {the bench prints six margins and two gains, at the nominal code and with every bit set} -body {
    list [llength [printed_all $bench_log phase_margin_deg]] [llength [printed_all $bench_log dc_gain_db]]
} -result {6 2}

# OFFSET
# Forty samples of the offset bench, seeds 1 to 40 in one process, as
# tests/offset.test draws them.
set samples 40
set control [list "let sample = 1" "while sample <= $samples" "  setseed \$&sample" "  reset" "  op" \
    "  let vos_mv = 1000 * (v(out) - v(cm))" "  echo \"vos_mv = \$&vos_mv\"" "  let sample = sample + 1" "end"]
set offset_deck [corner_deck $folder offset $tt [bench_body offset] $control 1]
set offset_log [dict get [run_decks [list $offset_deck]] $offset_deck]

proc sigma {values} {
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ([llength $values] - 1))}]]
}

test offset-opamp-pelgrom {sigma of 40 offsets of the drawn op-amp at tt lies within 25 % of the sizing's estimate} -body {
    set values [printed_all $offset_log vos_mv]
    lassign [sigma $values] mean measured
    set estimate [expr {[dict get $sizes opamp offset_3sigma_mv] / 3.0}]
    list [llength $values] [expr {abs($measured / $estimate - 1) < 0.25 ? 1 : "sigma $measured mV against $estimate"}]
} -result {40 1}

test offset-opamp-systematic {the mean offset of the 40 samples lies within 1 mV} -body {
    lassign [sigma [printed_all $offset_log vos_mv]] mean
    expr {abs($mean) < 1.0 ? 1 : "mean $mean mV"}
} -result 1

# OUTPUT STAGE PEAK
# At the slow corner an inverting stage of gain 1 holds the output 0.25 V
# from either rail while the load draws the class-AB peak that the sizing
# asks for. The non-inverting input stays at vcm, as in the integrator,
# and the output must stay within 10 mV of its target.
set slow [dict get $corners slow]
set peak [dict get $sizes opamp class_ab_peak_amps]
set swing [expr {[dict get $slow vdd] / 2 - [dict get $design headroom]}]
set peak_decks {}
foreach {name sign} {source 1 sink -1} {
    set body [join [list "* inverting stage at the peak" \
        "vsupply vdd 0 {vdd}" \
        "vmid cm 0 {vdd/2}" \
        [format "iref vdd iref %s" [dict get $design iref_amps]] \
        "vin in 0 {vdd/2 - $sign*$swing}" \
        "rin in inn 10k" \
        "rfb inn out 10k" \
        "xdut cm inn out iref vdd 0 opamp" \
        [format "iload out 0 %s" [expr {$sign * $peak}]]] \n]
    lappend peak_decks [corner_deck $folder peak_$name $slow $body \
        [list op "let error_mv = 1000 * (v(out) - 2 * v(cm) + v(in))" "print error_mv"]]
}
set peak_logs [run_decks $peak_decks]

test opamp-peak-source {at the slow corner the output sources the class-AB peak 0.25 V from vdd} -body {
    set error [printed_all [dict get $peak_logs [lindex $peak_decks 0]] error_mv]
    expr {abs($error) < 10 ? 1 : "error $error mV"}
} -result 1

test opamp-peak-sink {at the slow corner the output sinks the class-AB peak 0.25 V from vss} -body {
    set error [printed_all [dict get $peak_logs [lindex $peak_decks 1]] error_mv]
    expr {abs($error) < 10 ? 1 : "error $error mV"}
} -result 1

# EMITTED TEXT
test opamp-emit-units {the schematic repeats its fingers and units, with no m=} -body {
    set text [read_text [file join [proof_build] cells opamp.spice]]
    list [regexp -nocase {\sm\s*=} $text] \
        [regexp -all -line {^xcc\d+ cc_top out mim_unit$} $text] \
        [regexp -all -line {^XT\d+ tail iref } $text] \
        [regexp -all -line {^XP\d+ out pgate vdd vdd } $text]
} -result [list 0 [dict get $devices cc_units] [dict get $devices counts tail] [dict get $devices driver_p fingers]]

test opamp-emit-load {the AC bench loads the output with the resistor and MiM arrays, which hold every segment and unit that the sizing gives} -body {
    set text [read_text [file join [proof_build] benches opamp_ac.sp]]
    set resistors [read_text [file join [proof_build] cells res_array.spice]]
    set capacitors [read_text [file join [proof_build] cells mim_array.spice]]
    set segments 0
    dict for {name set} [dict get $sizes resistors] {
        incr segments [dict get $set segments]
    }
    set trim [dict get $sizes trim]
    set units [expr {[dict get $trim fixed] + [dict get $trim lsb] * ((1 << [dict get $trim bits]) - 1)}]
    list [regexp -all -line {^xres vin out x1 x2 0 res_array$} $text] \
        [regexp -all -line {^xcap vg out \S+ \S+ \S+ \S+ mim_array$} $text] \
        [expr {[regexp -all -line {^x\S+ \S+ \S+ b res_seg$} $resistors] == $segments}] \
        [expr {[regexp -all -line {^xc\S* \S+ out mim_unit$} $capacitors] == $units}]
} -result {1 1 1 1}

cleanupTests
