source [file join [file dirname [file normalize [info script]]] preamble.tcl]

set design_path [file join $root designs sw2r.tcl]

proc atisr {args} {
    global root
    set status [catch {exec tclsh [file join $root bin atisr] {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output]
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Every file under a folder, as paths relative to it
proc files_under {folder {prefix {}}} {
    set found {}
    foreach path [lsort [glob -nocomplain -directory $folder *]] {
        set name $prefix[file tail $path]
        if {[file isdirectory $path]} {
            lappend found {*}[files_under $path $name/]
        } else {
            lappend found $name
        }
    }
    return $found
}

proc sizes_of {path} {
    source $path
    return $sizes
}

# A sizes file under folder that reads as written by atisr size
proc sizes_file {folder sizes} {
    file mkdir [file join $folder sw2r]
    makeFile "# written by atisr size from designs/sw2r.tcl\n[list set sizes $sizes]" \
        sizes.tcl [file join $folder sw2r]
}

# A copy of a design file with lines replaced (pattern and text pairs)
proc variant {folder source args} {
    set text [read_text $source]
    foreach {pattern replacement} $args {
        if {![regsub -line $pattern $text $replacement text]} {
            error "no line matches $pattern"
        }
    }
    return [makeFile $text sw2r.tcl $folder]
}

# NETLIST READING
# Every subcircuit in the cells folder, as name and a list of its
# definitions, each {file ports body} with the body lines as word lists.
proc definitions {folder} {
    set found [dict create]
    foreach path [lsort [glob -nocomplain -directory [file join $folder cells] *.spice]] {
        set lines {}
        foreach line [split [read_text $path] \n] {
            if {[string index $line 0] eq "+" && [llength $lines] > 0} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }
        set name ""
        foreach line $lines {
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] == 0 || [string index $line 0] eq "*"} continue
            set keyword [string tolower [lindex $words 0]]
            if {$keyword eq ".subckt"} {
                set name [lindex $words 1]
                set ports [lrange $words 2 end]
                set body {}
            } elseif {$keyword eq ".ends"} {
                dict lappend found $name [list [file tail $path] $ports $body]
                set name ""
            } elseif {$name ne ""} {
                lappend body $words
            }
        }
    }
    return $found
}

proc ports_of {cells name} {
    return [lindex [dict get $cells $name] 0 1]
}

proc body_of {cells name} {
    return [lindex [dict get $cells $name] 0 2]
}

# An instance line as {name nodes model parameters}
proc instance {words} {
    set nodes {}
    set params [dict create]
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
            dict set params [string tolower $key] $value
        } else {
            lappend nodes $word
        }
    }
    return [list [lindex $words 0] [lrange $nodes 0 end-1] [lindex $nodes end] $params]
}

proc kit_model {model} {
    return [string match sky130_fd_pr__* $model]
}

# The cells that top names, top first, with any name that is neither
# defined nor a kit device
proc reachable {cells top} {
    set seen [list $top]
    for {set index 0} {$index < [llength $seen]} {incr index} {
        set name [lindex $seen $index]
        if {![dict exists $cells $name]} continue
        foreach words [body_of $cells $name] {
            set model [lindex [instance $words] 2]
            if {[string match -nocase x* [lindex $words 0]] && ![kit_model $model] && $model ni $seen} {
                lappend seen $model
            }
        }
    }
    return $seen
}

# Every instance under top, with its nets named as seen from top. Nets
# inside an instance carry its path, such as xres.r1in_1_1.
proc flatten {cells top} {
    set map [dict create]
    foreach port [ports_of $cells $top] {
        dict set map $port $port
    }
    set found {}
    flatten_into found $cells $top $map ""
    return $found
}

proc flatten_into {listName cells cell map prefix} {
    upvar 1 $listName found
    foreach words [body_of $cells $cell] {
        lassign [instance $words] name nodes model params
        set nets {}
        foreach node $nodes {
            if {[dict exists $map $node]} {
                lappend nets [dict get $map $node]
            } else {
                lappend nets $prefix$node
            }
        }
        lappend found [dict create path $prefix$name model $model nets $nets params $params]
        if {[dict exists $cells $model]} {
            set ports [ports_of $cells $model]
            if {[llength $ports] != [llength $nets]} {
                error "$prefix$name gives [llength $nets] nets to the [llength $ports] ports of $model"
            }
            set inner [dict create]
            foreach port $ports net $nets {
                dict set inner $port $net
            }
            flatten_into found $cells $model $inner $prefix$name.
        }
    }
}

