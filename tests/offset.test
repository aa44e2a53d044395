source [file join [file dirname [file normalize [info script]]] preamble.tcl]

set models [file join $env(PDK_ROOT) sky130A libs.tech combined continuous]
set samples 40
set tolerance 0.25

# SIZED DEVICES
set tech [atisr::size::load_tech $root sky130]
set sized [atisr::size::run [atisr::size::load_design [file join $root designs sw2r.tcl]] $tech]
set pair_area [dict get $sized opamp pair_area_um2]
set mirror_area [dict get $sized opamp mirror_area_um2]
set pair   [list w [format %.2f $pair_area] l 1]
set mirror [list w [format %.2f [expr {$mirror_area / 2}]] l 2]

# The pair is closed in unity gain through an ideal stage of gain 1e4 that
# holds out at d1. Both mirror devices then see the same vds, so the
# offset has no systematic part and every sample is one op point. The
# stage is bounded to 0.3 V about vcm because an unbounded one lets about
# one sample in eight settle with inn near 490 V, where the pair's source
# and drain trade places.
# The mirror is drawn wide and short (L = 2 um) because a 20/8 device
# needs about 1.9 V of vsg at 60 uA, which puts d1 below the tail and the
# pair in triode.
set offset_deck {Differential pair offset with the kit's mismatch
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" $SECTION
.temp 27
.param vdd = 1.8
.param vcm = {vdd/2}

vsupply vdd 0 {vdd}
vmid mid 0 {vcm}
itail tail 0 120u
x1 d1 mid tail 0 sky130_fd_pr__nfet_01v8 w=$WN l=$LN
x2 out inn tail 0 sky130_fd_pr__nfet_01v8 w=$WN l=$LN
x3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=$WP l=$LP
x4 out d1 vdd vdd sky130_fd_pr__pfet_01v8 w=$WP l=$LP
bloop inn 0 v = vcm + 0.3*tanh((v(out) - v(d1))*1e4/0.3)

.control
set num_threads=1
let sample = 1
while sample <= $SAMPLES
  setseed $&sample
  reset
  op
  let offset = v(inn) - v(mid)
  echo "offset = $&offset"
  let sample = sample + 1
end

alterparam mismatch_factor=0
reset
op
let offset = v(inn) - v(mid)
let gm = @m.x1.msky130_fd_pr__nfet_01v8[gm]
echo "nominal = $&offset"
echo "gm_pair = $&gm"
let gm = @m.x3.msky130_fd_pr__pfet_01v8[gm]
echo "gm_mirror = $&gm"
foreach name x1 x2
  let margin = @m.{$name}.msky130_fd_pr__nfet_01v8[vds] - @m.{$name}.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_$name = $&margin"
end
.endc
.end
}

# The kit gives sw_mm_vth0 for one device, and the difference of two
# devices is sqrt(2) times wider. Returns the pair's Avt in mV um.
proc kit_avt {device} {
    global models
    set channel [open [file join $models models_global.spice]]
    set text [read $channel]
    close $channel
    set name sw_mm_vth0_sky130_fd_pr__$device
    if {![regexp -line "^\\+ $name = (\\S+)" $text -> value]} {
        error "no $name in models_global.spice"
    }
    expr {1e3 * sqrt(2) * $value}
}

