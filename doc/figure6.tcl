set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require atisr

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh doc/figure6.tcl OUT.svg"
    exit 1
}
set out [lindex $argv 0]

# CURVES
proc curves {sweep points} {
    dict with atisr::ramp::table1 {}
    set curves {s1r {} s2r_low {} s2r_high {}}
    foreach point $points {
        if {$sweep eq "m"} {
            set m $point
        } else {
            set m 0.5
            set T [expr {$point * 1e-9}]
        }
        set slopes [dict merge [atisr::ramp::one_r $m $T $C $R0 $k $G] \
            [atisr::ramp::two_r $m $T $C $R1 $R2 $k $G]]
        foreach key {s1r s2r_low s2r_high} {
            dict lappend curves $key $point [dict get $slopes $key]
        }
    }
    return $curves
}

set duty {}
for {set step 4} {$step <= 36} {incr step} {
    lappend duty [expr {$step * 0.025}]
}
set period {}
for {set step 2} {$step <= 80} {incr step} {
    lappend period [expr {$step * 0.5}]
}

# PANELS
set width 460
set height 320
set margin 60
set colours {s1r #c0392b s2r_low #2471a3 s2r_high #1e8449}
set names {s1r S-1R s2r_low {S-2R low-R} s2r_high {S-2R high-R}}

proc panel {x0 title label xs xmax ymax curves} {
    global width height margin colours names
    set plot_w [expr {$width - 1.5 * $margin}]
    set plot_h [expr {$height - 2 * $margin}]
    set left [expr {$x0 + $margin}]
    set top $margin
    set svg {}
    append svg [format {<rect x="%g" y="%g" width="%g" height="%g" fill="none" stroke="black"/>} \
        $left $top $plot_w $plot_h] \n
    append svg [format {<text x="%g" y="%g" text-anchor="middle">%s</text>} \
        [expr {$left + $plot_w / 2}] [expr {$top - 20}] $title] \n
    append svg [format {<text x="%g" y="%g" text-anchor="middle">%s</text>} \
        [expr {$left + $plot_w / 2}] [expr {$top + $plot_h + 40}] $label] \n
    foreach tick $xs {
        set x [expr {$left + $tick / $xmax * $plot_w}]
        append svg [format {<line x1="%g" y1="%g" x2="%g" y2="%g" stroke="black"/>} \
            $x [expr {$top + $plot_h}] $x [expr {$top + $plot_h - 5}]] \n
        append svg [format {<text x="%g" y="%g" text-anchor="middle" font-size="12">%g</text>} \
            $x [expr {$top + $plot_h + 18}] $tick] \n
    }
    for {set tick 0} {$tick <= $ymax} {incr tick} {
        set y [expr {$top + $plot_h - $tick / double($ymax) * $plot_h}]
        append svg [format {<line x1="%g" y1="%g" x2="%g" y2="%g" stroke="#dddddd"/>} \
            $left $y [expr {$left + $plot_w}] $y] \n
        append svg [format {<text x="%g" y="%g" text-anchor="end" font-size="12">%d</text>} \
            [expr {$left - 6}] [expr {$y + 4}] $tick] \n
    }
    dict for {key points} $curves {
        set path {}
        foreach {px py} $points {
            if {$py > $ymax} continue
            lappend path [format %.2f,%.2f [expr {$left + $px / $xmax * $plot_w}] \
                [expr {$top + $plot_h - $py / $ymax * $plot_h}]]
        }
        append svg [format {<polyline fill="none" stroke="%s" stroke-width="2" points="%s"/>} \
            [dict get $colours $key] [join $path]] \n
    }
    set row 0
    dict for {key name} $names {
        set y [expr {$top + 18 + 18 * $row}]
        append svg [format {<line x1="%g" y1="%g" x2="%g" y2="%g" stroke="%s" stroke-width="2"/>} \
            [expr {$left + $plot_w - 130}] $y [expr {$left + $plot_w - 105}] $y [dict get $colours $key]] \n
        append svg [format {<text x="%g" y="%g" font-size="12">%s</text>} \
            [expr {$left + $plot_w - 100}] [expr {$y + 4}] $name] \n
        incr row
    }
    return $svg
}

set body [panel 0 "(a) against m at T = 10 ns" "duty cycle m" {0.2 0.4 0.6 0.8 1} 1.0 6 [curves m $duty]]
append body [panel $width "(b) against T at m = 0.5" "clock period T (ns)" {10 20 30 40} 40.0 6 [curves T $period]]

# OUTPUT
file mkdir [file dirname $out]
set channel [open $out w]
puts $channel [format {<svg xmlns="http://www.w3.org/2000/svg" width="%d" height="%d" font-family="sans-serif" font-size="14">} \
    [expr {2 * $width}] $height]
puts $channel "<!-- written by doc/figure6.tcl from the atisr ramp engine -->"
puts $channel [format {<rect width="100%%" height="100%%" fill="white"/>}]
puts -nonewline $channel $body
puts $channel "</svg>"
close $channel
