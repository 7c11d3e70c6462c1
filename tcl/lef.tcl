# LEF of the drawn cells, written by Magic and joined into one library

# Magic's LEF of the open cell. Magic takes the class, site and symmetry
# from cell properties and the size from FIXED_BBOX, and makes every shape
# on a port's net part of its pin and every other shape an obstruction.
proc jisync::write_cell_lef {name path} {
    ::magic::property LEFclass [string toupper [string map {_ " "} [jisync::cell_info $name class]]]
    ::magic::property LEFsite [jisync::rule site_name]
    ::magic::property LEFsymmetry "X Y"
    foreach rail {VGND VPWR} {
        ::magic::port $rail shape abutment
    }

    # Magic reports a failed write without an error, so the file of an
    # earlier draw goes first, and views then fails for want of it.
    file mkdir [file dirname $path]
    file delete $path
    ::magic::select top cell
    ::magic::lef write $path
    return $path
}

# The layout size of a saved cell, from its FIXED_BBOX property, in um
proc jisync::read_mag {path} {
    if {![file exists $path]} {
        error "jisync: no layout $path; draw the cell first"
    }
    set lines [jisync::read_lines $path "the layout"]
    if {[lindex $lines 0] ne "magic"} {
        error "jisync: $path is not a Magic layout"
    }
    set unit 0.01
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            magscale {
                lassign $words - a b
                set unit [expr {0.01 * $a / $b}]
            }
            string {
                if {[lindex $words 1] ne "FIXED_BBOX"} continue
                set values [lrange $words 2 end]
                if {[llength $values] != 4} {
                    error "jisync: $path:$number: cannot read '$line'"
                }
                set bbox {}
                foreach v $values {
                    if {![string is integer -strict $v]} {
                        error "jisync: $path:$number: cannot read '$line'"
                    }
                    lappend bbox [format %.3f [expr {$v * $unit}]]
                }
                return [dict create bbox $bbox]
            }
        }
    }
    error "jisync: $path has no FIXED_BBOX, so no cell size"
}

# Gate area on each input, from the schematic
proc jisync::gate_areas {name vector} {
    set areas [dict create]
    set length [jisync::rule gate_length]
    foreach device [jisync::topology $name $vector] {
        lassign $device id kind drain gate source body width
        set area [expr {$width * $length}]
        if {[dict exists $areas $gate]} {
            set area [expr {$area + [dict get $areas $gate]}]
        }
        dict set areas $gate $area
    }
    return $areas
}

# The vector that the cell was last drawn at, from the schematic that draw
# wrote beside its layout
proc jisync::drawn_vector {name} {
    set full [jisync::full_name $name]
    set path [jisync::build_dir views cells $full.spice]
    if {![file readable $path]} {
        error "jisync: no schematic $path; run jisync::draw $name"
    }
    foreach line [jisync::read_lines $path "the schematic of $full"] {
        if {[regexp {^\* widths\s*(.*)$} $line -> vector]} {
            return $vector
        }
    }
    error "jisync: $path does not say which widths it was drawn at; run jisync::draw $name"
}

# One cell's MACRO from the LEF that Magic wrote when it was drawn. Magic
# counts the gate area of each input in the layout, and it must be the
# schematic's.
proc jisync::lef_macro {name vector} {
    set full [jisync::full_name $name]
    set path [jisync::build_dir lef $full.lef]
    if {![file exists $path]} {
        error "jisync: no LEF $path; draw the cell first"
    }
    set lines [jisync::read_lines $path "the LEF of $full"]
    set first [lsearch -exact $lines "MACRO $full"]
    set last [lsearch -exact $lines "END $full"]
    if {$first < 0 || $last < $first} {
        error "jisync: $path holds no whole MACRO $full"
    }
    set macro [lrange $lines $first $last]

    # gate area of each input
    set inputs [dict create]
    set pin ""
    foreach line $macro {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            PIN { set pin [lindex $words 1] }
            DIRECTION {
                if {[lindex $words 1] eq "INPUT"} {
                    dict set inputs $pin 0
                }
            }
            ANTENNAGATEAREA {
                if {![string is double -strict [lindex $words 1]]} {
                    error "jisync: $path: cannot read '[string trim $line]'"
                }
                if {[dict exists $inputs $pin]} {
                    dict set inputs $pin [lindex $words 1]
                }
            }
        }
    }
    set areas [jisync::gate_areas $name $vector]
    dict for {pin area} $inputs {
        set schematic 0
        if {[dict exists $areas $pin]} {
            set schematic [dict get $areas $pin]
        }
        if {abs($area - $schematic) > 1e-6} {
            error [format "jisync: %s gives input %s of %s a gate area of %.6f um2, and the schematic %.6f um2" $path $pin $full $area $schematic]
        }
    }
    return [join $macro \n]
}

# The library LEF, with the MACROs that KEPT holds by full name in place of
# those from build/lef
proc jisync::lef_text {{kept {}}} {
    set lines [list "# generated by jisync::views (tcl/lef.tcl) from Magic's LEF of each cell in build/lef" \
                   "VERSION 5.7 ;" "BUSBITCHARS \"\[\]\" ;" "DIVIDERCHAR \"/\" ;" ""]
    foreach name $::jisync::library {
        set full [jisync::full_name $name]
        if {[dict exists $kept $full]} {
            lappend lines [dict get $kept $full] ""
        } else {
            lappend lines [jisync::lef_macro $name [jisync::drawn_vector $name]] ""
        }
    }
    lappend lines "END LIBRARY" ""
    return [join $lines \n]
}