proc of_model {records pattern} {
    set found {}
    foreach record $records {
        if {[string match $pattern [dict get $record model]]} {
            lappend found $record
        }
    }
    return $found
}

# The records that lie inside an instance of cell
proc inside {records cell} {
    set prefixes [lmap record [of_model $records $cell] {
        string cat [dict get $record path] .
    }]
    set found {}
    foreach record $records {
        foreach prefix $prefixes {
            if {[string first $prefix [dict get $record path]] == 0} {
                lappend found $record
                break
            }
        }
    }
    return $found
}

# LOGIC OF THE PHASE GENERATOR
# The gates of a cell built of inv and nand2, with their inputs and
# output taken from the ports a, b and y of those cells.
proc gates {cells cell} {
    set found {}
    foreach words [body_of $cells $cell] {
        lassign [instance $words] name nodes model
        if {$model ni {inv nand2}} {
            error "$cell holds $name of $model, which is not a logic gate"
        }
        set net [dict create]
        foreach port [ports_of $cells $model] node $nodes {
            dict set net $port $node
        }
        set inputs [dict get $net a]
        if {$model eq "nand2"} {
            lappend inputs [dict get $net b]
        }
        lappend found [dict create name $name cell $model inputs $inputs out [dict get $net y]]
    }
    return $found
}

proc drivers {gates node} {
    set found {}
    foreach gate $gates {
        if {[dict get $gate out] eq $node} {
            lappend found $gate
        }
    }
    return $found
}

# Walks back from node through inverters to one of stops. Returns the stop
# reached and the count of inverters in parallel at each stage, the stage
# nearest the stop first.
proc trace_back {gates node stops} {
    set stages {}
    while {$node ni $stops} {
        set found [drivers $gates $node]
        if {[llength $found] == 0} {
            error "nothing drives $node"
        }
        set inputs [lsort -unique [lmap gate $found {dict get $gate inputs}]]
        set kinds [lsort -unique [lmap gate $found {dict get $gate cell}]]
        if {$kinds ne "inv" || [llength $inputs] != 1} {
            error "$node is driven by [lmap gate $found {dict get $gate name}], not by inverters from one net"
        }
        set stages [linsert $stages 0 [llength $found]]
        set node [lindex $inputs 0]
        if {[llength $stages] > 100} {
            error "no way back from $node to $stops"
        }
    }
    return [list $node $stages]
}

# For each output, whether it equals a1 (a2) or its complement n1 (n2).
# n1 must be a NAND output and a1 a single inverter from it.
proc polarity {gates} {
    set result {}
    foreach phase {1 2} {
        set nand [drivers $gates n$phase]
        if {[llength $nand] != 1 || [dict get [lindex $nand 0] cell] ne "nand2"} {
            error "n$phase is not the output of one nand2"
        }
        set first [drivers $gates a$phase]
        if {[llength $first] != 1 || [dict get [lindex $first 0] inputs] ne "n$phase"} {
            error "a$phase is not one inverter from n$phase"
        }
        foreach output [list phi$phase phi${phase}b] {
            lassign [trace_back $gates $output [list a$phase n$phase]] start stages
            set inversions [expr {[llength $stages] + ($start eq "a$phase")}]
            lappend result $output [expr {$inversions % 2 ? "a$phase" : "n$phase"}]
        }
    }
    return $result
}

# Logic levels with some nets held, found by sweeping the gates until
# nothing changes. A net left unknown reads x.
proc settle {gates held outputs} {
    set values $held
    for {set sweep 0} {1} {incr sweep} {
        if {$sweep > 1000} {
            error "the gates do not settle"
        }
        set changed 0
        foreach gate $gates {
            set inputs [lmap net [dict get $gate inputs] {
                expr {[dict exists $values $net] ? [dict get $values $net] : "x"}
            }]
            if {0 in $inputs} {
                set value 1
            } elseif {"x" in $inputs} {
                continue
            } else {
                set value 0
            }
            set out [dict get $gate out]
            if {![dict exists $values $out] || [dict get $values $out] != $value} {
                dict set values $out $value
                set changed 1
            }
        }
        if {!$changed} break
    }
    return [lmap net $outputs {
        expr {[dict exists $values $net] ? [dict get $values $net] : "x"}
    }]
}

