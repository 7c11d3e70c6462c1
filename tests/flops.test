# the flops' placement, implant holes, diffusion steps and painted geometry

proc draw_flop_fake {name vector} {
    fake_magic
    set ::jisync::current_ports [jisync::cell_info $name ports]
    set ::jisync::paint::hints {}
    ::jisync::cells::${name}::draw [jisync::check_vector $name $vector]
}

proc rect_gap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max($bx1 - $ax2, $ax1 - $bx2, 0)}]
    set dy [expr {max($by1 - $ay2, $ay1 - $by2, 0)}]
    return [expr {max($dx, $dy)}]
}

proc inside_by {inner outer} {
    lassign $inner ix1 iy1 ix2 iy2
    lassign $outer ox1 oy1 ox2 oy2
    return [expr {min($ix1 - $ox1, $iy1 - $oy1, $ox2 - $ix2, $oy2 - $iy2)}]
}

# sites as the LEF states them, against what the placement asks for
proc lef_sites {cell} {
    set sizes [jisync::lef_sizes [file join $::jisync_root lef jisync.lef]]
    lassign [dict get $sizes jisync__$cell] width
    return [expr {round($width / [jisync::rule site_width])}]
}

test flop-sites-dfrtp {dfrtp_1's LEF and its declared sites are as many as its placement} -body {
    list [dict get [jisync::cells::dfrtp_1::placement 1] sites] [lef_sites dfrtp_1] [jisync::cell_info dfrtp_1 sites]
} -result {22 22 22}

test flop-sites-sync2 {sync2rtp_1's LEF and its declared sites are as many as its placement of two stages} -body {
    list [dict get [jisync::cells::dfrtp_1::placement 2] sites] [lef_sites sync2rtp_1] [jisync::cell_info sync2rtp_1 sites]
} -result {41 41 41}

test flop-clock-buffer {sync2rtp_1's clock buffer is wider than dfrtp_1's, and three stages have none sized} -body {
    list [jisync::cells::dfrtp_1::clock_row_widths 1] [jisync::cells::dfrtp_1::clock_row_widths 2] \
        [catch {jisync::cells::dfrtp_1::clock_row_widths 3}]
} -result {{0.42 0.64} {0.6 1.28} 1}

test flop-pins-on-grid {each pin of dfrtp_1 falls on the pin grid} -body {
    set ok 1
    foreach x [dict get [jisync::cells::dfrtp_1::placement 1] pins] {
        set n [expr {($x - [jisync::rule pin_x0]) / [jisync::rule pin_dx]}]
        if {abs($n - round($n)) > 1e-6} { set ok 0 }
    }
    set ok
} -result 1

test flop-grid-in {a pin grid point inside the span, none outside} -body {
    list [jisync::cells::dfrtp_1::grid_in 0.60 0.70] [jisync::cells::dfrtp_1::grid_in 0.70 1.10]
} -result {0.690 {}}

# The holes are the gaps between the band's pieces under its top strip.
proc hvtp_holes {band} {
    set pieces {}
    foreach r $band {
        if {abs([lindex $r 1] - [jisync::rule y_well]) < 1e-9} {
            lappend pieces $r
        }
    }
    set holes {}
    set pieces [lsort -real -index 0 $pieces]
    foreach a [lrange $pieces 0 end-1] b [lrange $pieces 1 end] {
        lappend holes [list [lindex $a 2] [lindex $a 1] [lindex $b 0] [lindex $a 3]]
    }
    return $holes
}

# svt gates in holes, hvt gates clear of them, both by hvtp_gate: the
# holes, the svt gates, and whether each kind keeps its margin
proc hole_margins {} {
    set holes [hvtp_holes [dict get $::jisync::paint::hints HVTP]]
    set least_svt 99
    foreach gate [painted pfet] {
        set best -99
        foreach hole $holes {
            set best [expr {max($best, [inside_by $gate $hole])}]
        }
        set least_svt [expr {min($least_svt, $best)}]
    }
    set least_hvt 99
    foreach gate [painted pfethvt] {
        foreach hole $holes {
            set least_hvt [expr {min($least_hvt, [rect_gap $gate $hole])}]
        }
    }
    list [llength $holes] [llength [painted pfet]] [expr {$least_svt >= 0.18 - 1e-9}] [expr {$least_hvt >= 0.18 - 1e-9}]
}

# svt gates in holes, hvt gates clear of them, both by hvtp_gate
test flop-hvtp-holes {every svt pFET gate keeps hvtp_gate inside a hole and every hvt one keeps hvtp_gate from the holes} -setup {
    draw_flop_fake dfrtp_1 [jisync::widths dfrtp_1]
} -body {
    hole_margins
} -cleanup {
    real_magic
} -result {3 8 1 1}

