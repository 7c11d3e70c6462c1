# fill_1: rails and wells, one site

jisync::define fill_1 {
    variable ports {VGND VNB VPB VPWR}
    variable widths {}
    variable kit sky130_fd_sc_hd__fill_1
    variable sites 1
    variable class core_spacer
}

proc jisync::cells::fill_1::topology {w} {
    return {}
}

proc jisync::cells::fill_1::draw {w} {
    jisync::paint::frame 1
    jisync::paint::body_labels
}
