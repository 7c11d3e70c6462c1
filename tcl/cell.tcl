# cell registry, width vectors and drawing

namespace eval jisync {
    variable library {}
    variable current_ports {}
}

# Each cell lives in namespace jisync::cells::NAME with these variables:
#   ports     schematic port order
#   pins      signal pins and their directions
#   function  Liberty function of each output
#   widths    width name and device kind, in vector order
#   kit       the kit cell nearest in function, for the datasheet
#   loops     a register's loop nodes by latch, and kit_loops the kit cell's
# and the procedures topology (devices from a vector) and draw (paints it).
# A cell may add limits, which rejects a vector its drawing cannot hold.
proc jisync::define {name body} {
    variable library
    namespace eval ::jisync::cells::$name [list variable ports {} pins {} function {} widths {} sites 1 class core kit {} lvt_widths {} register {} loops {} kit_loops {}]
    namespace eval ::jisync::cells::$name $body
    if {$name ni $library} {
        lappend library $name
    }
}

proc jisync::full_name {name} {
    return jisync__$name
}

proc jisync::known {name} {
    variable library
    if {$name ni $library} {
        error "jisync: unknown cell '$name' (cells: [join $library {, }])"
    }
}

proc jisync::cell_info {name key} {
    jisync::known $name
    return [set ::jisync::cells::${name}::$key]
}

proc jisync::port_index {port} {
    variable current_ports
    set i [lsearch -exact $current_ports $port]
    if {$i < 0} {
        error "jisync: port $port is not in the schematic ports ($current_ports)"
    }
    return [expr {$i + 1}]
}

proc jisync::pin_x {n} {
    return [format %.3f [expr {[jisync::rule pin_x0] + $n * [jisync::rule pin_dx]}]]
}

proc jisync::pin_y {m} {
    return [format %.3f [expr {[jisync::rule pin_y0] + $m * [jisync::rule pin_dy]}]]
}

# The widths a vector names, as a dict: each a width of the cell, named
# once and a number. Widths it leaves out are for the caller to judge.
proc jisync::given_widths {name vector} {
    set kinds [jisync::cell_info $name widths]
    if {[catch {llength $vector} count]} {
        error "jisync: width vector for $name is not a Tcl list: $vector"
    }
    if {$count % 2} {
        error "jisync: width vector for $name has an odd number of entries: $vector"
    }
    set given [dict create]
    foreach {key value} $vector {
        if {![dict exists $kinds $key]} {
            error "jisync: width '$key' is not a width of $name (widths: [join [dict keys $kinds] {, }])"
        }
        if {[dict exists $given $key]} {
            error "jisync: width '$key' of $name is given twice"
        }
        if {![string is double -strict $value]} {
            error "jisync: width $key of $name is not a number: '$value'"
        }
        dict set given $key $value
    }
    return $given
}

# One width snapped to the grid and held to its device's least width
proc jisync::check_width {name key kind value} {
    if {$kind eq "choice"} {
        if {$value != 0 && $value != 1} {
            error "jisync: choice $key of $name must be 0 or 1, not $value"
        }
        return [expr {int($value)}]
    }
    set snapped [jisync::snap $value]
    set least [jisync::least_width $kind]
    if {$snapped < $least - 1e-9} {
        error "jisync: width $key of $name is $snapped um, under the least width $least um of $kind"
    }
    return $snapped
}

# lvt 1 draws each of the cell's lvt_widths as nfet_01v8_lvt, whose model
# has no bin under its least width, so those widths must reach it.
proc jisync::check_lvt {name checked} {
    if {![dict exists $checked lvt] || [dict get $checked lvt] != 1} {
        return
    }
    set least [jisync::least_width nfet_01v8_lvt]
    foreach key [jisync::cell_info $name lvt_widths] {
        if {[dict exists $checked $key] && [dict get $checked $key] < $least - 1e-9} {
            error "jisync: width $key of $name is [dict get $checked $key] um with lvt 1, under the least width $least um of nfet_01v8_lvt, which has no narrower model bin"
        }
    }
}

# Check a width vector against its cell: every width named once, each a
# number, snapped to the grid, at or above its device's least width (and
# nfet_01v8_lvt's for an lvt width with lvt 1), and within what the drawing
# can hold. Returns the snapped vector in the cell's own order.
proc jisync::check_vector {name vector} {
    jisync::known $name
    set given [jisync::given_widths $name $vector]
    set checked {}
    dict for {key kind} [jisync::cell_info $name widths] {
        if {![dict exists $given $key]} {
            error "jisync: width vector for $name is missing width '$key'"
        }
        dict set checked $key [jisync::check_width $name $key $kind [dict get $given $key]]
    }
    jisync::check_lvt $name $checked
    if {[info commands ::jisync::cells::${name}::limits] ne ""} {
        ::jisync::cells::${name}::limits $checked
    }
    return $checked
}