# The stage counts of each driver and the delay chain of each phase
proc chains {gates} {
    set result {}
    foreach phase {1 2} {
        foreach output [list phi$phase phi${phase}b] {
            dict set result $output [lindex [trace_back $gates $output [list a$phase n$phase]] 1]
        }
    }
    set clocks [list clk]
    foreach gate $gates {
        if {[dict get $gate inputs] eq "clk" && [dict get $gate cell] eq "inv"} {
            lappend clocks [dict get $gate out]
        }
    }
    foreach phase {1 2} other {2 1} {
        set nand [lindex [drivers $gates n$other] 0]
        set feedback [lmap net [dict get $nand inputs] {
            if {$net in $clocks} continue
            set net
        }]
        if {[llength $feedback] != 1} {
            error "the NAND gate of n$other has inputs [dict get $nand inputs]"
        }
        dict set result delay$phase [trace_back $gates [lindex $feedback 0] [list a$phase n$phase]]
    }
    return $result
}

# STRINGS
# Follows the segments of res_array from each end on a net of sw2r
# through the nets inside it. Returns the ends and the segments in series
# of every string.
proc strings {records} {
    set segments [of_model [inside $records res_array] res_seg]
    set touching [dict create]
    for {set index 0} {$index < [llength $segments]} {incr index} {
        foreach net [lrange [dict get [lindex $segments $index] nets] 0 1] {
            dict lappend touching $net $index
        }
    }
    set used [dict create]
    set found {}
    for {set first 0} {$first < [llength $segments]} {incr first} {
        if {[dict exists $used $first]} continue
        set index $first
        lassign [dict get [lindex $segments $index] nets] start net
        if {[string first . $start] >= 0} {
            lassign [list $net $start] start net
        }
        if {[string first . $start] >= 0} continue
        dict set used $index 1
        set count 1
        while {[string first . $net] >= 0} {
            set next [lsearch -all -inline -not -exact [dict get $touching $net] $index]
            if {[llength $next] != 1} {
                error "the net $net inside res_array joins [expr {[llength $next] + 1}] segments"
            }
            set index [lindex $next 0]
            dict set used $index 1
            incr count
            set ends [lrange [dict get [lindex $segments $index] nets] 0 1]
            set net [lindex [lsearch -all -inline -not -exact $ends $net] 0]
        }
        lappend found [list [lsort [list $start $net]] $count]
    }
    if {[dict size $used] != [llength $segments]} {
        error "[expr {[llength $segments] - [dict size $used]}] segments lie on no string between nets of sw2r"
    }
    return $found
}

# PROOF BLOCK
set proof [makeDirectory emit_sw2r_proof]
set proof_sizes_path [file join $proof sw2r sizes.tcl]
set proof_size_run [atisr size $design_path -o $proof_sizes_path]
set proof_run [atisr emit $design_path -o $proof]
set new_cells {inv nand2 phases tgate trim mim_array res_array sw2r}

test emit_sw2r-writes {atisr emit writes the integrator's cells beside the leaf cells} -body {
    set written [files_under $proof]
    list [lindex $proof_size_run 0] [lindex $proof_run 0] [lmap cell $new_cells {
        expr {"cells/$cell.spice" in $written}
    }]
} -result {0 0 {1 1 1 1 1 1 1 1}}

# COUNTS
test emit_sw2r-switch-fingers {the switch has wn/step nfet and wp/step pfet fingers, each one step wide} -body {
    set sizes [sizes_of $proof_sizes_path]
    set design [atisr::size::load_design $design_path]
    set step [dict get $design switch_step_um]
    set records [flatten [definitions $proof] tgate]
    set wrong {}
    foreach type {n p} {
        set fingers [of_model $records sky130_fd_pr__${type}fet_01v8]
        set wanted [expr {[dict get $sizes switch w$type] / $step}]
        if {[llength $fingers] != $wanted} {
            lappend wrong "${type}fet: [llength $fingers] fingers for $wanted"
        }
        foreach finger $fingers {
            if {[dict get $finger params w] != $step || [dict get $finger params l] != [dict get $sizes switch l]} {
                lappend wrong "[dict get $finger path]: w=[dict get $finger params w] l=[dict get $finger params l]"
            }
        }
    }
    set wrong
} -result {}

