# dfrtp_1: D flip-flop on the rising CLK edge, asynchronous active-low reset

jisync::define dfrtp_1 {
    variable ports {CLK D RESET_B VGND VNB VPB VPWR Q}
    variable pins {CLK input D input RESET_B input Q output}
    variable function {Q "IQ"}
    variable register {clocked_on CLK next_state D clear "!RESET_B" stages 1}
    variable widths {mn nfet_01v8 mp pfet_01v8 fb nfet_01v8 fbp pfet_01v8 lvt choice smn nfet_01v8 smp pfet_01v8 kn nfet_01v8 kp pfet_01v8}
    variable lvt_widths {mn}
    variable kit sky130_fd_sc_hd__dfrtp_1
    variable sites 22
    variable loops {master {m mb} slave {s sb}}
    # the kit flop's master pair is a_543_47 and a_761_289, its slave pair
    # a_1108_47 and a_1283_21, as its extraction names them
    variable kit_loops {master {a_543_47 a_761_289} slave {a_1108_47 a_1283_21}}
}

# Widths of the devices that the vector does not name
namespace eval jisync::cells::dfrtp_1 {
    variable fixed {n 0.42 p 0.42 out_n 0.65 out_p 1.0}
    # the shared clock buffer's nFET and pFET by the number of stages it drives
    variable clock_widths {1 {0.42 0.64} 2 {0.6 1.28}}
}

# The clock buffer that every stage shares: clkn = !CLK, clkp = !clkn
proc jisync::cells::dfrtp_1::clock_devices {{stages 1}} {
    lassign [clock_row_widths $stages] n p
    return [list \
        [list KN1 nfet_01v8 clkn CLK VGND VNB $n] \
        [list KP1 pfet_01v8_hvt clkn CLK VPWR VPB $p] \
        [list KN2 nfet_01v8 clkp clkn VGND VNB $n] \
        [list KP2 pfet_01v8_hvt clkp clkn VPWR VPB $p]]
}

proc jisync::cells::dfrtp_1::clock_row_widths {stages} {
    variable clock_widths
    if {![dict exists $clock_widths $stages]} {
        error "jisync: no clock buffer is sized for $stages flop stages"
    }
    return [dict get $clock_widths $stages]
}

# One stage from d to q, its own nets ending in sfx. The master takes d
# through a clocked inverter while CLK is low and holds it with the pair
# (mn, mp) and a clocked NAND with RESET_B (fb, fbp) while CLK is high. The
# slave takes the master through a clocked inverter while CLK is high and
# holds it with a NAND with RESET_B (smn, smp) and a clocked inverter (kn,
# kp) while CLK is low. Every device of those four loop gates is svt, their
# reset pFETs at the least width, and every other pFET hvt. Series devices
# are listed in their order along the diffusion, which is the order the
# layout draws and LVS compares.
proc jisync::cells::dfrtp_1::stage_devices {w sfx d q} {
    variable fixed
    set n [dict get $fixed n]
    set p [dict get $fixed p]
    set pair [expr {[dict get $w lvt] ? "nfet_01v8_lvt" : "nfet_01v8"}]
    foreach net {m mb s sb x1 x2 x3 x4 x5 x6 x7 x8 y1 y2} {
        set $net $net$sfx
    }
    set devices [list \
        [list MN$sfx $pair $mb $m VGND VNB [dict get $w mn]] \
        [list MP$sfx pfet_01v8 $mb $m VPWR VPB [dict get $w mp]] \
        \
        [list N2$sfx nfet_01v8 $x1 $d VGND VNB $n] \
        [list N3$sfx nfet_01v8 $m clkn $x1 VNB $n] \
        [list P2$sfx pfet_01v8_hvt $x2 $d VPWR VPB $p] \
        [list P3$sfx pfet_01v8_hvt $m clkp $x2 VPB $p] \
        \
        [list N4$sfx nfet_01v8 $m clkp $x3 VNB [dict get $w fb]] \
        [list N5$sfx nfet_01v8 $x3 $mb $x4 VNB [dict get $w fb]] \
        [list N6$sfx nfet_01v8 $x4 RESET_B VGND VNB [dict get $w fb]] \
        [list P4$sfx pfet_01v8 $m clkn $x5 VPB [dict get $w fbp]] \
        [list P5$sfx pfet_01v8 $x5 $mb VPWR VPB [dict get $w fbp]] \
        [list P6$sfx pfet_01v8 $x5 RESET_B VPWR VPB $p] \
        \
        [list N7$sfx nfet_01v8 $y1 $m VGND VNB $n] \
        [list N8$sfx nfet_01v8 $s clkp $y1 VNB $n] \
        [list P7$sfx pfet_01v8_hvt $y2 $m VPWR VPB $p] \
        [list P8$sfx pfet_01v8_hvt $s clkn $y2 VPB $p] \
        \
        [list N9$sfx nfet_01v8 $s clkn $x7 VNB [dict get $w kn]] \
        [list N10$sfx nfet_01v8 $x7 $sb VGND VNB [dict get $w kn]] \
        [list P9$sfx pfet_01v8 $s clkp $x8 VPB [dict get $w kp]] \
        [list P10$sfx pfet_01v8 $x8 $sb VPWR VPB [dict get $w kp]] \
        \
        [list N11$sfx nfet_01v8 $x6 RESET_B VGND VNB [dict get $w smn]] \
        [list N12$sfx nfet_01v8 $sb $s $x6 VNB [dict get $w smn]] \
        [list P11$sfx pfet_01v8 $sb RESET_B VPWR VPB $p] \
        [list P12$sfx pfet_01v8 $sb $s VPWR VPB [dict get $w smp]] \
        \
        [list N13$sfx nfet_01v8 $q $sb VGND VNB [dict get $fixed out_n]] \
        [list P13$sfx pfet_01v8_hvt $q $sb VPWR VPB [dict get $fixed out_p]]]
    return $devices
}