# Runs the deck with a library section and a sample count and returns
# the offsets in mV, the nominal offset in mV, both gm and the pair's
# saturation margins. The setseed and reset before every op give each
# sample its own, repeatable draw. The rndseed variable is not read again
# on reset, so it cannot be used for this.
proc offset_run {section count} {
    global offset_deck env pair mirror samples
    set folder [makeDirectory offset_runs]
    set name "offset_${section}_$count.cir"
    set text [string map [list {$PDK_ROOT} $env(PDK_ROOT) {$SECTION} $section \
        {$SAMPLES} $count {$WN} [dict get $pair w] {$LN} [dict get $pair l] \
        {$WP} [dict get $mirror w] {$LP} [dict get $mirror l]] $offset_deck]
    set path [makeFile $text $name $folder]

    # ngspice leaves bsim4v5.out in the working folder, so it runs from
    # the scratch folder.
    set previous [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $path 2>@1} output]
    cd $previous
    if {$failed} {
        error "ngspice failed on $name: $output"
    }

    set offsets {}
    foreach {line value} [regexp -all -inline -line {^offset = ([-+0-9.eE]+)$} $output] {
        lappend offsets [expr {1e3 * $value}]
    }
    if {[llength $offsets] < $samples} {
        error "ngspice printed [llength $offsets] offsets of $samples for $name: $output"
    }
    set result [dict create offsets $offsets]
    foreach key {nominal gm_pair gm_mirror margin_x1 margin_x2} {
        if {![regexp -line "^$key = (\[-+0-9.eE\]+)$" $output -> value]} {
            error "ngspice printed no $key for $name: $output"
        }
        dict set result $key $value
    }
    dict set result nominal [expr {1e3 * [dict get $result nominal]}]
    return $result
}

proc offset_samples {} {
    global offset_result
    if {![info exists offset_result]} {
        set offset_result [offset_run tt_mm 40]
    }
    return $offset_result
}

proc sample_sigma {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {sqrt($sum / ($count - 1))}
}

# NOMINAL POINT
test offset-nominal-balanced {without mismatch the loop balances the pair, both devices in saturation} -body {
    set run [offset_samples]
    set off {}
    if {abs([dict get $run nominal]) > 1e-3} {
        lappend off "nominal offset [dict get $run nominal] mV"
    }
    foreach key {margin_x1 margin_x2} {
        if {[dict get $run $key] < 0.05} {
            lappend off "$key [dict get $run $key] V"
        }
    }
    return $off
} -result {}

# MONTE CARLO AT TT
test offset-mc-redrawn {each of the 40 samples draws its own mismatch} -body {
    llength [lsort -unique -real [dict get [offset_samples] offsets]]
} -result 40

test offset-mc-estimate {sigma of 40 offsets at the sized areas lies within 25 % of the sizing's estimate} -body {
    set run [offset_samples]
    set measured [sample_sigma [dict get $run offsets]]
    set estimate [atisr::size::offset_sigma [dict get $tech opamp avt_mv_um] \
        [expr {[dict get $pair w] * [dict get $pair l]}] [expr {[dict get $mirror w] * [dict get $mirror l]}] \
        [expr {[dict get $run gm_mirror] / [dict get $run gm_pair]}]]
    set off [expr {$measured / $estimate - 1}]
    if {abs($off) <= $tolerance} {
        return {}
    }
    format "Monte Carlo %.3f mV, estimate %.3f mV (%+.1f %%)" $measured $estimate [expr {100 * $off}]
} -result {}

test offset-estimate-value {the estimate of a 40/1 pair and an 80/2 mirror at a gm ratio of 0.5} -body {
    format %.4f [atisr::size::offset_sigma {nfet_01v8 4.746 pfet_01v8 8.282} 40 160 0.5]
} -result 0.8187

test offset-tech-avt {the process file's Avt is sqrt 2 times the kit's sw_mm_vth0 of each device} -body {
    set off {}
    foreach device {nfet_01v8 pfet_01v8} {
        set kit [kit_avt $device]
        set ours [dict get $tech opamp avt_mv_um $device]
        if {abs($ours / $kit - 1) > 1e-3} {
            lappend off $device $ours $kit
        }
    }
    set off
} -result {}

# FAILED RUNS
test offset-mc-nokit {a library section that the kit lacks raises an error} -body {
    offset_run nokit 40
} -returnCodes error -match glob -result {ngspice * offset_nokit_40.cir*}

test offset-mc-short {a run that prints 39 offsets raises an error} -body {
    offset_run tt_mm 39
} -returnCodes error -match glob -result {ngspice printed 39 offsets of 40 *}

cleanupTests
