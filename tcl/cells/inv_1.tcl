# inv_1: Y = !A, three sites

jisync::define inv_1 {
    variable ports {A VGND VNB VPB VPWR Y}
    variable pins {A input Y output}
    variable function {Y "!A"}
    variable widths {mn nfet_01v8 mp pfet_01v8_hvt}
    variable kit sky130_fd_sc_hd__inv_1
    variable sites 3
}

proc jisync::cells::inv_1::topology {w} {
    return [list \
        [list MN nfet_01v8 Y A VGND VNB [dict get $w mn]] \
        [list MP pfet_01v8_hvt Y A VPWR VPB [dict get $w mp]]]
}

# x of the gate, its source and drain columns, and the diffusion
proc jisync::cells::inv_1::columns {} {
    set pitch [jisync::gate_pitch]
    set xg [jisync::pin_x 1]
    set xs [expr {$xg - $pitch}]
    set xd [expr {$xg + $pitch}]
    set edge [jisync::diff_edge]
    return [list $xg $xs $xd [expr {$xs - $edge}] [expr {$xd + $edge}]]
}

proc jisync::cells::inv_1::rows {w} {
    set ny1 [jisync::rule ndiff_floor]
    set ny2 [expr {$ny1 + [dict get $w mn]}]
    set py2 [jisync::rule pdiff_ceiling]
    set py1 [expr {$py2 - [dict get $w mp]}]
    return [list $ny1 $ny2 $py1 $py2]
}

# Straps of the two sources (to the rails) and the two drains
proc jisync::cells::inv_1::straps {w} {
    lassign [columns] xg xs xd
    lassign [rows $w] ny1 ny2 py1 py2
    return [list \
        [jisync::paint::strap $xs [jisync::paint::contact_rows $ny1 $ny2] narrow] \
        [jisync::paint::strap $xs [jisync::paint::contact_rows $py1 $py2] narrow] \
        [jisync::paint::strap $xd [jisync::paint::clear_rows $ny1 $ny2 wide] wide] \
        [jisync::paint::strap $xd [jisync::paint::clear_rows $py1 $py2 wide] wide]]
}

# The input pad sits between the two diffusions, so every strap must end
# li_space short of it.
proc jisync::cells::inv_1::limits {w} {
    set yc [jisync::rule gate_contact_y]
    set pad [expr {[jisync::rule licon] / 2.0 + [jisync::rule li_pad_end]}]
    set space [jisync::rule li_space]
    lassign [straps $w] sn sp dn dp
    foreach strap [list $sn $dn] {
        if {[lindex $strap 3] > $yc - $pad - $space + 1e-9} {
            error "jisync: inv_1 mn = [dict get $w mn] um is too wide for the row: its straps reach the input pad"
        }
    }
    foreach strap [list $sp $dp] {
        if {[lindex $strap 1] < $yc + $pad + $space - 1e-9} {
            error "jisync: inv_1 mp = [dict get $w mp] um is too wide for the row: its straps reach the input pad"
        }
    }
}

proc jisync::cells::inv_1::draw {w} {
    jisync::paint::frame 3
    jisync::paint::body_labels
    lassign [columns] xg xs xd x1 x2
    lassign [rows $w] ny1 ny2 py1 py2
    set L [jisync::rule gate_length]
    set gx [expr {$xg - $L / 2.0}]
    set yc [jisync::rule gate_contact_y]

    # diffusion and gates
    jisync::paint::diff nfet_01v8 $x1 $ny1 $x2 $ny2
    jisync::paint::diff pfet_01v8_hvt $x1 $py1 $x2 $py2
    jisync::paint::gate nfet_01v8 $gx $ny1 $ny2
    jisync::paint::gate pfet_01v8_hvt $gx $py1 $py2
    set cap [jisync::rule poly_endcap]
    jisync::paint::poly $gx [expr {$ny1 - $cap}] [expr {$gx + $L}] $ny1
    jisync::paint::poly $gx $ny2 [expr {$gx + $L}] $py1
    jisync::paint::poly $gx $py2 [expr {$gx + $L}] [expr {$py2 + $cap}]

    # sources to the rails
    jisync::paint::source nfet_01v8 $xs $ny1 $ny2
    jisync::paint::source pfet_01v8_hvt $xs $py1 $py2

    # input
    set pad [jisync::paint::pcontact $xg $yc]
    jisync::paint::port li {*}$pad A [jisync::port_index A] input signal

    # output: both drains, joined by a bar that reaches the last track
    set dn [jisync::paint::contacts nfet_01v8 $xd $ny1 $ny2 wide]
    set dp [jisync::paint::contacts pfet_01v8_hvt $xd $py1 $py2 wide]
    set half [expr {[jisync::rule li_width] / 2.0}]
    set xy [jisync::pin_x 2]
    jisync::paint::li [expr {[lindex $pad 2] + [jisync::rule li_space]}] [lindex $dn 1] [expr {$xy + $half}] [lindex $dp 3]
    jisync::paint::port li [expr {$xy - $half}] [expr {$yc - $half}] [expr {$xy + $half}] [expr {$yc + $half}] \
        Y [jisync::port_index Y] output signal
}
