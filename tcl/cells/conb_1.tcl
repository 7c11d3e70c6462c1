# conb_1: HI = 1, LO = 0, from a cross-coupled pair so that no gate sits on a rail

jisync::define conb_1 {
    variable ports {VGND VNB VPB VPWR HI LO}
    variable pins {HI output LO output}
    variable function {HI 1 LO 0}
    variable widths {mn nfet_01v8 mp pfet_01v8_hvt}
    variable kit sky130_fd_sc_hd__conb_1
    variable sites 3
}

proc jisync::cells::conb_1::topology {w} {
    return [list \
        [list MN nfet_01v8 LO HI VGND VNB [dict get $w mn]] \
        [list MP pfet_01v8_hvt HI LO VPWR VPB [dict get $w mp]]]
}

# The nFET's source is on the left and the pFET's on the right, so HI comes
# down the left to the nFET's gate contact and LO goes up the right to the
# pFET's, and the two never cross.
proc jisync::cells::conb_1::plan {w} {
    set pitch [jisync::gate_pitch]
    set xg [jisync::pin_x 1]
    set ny1 [jisync::rule ndiff_floor]
    set py2 [jisync::rule pdiff_ceiling]
    set plan [dict create xg $xg left [expr {$xg - $pitch}] right [expr {$xg + $pitch}] \
                  ny1 $ny1 ny2 [expr {$ny1 + [dict get $w mn]}] \
                  py1 [expr {$py2 - [dict get $w mp]}] py2 $py2 \
                  yhi [jisync::pin_y 3] ylo [jisync::pin_y 8]]
    # gate contacts: HI's on the left track side, LO's on the right
    set w [expr {[jisync::cell_info conb_1 sites] * [jisync::rule site_width]}]
    dict set plan xhi [jisync::pc_edge_x]
    dict set plan xlo [expr {$w - [jisync::pc_edge_x]}]
    return $plan
}

proc jisync::cells::conb_1::limits {w} {
    set p [plan $w]
    set pad [expr {[jisync::rule licon] / 2.0 + [jisync::rule li_pad_end]}]
    set space [jisync::rule li_space]
    set sn [jisync::paint::strap [dict get $p left] [jisync::paint::contact_rows [dict get $p ny1] [dict get $p ny2]] narrow]
    if {[lindex $sn 3] > [dict get $p yhi] - $pad - $space + 1e-9} {
        error "jisync: conb_1 mn = [dict get $w mn] um is too wide for the row: its source strap reaches HI"
    }
    set sp [jisync::paint::strap [dict get $p right] [jisync::paint::contact_rows [dict get $p py1] [dict get $p py2]] narrow]
    if {[lindex $sp 1] < [dict get $p ylo] + $pad + $space - 1e-9} {
        error "jisync: conb_1 mp = [dict get $w mp] um is too wide for the row: its source strap reaches LO"
    }
}

proc jisync::cells::conb_1::draw {w} {
    jisync::paint::frame 3
    jisync::paint::body_labels
    set p [plan $w]
    dict with p {}
    set L [jisync::rule gate_length]
    set gx [expr {$xg - $L / 2.0}]
    set edge [jisync::diff_edge]
    set x1 [expr {$left - $edge}]
    set x2 [expr {$right + $edge}]
    set cap [jisync::rule poly_endcap]
    set half [expr {[jisync::rule li_width] / 2.0}]
    set band [expr {[jisync::rule licon] / 2.0 + [jisync::rule li_pad_end]}]

    # devices
    jisync::paint::diff nfet_01v8 $x1 $ny1 $x2 $ny2
    jisync::paint::diff pfet_01v8_hvt $x1 $py1 $x2 $py2
    jisync::paint::gate nfet_01v8 $gx $ny1 $ny2
    jisync::paint::gate pfet_01v8_hvt $gx $py1 $py2

    # nFET gate up to its contact on the left, pFET gate down to its contact on the right
    jisync::paint::poly $gx [expr {$ny1 - $cap}] [expr {$gx + $L}] $ny1
    jisync::paint::poly $gx $ny2 [expr {$gx + $L}] $yhi
    # each jog as tall as its contact's pad, which leaves no notch between pad and gate
    set jog [expr {[jisync::rule licon] / 2.0 + [jisync::rule poly_licon_end]}]
    jisync::paint::poly $xhi [expr {$yhi - $jog}] [expr {$gx + $L}] [expr {$yhi + $jog}]
    set hi_pad [jisync::paint::pcontact $xhi $yhi]
    jisync::paint::poly $gx $py2 [expr {$gx + $L}] [expr {$py2 + $cap}]
    jisync::paint::poly $gx $ylo [expr {$gx + $L}] $py1
    jisync::paint::poly $gx [expr {$ylo - $jog}] $xlo [expr {$ylo + $jog}]
    set lo_pad [jisync::paint::pcontact $xlo $ylo]

    # sources to the rails
    jisync::paint::source nfet_01v8 $left $ny1 $ny2
    jisync::paint::source pfet_01v8_hvt $right $py1 $py2

    # HI: pFET drain down the left to the nFET gate, widened over the first track
    set dp [jisync::paint::contacts pfet_01v8_hvt $left $py1 $py2 narrow]
    jisync::paint::li [lindex $dp 0] [expr {$yhi - $band}] [lindex $dp 2] [lindex $dp 3]
    set x0 [jisync::pin_x 0]
    jisync::paint::li [expr {$x0 - $half}] [expr {$yhi - $band}] [lindex $dp 2] [expr {$yhi + $band}]
    jisync::paint::port li [expr {$x0 - $half}] [expr {$yhi - $half}] [expr {$x0 + $half}] [expr {$yhi + $half}] \
        HI [jisync::port_index HI] output signal

    # LO: nFET drain up the right to the pFET gate, widened over the last track
    set dn [jisync::paint::contacts nfet_01v8 $right $ny1 $ny2 narrow]
    jisync::paint::li [lindex $dn 0] [lindex $dn 1] [lindex $dn 2] [expr {$ylo + $band}]
    set x2t [jisync::pin_x 2]
    jisync::paint::li [lindex $dn 0] [expr {$ylo - $band}] [expr {$x2t + $half}] [expr {$ylo + $band}]
    jisync::paint::port li [expr {$x2t - $half}] [expr {$ylo - $half}] [expr {$x2t + $half}] [expr {$ylo + $half}] \
        LO [jisync::port_index LO] output signal
}
