# buf_2: X = A, an input inverter and a two-finger output inverter, five sites

jisync::define buf_2 {
    variable ports {A VGND VNB VPB VPWR X}
    variable pins {A input X output}
    variable function {X "A"}
    variable widths {mn1 nfet_01v8 mp1 pfet_01v8_hvt mn2 nfet_01v8 mp2 pfet_01v8_hvt}
    variable kit sky130_fd_sc_hd__buf_2
    variable sites 5
}

# mn2 and mp2 are the widths of each output finger
proc jisync::cells::buf_2::topology {w} {
    set n1 [dict get $w mn1]
    set p1 [dict get $w mp1]
    set n2 [dict get $w mn2]
    set p2 [dict get $w mp2]
    return [list \
        [list MN1 nfet_01v8 n1 A VGND VNB $n1] \
        [list MP1 pfet_01v8_hvt n1 A VPWR VPB $p1] \
        [list MN2A nfet_01v8 X n1 VGND VNB $n2] \
        [list MN2B nfet_01v8 X n1 VGND VNB $n2] \
        [list MP2A pfet_01v8_hvt X n1 VPWR VPB $p2] \
        [list MP2B pfet_01v8_hvt X n1 VPWR VPB $p2]]
}

# Columns from the left: A's gate contact, n1 (the first stage's drain),
# gate 1, a rail column shared by both stages, gate 2a, X, gate 2b, and a
# rail column. n1 crosses between the diffusions on its own column and runs
# right to the output gates' contact on the X column; X joins its two drains
# by a loop round that contact through the last rail column, so the two nets
# never cross on li1.
proc jisync::cells::buf_2::plan {w} {
    set licon [jisync::rule licon]
    set space [jisync::rule li_space]
    set pitch [jisync::gate_pitch]
    set xa [jisync::pc_edge_x]
    set c0 [expr {$xa + $licon + $space}]
    # the second stage's taller diffusion starts poly_diff_space past gate 1,
    # and the shared column's cuts sit wholly in it
    set edge [jisync::diff_edge]
    set wide [expr {max($pitch, [jisync::rule gate_length] / 2.0 + [jisync::rule poly_diff_space] + $edge)}]
    set yc [jisync::rule gate_contact_y]
    set pad [expr {$licon / 2.0 + [jisync::rule li_pad_end]}]
    set half [expr {[jisync::rule li_width] / 2.0}]
    set ny1 [jisync::rule ndiff_floor]
    set py2 [jisync::rule pdiff_ceiling]
    set g1 [expr {$c0 + $pitch}]
    set c1 [expr {$g1 + $wide}]
    set p [dict create xa $xa yc $yc c0 $c0 g1 $g1 c1 $c1 \
               g2a [expr {$c1 + $pitch}] c2 [expr {$c1 + 2 * $pitch}] g2b [expr {$c1 + 3 * $pitch}] \
               c3 [expr {$c1 + 4 * $pitch}] split [expr {$c1 - $edge}] \
               ny1 $ny1 n1y2 [expr {$ny1 + [dict get $w mn1]}] n2y2 [expr {$ny1 + [dict get $w mn2]}] \
               py2 $py2 p1y1 [expr {$py2 - [dict get $w mp1]}] p2y1 [expr {$py2 - [dict get $w mp2]}]]
    # X's loop: a low band under the contact, a high band over it
    dict set p low2 [expr {$yc - $pad - $space}]
    dict set p low1 [expr {$yc - $pad - $space - 2 * $half}]
    dict set p high1 [expr {$yc + $pad + $space}]
    dict set p high2 [expr {$yc + $pad + $space + 2 * $half}]
    dict set p xr2 [expr {[jisync::pin_x 4] + $half}]
    return $p
}

proc jisync::cells::buf_2::straps {p} {
    dict with p {}
    set nc1 $n2y2
    set pc1 $p2y1
    return [dict create \
        c1n [jisync::paint::strap $c1 [jisync::paint::contact_rows $ny1 $nc1] narrow] \
        c1p [jisync::paint::strap $c1 [jisync::paint::contact_rows $pc1 $py2] narrow] \
        c3n [jisync::paint::strap $c3 [jisync::paint::contact_rows $ny1 $n2y2] narrow] \
        c3p [jisync::paint::strap $c3 [jisync::paint::contact_rows $p2y1 $py2] narrow]]
}

proc jisync::cells::buf_2::limits {w} {
    if {[dict get $w mn1] > [dict get $w mn2] || [dict get $w mp1] > [dict get $w mp2]} {
        error "jisync: buf_2 draws its first stage no wider than an output finger (mn1 <= mn2, mp1 <= mp2)"
    }
    set p [plan $w]
    set s [straps $p]
    set space [jisync::rule li_space]
    set half [expr {[jisync::rule li_width] / 2.0}]
    set yc [dict get $p yc]
    set checks [list \
        c1n [expr {[lindex [dict get $s c1n] 3] <= $yc - $half - $space + 1e-9}] \
        c1p [expr {[lindex [dict get $s c1p] 1] >= $yc + $half + $space - 1e-9}] \
        c3n [expr {[lindex [dict get $s c3n] 3] <= [dict get $p low1] - $space + 1e-9}] \
        c3p [expr {[lindex [dict get $s c3p] 1] >= [dict get $p high2] + $space - 1e-9}]]
    foreach {strap ok} $checks {
        if {!$ok} {
            error "jisync: buf_2 widths [dict get $w mn1]/[dict get $w mp1]/[dict get $w mn2]/[dict get $w mp2] um are too wide for the row: the $strap rail strap reaches the nets between the diffusions"
        }
    }
    # a diffusion start below X's low band, so that its drain strap can reach it
    foreach y [list [dict get $p n1y2] [dict get $p n2y2]] {
        if {$y > [dict get $p low1] + 1e-9} {
            error "jisync: buf_2 nFET widths reach X's low band"
        }
    }
    foreach y [list [dict get $p p1y1] [dict get $p p2y1]] {
        if {$y < [dict get $p high2] - 1e-9} {
            error "jisync: buf_2 pFET widths reach X's high band"
        }
    }
}