proc jisync::cells::dfrtp_1::topology {w} {
    return [concat [clock_devices] [stage_devices $w "" D Q]]
}

# Layout. Every net but the rails runs on li1 straps up and down its
# contact column and on met1 along the tracks:
#   T2 m over the nFETs, T3 clkn, T4 clkp, T5 sb (and m on li1), T6 mb and
#   s, T7 clkp to the pFETs and RESET_B's gate contacts, T8 D's gate contact
#   and RESET_B on li1, T9 RESET_B, T10 x5 and sb's pFETs.
# The svt pFETs sit lower than the hvt ones, under the HVTP strip at the
# top edge, so no gate contact above T7 comes near them.
# A net whose nFET and pFET drains share a column (clkn, clkp, mb, m, s, Q)
# joins them with li1 across the row, so a gate beside such a column takes
# its contact pad_offset to the side, away from the strap.

proc jisync::cells::dfrtp_1::track {m} {
    return [jisync::pin_y $m]
}

proc jisync::cells::dfrtp_1::pad_offset {} {
    return [format %.3f [expr {[jisync::rule li_width] + [jisync::rule li_space] - [jisync::gate_pitch]}]]
}

# half the width and height of a gate contact's poly pad
proc jisync::cells::dfrtp_1::pad_half {} {
    set half [expr {[jisync::rule licon] / 2.0}]
    return [list [expr {$half + [jisync::rule poly_licon]}] [expr {$half + [jisync::rule poly_licon_end]}]]
}

# gate pitches: beside an offset pad, between pads on neighbouring tracks,
# and across a diffusion break
proc jisync::cells::dfrtp_1::pitches {} {
    lassign [pad_half] px
    set half_gate [expr {[jisync::rule gate_length] / 2.0}]
    set beside [expr {[pad_offset] + $px + [jisync::rule poly_space] + $half_gate}]
    set pads [expr {2 * $px + [jisync::rule poly_space]}]
    set break [expr {2 * [jisync::diff_edge] + [jisync::rule diff_space]}]
    # a wide svt diffusion ends this far past its gate's centre, and a gate
    # contact keeps pc_pdiff_space from it
    set svt_end [expr {$half_gate + [jisync::rule diff_past_gate]}]
    set svt_pad [expr {$svt_end + [jisync::rule licon] / 2.0 + [jisync::rule pc_pdiff_space]}]
    # Across a contact where the diffusion steps, the wider row keeps
    # diff_past_gate past its gate and poly_diff_space from the next.
    set step [expr {2 * $half_gate + [jisync::rule diff_past_gate] + [jisync::rule poly_diff_space]}]
    set step [expr {max($step, 2 * [jisync::gate_pitch])}]
    # From an hvt gate across a contact to an svt gate: the HVTP hole's edge
    # keeps hvtp_gate from both, and the hvt row, which holds the cuts,
    # reaches past the contact and keeps poly_diff_space from the svt gate.
    set hvt_svt [expr {2 * $half_gate + 2 * [jisync::rule hvtp_gate]}]
    set hvt_svt [expr {max($hvt_svt, [jisync::gate_pitch] + [jisync::diff_edge] + $half_gate + [jisync::rule poly_diff_space])}]
    # vias on neighbouring tracks keep met1_space between their pads
    set vias [expr {[jisync::rule mcon] + 2 * [jisync::rule met1_mcon_end] + [jisync::rule met1_space]}]
    return [dict create beside [jisync::snap $beside] pads [jisync::snap $pads] break [jisync::snap $break] \
                svt_end [jisync::snap $svt_end] svt_pad [jisync::snap $svt_pad] vias [jisync::snap $vias] \
                hvt_svt [jisync::snap $hvt_svt] \
                step [jisync::snap [expr {2 * ceil($step / 0.01 - 1e-9) * 0.005}]]]
}

# x of the clock buffer's columns from its first contact K0
proc jisync::cells::dfrtp_1::clock_columns {} {
    set gp [jisync::gate_pitch]
    set beside [expr {[dict get [pitches] beside] + 0.005}]
    set c [dict create K0 0]
    dict set c KG1 $gp
    dict set c K1 [expr {$gp + $beside / 2.0}]
    dict set c KG2 [expr {$gp + $beside}]
    dict set c K2 [expr {2 * $gp + $beside}]
    return [snap_all $c]
}

