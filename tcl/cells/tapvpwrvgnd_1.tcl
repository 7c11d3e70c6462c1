# tapvpwrvgnd_1: ties the n-well to VPWR and the substrate to VGND, one site

jisync::define tapvpwrvgnd_1 {
    variable ports {VGND VPWR}
    variable widths {}
    variable kit sky130_fd_sc_hd__tapvpwrvgnd_1
    variable sites 1
    variable class core_welltap
}

proc jisync::cells::tapvpwrvgnd_1::topology {w} {
    return {}
}

# Each tap sits in an island of the opposite implant that spans the site and
# stays implant_width clear of the cell's top and bottom, so that the bands
# of every cell still meet whole along the row edges, also at the corners of
# flipped rows, where islands touching the edge met only at a point.
proc jisync::cells::tapvpwrvgnd_1::draw {w} {
    set h [jisync::rule row_height]
    set yw [jisync::rule y_well]
    set width [jisync::paint::frame 1 0]
    set x [jisync::pin_x 0]
    set half [expr {[jisync::rule licon] / 2.0}]
    set end [jisync::rule tap_licon_end]
    set li_end [jisync::rule li_licon_end]
    set grow [jisync::rule implant_diff]
    set band [jisync::rule implant_width]
    set pitch [expr {2 * $half + [jisync::rule licon_space]}]

    # p-tap above the bottom strip of n implant
    set island_p1 $band
    set py1 [expr {$island_p1 + $grow}]
    set first [expr {$py1 + $end + $half}]
    set py2 [expr {$first + $pitch + $half + $end}]
    set island_p2 [expr {$py2 + $grow}]
    jisync::paint::rect psubdiff [expr {$x - $half}] $py1 [expr {$x + $half}] $py2
    foreach yc [list $first [expr {$first + $pitch}]] {
        jisync::paint::rect psubdiffcont [expr {$x - $half}] [expr {$yc - $half}] [expr {$x + $half}] [expr {$yc + $half}]
    }
    jisync::paint::li [expr {$x - $half}] 0 [expr {$x + $half}] [expr {$first + $pitch + $half + $li_end}]

    # n-tap below the top strip of p implant
    set island_n2 [expr {$h - $band}]
    set ny2 [expr {$island_n2 - $grow}]
    set last [expr {$ny2 - $end - $half}]
    set ny1 [expr {$last - $pitch - $half - $end}]
    set island_n1 [expr {$ny1 - $grow}]
    jisync::paint::rect nsubdiff [expr {$x - $half}] $ny1 [expr {$x + $half}] $ny2
    foreach yc [list [expr {$last - $pitch}] $last] {
        jisync::paint::rect nsubdiffcont [expr {$x - $half}] [expr {$yc - $half}] [expr {$x + $half}] [expr {$yc + $half}]
    }
    jisync::paint::li [expr {$x - $half}] [expr {$last - $pitch - $half - $li_end}] [expr {$x + $half}] $h

    if {$island_p2 > $yw - $band + 1e-9 || $island_n1 < $yw + $band - 1e-9} {
        error "jisync: the tap islands leave less than implant_width of band at y_well"
    }
    jisync::paint::hint NSDM [list [list 0 0 $width $island_p1] [list 0 $island_p2 $width $yw] \
                                  [list 0 $island_n1 $width $island_n2]]
    jisync::paint::hint PSDM [list [list 0 $island_p1 $width $island_p2] \
                                  [list 0 $yw $width $island_n1] [list 0 $island_n2 $width $h]]
    jisync::paint::hint HVTP [list [list 0 $yw $width $island_n1] [list 0 $island_n2 $width $h]]
}
