namespace eval atisr::emit {

    # WRITERS
    # Each writer takes the design and the sizes and returns a dict of
    # paths under the build folder and their text, and run puts the marker
    # line on top. Each entry of layouts returns a dict of cells and their
    # drawing parameters for the layout file.
    variable writers {atisr::emit::leaf_schematics atisr::emit::layout_file}
    variable layouts {atisr::emit::leaf_layouts}
    variable comments {spice * cir * sp * tcl #}

    proc number {value} {
        set text [string trimright [format %.3f $value] 0]
        return [string trimright $text .]
    }

    # Paths inside the project are shown from its root, so that the files
    # read the same from any checkout.
    proc shown {path} {
        set full [file normalize $path]
        set prefix $atisr::size::root/
        if {[string first $prefix $full] == 0} {
            return [string range $full [string length $prefix] end]
        }
        return $path
    }

    # SIZES FILE
    proc load_sizes {path design design_path} {
        if {![file readable $path]} {
            error "atisr: cannot read the sizes file $path (run atisr size $design_path first)"
        }
        set channel [open $path]
        set text [read $channel]
        close $channel
        if {![regexp {^# written by atisr size from ([^\n]+)\n} $text -> source]} {
            error "atisr: the sizes file $path was not written by atisr size"
        }
        set reader [interp create -safe]
        set status [catch {
            $reader eval $text
            $reader eval {set sizes}
        } sizes]
        interp delete $reader
        if {$status || [catch {dict size $sizes}]} {
            error "atisr: the sizes file $path does not read: $sizes"
        }

        # SAME DESIGN
        set wanted [file normalize $design_path]
        if {[file normalize $source] ne $wanted
                && [file normalize [file join $atisr::size::root $source]] ne $wanted} {
            error "atisr: the sizes file $path was written from $source, not from $design_path"
        }
        if {![dict exists $sizes design] || [dict get $sizes design] ne [dict get $design name]} {
            error "atisr: the sizes file $path is not of design [dict get $design name]"
        }

        foreach keys {{segment width} {segment length} {C side_um} {opamp pair_area_um2}} {
            if {![dict exists $sizes {*}$keys]} {
                error "atisr: the sizes file $path has no $keys"
            }
            if {![string is double -strict [dict get $sizes {*}$keys]]} {
                error "atisr: the sizes file $path gives $keys as \"[dict get $sizes {*}$keys]\""
            }
        }
        return $sizes
    }

    # INPUT PAIR
    # The finger width is rounded up, so each device has at least the
    # area that the offset asks for.
    proc pair_size {design sizes} {
        set area [dict get $sizes opamp pair_area_um2]
        set length [dict get $design pair_length_um]
        set fingers [dict get $design pair_fingers]
        if {$fingers != round($fingers) || round($fingers) % 4 != 0} {
            error "atisr: pair_fingers $fingers is not a multiple of 4, which the ABBA order needs"
        }
        set fingers [expr {round($fingers)}]
        set width [expr {ceil($area / $length / $fingers * 100 - 1e-9) / 100.0}]
        return [dict create finger_width [number $width] length [number $length] \
            fingers $fingers device_width [number [expr {$fingers * $width}]]]
    }

    # LEAF CELLS
    proc leaf_layouts {design sizes} {
        set side [number [dict get $sizes C side_um]]
        set pair [pair_size $design $sizes]
        set nulling [dict get $sizes opamp devices nulling]
        return [dict create \
            res_seg [dict create width [number [dict get $sizes segment width]] \
                length [number [dict get $sizes segment length]]] \
            res_null [dict create width [number [dict get $nulling width]] \
                length [number [dict get $nulling length]]] \
            mim_unit [dict create width $side length $side] \
            pair [dict create width [dict get $pair finger_width] \
                length [dict get $pair length] fingers [dict get $pair fingers]]]
    }

    proc leaf_schematics {design sizes} {
        set cells [leaf_layouts $design $sizes]
        set files [dict create]

        # RESISTOR SEGMENTS
        # The device length is the one Magic extracts, extract_add longer
        # than the painted body. res_null is the op-amp's nulling resistor.
        foreach {cell what} {res_seg "res_xhigh_po segment" res_null "nulling resistor segment"} {
            dict with cells $cell {}
            set model sky130_fd_pr__res_xhigh_po_[string map {. p} [format %.2f $width]]
            dict set files cells/$cell.spice [join [list \
                "* $what, $width um wide and $length um long, body on the substrate" \
                ".subckt $cell r0 r1 b" \
                "XR0 r0 r1 b $model l=$length" \
                ".ends $cell"] \n]\n
        }

        # MIM UNIT
        dict with cells mim_unit {}
        dict set files cells/mim_unit.spice [join [list \
            "* cap_mim_m3_1 unit, $width x $length um" \
            ".subckt mim_unit top bot" \
            "XC0 top bot sky130_fd_pr__cap_mim_m3_1 w=$width l=$length" \
            ".ends mim_unit"] \n]\n

        # INPUT PAIR
        # One instance a finger, as layout/pair.tcl draws them.
        dict with cells pair {}
        set lines [list \
            "* NMOS input pair, $fingers fingers a device in ABBA order, two end dummies" \
            ".subckt pair inp inn dp dn tail vss"]
        set junctions [junctions $design $width]
        foreach {name drain gate} {A dp inp B dn inn} {
            for {set index 1} {$index <= $fingers} {incr index} {
                lappend lines "X$name$index $drain $gate tail vss sky130_fd_pr__nfet_01v8 w=$width l=$length $junctions"
            }
        }
        foreach index {1 2} {
            lappend lines "XD$index tail vss tail vss sky130_fd_pr__nfet_01v8 w=$width l=$length $junctions"
        }
        lappend lines ".ends pair"
        dict set files cells/pair.spice [join $lines \n]\n
        return $files
    }

    # LAYOUT PARAMETERS
    proc layout_file {design sizes} {
        variable layouts
        set cells [dict create]
        foreach command $layouts {
            dict for {cell params} [{*}$command $design $sizes] {
                if {[dict exists $cells $cell]} {
                    error "atisr: two writers give layout parameters for $cell"
                }
                dict set cells $cell $params
            }
        }
        set lines [list "set layout \{"]
        dict for {cell params} $cells {
            lappend lines "    [list $cell $params]"
        }
        lappend lines "\}"
        return [dict create [dict get $design name]/layout.tcl [join $lines \n]\n]
    }

    # EMIT
    # Every writer runs before anything is written, so a failing one leaves
    # no file behind.
    proc run {design_path folder} {
        variable writers
        variable comments
        set design [atisr::size::load_design $design_path]
        set sizes_path [file join $folder [dict get $design name] sizes.tcl]
        set sizes [load_sizes $sizes_path $design $design_path]

        set files [dict create]
        foreach command $writers {
            dict for {path text} [{*}$command $design $sizes] {
                if {[file pathtype $path] ne "relative" || ".." in [file split $path]} {
                    error "atisr: $command gives the path $path, which is not inside the build folder"
                }
                if {[dict exists $files $path]} {
                    error "atisr: two writers give $path"
                }
                set extension [string trimleft [file extension $path] .]
                if {![dict exists $comments $extension]} {
                    error "atisr: no comment form for $path (known: [dict keys $comments])"
                }
                set marker "[dict get $comments $extension] written by atisr emit from [shown $design_path]"
                dict set files $path "$marker\n$text"
            }
        }

        set written {}
        dict for {path text} $files {
            set target [file join $folder $path]
            file mkdir [file dirname $target]
            set channel [open $target w]
            fconfigure $channel -translation lf
            puts -nonewline $channel $text
            close $channel
            lappend written $target
        }
        return $written
    }
}