test emit_sw2r-trim-fingers {each trim bit joins its group with join_wn/step nfet fingers} -body {
    set sizes [sizes_of $proof_sizes_path]
    set step [dict get [atisr::size::load_design $design_path] switch_step_um]
    set records [of_model [flatten [definitions $proof] trim] sky130_fd_pr__nfet_01v8]
    set wrong {}
    for {set bit 0} {$bit < [dict get $sizes trim bits]} {incr bit} {
        set fingers 0
        foreach record $records {
            lassign [dict get $record nets] drain gate source
            if {$gate eq "trim$bit" && [lsort [list $drain $source]] eq [list top$bit vg]} {
                incr fingers
            }
        }
        set wanted [expr {[lindex [dict get $sizes trim join_wn] $bit] / $step}]
        if {$fingers != $wanted} {
            lappend wrong "bit $bit: $fingers fingers for $wanted"
        }
    }
    set wrong
} -result {}

test emit_sw2r-mim-units {the MiM array holds fixed + lsb (2^bits - 1) units, lsb 2^bit on each group} -body {
    set trim [dict get [sizes_of $proof_sizes_path] trim]
    set units [of_model [inside [flatten [definitions $proof] sw2r] mim_array] mim_unit]
    set groups [dict create]
    foreach unit $units {
        dict incr groups [lindex [dict get $unit nets] 0]
    }
    set wanted [dict create vg [dict get $trim fixed]]
    for {set bit 0} {$bit < [dict get $trim bits]} {incr bit} {
        dict set wanted top$bit [expr {[dict get $trim lsb] << $bit}]
    }
    set total [expr {[dict get $trim fixed] + [dict get $trim lsb] * ((1 << [dict get $trim bits]) - 1)}]
    list [expr {[llength $units] == $total}] [expr {[lsort -stride 2 $groups] eq [lsort -stride 2 $wanted]}] \
        [lsort -unique [lmap unit $units {lindex [dict get $unit nets] 1}]]
} -result {1 1 vout}

test emit_sw2r-strings {each resistor is parallel strings of series segments between its own nets of sw2r} -body {
    set resistors [dict get [sizes_of $proof_sizes_path] resistors]
    set found [strings [flatten [definitions $proof] sw2r]]
    set wrong {}
    foreach {name ends} {R1in {vin x1} R1fb {vout x1} R2in {vin x2} R2fb {vout x2}} {
        set lengths {}
        foreach entry $found {
            if {[lindex $entry 0] eq $ends} {
                lappend lengths [lindex $entry 1]
            }
        }
        set series [dict get $resistors $name series]
        set wanted [lrepeat [dict get $resistors $name parallel] $series]
        if {$lengths ne $wanted} {
            lappend wrong "$name ($ends): strings of $lengths segments for $wanted"
        }
    }
    set other [lsearch -all -inline -not -regexp $found {^\{(vin|vout) x[12]\}}]
    list $wrong $other
} -result {{} {}}

test emit_sw2r-driver-stages {the inverters of each driver stage match driver_n and driver_p} -body {
    set phases [dict get [sizes_of $proof_sizes_path] phases]
    set found [chains [gates [definitions $proof] phases]]
    lmap output {phi1 phi1b phi2 phi2b} type {n p n p} {
        expr {[dict get $found $output] eq [dict get $phases driver_$type]}
    }
} -result {1 1 1 1}

test emit_sw2r-delay-chain {each delay chain is delay_stages single inverters from a1 (a2) to the other phase's NAND gate} -body {
    set stages [dict get [sizes_of $proof_sizes_path] phases delay_stages]
    set found [chains [gates [definitions $proof] phases]]
    list [expr {[dict get $found delay1] eq [list a1 [lrepeat $stages 1]]}] \
        [expr {[dict get $found delay2] eq [list a2 [lrepeat $stages 1]]}]
} -result {1 1}