# The same over the vectors that study/loop_widths/signoff.sh signs off,
# whose narrow rows CI's committed widths never draw; a partial vector takes
# the rest from the committed one.
source [file join $::jisync_root study loop_widths loop.tcl]
foreach entry [loop::vectors [file join $::jisync_root study loop_widths signoff_vectors.tcl]] {
    lassign $entry label vector
    foreach cell {dfrtp_1 sync2rtp_1} {
        test flop-hvtp-holes-$cell-$label "$cell at the vector $label: every svt pFET gate keeps hvtp_gate inside a hole and every hvt one keeps hvtp_gate from the holes" -setup {
            draw_flop_fake $cell [lindex [jisync::complete_vector $cell $vector] 0]
        } -body {
            hole_margins
        } -cleanup {
            real_magic
        } -result [expr {$cell eq "dfrtp_1" ? {3 8 1 1} : {6 16 1 1}}]
    }
}

test flop-lvtn {with lvt 1 the pair's nFET is nfet_01v8_lvt and its LVTN stays 0.19 um over the bottom edge} -setup {
    draw_flop_fake dfrtp_1 {mn 0.42 mp 0.84 fb 0.36 fbp 0.42 lvt 1 smn 0.42 smp 0.64 kn 0.42 kp 0.42}
} -body {
    set lvtn [dict get $::jisync::paint::hints LVTN]
    list [llength [painted nfetlvt]] [llength $lvtn] [format %.3f [lindex $lvtn 0 1]]
} -cleanup {
    real_magic
} -result {1 1 0.190}

test flop-no-lvtn {with lvt 0 there is no LVTN and no lvt gate} -setup {
    draw_flop_fake dfrtp_1 [jisync::widths dfrtp_1]
} -body {
    list [llength [painted nfetlvt]] [dict exists $::jisync::paint::hints LVTN]
} -cleanup {
    real_magic
} -result {0 0}

test flop-two-stages {sync2rtp_1 paints twice the stage's devices and one clock buffer} -setup {
    draw_flop_fake sync2rtp_1 [jisync::widths sync2rtp_1]
} -body {
    list [llength [painted nfet]] [llength [painted pfet]] [llength [painted pfethvt]]
} -cleanup {
    real_magic
} -result {28 16 12}

# the HVTP band keeps implant_width beside every hole
test hvtp-hole-at-side {a hole implant_width from the cell's side is cut} -body {
    llength [jisync::paint::hvtp_band 4.6 {{0.38 1.0}}]
} -result 3

test hvtp-hole-past-side {a hole one grid step nearer the side fails} -body {
    jisync::paint::hvtp_band 4.6 {{0.375 1.0}}
} -returnCodes error -match glob -result "*leaves less than 0.38 um of band*"

test hvtp-hole-past-right {a hole one grid step nearer the right side fails} -body {
    jisync::paint::hvtp_band 4.6 {{3.0 4.225}}
} -returnCodes error -match glob -result "*leaves less than 0.38 um of band*"

test hvtp-holes-too-close {two holes with less than implant_width of band between them fail} -body {
    jisync::paint::hvtp_band 4.6 {{1.0 1.5} {1.875 2.4}}
} -returnCodes error -match glob -result "*leaves less than 0.38 um of band*"

test hvtp-holes-any-order {holes given in either order cut the same band} -body {
    expr {[jisync::paint::hvtp_band 4.6 {{1.0 1.5} {2.5 3.0}}] eq [jisync::paint::hvtp_band 4.6 {{2.5 3.0} {1.0 1.5}}]}
} -result 1

# where two diffusion rows meet at a contact
test meet-left-taller {the taller left row stops past its own gate and the right row reaches under the cuts} -body {
    jisync::cells::dfrtp_1::meet 1.24 {0.235 0.655} {0.235 0.595} 1.0 1.48
} -result {1.330 1.115 {0.235 0.595}}

test meet-right-taller {the taller right row stops past its own gate and the left row reaches under the cuts} -body {
    jisync::cells::dfrtp_1::meet 1.24 {0.235 0.595} {0.235 0.655} 1.0 1.48
} -result {1.365 1.150 {0.235 0.595}}

test meet-equal {equal rows both cover the column} -body {
    jisync::cells::dfrtp_1::meet 1.24 {0.235 0.655} {0.235 0.655} 1.0 1.48
} -result {1.365 1.115 {0.235 0.655}}

test meet-no-room {rows that overlap too little for a cut put the cuts in the taller row that covers the column} -body {
    lindex [jisync::cells::dfrtp_1::meet 0.49 {0.37 0.79} {0.235 0.655} 0.215 0.86] 2
} -result {0.37 0.79}

