set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname [file dirname $here]]] lib]
package require atisr
if {[info exists env(PDK_ROOT)]} {
    set pdk $env(PDK_ROOT)
} else {
    set pdk /opt/pdk
}
set models [file join $pdk sky130A libs.tech combined continuous]
set folder /tmp/opamp_char_runs/characterise
set jobs 3
set samples 40
set currents {30 60 90} ;# uA, as in the deck's instance names

set corners {
    tt   {fets tt vdd 1.80 temp 27}
    slow {fets ss vdd 1.71 temp 85}
    cold {fets ss vdd 1.71 temp -40}
    fast {fets ff vdd 1.89 temp 85}
}

# Geometry of each device group, with its tag in the deck.
set groups {
    pair        {device nfet_01v8 w 40 l 1   tag n40 mismatch n1}
    short_pair  {device nfet_01v8 w 20 l 0.5 tag n20 mismatch n2}
    mirror      {device pfet_01v8 w 20 l 6   tag p6  mismatch p1}
    long_mirror {device pfet_01v8 w 20 l 8   tag {}  mismatch p2}
    wide_mirror {device pfet_01v8 w 80 l 2   tag p2  mismatch p3}
}

proc figure {figures corner name} {
    if {![dict exists $figures $corner $name]} {
        error "no $name in the ngspice output at $corner"
    }
    return [dict get $figures $corner $name]
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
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

# KIT MISMATCH AND OXIDE
proc subcircuit {text device} {
    if {![regexp -lineanchor -indices "^\\.subckt +sky130_fd_pr__$device " $text start]} {
        error "no subcircuit sky130_fd_pr__$device in models_fet.spice"
    }
    set start [lindex $start 0]
    string range $text $start [string first "\n.ends" $text $start]
}

# The kit's delvto with the mismatch draw set to one sigma and every
# corner and process term at zero, that is the one-sigma threshold shift of
# a single device of w by l um, in V.
proc device_sigma {block constants w l} {
    if {![regexp -line {^\+ delvto *= *\{(.*)\}\s*$} $block -> delvto]} {
        error "no delvto in the subcircuit"
    }
    if {[regexp -line {^\+ swx_vth *= *\{(.*)\}\s*$} $block -> vth]} {
        set delvto [string map [list swx_vth ($vth)] $delvto]
    }
    set delvto [string map {AGAUSS(0,1.0,1) 1} $delvto]
    foreach name {mismatch_factor MC_MM_SWITCH mult} {
        regsub -all "\\m$name\\M" $delvto 1 delvto
    }
    dict for {name value} $constants {
        regsub -all "\\m$name\\M" $delvto $value delvto
    }
    regsub -all {\msw_\w+} $delvto 0 delvto
    regsub -all {\mw\M} $delvto $w delvto
    regsub -all {\ml\M} $delvto $l delvto
    expr $delvto
}

set global [read_text [file join $models models_global.spice]]
set fets [read_text [file join $models models_fet.spice]]
set constants [dict create]
set kit [dict create]
foreach device {nfet_01v8 pfet_01v8} {
    set name sw_mm_vth0_sky130_fd_pr__$device
    if {![regexp -line "^\\+ $name = (\\S+)" $global -> value]} {
        error "no $name in models_global.spice"
    }
    dict set constants $name $value

    set block [subcircuit $fets $device]
    foreach parameter {toxe epsrox} {
        set found [lsort -unique [regexp -all -inline -nocase "\\m$parameter = \\S+" $block]]
        if {[llength $found] != 1} {
            error "$device has [llength $found] values of $parameter"
        }
        dict set kit $device $parameter [lindex [split [lindex $found 0] =] 1]
    }
    dict set kit $device block $block
}

# DECKS
file mkdir $folder
set template [read_text [file join $here bias.cir]]
set decks {}
dict for {corner bias} $corners {
    set text [string map [list {$PDK_ROOT} $pdk {$FETS} [dict get $bias fets] \
        {$TEMP} [dict get $bias temp] {$VDD} [dict get $bias vdd]] $template]
    set deck [file join $folder $corner.cir]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    lappend decks $corner $deck
}
set text [string map [list {$PDK_ROOT} $pdk {$SAMPLES} $samples] \
    [read_text [file join $here mismatch.cir]]]
set deck [file join $folder mismatch.cir]
set channel [open $deck w]
puts -nonewline $channel $text
close $channel
lappend decks mismatch $deck

set logs [atisr::ngspice::run [dict values $decks] $jobs]
set outputs [dict create]
dict for {name deck} $decks {
    set log [dict get $logs $deck]
    set channel [open [file join $folder $name.log] w]
    puts -nonewline $channel $log
    close $channel
    dict set outputs $name $log
}

# BIAS POINTS
set figures [dict create]
foreach corner [dict keys $corners] {
    dict set figures $corner [atisr::ngspice::printed [dict get $outputs $corner]]
}
set bias [dict create]
dict for {group entry} $groups {
    set tag [dict get $entry tag]
    if {$tag eq ""} continue
    set type [string index $tag 0]
    set voltage [expr {$type eq "n" ? "vgs" : "vsg"}]
    foreach corner [dict keys $corners] {
        foreach current $currents {
            set name [string range $tag 1 end]_$current
            set id [expr {abs([figure $figures $corner id_$type$name])}]
            if {abs($id / ($current * 1e-6) - 1) > 1e-3} {
                error "$group at $corner draws $id A instead of $current uA"
            }
            dict set bias $group gm_over_id $corner ${current}e-6 \
                [format %.2f [figure $figures $corner gm_id_$type$name]]
            dict set bias $group voltage $corner ${current}e-6 \
                [format %.4f [figure $figures $corner ${voltage}_$type$name]]
        }
    }
}

# MISMATCH
set columns {n1 n2 p1 p2 p3}
set draws [dict create]
foreach line [split [dict get $outputs mismatch] \n] {
    if {[regexp {^dvth (\d+) (.*)$} $line -> sample values]} {
        foreach column $columns value $values {
            dict lappend draws $column [expr {1e3 * $value}]
        }
    }
}
foreach column $columns {
    if {![dict exists $draws $column] || [llength [dict get $draws $column]] != $samples} {
        error "the mismatch run printed fewer than $samples samples"
    }
}
set sigma [dict create]
dict for {group entry} $groups {
    dict with entry {
        set single [device_sigma [dict get $kit $device block] $constants $w $l]
        set model [expr {1e3 * sqrt(2) * $single}]
        set measured [sample_sigma [dict get $draws $mismatch]]
        set area [expr {$w * $l}]
        set coefficient [dict get $constants sw_mm_vth0_sky130_fd_pr__$device]
        dict set sigma $group [dict create model $model mc $measured \
            factor [expr {$single * sqrt($area) / $coefficient}]]
    }
}

# OXIDE AND GATE CAPACITANCE
set epsilon0 8.8542e-12
set cox [dict create]
set cgg [dict create]
foreach device {nfet_01v8 pfet_01v8} tag {cn cp} {
    dict set cox $device [format %.4e [expr {[dict get $kit $device epsrox] * $epsilon0
        / [dict get $kit $device toxe] * 1e-12}]]
    dict set cgg $device [format %.4e [expr {[figure $figures tt cgg_$tag] / (10 * 0.15)}]]
}

# SNIPPET
set avt [dict create]
foreach device {nfet_01v8 pfet_01v8} {
    dict set avt $device [format %.3f \
        [expr {1e3 * sqrt(2) * [dict get $constants sw_mm_vth0_sky130_fd_pr__$device]}]]
}
set snippet [dict create avt_mv_um $avt cox_f_per_um2 $cox cgg_f_per_um2 $cgg]
dict for {group entry} $groups {
    if {[dict get $entry tag] eq ""} continue
    set voltage [expr {[string match n* [dict get $entry tag]] ? "vgs" : "vsg"}]
    dict set snippet ${group}_gm_over_id [dict get $bias $group gm_over_id]
    dict set snippet ${group}_$voltage [dict get $bias $group voltage]
}
set mismatch [dict create]
dict for {group entry} $sigma {
    dict set mismatch $group [list model [format %.3f [dict get $entry model]] \
        mc [format %.3f [dict get $entry mc]]]
}
dict set snippet sigma_dvt_mv $mismatch
set sizes [dict create]
dict for {group entry} $groups {
    dict set sizes $group [list [dict get $entry device] w [dict get $entry w] l [dict get $entry l]]
}
dict set snippet sizes $sizes

puts "opamp {"
dict for {key value} $snippet {
    puts "    $key [list $value]"
}
puts "}"
puts ""

# TABLES
set format "%-12s %-5s %8s %8s %8s %8s %8s %8s"
puts [format $format group corner gm/Id30 gm/Id60 gm/Id90 V30 V60 V90]
dict for {group entry} $bias {
    foreach corner [dict keys $corners] {
        puts [format $format $group $corner \
            {*}[dict values [dict get $entry gm_over_id $corner]] \
            {*}[dict values [dict get $entry voltage $corner]]]
    }
}
puts "gm/Id in 1/V at 30, 60 and 90 uA. V is vgs of the pair devices (source at"
puts "0.25 V, drain at vdd/2) and vsg of the diode-connected mirror devices."
puts ""
puts [format "%-12s %-10s %6s %6s %9s %9s %7s" group device w l model_mv mc_mv factor]
dict for {group entry} $groups {
    puts [format "%-12s %-10s %6s %6s %9.3f %9.3f %7.4f" $group [dict get $entry device] \
        [dict get $entry w] [dict get $entry l] [dict get $sigma $group model] \
        [dict get $sigma $group mc] [dict get $sigma $group factor]]
}
puts "Sigma of the threshold difference of two devices at tt, from the kit's"
puts "delvto (model) and from $samples draws of the tt_mm section with seeds 1 to"
puts "$samples (mc). factor is the kit's geometry factor on sw_mm_vth0/sqrt(w l)."
