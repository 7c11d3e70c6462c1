# Operating corners of the characterisation and the Liberty views

namespace eval jisync {
    variable corners [dict create \
        tt_025C_1v80 {process tt vdd 1.80 temp 25} \
        ss_125C_1v60 {process ss vdd 1.60 temp 125} \
        ss_n40C_1v60 {process ss vdd 1.60 temp -40 families tau} \
    ]
}

proc jisync::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "jisync: unknown corner '$name' (corners: [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}
