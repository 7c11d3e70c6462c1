# schematics from each cell's topology, never from the layout

# A topology is a list of devices, each {NAME KIND DRAIN GATE SOURCE BODY WIDTH}.
proc jisync::topology {name vector} {
    set devices [::jisync::cells::${name}::topology $vector]
    set names {}
    foreach device $devices {
        if {[llength $device] != 7} {
            error "jisync: device of $name must be {name kind drain gate source body width}: $device"
        }
        lassign $device id kind
        jisync::device $kind
        if {$id in $names} {
            error "jisync: device $id of $name appears twice"
        }
        lappend names $id
    }
    return $devices
}

proc jisync::schematic_text {name vector} {
    set full [jisync::full_name $name]
    set ports [jisync::cell_info $name ports]
    set length [jisync::rule gate_length]
    set lines [list "* $full, written by jisync::write_schematic from the topology in tcl/cells/$name.tcl" \
                   [string trimright "* widths $vector"] ".subckt $full [join $ports]"]
    foreach device [jisync::topology $name $vector] {
        lassign $device id kind drain gate source body width
        set model [jisync::device $kind model]
        lappend lines [format "X%s %s %s %s %s %s w=%s l=%s" $id $drain $gate $source $body $model \
                           [jisync::number $width] [jisync::number $length]]
    }
    lappend lines ".ends $full" ""
    return [join $lines \n]
}

proc jisync::write_schematic {name vector path} {
    return [jisync::write_file $path [jisync::schematic_text $name $vector]]
}

# a width or length as the kit writes it in um, with no trailing zeros
proc jisync::number {value} {
    set text [format %.3f $value]
    set text [string trimright $text 0]
    return [string trimright $text .]
}