# x of a stage's columns from its first contact C0
proc jisync::cells::dfrtp_1::stage_columns {} {
    set gp [jisync::gate_pitch]
    set p [pitches]
    set off [pad_offset]
    set pads [dict get $p pads]
    set step [dict get $p step]
    set c [dict create C0 0]
    dict set c G1 $gp
    set narrow [expr {[jisync::rule gate_length] / 2.0 + [jisync::rule poly_diff_space]}]
    dict set c C1 [expr {$gp + $narrow + [jisync::rule diff_licon] + [jisync::rule licon] / 2.0}]
    dict set c G2 [expr {$gp + [dict get $p svt_pad]}]
    dict set c G3 [expr {[dict get $c G2] + $off + $pads}]
    dict set c C3 [expr {[dict get $c G3] + $gp}]
    dict set c G4 [expr {[dict get $c G3] + [dict get $p hvt_svt]}]
    dict set c C4 [expr {[dict get $c G4] + $gp}]
    dict set c G5 [expr {[dict get $c G4] + [dict get $p beside]}]
    dict set c C5 [expr {[dict get $c G5] + $pads / 2.0}]
    dict set c G6 [expr {[dict get $c G5] + $pads}]
    dict set c C6 [expr {[dict get $c G6] + $gp}]
    dict set c C6R [expr {[dict get $c C6] + [dict get $p break]}]
    dict set c G7 [expr {[dict get $c C6R] + $gp}]
    dict set c G8 [expr {[dict get $c G7] + $off + $pads}]
    dict set c C8 [expr {[dict get $c G8] + $gp}]
    dict set c G9 [expr {[dict get $c G8] + [dict get $p hvt_svt]}]
    dict set c G10 [expr {[dict get $c G9] + [dict get $p beside]}]
    dict set c C10 [expr {[dict get $c G10] + $step / 2.0}]
    dict set c G11 [expr {[dict get $c G10] + $step}]
    dict set c C11 [expr {[dict get $c G11] + $gp}]
    dict set c G12 [expr {[dict get $c G11] + [dict get $p svt_pad]}]
    dict set c C12 [expr {[dict get $c G12] + [jisync::rule li_width] + [jisync::rule li_space]}]
    dict set c C12R [expr {[dict get $c C12] + [dict get $p break]}]
    dict set c G13 [expr {[dict get $c C12R] + $gp}]
    dict set c C13 [expr {[dict get $c G13] + $gp}]
    return [snap_all $c]
}

proc jisync::cells::dfrtp_1::snap_all {c} {
    dict for {key value} $c {
        dict set c $key [jisync::snap $value]
    }
    return $c
}

proc jisync::cells::dfrtp_1::shift {c x0} {
    dict for {key value} $c {
        dict set c $key [jisync::snap [expr {$value + $x0}]]
    }
    return $c
}

# diffusion rows of an nFET, an hvt pFET and an svt pFET, whose top keeps
# hvtp_gate under the HVTP strip left at the top edge
proc jisync::cells::dfrtp_1::nrow {width {y1 ""}} {
    if {$y1 eq ""} {
        set y1 [jisync::rule ndiff_floor]
    }
    return [list $y1 [jisync::snap [expr {$y1 + $width}]]]
}

# An lvt pair's diffusion starts higher, so that its LVTN, lvtn_gate below
# it, stays half of lvtn.2's spacing from the bottom edge and a flipped
# row's LVTN keeps the whole spacing from it.
proc jisync::cells::dfrtp_1::lvt_floor {} {
    return [jisync::snap [expr {[jisync::rule implant_width] / 2.0 + [jisync::rule lvtn_gate]}]]
}

proc jisync::cells::dfrtp_1::prow {width {kind pfet_01v8_hvt}} {
    if {$kind eq "pfet_01v8"} {
        set y2 [svt_ceiling]
    } else {
        set y2 [jisync::rule pdiff_ceiling]
    }
    return [list [jisync::snap [expr {$y2 - $width}]] $y2]
}

proc jisync::cells::dfrtp_1::svt_ceiling {} {
    set h [jisync::rule row_height]
    return [jisync::snap [expr {$h - [jisync::rule implant_width] - [jisync::rule hvtp_gate]}]]
}

# The part of a pFET row that holds cuts whose strap keeps li_space over
# RESET_B's li1 on T8, in the columns beside its gate contacts
proc jisync::cells::dfrtp_1::under_t8 {row} {
    set y [expr {[track 8] + [jisync::rule li_width] / 2.0 + [jisync::rule li_space] + [jisync::rule li_pad_end] - [jisync::rule diff_licon_end]}]
    return [list [jisync::snap [expr {max([lindex $row 0], $y)}]] [lindex $row 1]]
}

# A column of pFET contacts whose strap runs up to a via on T10
proc jisync::cells::dfrtp_1::up_to_t10 {x row} {
    lassign [jisync::paint::contacts pfet_01v8 $x {*}$row narrow] x1 y1 x2 y2
    jisync::paint::li $x1 $y1 $x2 [expr {max($y2, [track 10] + [jisync::rule mcon] / 2.0)}]
}

# drawing primitives of the flops

