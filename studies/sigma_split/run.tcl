set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require atisr

set design [atisr::size::load_design [file join $root designs sw2r.tcl]]
set tech [atisr::size::load_tech $root sky130]

puts "| Switch fraction | G | R2/R1 | Strings | Segments | Length (um) | nfet/pfet (um) | Sigma, worst (%) | Least span | Largest supply (uA) |"
puts "|---|---|---|---|---|---|---|---|---|---|"
foreach fraction {0.2 0.25 0.3 0.35 0.4 0.5 0.6} {
    set trial [dict replace $design tau_switch_fraction $fraction]
    if {[catch {atisr::size::run $trial $tech} sizes]} {
        puts "| $fraction | $sizes |"
        continue
    }
    set segments 0
    dict for {key values} [dict get $sizes resistors] {
        incr segments [dict get $values segments]
    }
    set spans {}
    dict for {name values} [dict get $sizes corners] {
        lappend spans {*}[dict values [dict get $values span]]
    }
    puts [format "| %.2f | %.2f | %.3f | %d | %d | %.2f | %g/%g | %.3f (%s) | %.3f | %.0f |" \
        $fraction [dict get $sizes G] [dict get $sizes ratio] [dict get $sizes resistors R1fb parallel] \
        $segments [dict get $sizes segment length] [dict get $sizes switch wn] [dict get $sizes switch wp] \
        [expr {100 * [dict get $sizes tau_ratio_sigma]}] [dict get $sizes tau_ratio_sigma_corner] \
        [tcl::mathfunc::min {*}$spans] \
        [expr {1e6 * [tcl::mathfunc::max {*}[dict values [dict get $sizes opamp supply_amps]]]}]]
}