# POLARITY
test emit_sw2r-polarity {phi1 (phi2) follows a1 (a2) and phi1b (phi2b) its complement, counted from the netlist} -body {
    polarity [gates [definitions $proof] phases]
} -result {phi1 a1 phi1b n1 phi2 a2 phi2b n2}

test emit_sw2r-levels {with clk held high phi1 is high and phi1b low, with clk low phi2 is high and phi2b low} -body {
    set found [gates [definitions $proof] phases]
    list [settle $found {clk 1} {phi1 phi1b phi2 phi2b}] [settle $found {clk 0} {phi1 phi1b phi2 phi2b}]
} -result {{1 0 0 1} {0 1 1 0}}

test emit_sw2r-switch-gates {the nfets of each set take phi at the gate and the pfets phib} -body {
    set records [flatten [definitions $proof] sw2r]
    set result {}
    foreach node {x1 x2} {
        foreach type {n p} {
            set found {}
            foreach record [of_model $records sky130_fd_pr__${type}fet_01v8] {
                lassign [dict get $record nets] drain gate source
                if {[lsort [list $drain $source]] eq [list vg $node]} {
                    lappend found $gate
                }
            }
            lappend result [lsort -unique $found]
        }
    }
    set result
} -result {phi1 phi1b phi2 phi2b}

# A larger taper changes the stage count of both drivers, so that
# each is fed from the other side of the first inverter.
set other [makeDirectory emit_sw2r_other]
set other_design [variant $other $design_path {^dict set design driver_taper .*$} {dict set design driver_taper 5.0}]
set other_build [file join $other build]
set other_sizes_path [file join $other_build sw2r sizes.tcl]
set other_size_run [atisr size $other_design -o $other_sizes_path]
set other_run [atisr emit $other_design -o $other_build]

test emit_sw2r-other-parity {the changed taper gives at least one driver a stage count of the other parity} -body {
    set before [dict get [sizes_of $proof_sizes_path] phases]
    set after [dict get [sizes_of $other_sizes_path] phases]
    set flipped 0
    foreach type {n p} {
        if {[llength [dict get $before driver_$type]] % 2 != [llength [dict get $after driver_$type]] % 2} {
            incr flipped
        }
    }
    list [lindex $other_size_run 0] [lindex $other_run 0] [expr {$flipped > 0}]
} -result {0 0 1}

test emit_sw2r-other-polarity {with the changed taper the drivers follow the new sizes and the polarity holds} -body {
    set phases [dict get [sizes_of $other_sizes_path] phases]
    set found [gates [definitions $other_build] phases]
    set stages [chains $found]
    list [lmap output {phi1 phi1b phi2 phi2b} type {n p n p} {
            expr {[dict get $stages $output] eq [dict get $phases driver_$type]}
        }] [polarity $found] \
        [settle $found {clk 1} {phi1 phi1b phi2 phi2b}] [settle $found {clk 0} {phi1 phi1b phi2 phi2b}]
} -result {{1 1 1 1} {phi1 a1 phi1b n1 phi2 a2 phi2b n2} {1 0 0 1} {0 1 1 0}}

# FROM THE SIZES FILE
test emit_sw2r-from-sizes {changed sizes change the switch, MiM array, strings, drivers and delay chain} -body {
    set folder [makeDirectory emit_sw2r_edited]
    set sizes [sizes_of $proof_sizes_path]
    dict set sizes switch wn 300.0
    dict set sizes trim fixed 20
    dict set sizes resistors R1fb series 10
    dict set sizes resistors R1fb parallel 3
    dict set sizes phases driver_n {1 4 16}
    dict set sizes phases delay_stages 7
    sizes_file $folder $sizes
    set status [lindex [atisr emit $design_path -o $folder] 0]
    set cells [definitions $folder]
    set records [flatten $cells sw2r]
    set fingers [llength [of_model [flatten $cells tgate] sky130_fd_pr__nfet_01v8]]
    set fixed [llength [lsearch -all [lmap unit [of_model $records mim_unit] {lindex [dict get $unit nets] 0}] vg]]
    set feedback [lmap entry [strings $records] {
        if {[lindex $entry 0] ne {vout x1}} continue
        lindex $entry 1
    }]
    set found [chains [gates $cells phases]]
    list $status $fingers $fixed $feedback [dict get $found phi1] [llength [lindex [dict get $found delay1] 1]]
} -result {0 30 20 {10 10 10} {1 4 16} 7}