proc jisync::cells::dfrtp_1::via {x y} {
    set c [expr {[jisync::rule mcon] / 2.0}]
    set side [expr {$c + [jisync::rule met1_mcon_end]}]
    set end [expr {$c + [jisync::rule met1_mcon]}]
    jisync::paint::rect viali [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    jisync::paint::rect metal1 [expr {$x - $side}] [expr {$y - $end}] [expr {$x + $side}] [expr {$y + $end}]
}

# met1 from one via to another, along a track or across tracks
proc jisync::cells::dfrtp_1::wire {x1 y1 x2 y2} {
    set half [expr {[jisync::rule met1_width] / 2.0}]
    if {$y1 == $y2} {
        jisync::paint::rect metal1 [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } elseif {$x1 == $x2} {
        jisync::paint::rect metal1 [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } else {
        error "jisync: met1 wire from $x1 $y1 to $x2 $y2 is neither along nor across the tracks"
    }
}

# li1 from x1 to x2 along a track, as wide as a cut
proc jisync::cells::dfrtp_1::li_track {x1 x2 y} {
    set half [expr {[jisync::rule li_width] / 2.0}]
    jisync::paint::li [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc jisync::cells::dfrtp_1::diff {kind x1 x2 row} {
    jisync::paint::diff $kind $x1 [lindex $row 0] $x2 [lindex $row 1]
}

# a gate at x over its nFET and pFET rows, with the end caps
proc jisync::cells::dfrtp_1::gate {x nkind nrow pkind prow} {
    set L [jisync::rule gate_length]
    set gx [expr {$x - $L / 2.0}]
    set cap [jisync::rule poly_endcap]
    jisync::paint::gate $nkind $gx {*}$nrow
    jisync::paint::gate $pkind $gx {*}$prow
    jisync::paint::poly $gx [expr {[lindex $nrow 0] - $cap}] [expr {$gx + $L}] [lindex $nrow 0]
    jisync::paint::poly $gx [lindex $prow 1] [expr {$gx + $L}] [expr {[lindex $prow 1] + $cap}]
}

# poly along a gate column from y1 to y2
proc jisync::cells::dfrtp_1::stem {x y1 y2} {
    set half [expr {[jisync::rule gate_length] / 2.0}]
    jisync::paint::poly [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# a shared gate: poly across the rows and its contact
proc jisync::cells::dfrtp_1::shared {x nrow prow px py} {
    stem $x [lindex $nrow 1] [lindex $prow 0]
    return [jisync::paint::pcontact $px $py]
}

# A column of contacts and its strap; through joins the nFET's and the
# pFET's straps across the row with li1.
proc jisync::cells::dfrtp_1::column {x nrow prow {through 0}} {
    set n [jisync::paint::contacts nfet_01v8 $x {*}$nrow narrow]
    set p [jisync::paint::contacts pfet_01v8_hvt $x {*}$prow narrow]
    if {$through} {
        jisync::paint::li [lindex $n 0] [lindex $n 1] [lindex $n 2] [lindex $p 3]
    }
    return [list $n $p]
}

# Where two rows meet at a contact column xc between gates ga and gb. A
# row that reaches past the other keeps diff_past_gate beyond its own gate
# and poly_diff_space from the other gate's poly, and reaches across the
# column where it can. The other row runs on to meet it. The cuts sit
# where both rows overlap, or, where that holds no cut, in the taller row
# that covers the whole column. Returns the left row's end, the right
# row's start and the cuts' rows.
proc jisync::cells::dfrtp_1::meet {xc a b ga gb} {
    set e [jisync::diff_edge]
    set half [expr {[jisync::rule gate_length] / 2.0}]
    set past [expr {$half + [jisync::rule diff_past_gate]}]
    set clear [expr {$half + [jisync::rule poly_diff_space]}]
    lassign $a a1 a2
    lassign $b b1 b2
    set wide_a [expr {$a1 < $b1 - 1e-9 || $a2 > $b2 + 1e-9}]
    set wide_b [expr {$b1 < $a1 - 1e-9 || $b2 > $a2 + 1e-9}]
    set left [expr {$xc + $e}]
    set right [expr {$xc - $e}]
    if {$wide_a} {
        set left [expr {min($gb - $clear, max($ga + $past, $xc + $e))}]
    }
    if {$wide_b} {
        set right [expr {max($ga + $clear, min($gb - $past, $xc - $e))}]
    }
    if {!$wide_a} {
        set left [expr {max($left, $right)}]
    }
    if {!$wide_b} {
        set right [expr {min($right, $left)}]
    }
    set cuts [list [expr {max($a1, $b1)}] [expr {min($a2, $b2)}]]
    set room [expr {[jisync::rule licon] + 2 * [jisync::rule diff_licon_end]}]
    if {[lindex $cuts 1] - [lindex $cuts 0] >= $room - 1e-9} {
        return [list [jisync::snap $left] [jisync::snap $right] $cuts]
    }
    foreach row [list $a $b] covers [list [expr {$left >= $xc + $e - 1e-9}] [expr {$right <= $xc - $e + 1e-9}]] {
        lassign $row y1 y2
        if {$covers && $y2 - $y1 > [lindex $cuts 1] - [lindex $cuts 0]} {
            set cuts $row
        }
    }
    return [list [jisync::snap $left] [jisync::snap $right] $cuts]
}

proc jisync::cells::dfrtp_1::mid {a b} {
    return [jisync::snap [expr {($a + $b) / 2.0}]]
}

# The clock buffer for a number of stages with its first contact at x0.
# Returns its columns.
proc jisync::cells::dfrtp_1::draw_clock {x0 stages} {
    set c [shift [clock_columns] $x0]
    dict with c {}
    set e [jisync::diff_edge]
    set off [pad_offset]
    lassign [clock_row_widths $stages] n p
    set nr [nrow $n]
    set pr [prow $p]
    diff nfet_01v8 [expr {$K0 - $e}] [expr {$K2 + $e}] $nr
    diff pfet_01v8_hvt [expr {$K0 - $e}] [expr {$K2 + $e}] $pr
    foreach g [list $KG1 $KG2] {
        gate $g nfet_01v8 $nr pfet_01v8_hvt $pr
    }
    dict set c clk_pad [shared $KG1 $nr $pr [expr {$KG1 + $off}] [track 6]]
    shared $KG2 $nr $pr [expr {$KG2 - $off}] [track 3]
    set clkn_via [expr {$K2 - [dict get [pitches] vias]}]
    li_track [expr {$KG2 - $off}] $clkn_via [track 3]
    via $clkn_via [track 3]

    # clkn on K0, clkp on K2, the rails on K1
    column $K0 $nr $pr 1
    column $K2 $nr $pr 1
    jisync::paint::source nfet_01v8 $K1 {*}$nr
    jisync::paint::source pfet_01v8_hvt $K1 {*}$pr
    via $K0 [track 3]
    via $K2 [track 4]
    via $K2 [track 7]
    return $c
}

# One stage with its first contact at x0, its nets ending in sfx. Returns
# its columns, with the points where the cell joins it.
proc jisync::cells::dfrtp_1::draw_stage {w x0 sfx} {
    set c [shift [stage_columns] $x0]
    dict with c {}
    set p [pitches]
    set e [jisync::diff_edge]
    set off [pad_offset]
    set L2 [expr {[jisync::rule gate_length] / 2.0}]
    set narrow [expr {$L2 + [jisync::rule poly_diff_space]}]
    set svt_end [dict get $p svt_end]
    set pair [expr {[dict get $w lvt] ? "nfet_01v8_lvt" : "nfet_01v8"}]

    # rows
    set n42 [nrow 0.42]
    if {[dict get $w lvt]} {
        set nmn [nrow [dict get $w mn] [lvt_floor]]
    } else {
        set nmn [nrow [dict get $w mn]]
    }
    set nfb [nrow [dict get $w fb]]
    set nk [nrow [dict get $w kn]]
    set nsm [nrow [dict get $w smn]]
    set nout [nrow 0.65]
    set p42 [prow 0.42]
    set pmp [prow [dict get $w mp] pfet_01v8]
    set pfb [prow [dict get $w fbp] pfet_01v8]
    set preset [prow [jisync::least_width pfet_01v8] pfet_01v8]
    set pk [prow [dict get $w kp] pfet_01v8]
    set psm [prow [dict get $w smp] pfet_01v8]
    set pout [prow 1.0]

    # nFET diffusion: the pair, the input, the feedback stack, the slave's
    # input, keeper and gate
    lassign [meet $C1 $nmn $n42 $G1 $G2] end1 start1 cut1
    lassign [meet $C3 $n42 $nfb $G3 $G4] end3 start3 cut3
    lassign [meet $C6 $nfb $n42 $G6 $G7] end6 start6 cut6
    lassign [meet $C8 $n42 $nk $G8 $G9] end8 start8 cut8
    lassign [meet $C10 $nk $nsm $G10 $G11] end10 start10 cut10
    diff nfet_01v8 [expr {$C0 - $e}] $end1 $nmn
    diff nfet_01v8 $start1 $end3 $n42
    diff nfet_01v8 $start3 $end6 $nfb
    diff nfet_01v8 $start6 $end8 $n42
    diff nfet_01v8 $start8 $end10 $nk
    diff nfet_01v8 $start10 [expr {$C12 + $e}] $nsm
    diff nfet_01v8 [expr {$C12R - $e}] [expr {$C13 + $e}] $nout

    # pFET diffusion. A wide svt pair ends svt_end past its gate and meets
    # the hvt diffusion beside it in a step, so that a gate contact nearby
    # keeps its distance from the wide part. Where an hvt row meets an svt
    # one at m and s, the hvt row holds the cuts.
    lassign [meet $C3 $p42 $pfb $G3 $G4] pend3 pstart3 pcut3
    lassign [meet $C5 $pfb $preset $G5 $G6] pend5 pstart5 pcut5
    lassign [meet $C8 $p42 $pk $G8 $G9] pend8 pstart8 pcut8
    lassign [meet $C10 $pk $preset $G10 $G11] pend10 pstart10 pcut10
    diff pfet_01v8 [expr {$C0 - $e}] [expr {$G1 + $svt_end}] $pmp
    diff pfet_01v8_hvt [expr {$G1 + $narrow}] $pend3 $p42
    diff pfet_01v8 $pstart3 $pend5 $pfb
    diff pfet_01v8 $pstart5 [expr {$C6 + $e}] $preset
    diff pfet_01v8_hvt [expr {$C6R - $e}] $pend8 $p42
    diff pfet_01v8 $pstart8 $pend10 $pk
    diff pfet_01v8 $pstart10 [expr {$G12 - $narrow}] $preset
    lassign [meet $C12R $psm $pout $G12 $G13] end12 start12 cut12
    diff pfet_01v8 [expr {$G12 - $svt_end}] $end12 $psm
    diff pfet_01v8_hvt $start12 [expr {$C13 + $e}] $pout

    # gates
    gate $G1 $pair $nmn pfet_01v8 $pmp
    foreach g [list $G2 $G3 $G7 $G8] {
        gate $g nfet_01v8 $n42 pfet_01v8_hvt $p42
    }
    gate $G4 nfet_01v8 $nfb pfet_01v8 $pfb
    gate $G5 nfet_01v8 $nfb pfet_01v8 $pfb
    gate $G6 nfet_01v8 $nfb pfet_01v8 $preset
    gate $G9 nfet_01v8 $nk pfet_01v8 $pk
    gate $G10 nfet_01v8 $nk pfet_01v8 $pk
    gate $G11 nfet_01v8 $nsm pfet_01v8 $preset
    gate $G12 nfet_01v8 $nsm pfet_01v8 $psm
    gate $G13 nfet_01v8 $nout pfet_01v8_hvt $pout

    # gate contacts of the shared gates; RESET_B's sit on T7, under the
    # svt pFETs of the feedback gate and the slave's gate
    shared $G1 $nmn $pmp [expr {$G1 + $off}] [track 5]
    dict set c d_pad [shared $G2 $n42 $p42 $G2 [track 8]]
    shared $G5 $nfb $pfb $G5 [track 6]
    dict set c r_pad [shared $G6 $nfb $preset $G6 [track 7]]
    shared $G7 $n42 $p42 $G7 [track 5]
    shared $G10 $nk $pk $G10 [track 5]
    shared $G11 $nsm $preset $G11 [track 7]
    shared $G12 $nsm $psm $G12 [track 6]
    shared $G13 $nout $pout [expr {$G13 - $off}] [track 5]

    # The clocked pairs either side of m (C3) and of s (C8): one clock
    # crosses between the columns on a poly jog under the strap, the
    # other has a contact on each side.
    lassign [pad_half] - py
    set space [jisync::rule poly_space]
    set jog1 [jisync::snap [expr {[track 4] + $py + $space}]]
    set jog2 [jisync::snap [expr {[track 7] - $py - $space}]]
    set jog_half [expr {[jisync::rule poly_width] / 2.0}]
    set jy [mid $jog1 $jog2]
    set jy1 [expr {$jy - $jog_half}]
    set jy2 [expr {$jy + $jog_half}]
    foreach {lower upper low_pad high_pad low_n low_p up_n up_p} \
        [list $G3 $G4 [expr {$G3 - $off}] [expr {$G4 + $off}] $n42 $p42 $nfb $pfb \
              $G9 $G8 [expr {$G9 + $off}] [expr {$G8 - $off}] $nk $pk $n42 $p42] {
        # clkn: up the lower gate, across, and up into the other's pFET
        stem $lower [lindex $low_n 1] $jy2
        jisync::paint::poly [expr {min($lower, $upper) - $L2}] $jy1 [expr {max($lower, $upper) + $L2}] $jy2
        stem $upper $jy1 [lindex $up_p 0]
        jisync::paint::pcontact $low_pad [track 3]
        # clkp: the lower gate's pFET and the upper gate's nFET
        stem $lower [track 7] [lindex $low_p 0]
        jisync::paint::pcontact $low_pad [track 7]
        stem $upper [lindex $up_n 1] [track 4]
        jisync::paint::pcontact $high_pad [track 4]
    }
    # The clock vias beside m's vias on T2 and T5 and s's on T6 move off
    # along their tracks.
    set vias [dict get $p vias]
    set clkn_via [expr {$C3 - $vias}]
    li_track [expr {$G3 - $off}] $clkn_via [track 3]
    via $clkn_via [track 3]
    via [expr {$G9 + $off}] [track 3]
    via [expr {$G3 - $off}] [track 7]
    set clkp_via [expr {$C3 + $vias}]
    li_track [expr {$G4 + $off}] $clkp_via [track 4]
    via $clkp_via [track 4]
    via [expr {$G8 - $off}] [track 4]
    set high_via [expr {$C8 + $vias}]
    li_track [expr {$G9 + $off}] $high_via [track 7]
    via $high_via [track 7]
    dict set c clkn_end [expr {$G9 + $off}]
    dict set c clkp_end [expr {$G8 - $off}]
    dict set c high_end $high_via

    # rails
    jisync::paint::source nfet_01v8 $C1 {*}$cut1
    jisync::paint::source pfet_01v8_hvt $C1 {*}$p42
    jisync::paint::source pfet_01v8 $C5 {*}[under_t8 $pcut5]
    jisync::paint::source nfet_01v8 $C6 {*}$cut6
    jisync::paint::source pfet_01v8_hvt $C6R {*}$p42
    jisync::paint::source nfet_01v8 $C10 {*}$cut10
    jisync::paint::source pfet_01v8 $C10 {*}[under_t8 $pcut10]
    jisync::paint::source nfet_01v8 $C12R {*}$nout
    jisync::paint::source pfet_01v8_hvt $C12R {*}$cut12

    # mb, m, s and the output across the row
    column $C0 $nmn $pmp 1
    column $C3 $cut3 $pcut3 1
    column $C8 $cut8 $pcut8 1
    dict set c q_strap [column $C13 $nout $pout 1]
    # Vias on neighbouring tracks keep the vias pitch apart, so where a
    # strap's via sits beside a gate contact's, the contact's li1 runs
    # along its track to a via further off.
    set vias [dict get $p vias]
    via $C0 [track 6]
    via $G5 [track 6]
    wire $C0 [track 6] $G5 [track 6]
    # m runs on li1 from the pair's gate contact to its strap, and on to
    # the slave's input on T2 over the nFETs, so that no met1 of mb runs
    # beside it and only the clocks, held while the master resolves, do.
    li_track [expr {$G1 + $off}] $C3 [track 5]
    set half [expr {[jisync::rule li_width] / 2.0}]
    jisync::paint::li [expr {$G7 - $half}] [expr {[track 2] - $half}] [expr {$G7 + $half}] [track 5]
    via $C3 [track 2]
    via $G7 [track 2]
    wire $C3 [track 2] $G7 [track 2]
    set s_via [expr {$C12 - $vias}]
    li_track $G12 $s_via [track 6]
    via $C8 [track 6]
    via $s_via [track 6]
    wire $C8 [track 6] $s_via [track 6]

    # x5, the feedback's pull-up node, over the pFETs
    up_to_t10 $C4 [under_t8 $pfb]
    up_to_t10 $C6 [under_t8 $preset]
    via $C4 [track 10]
    via $C6 [track 10]
    wire $C4 [track 10] $C6 [track 10]

    # sb: the pFETs' drain on C11, the nFET's on C12, and the two gates
    up_to_t10 $C11 [under_t8 $preset]
    lassign [jisync::paint::contacts nfet_01v8 $C12 {*}$nsm narrow] sx1 sy1 sx2
    jisync::paint::li $sx1 $sy1 $sx2 [expr {[track 10] + [jisync::rule li_width] / 2.0}]
    via $C11 [track 10]
    via $C12 [track 10]
    wire $C11 [track 10] $C12 [track 10]
    foreach x [list $G10 $C12 [expr {$G13 - $off}]] {
        via $x [track 5]
    }
    wire $G10 [track 5] [expr {$G13 - $off}] [track 5]

    # RESET_B: each gate contact's li1 runs up to a via on T8, clear of
    # clkp's met1 on T7, and met1 joins them on T9. The feedback gate's
    # li1 also meets the pin's on T8.
    set half [expr {[jisync::rule li_width] / 2.0}]
    foreach g [list $G6 $G11] {
        jisync::paint::li [expr {$g - $half}] [track 7] [expr {$g + $half}] [expr {[track 8] + $half}]
        via $g [track 8]
        wire $g [track 8] $g [track 9]
    }
    wire $G6 [track 9] $G11 [track 9]

    # the lvt pair's implant
    dict set c lvtn {}
    if {[dict get $w lvt]} {
        set reach [expr {$L2 + [jisync::rule lvtn_gate]}]
        dict set c lvtn [list [list [expr {$G1 - $reach}] [expr {[lindex $nmn 0] - [jisync::rule lvtn_gate]}] \
                                   [expr {$G1 + $reach}] [expr {[lindex $nmn 1] + [jisync::rule lvtn_gate]}]]]
    }
    return $c
}

# Grid x of a pin inside [lo, hi], or "" when there is none
proc jisync::cells::dfrtp_1::grid_in {lo hi} {
    set x0 [jisync::rule pin_x0]
    set dx [jisync::rule pin_dx]
    set n [expr {int(ceil(($lo - $x0) / $dx - 1e-9))}]
    set x [expr {$x0 + $n * $dx}]
    if {$x > $hi + 1e-9} {
        return ""
    }
    return [jisync::snap $x]
}

# Where the pins can fall for the clock buffer at K0 and the stages at the
# x given: each pin's li1 reaches along its track to the nearest pin grid
# point that keeps clear of other li1 and of the router's via at our met1.
# Returns {CLK D RESET_B Q} grid x, or "" if any has none.
proc jisync::cells::dfrtp_1::pin_grid {k0 stages width} {
    set off [pad_offset]
    set half [expr {[jisync::rule li_width] / 2.0}]
    set clear [expr {[jisync::rule li_width] + [jisync::rule li_space]}]
    set k [shift [clock_columns] $k0]
    set first [shift [stage_columns] [lindex $stages 0]]
    set last [shift [stage_columns] [lindex $stages end]]
    set via_clear [expr {2 * ([jisync::rule mcon] / 2.0 + [jisync::rule met1_mcon_end]) + [jisync::rule met1_space]}]
    set pins [list \
        [grid_in [expr {[dict get $k K0] + $clear}] [expr {[dict get $k K2] - $clear}]] \
        [grid_in [expr {[dict get $first C0] + $clear}] [expr {[dict get $first G3] - $off - $clear}]] \
        [grid_in [expr {[dict get $first C3] + $clear}] [expr {[dict get $first G6] - $via_clear}]] \
        [grid_in [dict get $last C13] [expr {$width - [jisync::rule li_width]}]]]
    if {"" in $pins} {
        return ""
    }
    return $pins
}

# Place the clock buffer and the stages in the fewest sites whose pins all
# reach the grid: K0, and each stage's break from the one before, slide by
# the grid step until they do.
proc jisync::cells::dfrtp_1::placement {stages} {
    set step [jisync::rule grid]
    set site [jisync::rule site_width]
    set margin [expr {[jisync::diff_edge] + [jisync::rule diff_space] / 2.0}]
    set break [dict get [pitches] break]
    set clock [dict get [clock_columns] K2]
    set length [dict get [stage_columns] C13]
    set least [expr {$margin + $clock + $stages * ($break + $length) + $margin}]
    set sites [expr {int(ceil($least / $site - 1e-9))}]
    set slides [expr {int(round($site / $step))}]
    for {} {$sites < 200} {incr sites} {
        set width [jisync::snap [expr {$sites * $site}]]
        for {set a 0} {$a <= $slides} {incr a} {
            set k0 [jisync::snap [expr {$margin + $a * $step}]]
            for {set b 0} {$b <= $slides} {incr b} {
                set x [expr {$k0 + $clock + $break + $b * $step}]
                set xs [jisync::snap $x]
                for {set i 1} {$i < $stages} {incr i} {
                    set x [expr {$x + $length + $break}]
                    lappend xs [jisync::snap $x]
                }
                if {[lindex $xs end] + $length + $margin > $width + 1e-9} {
                    break
                }
                set pins [pin_grid $k0 $xs $width]
                if {$pins ne ""} {
                    return [dict create sites $sites k0 $k0 stages $xs pins $pins]
                }
            }
        }
    }
    error "jisync: no placement of [expr {$stages}] flop stages puts every pin on the grid"
}

# Draw the clock buffer and the stages, join them, and label the pins.
# names gives each stage's net suffix; stage i's Q drives stage i+1's D
# on T8, and the last drives the pin Q.
proc jisync::cells::dfrtp_1::draw_flop {w names {inner {}}} {
    set place [placement [llength $names]]
    # the HVTP band's holes, one a run of svt gates: the master's pair, its
    # feedback gate, and the slave's keeper and gate
    set hole [expr {[jisync::rule gate_length] / 2.0 + [jisync::rule hvtp_gate]}]
    set holes {}
    foreach x [dict get $place stages] {
        set c [shift [stage_columns] $x]
        foreach {first last} {G1 G1 G4 G6 G9 G12} {
            lappend holes [list [jisync::snap [expr {[dict get $c $first] - $hole}]] [jisync::snap [expr {[dict get $c $last] + $hole}]]]
        }
    }
    set width [jisync::paint::frame [dict get $place sites] 1 $holes]
    jisync::paint::body_labels

    set k [draw_clock [dict get $place k0] [llength $names]]
    set stages {}
    set lvtn {}
    foreach x [dict get $place stages] sfx $names {
        set c [draw_stage $w $x $sfx]
        lappend stages $c
        lappend lvtn {*}[dict get $c lvtn]
    }
    if {[llength $lvtn]} {
        jisync::paint::hint LVTN $lvtn
    }

    # clocks along the whole cell, RESET_B and each stage's Q on to the next
    set last [lindex $stages end]
    wire [dict get $k K0] [track 3] [dict get $last clkn_end] [track 3]
    wire [dict get $k K2] [track 4] [dict get $last clkp_end] [track 4]
    wire [dict get $k K2] [track 7] [dict get $last high_end] [track 7]
    wire [dict get [lindex $stages 0] G6] [track 9] [dict get $last G11] [track 9]
    for {set i 1} {$i < [llength $stages]} {incr i} {
        set from [lindex $stages [expr {$i - 1}]]
        set to [lindex $stages $i]
        via [dict get $from C13] [track 8]
        via [dict get $to G2] [track 8]
        wire [dict get $from C13] [track 8] [dict get $to G2] [track 8]
        set net [lindex $inner [expr {$i - 1}]]
        if {$net ne ""} {
            set x [dict get $from C13]
            jisync::paint::box [expr {$x - 0.085}] [expr {[track 6] - 0.085}] [expr {$x + 0.085}] [expr {[track 6] + 0.085}]
            ::magic::label $net FreeSans 0.1um 0 0 0 c li
        }
    }

    # pins
    lassign [dict get $place pins] clk d reset q
    set first [lindex $stages 0]
    pin CLK $clk [track 6] [dict get $k clk_pad] input
    pin D $d [track 8] [dict get $first d_pad] input
    pin RESET_B $reset [track 8] [dict get $first r_pad] input
    set strap [lindex [dict get $last q_strap] 0]
    pin Q $q [track 5] $strap output
    return $place
}

# A pin's li1 from its pad along the track to grid point x, labelled there
proc jisync::cells::dfrtp_1::pin {name x y pad direction} {
    set half [expr {[jisync::rule li_width] / 2.0}]
    lassign $pad x1 - x2
    jisync::paint::li [expr {min($x1, $x - $half)}] [expr {$y - $half}] [expr {max($x2, $x + $half)}] [expr {$y + $half}]
    jisync::paint::port li [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] \
        $name [jisync::port_index $name] $direction signal
}

proc jisync::cells::dfrtp_1::draw {w} {
    draw_flop $w [list ""]
}

# The widest rows the drawing holds. An nFET's diffusion stays nwell_ndiff
# under the well and pc_diff_space under the gate contact above it; a
# pFET's stays pc_pdiff_space over the gate contact below it. An lvt
# pair's LVTN, lvtn_gate over its diffusion, stays implant_width under the
# HVTP band (lvtn.9).
proc jisync::cells::dfrtp_1::widest {} {
    set floor [jisync::rule ndiff_floor]
    set half [expr {[jisync::rule licon] / 2.0}]
    set well [expr {[jisync::rule y_well] - [jisync::rule nwell_ndiff]}]
    set under_t3 [expr {[track 3] - $half - [jisync::rule pc_diff_space]}]
    set under_t4 [expr {[track 4] - $half - [jisync::rule pc_diff_space]}]
    set lvtn [expr {[jisync::rule y_well] - [jisync::rule implant_width] - [jisync::rule lvtn_gate]}]
    set over_t5 [expr {[track 5] + $half + [jisync::rule pc_pdiff_space]}]
    set over_t6 [expr {[track 6] + $half + [jisync::rule pc_pdiff_space]}]
    set over_t7 [expr {[track 7] + $half + [jisync::rule pc_pdiff_space]}]
    # The feedback's wide pFET row ends poly_diff_space short of the
    # reset gate, beside its contact on T7, so pc_pdiff_space holds
    # from that corner.
    set aside [expr {[jisync::rule gate_length] / 2.0 + [jisync::rule poly_diff_space] - $half}]
    set over_reset [expr {[track 7] + $half + sqrt([jisync::rule pc_pdiff_space] ** 2 - $aside ** 2)}]
    return [dict create \
        mn [jisync::snap [expr {$well - $floor}]] \
        mn_lvt [jisync::snap [expr {$lvtn - [lvt_floor]}]] \
        fb [jisync::snap [expr {$under_t4 - $floor}]] \
        kn [jisync::snap [expr {$under_t3 - $floor}]] \
        smn [jisync::snap [expr {$well - $floor}]] \
        mp [jisync::snap [expr {[svt_ceiling] - $over_t5}]] \
        fbp [jisync::snap [expr {floor(([svt_ceiling] - $over_reset) / [jisync::rule grid] + 1e-9) * [jisync::rule grid]}]] \
        kp [jisync::snap [expr {[svt_ceiling] - $over_t7}]] \
        smp [jisync::snap [expr {[svt_ceiling] - $over_t6}]]]
}

proc jisync::cells::dfrtp_1::limits {w} {
    set most [widest]
    set reasons {
        mn "its diffusion reaches the n-well"
        mn_lvt "its LVTN comes within implant_width of the HVTP band"
        fb "the feedback stack reaches the clkp contact on T4"
        kn "the keeper's nFETs reach the clkn contact on T3"
        smn "its diffusion reaches the n-well"
        mp "the pair's pFET reaches m's gate contact on T5"
        fbp "the feedback's pFETs reach RESET_B's gate contact on T7"
        kp "the keeper's pFETs reach the clkp contact on T7"
        smp "the slave pair's pFET reaches s's gate contact on T6"
    }
    foreach key {mn fb fbp kn smn mp smp kp} {
        set limit [dict get $most $key]
        set why [dict get $reasons $key]
        if {$key eq "mn" && [dict get $w lvt]} {
            set limit [dict get $most mn_lvt]
            set why [dict get $reasons mn_lvt]
        }
        if {[dict get $w $key] > $limit + 1e-9} {
            error "jisync: $key = [dict get $w $key] um is too wide for the flop: $why (at most $limit um)"
        }
    }
}
