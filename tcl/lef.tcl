# LEF of the drawn cells, from the layouts Magic saved in build/mag

namespace eval jisync {
    # Magic types in a saved layout, by the LEF layer they put metal on
    variable lef_layers [dict create \
        li1   {locali viali ndiffc pdiffc polycont psubdiffcont nsubdiffcont} \
        met1  {metal1 viali via1} \
        nwell {nwell} \
        pwell {pwell} \
    ]
}

# Read a layout saved by Magic: its rectangles by type and its port labels,
# in um.
proc jisync::read_mag {path} {
    if {![file exists $path]} {
        error "jisync: no layout $path; draw the cell first"
    }
    set lines [jisync::read_lines $path "the layout"]
    if {[lindex $lines 0] ne "magic"} {
        error "jisync: $path is not a Magic layout"
    }
    set unit 0.01
    set type ""
    set rects [dict create]
    set labels {}
    set bbox {}
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            magic - tech - timestamp - "" { }
            magscale {
                lassign $words - a b
                set unit [expr {0.01 * $a / $b}]
            }
            "<<" {
                set type [lindex $words 1]
            }
            rect {
                if {[llength $words] != 5} {
                    error "jisync: $path:$number: cannot read '$line'"
                }
                set r {}
                foreach v [lrange $words 1 4] {
                    lappend r [format %.3f [expr {$v * $unit}]]
                }
                dict lappend rects $type $r
            }
            flabel - rlabel {
                set rest [lrange $words 2 end]
                if {[lindex $rest 0] eq "s"} {
                    set rest [lrange $rest 1 end]
                }
                set r {}
                foreach v [lrange $rest 0 3] {
                    if {![string is integer -strict $v]} {
                        error "jisync: $path:$number: cannot read '$line'"
                    }
                    lappend r [format %.3f [expr {$v * $unit}]]
                }
                lappend labels [list [lindex $words 1] $r [lindex $words end] {}]
            }
            port {
                if {![llength $labels]} {
                    error "jisync: $path:$number: port line before any label"
                }
                lset labels end 3 [lrange $words 1 end]
            }
            string {
                if {[lindex $words 1] eq "FIXED_BBOX"} {
                    foreach v [lrange $words 2 5] {
                        lappend bbox [format %.3f [expr {$v * $unit}]]
                    }
                }
            }
            use - array - timestamp - transform - box {
                error "jisync: $path:$number: a row cell must be flat, found '$line'"
            }
            default { }
        }
    }
    if {[llength $bbox] != 4} {
        error "jisync: $path has no FIXED_BBOX, so no cell size"
    }
    return [dict create rects $rects labels $labels bbox $bbox]
}

proc jisync::mag_layer {mag layer} {
    variable lef_layers
    set out {}
    foreach type [dict get $lef_layers $layer] {
        if {[dict exists $mag rects $type]} {
            lappend out {*}[dict get $mag rects $type]
        }
    }
    return $out
}

proc jisync::touches {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set eps 1e-6
    if {$ax2 < $bx1 - $eps || $bx2 < $ax1 - $eps} { return 0 }
    if {$ay2 < $by1 - $eps || $by2 < $ay1 - $eps} { return 0 }
    # corners that only meet at a point do not join
    set ox [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set oy [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {$ox > $eps || $oy > $eps}]
}

proc jisync::find_root {parents i} {
    upvar $parents p
    while {$p($i) != $i} {
        set p($i) $p($p($i))
        set i $p($i)
    }
    return $i
}

# Connected groups of rectangles, each a list of rectangles
proc jisync::components {rects} {
    set n [llength $rects]
    for {set i 0} {$i < $n} {incr i} {
        set parent($i) $i
    }
    for {set i 0} {$i < $n} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            if {[jisync::touches [lindex $rects $i] [lindex $rects $j]]} {
                set parent([jisync::find_root parent $i]) [jisync::find_root parent $j]
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $n} {incr i} {
        dict lappend groups [jisync::find_root parent $i] [lindex $rects $i]
    }
    return [dict values $groups]
}

proc jisync::contains {outer inner} {
    lassign $outer ox1 oy1 ox2 oy2
    lassign $inner ix1 iy1 ix2 iy2
    return [expr {$ix1 >= $ox1 && $iy1 >= $oy1 && $ix2 <= $ox2 && $iy2 <= $oy2}]
}

# Drop rectangles that lie within another, and join those that share a
# whole edge, until none do
proc jisync::merge_rects {rects} {
    set rects [lsort -unique $rects]
    set kept {}
    foreach r $rects {
        set inside 0
        foreach other $rects {
            if {$other ne $r && [jisync::contains $other $r]} {
                set inside 1
                break
            }
        }
        if {!$inside} {
            lappend kept $r
        }
    }
    set rects $kept
    set changed 1
    while {$changed} {
        set changed 0
        set n [llength $rects]
        for {set i 0} {$i < $n && !$changed} {incr i} {
            lassign [lindex $rects $i] ax1 ay1 ax2 ay2
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                lassign [lindex $rects $j] bx1 by1 bx2 by2
                set joined {}
                if {$ay1 == $by1 && $ay2 == $by2 && ($ax2 == $bx1 || $bx2 == $ax1)} {
                    set joined [list [expr {min($ax1, $bx1)}] $ay1 [expr {max($ax2, $bx2)}] $ay2]
                } elseif {$ax1 == $bx1 && $ax2 == $bx2 && ($ay2 == $by1 || $by2 == $ay1)} {
                    set joined [list $ax1 [expr {min($ay1, $by1)}] $ax2 [expr {max($ay2, $by2)}]]
                }
                if {[llength $joined]} {
                    set rects [lreplace $rects $j $j]
                    set rects [lreplace $rects $i $i $joined]
                    set changed 1
                    break
                }
            }
        }
    }
    return [lsort -real -index 1 [lsort -real -index 0 $rects]]
}