# A vector that names some of the widths takes the rest from the committed
# file. The widths it names are checked first, so that a bad one fails
# before the file is read, and the file is read only when a width is
# missing. Returns the whole vector in the cell's order and the widths taken.
proc jisync::complete_vector {name vector} {
    jisync::known $name
    set kinds [jisync::cell_info $name widths]
    set given {}
    dict for {key value} [jisync::given_widths $name $vector] {
        dict set given $key [jisync::check_width $name $key [dict get $kinds $key] $value]
    }
    jisync::check_lvt $name $given

    set whole {}
    set taken {}
    foreach key [dict keys $kinds] {
        if {[dict exists $given $key]} {
            dict set whole $key [dict get $given $key]
            continue
        }
        if {![info exists committed]} {
            set committed [jisync::widths $name]
        }
        dict set whole $key [dict get $committed $key]
        dict set taken $key [dict get $committed $key]
    }
    return [list $whole $taken]
}

proc jisync::widths_file {name} {
    return [file join widths $name.tcl]
}

# Committed vector of a cell: widths/NAME.tcl holds one Tcl dict after its comments.
proc jisync::widths {name} {
    jisync::known $name
    set path [file join $::jisync::root [jisync::widths_file $name]]
    if {![file exists $path]} {
        error "jisync: no committed widths for $name ($path)"
    }
    set lines [jisync::read_lines $path "the widths of $name"]
    set body {}
    foreach line $lines {
        if {[string match "#*" [string trim $line]]} continue
        append body $line " "
    }
    return [jisync::check_vector $name [string trim $body]]
}

# Every generator writes under build/; tests point this at a folder of their own.
proc jisync::build_dir {args} {
    if {![info exists ::jisync::build]} {
        set ::jisync::build [file join $::jisync::root build]
    }
    return [file join $::jisync::build {*}$args]
}

proc jisync::in_magic {} {
    return [expr {[info commands ::magic::tech] ne "" || [info commands ::magic::box] ne ""}]
}

# An empty cell to paint, also when this session drew it before
proc jisync::open_cell {full} {
    set ::jisync::paint::hints [dict create]
    if {[::magic::cellname list exists $full] ne "0"} {
        ::magic::load jisync_scratch -silent
        ::magic::cellname delete $full
    }
    ::magic::load $full -silent
}

# Write the open cell's GDS and, for a library cell, its LEF, and save its
# layout by name from the mag folder, which keeps the cell's own name inside
# the file.
proc jisync::save_cell {full gds_dir mag_dir} {
    file mkdir $gds_dir $mag_dir
    # Magic's GDS of a cell drawn after others in one session kept only the
    # first rectangle of a mask hint at random, so the hints are set again
    # after the first write and the GDS written once more.
    ::magic::select top cell
    ::magic::gds write [file join $gds_dir $full.gds]
    dict for {layer rects} $::jisync::paint::hints {
        jisync::paint::hint $layer $rects
    }
    ::magic::select top cell
    ::magic::gds write [file join $gds_dir $full.gds]

    foreach name $::jisync::library {
        if {[jisync::full_name $name] eq $full} {
            jisync::write_cell_lef $name [jisync::build_dir lef $full.lef]
        }
    }

    set here [pwd]
    cd $mag_dir
    set failed [catch {::magic::save $full} message]
    cd $here
    if {$failed} {
        error "jisync: saving $full failed: $message"
    }
}

# draw NAME -w VECTOR: paint the cell, write its GDS and its schematic.
# The vector names the widths it changes and the committed vector gives the
# rest. Nothing is written when the vector is rejected.
proc jisync::draw {name args} {
    jisync::known $name
    set vector ""
    set have_vector 0
    foreach {option value} $args {
        switch -- $option {
            -w { set vector $value; set have_vector 1 }
            default { error "jisync: draw takes -w VECTOR, not '$option'" }
        }
    }
    if {[llength $args] % 2} {
        error "jisync: draw $name: option without a value"
    }
    if {$have_vector} {
        lassign [jisync::complete_vector $name $vector] vector taken
        if {[dict size $taken]} {
            puts "jisync: $name takes $taken from [jisync::widths_file $name]"
        }
    } else {
        set vector [jisync::widths $name]
    }
    set vector [jisync::check_vector $name $vector]
    if {![jisync::in_magic]} {
        error "jisync: draw needs Magic (magic -dnull -noconsole, then source jisync.tcl)"
    }
    jisync::pdk_root

    set full [jisync::full_name $name]
    set ::jisync::current_ports [jisync::cell_info $name ports]
    jisync::open_cell $full
    ::jisync::cells::${name}::draw $vector

    jisync::save_cell $full [jisync::build_dir gds] [jisync::build_dir mag]
    jisync::write_schematic $name $vector [jisync::build_dir views cells $full.spice]
    return $vector
}
