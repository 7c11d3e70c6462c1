# A cell of every device kind, never drawn, for the width checks. Its one
# device has five fields of the seven a topology needs, as a garbled input
# to the schematic writer.
jisync::define probe {
    variable ports {VGND VPWR}
    variable widths {n nfet_01v8 nl nfet_01v8_lvt p pfet_01v8 ph pfet_01v8_hvt}
}

proc jisync::cells::probe::topology {w} {
    return [list [list M1 nfet_01v8 a b VGND]]
}