proc jisync::cells::buf_2::draw {w} {
    jisync::paint::frame 5
    jisync::paint::body_labels
    set p [plan $w]
    dict with p {}
    set L [jisync::rule gate_length]
    set cap [jisync::rule poly_endcap]
    set half_poly [expr {[jisync::rule poly_width] / 2.0}]
    set half [expr {[jisync::rule li_width] / 2.0}]
    set edge [jisync::diff_edge]

    # diffusion: the first stage's height up to the shared column, the second's from it
    jisync::paint::diff nfet_01v8 [expr {$c0 - $edge}] $ny1 [expr {$c1 + $edge}] $n1y2
    jisync::paint::diff nfet_01v8 $split $ny1 [expr {$c3 + $edge}] $n2y2
    jisync::paint::diff pfet_01v8_hvt [expr {$c0 - $edge}] $p1y1 [expr {$c1 + $edge}] $py2
    jisync::paint::diff pfet_01v8_hvt $split $p2y1 [expr {$c3 + $edge}] $py2

    # gates, each poly running from below the nFET to above the pFET
    foreach {g ny2 py1} [list $g1 $n1y2 $p1y1 $g2a $n2y2 $p2y1 $g2b $n2y2 $p2y1] {
        set gx [expr {$g - $L / 2.0}]
        jisync::paint::gate nfet_01v8 $gx $ny1 $ny2
        jisync::paint::gate pfet_01v8_hvt $gx $py1 $py2
        jisync::paint::poly $gx [expr {$ny1 - $cap}] [expr {$gx + $L}] $ny1
        jisync::paint::poly $gx $ny2 [expr {$gx + $L}] $py1
        jisync::paint::poly $gx $py2 [expr {$gx + $L}] [expr {$py2 + $cap}]
    }

    # A: contact left of n1, poly to gate 1
    set a_pad [jisync::paint::pcontact $xa $yc]
    jisync::paint::poly $xa [expr {$yc - $half_poly}] [expr {$g1 + $L / 2.0}] [expr {$yc + $half_poly}]
    set x0 [jisync::pin_x 0]
    jisync::paint::li [expr {$x0 - $half}] [lindex $a_pad 1] [lindex $a_pad 2] [lindex $a_pad 3]
    jisync::paint::port li [expr {$x0 - $half}] [expr {$yc - $half}] [expr {$x0 + $half}] [expr {$yc + $half}] \
        A [jisync::port_index A] input signal

    # output gates joined by a poly bridge, contacted on the X column
    set pad_half [expr {[jisync::rule licon] / 2.0 + [jisync::rule poly_licon_end]}]
    jisync::paint::poly [expr {$g2a - $L / 2.0}] [expr {$yc - $pad_half}] [expr {$g2b + $L / 2.0}] [expr {$yc + $pad_half}]
    set g2_pad [jisync::paint::pcontact $c2 $yc]

    # rail columns
    foreach column [list $c1 $c3] {
        jisync::paint::source nfet_01v8 $column $ny1 $n2y2
        jisync::paint::source pfet_01v8_hvt $column $p2y1 $py2
    }

    # n1: both drains, joined on their column, and on to the output gates
    set dn [jisync::paint::contacts nfet_01v8 $c0 $ny1 $n1y2 narrow]
    set dp [jisync::paint::contacts pfet_01v8_hvt $c0 $p1y1 $py2 narrow]
    jisync::paint::li [lindex $dn 0] [lindex $dn 1] [lindex $dn 2] [lindex $dp 3]
    jisync::paint::li [lindex $dn 0] [expr {$yc - $half}] [lindex $g2_pad 2] [expr {$yc + $half}]

    # X: both drains, and the loop round the output gates' contact
    set xn [jisync::paint::contacts nfet_01v8 $c2 $ny1 $n2y2 narrow]
    set xp [jisync::paint::contacts pfet_01v8_hvt $c2 $p2y1 $py2 narrow]
    jisync::paint::li [lindex $xn 0] [lindex $xn 1] [lindex $xn 2] $low2
    jisync::paint::li [lindex $xn 0] $low1 $xr2 $low2
    jisync::paint::li [expr {$c3 - $half}] $low1 $xr2 $high2
    jisync::paint::li [lindex $xp 0] $high1 $xr2 $high2
    jisync::paint::li [lindex $xp 0] $high1 [lindex $xp 2] [lindex $xp 3]
    set x4 [jisync::pin_x 4]
    jisync::paint::port li [expr {$x4 - $half}] [expr {$yc - $half}] [expr {$x4 + $half}] [expr {$yc + $half}] \
        X [jisync::port_index X] output signal
}