# HIERARCHY
test emit_sw2r-kit-only {under sw2r every line is an instance of a kit device or of a defined cell} -body {
    set cells [definitions $proof]
    set wrong {}
    foreach name [reachable $cells sw2r] {
        if {![dict exists $cells $name]} {
            lappend wrong "$name is not defined"
            continue
        }
        foreach words [body_of $cells $name] {
            set model [lindex [instance $words] 2]
            if {![string match -nocase x* [lindex $words 0]]} {
                lappend wrong "$name: [join $words]"
            } elseif {![kit_model $model] && ![dict exists $cells $model]} {
                lappend wrong "$name: [lindex $words 0] of $model"
            }
        }
    }
    set wrong
} -result {}

test emit_sw2r-no-m {no line under sw2r carries m= or mult=} -body {
    set cells [definitions $proof]
    set wrong {}
    foreach name [reachable $cells sw2r] {
        if {![dict exists $cells $name]} continue
        foreach words [body_of $cells $name] {
            if {[lsearch -nocase -regexp $words {^(m|mult)=}] >= 0} {
                lappend wrong "$name: [lindex $words 0]"
            }
        }
    }
    set wrong
} -result {}

test emit_sw2r-junctions {every MOS under sw2r carries ad, as, pd and ps} -body {
    set devices [of_model [flatten [definitions $proof] sw2r] sky130_fd_pr__*fet_*]
    set bare {}
    foreach device $devices {
        foreach key {ad as pd ps} {
            if {![dict exists $device params $key]} {
                lappend bare "[dict get $device path] has no $key"
            }
        }
    }
    list [expr {[llength $devices] > 0}] $bare
} -result {1 {}}

test emit_sw2r-defined-once {every cell that sw2r names is defined exactly once across the cells folder} -body {
    set cells [definitions $proof]
    set wrong {}
    foreach name [reachable $cells sw2r] {
        set count [expr {[dict exists $cells $name] ? [llength [dict get $cells $name]] : 0}]
        if {$count != 1} {
            lappend wrong "$name $count"
        }
    }
    set wrong
} -result {}

test emit_sw2r-ports {sw2r's ports are in the order of the integrator's pin list} -body {
    ports_of [definitions $proof] sw2r
} -result {vin vout vcm clk iref trim0 trim1 trim2 trim3 vdd vss}

test emit_sw2r-res-bodies {every segment body under sw2r is on vss, the strings' and the op-amp's nulling resistor's} -body {
    set records [flatten [definitions $proof] sw2r]
    set segments [concat [of_model $records res_seg] [of_model $records res_null]]
    set bodies [of_model $records sky130_fd_pr__res_xhigh_po*]
    set total 0
    dict for {name set} [dict get [sizes_of $proof_sizes_path] resistors] {
        incr total [expr {[dict get $set series] * [dict get $set parallel]}]
    }
    list [expr {[llength [of_model [inside $records res_array] res_seg]] == $total}] \
        [expr {[llength $bodies] == [llength $segments]}] \
        [lsort -unique [lmap body [concat $segments $bodies] {lindex [dict get $body nets] 2}]]
} -result {1 1 vss}

# BAD INPUTS
test emit_sw2r-switch-step {a switch width that is not whole fingers fails the emit and nothing is written} -body {
    set folder [makeDirectory emit_sw2r_switch_step]
    set sizes [sizes_of $proof_sizes_path]
    dict set sizes switch wn 255.0
    sizes_file $folder $sizes
    lassign [atisr emit $design_path -o $folder] status output
    list $status $output [files_under $folder]
} -result {1 {atisr: the switch nfet of 255.0 um is not a whole number of 10.0 um fingers} sw2r/sizes.tcl}