proc jisync::inside {point rect} {
    lassign $point x y
    lassign $rect x1 y1 x2 y2
    return [expr {$x >= $x1 - 1e-6 && $x <= $x2 + 1e-6 && $y >= $y1 - 1e-6 && $y <= $y2 + 1e-6}]
}

# The group holding a label's centre
proc jisync::group_at {groups label_rect} {
    lassign $label_rect x1 y1 x2 y2
    set centre [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    set index 0
    foreach group $groups {
        foreach r $group {
            if {[jisync::inside $centre $r]} {
                return $index
            }
        }
        incr index
    }
    return -1
}

proc jisync::lef_rects {rects indent} {
    set out {}
    foreach r [jisync::merge_rects $rects] {
        lappend out [format "%sRECT %.3f %.3f %.3f %.3f ;" $indent {*}$r]
    }
    return $out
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

proc jisync::lef_macro {name vector} {
    set full [jisync::full_name $name]
    set mag [jisync::read_mag [jisync::build_dir mag $full.mag]]
    lassign [dict get $mag bbox] x1 y1 x2 y2
    if {$x1 != 0 || $y1 != 0} {
        error "jisync: $full does not start at the origin"
    }
    set pins [jisync::cell_info $name pins]
    set ports [jisync::cell_info $name ports]
    set class [jisync::cell_info $name class]
    set areas [jisync::gate_areas $name $vector]

    set lines [list "MACRO $full" \
                   "  CLASS [string toupper [string map {_ " "} $class]] ;" \
                   "  FOREIGN $full ;" \
                   "  ORIGIN 0.000 0.000 ;" \
                   [format "  SIZE %.3f BY %.3f ;" $x2 $y2] \
                   "  SYMMETRY X Y ;" \
                   "  SITE [jisync::rule site_name] ;"]

    # the metal of each labelled port
    set taken [dict create li1 {} met1 {}]
    set shapes [dict create]
    foreach layer {li1 met1} {
        set groups($layer) [jisync::components [jisync::mag_layer $mag $layer]]
    }
    foreach label [dict get $mag labels] {
        lassign $label type rect port_name port
        # an inner net's name, such as a first stage's output; its metal is an obstruction
        if {$port eq "" && $port_name ni $ports} continue
        if {$port_name ni $ports} {
            error "jisync: $full has a label $port_name that is not a port"
        }
        switch -- $type {
            locali { set layer li1 }
            metal1 { set layer met1 }
            nwell - pwell {
                dict lappend shapes $port_name [list $type [jisync::mag_layer $mag $type]]
                continue
            }
            default { error "jisync: $full labels $port_name on $type, which is not a pin layer" }
        }
        set index [jisync::group_at $groups($layer) $rect]
        if {$index < 0} {
            error "jisync: label $port_name of $full is on no $layer"
        }
        if {$index in [dict get $taken $layer]} {
            continue
        }
        dict lappend taken $layer $index
        dict lappend shapes $port_name [list $layer [lindex $groups($layer) $index]]
    }

    foreach port $ports {
        if {![dict exists $shapes $port]} {
            error "jisync: port $port of $full has no label in the layout"
        }
        switch -- $port {
            VPWR - VPB { set direction INOUT; set use POWER }
            VGND - VNB { set direction INOUT; set use GROUND }
            default {
                set direction [string toupper [dict get $pins $port]]
                set use SIGNAL
            }
        }
        lappend lines "  PIN $port" "    DIRECTION $direction ;" "    USE $use ;"
        if {$port in {VPWR VGND}} {
            lappend lines "    SHAPE ABUTMENT ;"
        }
        if {$direction eq "INPUT" && [dict exists $areas $port]} {
            lappend lines [format "    ANTENNAGATEAREA %.6f ;" [dict get $areas $port]]
        }
        lappend lines "    PORT"
        foreach piece [dict get $shapes $port] {
            lassign $piece layer rects
            lappend lines "      LAYER $layer ;" {*}[jisync::lef_rects $rects "        "]
        }
        lappend lines "    END" "  END $port"
    }

    # everything else is an obstruction
    set obs {}
    foreach layer {li1 met1} {
        set index 0
        set rest {}
        foreach group $groups($layer) {
            if {$index ni [dict get $taken $layer]} {
                lappend rest {*}$group
            }
            incr index
        }
        if {[llength $rest]} {
            lappend obs "      LAYER $layer ;" {*}[jisync::lef_rects $rest "        "]
        }
    }
    if {[llength $obs]} {
        lappend lines "  OBS" {*}$obs "  END"
    }
    lappend lines "END $full" ""
    return [join $lines \n]
}

proc jisync::lef_text {} {
    set lines [list "# generated by jisync::views (tcl/lef.tcl) from the layouts in build/mag" \
                   "VERSION 5.7 ;" "BUSBITCHARS \"\[\]\" ;" "DIVIDERCHAR \"/\" ;" ""]
    foreach name $::jisync::library {
        lappend lines [jisync::lef_macro $name [jisync::widths $name]]
    }
    lappend lines "END LIBRARY" ""
    return [join $lines \n]
}
