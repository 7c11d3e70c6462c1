# row rules of the jisync12t row, in um
#
# The row values are ours and never differ between cells. The kit values are
# the SKY130 design rules that the drawing procedures space against; Magic's
# and KLayout's decks remain the judges.

namespace eval jisync {
    variable rules [dict create \
        row_height      4.08 \
        track_pitch     0.34 \
        site_name       jisync12t \
        site_width      0.46 \
        rail_width      0.48 \
        rail_li_width   0.17 \
        pin_x0          0.23 \
        pin_dx          0.46 \
        pin_y0          0.17 \
        pin_dy          0.34 \
        y_well          1.935 \
        well_overhang   0.19 \
        ndiff_floor     0.235 \
        pdiff_ceiling   3.845 \
        gate_contact_y  1.87 \
        gate_length     0.15 \
        grid            0.005 \
        \
        least_nfet_01v8      0.36 \
        least_nfet_01v8_lvt  0.42 \
        least_pfet_01v8      0.42 \
        least_pfet_01v8_hvt  0.42 \
        \
        diff_width      0.15 \
        diff_space      0.27 \
        licon           0.17 \
        licon_space     0.17 \
        licon_gate      0.055 \
        diff_licon      0.04 \
        diff_licon_end  0.06 \
        poly_width      0.15 \
        poly_space      0.21 \
        poly_endcap     0.13 \
        diff_past_gate  0.25 \
        poly_diff_space 0.075 \
        pc_diff_space   0.19 \
        pc_pdiff_space  0.235 \
        npc_enclosure   0.1 \
        npc_space       0.27 \
        poly_licon      0.05 \
        poly_licon_end  0.08 \
        li_width        0.17 \
        li_space        0.17 \
        li_licon_end    0.08 \
        li_pad_end      0.085 \
        li_area         0.0561 \
        mcon            0.17 \
        met1_width      0.14 \
        met1_space      0.14 \
        met1_mcon       0.03 \
        met1_mcon_end   0.06 \
        nwell_ndiff     0.34 \
        nwell_pdiff     0.18 \
        nwell_tap       0.18 \
        tap_licon_end   0.12 \
        implant_diff    0.125 \
        implant_width   0.38 \
        hvtp_gate       0.18 \
        lvtn_gate       0.18 \
    ]

    # routing tracks at the kit's pitches: layer, x offset, x pitch, y offset, y pitch
    variable tracks {
        li1  0.23 0.46 0.17 0.34
        met1 0.17 0.34 0.17 0.34
        met2 0.23 0.46 0.23 0.46
        met3 0.34 0.68 0.34 0.68
        met4 0.46 0.92 0.46 0.92
        met5 1.70 3.40 1.70 3.40
    }

    # Magic layers of each device kind, and its model. Magic cannot paint its
    # standard-cell gate types, so cells paint the plain ones and mark
    # themselves with areaid.standardc by mask hint; read back from GDS, the
    # gates under that marker become the standard-cell types again.
    variable devices [dict create \
        nfet_01v8      {diff ndiff  contact ndiffc gate nfet    well p model sky130_fd_pr__nfet_01v8} \
        nfet_01v8_lvt  {diff ndiff  contact ndiffc gate nfetlvt well p model sky130_fd_pr__nfet_01v8_lvt} \
        pfet_01v8      {diff pdiff  contact pdiffc gate pfet    well n model sky130_fd_pr__pfet_01v8} \
        pfet_01v8_hvt  {diff pdiff  contact pdiffc gate pfethvt well n model sky130_fd_pr__pfet_01v8_hvt} \
    ]
}

proc jisync::rule {name} {
    variable rules
    if {![dict exists $rules $name]} {
        error "jisync: no rule named '$name'"
    }
    return [dict get $rules $name]
}

proc jisync::device {kind {field ""}} {
    variable devices
    if {![dict exists $devices $kind]} {
        error "jisync: unknown device kind '$kind' (known: [join [dict keys $devices] {, }])"
    }
    if {$field eq ""} {
        return [dict get $devices $kind]
    }
    return [dict get $devices $kind $field]
}

proc jisync::least_width {kind} {
    jisync::device $kind
    return [jisync::rule least_$kind]
}

# Round to the manufacturing grid. Work in grid steps so that a value a hair
# under a half step does not round up through float error.
proc jisync::snap {value} {
    set steps [expr {$value / [jisync::rule grid]}]
    set n [expr {entier(floor($steps + 0.5 + 1e-9))}]
    return [format %.3f [expr {$n * [jisync::rule grid]}]]
}

# x of a gate contact near a cell edge: its npc, which Magic grows round the
# cut, keeps half of npc_space from the edge
proc jisync::pc_edge_x {} {
    return [format %.3f [expr {[jisync::rule licon] / 2.0 + [jisync::rule npc_enclosure] + [jisync::rule npc_space] / 2.0}]]
}

# from a diffusion contact's centre to the centre of the gate beside it
proc jisync::gate_pitch {} {
    return [format %.3f [expr {[jisync::rule licon] / 2.0 + [jisync::rule licon_gate] + [jisync::rule gate_length] / 2.0}]]
}

# from a diffusion contact's centre to the end of its diffusion
proc jisync::diff_edge {} {
    return [format %.3f [expr {[jisync::rule licon] / 2.0 + [jisync::rule diff_licon]}]]
}

proc jisync::on_grid {value} {
    set steps [expr {$value / [jisync::rule grid]}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

proc jisync::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "jisync: PDK_ROOT is not set; point it at the folder that holds sky130A"
    }
    set tech [file join $::env(PDK_ROOT) sky130A]
    if {![file isdirectory $tech]} {
        error "jisync: PDK_ROOT=$::env(PDK_ROOT) holds no sky130A"
    }
    return $::env(PDK_ROOT)
}

# Tap distance from the latch-up rules of the kit's Magic technology file:
# the least of the LU.2 and LU.3 distances that its DRC messages state.
proc jisync::tap_spacing {{techfile ""}} {
    if {$techfile eq ""} {
        set techfile [file join [jisync::pdk_root] sky130A libs.tech magic sky130A.tech]
    }
    set text [join [jisync::read_lines $techfile "the technology file"] \n]
    set found {}
    foreach rule {LU.2 LU.3} {
        set pattern "<\\s*(\[0-9.\]+)\\s*um\\s*\\([string map {. \\.} $rule]\\)"
        if {![regexp $pattern $text -> distance]} {
            error "jisync: no $rule distance in $techfile"
        }
        lappend found $distance
    }
    return [tcl::mathfunc::min {*}$found]
}

# Distance for OpenROAD's tapcell: one site under the latch-up figure
proc jisync::tap_distance {{techfile ""}} {
    return [format %.2f [expr {[jisync::tap_spacing $techfile] - [jisync::rule site_width]}]]
}