test emit_sw2r-even-stages {an even delay_stages fails the sizing, so nothing is written and the emit fails} -body {
    set folder [makeDirectory emit_sw2r_even]
    set bad [variant $folder $design_path {^dict set design delay_stages .*$} {dict set design delay_stages 4}]
    set build [file join $folder build]
    lassign [atisr size $bad -o [file join $build sw2r sizes.tcl]] status output
    list $status $output [lindex [atisr emit $bad -o $build] 0] [files_under $build]
} -result {1 {atisr: delay_stages = 4 must be an odd whole number, so that each phase holds the other's NAND gate low} 1 {}}

test emit_sw2r-even-stages-sizes {a sizes file with an even delay_stages fails the emit and nothing is written} -body {
    set folder [makeDirectory emit_sw2r_even_sizes]
    set sizes [sizes_of $proof_sizes_path]
    dict set sizes phases delay_stages 4
    sizes_file $folder $sizes
    lassign [atisr emit $design_path -o $folder] status output
    list $status [files_under $folder]
} -result {1 sw2r/sizes.tcl}

test emit_sw2r-taper {a driver_taper of 1 or less fails the sizing and nothing is written} -body {
    set results {}
    foreach taper {1.0 0.5} {
        set folder [makeDirectory emit_sw2r_taper_$taper]
        set bad [variant $folder $design_path {^dict set design driver_taper .*$} "dict set design driver_taper $taper"]
        set build [file join $folder build]
        lassign [atisr size $bad -o [file join $build sw2r sizes.tcl]] status output
        lappend results $status $output [lindex [atisr emit $bad -o $build] 0] [files_under $build]
    }
    set results
} -result {1 {atisr: driver_taper = 1.0 must be greater than 1} 1 {} 1 {atisr: driver_taper = 0.5 must be greater than 1} 1 {}}

test emit_sw2r-no-logic-unit {a design without logic_unit fails both the sizing and the emit and nothing is written} -body {
    set folder [makeDirectory emit_sw2r_no_unit]
    set bad [variant $folder $design_path {^dict set design logic_unit .*$} {}]
    set build [file join $folder build]
    lassign [atisr size $bad -o [file join $build sw2r sizes.tcl]] size_status size_output
    set after_size [files_under $build]
    sizes_file $build [sizes_of $proof_sizes_path]
    lassign [atisr emit $bad -o $build] emit_status emit_output
    list $size_status $size_output $after_size $emit_status $emit_output [files_under $build]
} -match glob -result {1 {atisr: the design file *sw2r.tcl has no logic_unit} {} 1 {atisr: the design file *sw2r.tcl has no logic_unit} sw2r/sizes.tcl}

# OPERATING POINT
# One deck holds clk high, then low. A missing kit or simulator fails the
# case.
test emit_sw2r-phases-op {at tt the phases cell puts phi1 at vdd and phi1b at 0 with clk high, phi2 and phi2b with clk low, within 10 mV} -body {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the kit models cannot be read"
    }
    set corner [dict get [atisr::size::load_design $design_path] corners tt]
    set vdd [dict get $corner vdd]
    set folder [makeDirectory emit_sw2r_op]
    set lines [list "* phases cell with clk held, tt" \
        [atisr::ngspice::kit_library $::env(PDK_ROOT) $corner] ".temp [dict get $corner temp]"]
    foreach cell {inv nand2 phases} {
        lappend lines ".include \"[file join $proof cells $cell.spice]\""
    }
    lappend lines "vsupply vdd 0 $vdd" "vclk clk 0 $vdd" "xphases clk phi1 phi1b phi2 phi2b vdd 0 phases" \
        .control "set num_threads=1"
    set names {}
    foreach level {high low} clock [list $vdd 0] {
        lappend lines "alter vclk dc=$clock" op
        foreach output {phi1 phi1b phi2 phi2b} {
            lappend lines "let ${level}_$output = v($output)" "print ${level}_$output"
            lappend names ${level}_$output
        }
    }
    lappend lines .endc .end
    set deck [makeFile [join $lines \n] phases_op.cir $folder]
    set log [dict get [atisr::ngspice::run [list $deck] 1] $deck]
    set figures [atisr::ngspice::figures $log $names]
    set wrong {}
    foreach {name rail} [list high_phi1 $vdd high_phi1b 0 high_phi2 0 high_phi2b $vdd \
            low_phi1 0 low_phi1b $vdd low_phi2 $vdd low_phi2b 0] {
        set value [dict get $figures $name]
        if {abs($value - $rail) > 0.01} {
            lappend wrong "$name = $value V"
        }
    }
    set wrong
} -result {}

cleanupTests
