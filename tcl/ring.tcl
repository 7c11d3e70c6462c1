# ngspice bench of a routed block's ring oscillator, beside one stage of it

namespace eval jisync {
    variable ring_cell jisync__inv_1
    variable ring_length 31
    variable ring_agreement {0.90 1.10}

    # write_sdc gives loads in the Liberty's capacitance unit, and our
    # Liberty views declare capacitive_load_unit (1.0, "pf").
    variable sdc_cap_unit 1e-12

    variable spef_units [dict create \
        C_UNIT {FF 1e-15 PF 1e-12 NF 1e-9 UF 1e-6} \
        R_UNIT {OHM 1 KOHM 1e3 MOHM 1e6} \
    ]
}

# SPEF reading

proc jisync::spef_number {path number text} {
    if {![string is double -strict $text]} {
        error "jisync: $path:$number: '$text' is not a number"
    }
    return $text
}

# A SPEF node as the deck names it: map index, instance or port, then pin or index
proc jisync::spef_node {names delimiter path number token} {
    if {[string index $token 0] ne "*"} {
        return [jisync::unescape $token]
    }
    set at [string first $delimiter $token]
    if {$at < 0} {
        set index [string range $token 1 end]
        set rest ""
    } else {
        set index [string range $token 1 [expr {$at - 1}]]
        set rest [string range $token [expr {$at + [string length $delimiter]}] end]
    }
    if {![dict exists $names $index]} {
        error "jisync: $path:$number: node $token: *$index is not in the name map"
    }
    set name [dict get $names $index]
    if {$rest eq ""} {
        return $name
    }
    return $name:$rest
}

proc jisync::unescape {name} {
    regsub -all {\\(.)} $name {\1} name
    return $name
}

# Read a SPEF: its units, and each D_NET by its full name with its
# connections, grounded caps, coupling caps and resistors, in farads and ohms.
proc jisync::read_spef {path} {
    variable spef_units
    set lines [jisync::read_lines $path "the SPEF"]
    set names [dict create]
    set units [dict create]
    set nets [dict create]
    set delimiter :
    set section header
    set net ""
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match //* $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]

        if {$net ne ""} {
            switch -- $key {
                *CONN - *CAP - *RES {
                    set section $key
                    continue
                }
                *END {
                    dict set nets $net [jisync::spef_close $path $net $record]
                    set net ""
                    set section top
                    continue
                }
                *D_NET {
                    error "jisync: $path:$number: *D_NET before the *END of net $net (opened at line [dict get $record line])"
                }
            }
            set ok 0
            switch -- $section {
                *CONN {
                    if {$key in {*P *I *N} && [llength $words] >= 2} {
                        set node [jisync::spef_node $names $delimiter $path $number [lindex $words 1]]
                        if {$key eq "*N"} {
                            dict lappend record nodes $node
                            set ok 1
                        } elseif {[lindex $words 2] in {I O B}} {
                            dict lappend record conn [list $node [string index $key 1] [lindex $words 2]]
                            dict lappend record nodes $node
                            set ok 1
                        }
                    }
                }
                *CAP {
                    if {![dict exists $units C_UNIT]} {
                        error "jisync: $path:$number: a cap before *C_UNIT"
                    }
                    set scale [dict get $units C_UNIT]
                    if {[llength $words] == 3} {
                        set node [jisync::spef_node $names $delimiter $path $number [lindex $words 1]]
                        set value [expr {[jisync::spef_number $path $number [lindex $words 2]] * $scale}]
                        dict lappend record ground [list $node $value $number]
                        dict lappend record nodes $node
                        set ok 1
                    } elseif {[llength $words] == 4} {
                        set a [jisync::spef_node $names $delimiter $path $number [lindex $words 1]]
                        set b [jisync::spef_node $names $delimiter $path $number [lindex $words 2]]
                        set value [expr {[jisync::spef_number $path $number [lindex $words 3]] * $scale}]
                        dict lappend record coupling [list $a $b $value $number]
                        set ok 1
                    }
                }
                *RES {
                    if {![dict exists $units R_UNIT]} {
                        error "jisync: $path:$number: a resistor before *R_UNIT"
                    }
                    if {[llength $words] == 4} {
                        set a [jisync::spef_node $names $delimiter $path $number [lindex $words 1]]
                        set b [jisync::spef_node $names $delimiter $path $number [lindex $words 2]]
                        set value [expr {[jisync::spef_number $path $number [lindex $words 3]] * [dict get $units R_UNIT]}]
                        dict lappend record res [list $a $b $value $number]
                        dict lappend record nodes $a $b
                        set ok 1
                    }
                }
            }
            if {!$ok} {
                error "jisync: $path:$number: cannot read '$line' in net $net"
            }
            continue
        }

        switch -exact -- $key {
            *D_NET {
                if {[llength $words] != 3} {
                    error "jisync: $path:$number: cannot read '$line'"
                }
                set net [jisync::spef_node $names $delimiter $path $number [lindex $words 1]]
                if {[dict exists $nets $net]} {
                    error "jisync: $path:$number: net $net has a second *D_NET"
                }
                jisync::spef_number $path $number [lindex $words 2]
                set record [dict create line $number conn {} nodes {} ground {} coupling {} res {}]
                set section none
            }
            *R_NET - *D_PNET - *R_PNET {
                error "jisync: $path:$number: $key nets are not read; extract with full RC networks"
            }
            *CONN - *CAP - *RES - *END - *P - *I {
                error "jisync: $path:$number: '$line' outside any *D_NET"
            }
            *C_UNIT - *R_UNIT {
                set unit [string toupper [lindex $words 2]]
                set kind [string range $key 1 end]
                if {[llength $words] != 3 || ![string is double -strict [lindex $words 1]]
                    || ![dict exists $spef_units $kind $unit]} {
                    error "jisync: $path:$number: cannot read the unit '$line'"
                }
                dict set units $kind [expr {[lindex $words 1] * [dict get $spef_units $kind $unit]}]
            }
            *DELIMITER {
                set delimiter [lindex $words 1]
            }
            *NAME_MAP {
                set section map
            }
            *PORTS - *POWER_NETS - *GROUND_NETS {
                set section [string range $key 1 end]
            }
            default {
                if {$section eq "map" && [regexp {^\*([0-9]+)$} $key -> index] && [llength $words] == 2} {
                    dict set names $index [jisync::unescape [lindex $words 1]]
                } elseif {$section in {PORTS POWER_NETS GROUND_NETS} && [string index $key 0] ne "*"} {
                    # ports and supplies need no more than the D_NETs give
                } elseif {$section eq "header" && [string index $key 0] eq "*"} {
                    # header keywords other than the units
                } else {
                    error "jisync: $path:$number: cannot read '$line'"
                }
            }
        }
    }
    if {$net ne ""} {
        error "jisync: $path:[dict get $record line]: net $net has no *END"
    }
    foreach kind {C_UNIT R_UNIT} {
        if {![dict exists $units $kind]} {
            error "jisync: $path has no *$kind"
        }
    }

    set owner [dict create]
    dict for {name record} $nets {
        foreach node [dict get $record nodes] {
            dict set owner $node $name
        }
    }
    return [dict create path $path c_unit [dict get $units C_UNIT] r_unit [dict get $units R_UNIT] \
                nets $nets owner $owner]
}

# Sort a net's coupling caps into {OWN OTHER VALUE LINE}, OWN being its own node.
proc jisync::spef_close {path net record} {
    set own [lsort -unique [dict get $record nodes]]
    set sorted {}
    foreach cap [dict get $record coupling] {
        lassign $cap a b value number
        if {$a in $own || [string match $net:* $a]} {
            lappend sorted [list $a $b $value $number]
        } elseif {$b in $own || [string match $net:* $b]} {
            lappend sorted [list $b $a $value $number]
        } else {
            error "jisync: $path:$number: coupling cap between $a and $b touches no node of net $net"
        }
        lappend own [lindex $sorted end 0]
    }
    dict set record coupling $sorted
    dict set record nodes [lsort -unique $own]
    return $record
}

proc jisync::spef_net {spef net} {
    if {![dict exists $spef nets $net]} {
        error "jisync: [dict get $spef path] has no *D_NET for net $net"
    }
    return [dict get $spef nets $net]
}

# Grounded and coupling caps of a net, in farads
proc jisync::spef_net_cap {spef net} {
    set record [jisync::spef_net $spef $net]
    set total 0.0
    foreach cap [dict get $record ground] {
        set total [expr {$total + [lindex $cap 1]}]
    }
    foreach cap [dict get $record coupling] {
        set total [expr {$total + [lindex $cap 2]}]
    }
    return $total
}

# The RC networks of some nets as SPICE lines. A coupling cap to a net among
# them joins the two nodes, once; one to any other net goes to ground.
proc jisync::spef_spice {spef deck_nets} {
    set lines {}
    set pairs [dict create]
    foreach net $deck_nets {
        set record [jisync::spef_net $spef $net]
        set count 0
        foreach r [dict get $record res] {
            lassign $r a b value
            # ngspice gives wrong currents round a 0 ohm resistor, so a zero becomes 1 milliohm.
            set value [expr {max($value, 1e-3)}]
            lappend lines [format "R%s_%d %s %s %.6g" $net [incr count] $a $b $value]
        }
        set count 0
        foreach c [dict get $record ground] {
            lassign $c node value
            if {$value > 0} {
                lappend lines [format "C%s_%d %s 0 %.6g" $net [incr count] $node $value]
            }
        }
        foreach c [dict get $record coupling] {
            lassign $c own other value
            set other_net ""
            if {[dict exists $spef owner $other]} {
                set other_net [dict get $spef owner $other]
            }
            if {$other_net eq $net || $other_net ni $deck_nets} {
                lappend lines [format "C%s_%d %s %s %.6g" $net [incr count] $own \
                                   [expr {$other_net eq $net ? $other : 0}] $value]
                continue
            }
            set key [lsort [list $own $other]]
            dict lappend pairs $key $net $value
        }
    }

    # Each coupling cap is written in both nets' D_NETs, so it is placed
    # once, and the two must agree.
    set count 0
    dict for {key listed} $pairs {
        set sums [dict create]
        foreach {net value} $listed {
            dict incr sums $net 0
            dict set sums $net [expr {[dict get $sums $net] + $value}]
        }
        set values [dict values $sums]
        if {[llength $values] == 2} {
            lassign $values x y
            if {abs($x - $y) > 1e-3 * max(abs($x), abs($y))} {
                error [format "jisync: %s: the coupling between %s is %.4g F in %s but %.4g F in %s" \
                           [dict get $spef path] [join $key { and }] $x [lindex [dict keys $sums] 0] \
                           $y [lindex [dict keys $sums] 1]]
            }
        }
        lassign $key a b
        lappend lines [format "Ccouple_%d %s %s %.6g" [incr count] $a $b [lindex $values 0]]
    }
    return $lines
}

# routed netlist and constraints

# Read a flat structural Verilog netlist: its module, output ports and
# instances, each {CELL {PIN NET ...}}
proc jisync::read_netlist {path} {
    set text [join [jisync::read_lines $path "the routed netlist"] \n]
    regsub -all {//[^\n]*} $text "" text
    regsub -all {/\*.*?\*/} $text "" text
    if {![regexp {(?:^|\s)module\s+(\S+?)\s*[(;]} $text -> module]} {
        error "jisync: $path holds no module"
    }
    if {![regexp {\sendmodule\s*$} $text]} {
        error "jisync: $path has no endmodule at its end"
    }
    set outputs {}
    set instances [dict create]
    foreach statement [lrange [split $text ";"] 0 end-1] {
        set statement [string trim $statement]
        switch -regexp -- $statement {
            {^module\s} - {^(input|inout|wire|supply0|supply1)\s} { }
            {^output\s} {
                regsub {^output\s+(wire\s+)?(\[[^\]]*\]\s*)?} $statement "" names
                foreach name [split $names ,] {
                    lappend outputs [jisync::unescape [string trim $name]]
                }
            }
            {^(\S+)\s+(\S+)\s*\((.*)\)$} {
                regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $statement -> cell name body
                set pins {}
                foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^()]*?)\s*\)} $body] {
                    lappend pins $pin [jisync::unescape $net]
                }
                dict set instances [jisync::unescape $name] [list $cell $pins]
            }
            default {
                error "jisync: $path: cannot read the statement '[string range $statement 0 60]'"
            }
        }
    }
    if {![dict size $instances]} {
        error "jisync: $path has no instances"
    }
    return [dict create path $path module $module outputs $outputs instances $instances]
}

# The ring inverters in order round the ring, starting from the first by
# name, each {INSTANCE INPUT_NET OUTPUT_NET}. An inverter outside the ring
# (the divider's, from its flop's Q to D) drops out because its input comes
# from no inverter.
proc jisync::find_ring {netlist} {
    variable ring_cell
    variable ring_length
    set path [dict get $netlist path]
    set stages {}
    dict for {name instance} [dict get $netlist instances] {
        lassign $instance cell pins
        if {$cell eq $ring_cell} {
            lappend stages $name
        }
    }
    set stages [lsort -dictionary $stages]
    if {[llength $stages] < $ring_length} {
        error "jisync: $path has [llength $stages] $ring_cell, so no ring of $ring_length"
    }
    set readers [dict create]
    set drivers [dict create]
    foreach name $stages {
        set pins [lindex [dict get $netlist instances $name] 1]
        foreach pin {A Y} {
            if {![dict exists $pins $pin] || [dict get $pins $pin] eq ""} {
                error "jisync: $name in $path has no net on $pin, so the ring is open"
            }
        }
        set input($name) [dict get $pins A]
        set output($name) [dict get $pins Y]
        dict lappend readers $input($name) $name
        dict lappend drivers $output($name) $name
    }

    # Drop, until none is left to drop, every inverter whose input no kept
    # inverter drives or whose output no kept inverter reads.
    set kept $stages
    while 1 {
        set next {}
        foreach name $kept {
            set fed 0
            set read 0
            if {[dict exists $drivers $input($name)]} {
                foreach other [dict get $drivers $input($name)] {
                    if {$other in $kept} {
                        set fed 1
                    }
                }
            }
            if {[dict exists $readers $output($name)]} {
                foreach other [dict get $readers $output($name)] {
                    if {$other in $kept} {
                        set read 1
                    }
                }
            }
            if {$fed && $read} {
                lappend next $name
            }
        }
        if {[llength $next] == [llength $kept]} {
            break
        }
        set kept $next
    }
    if {![llength $kept]} {
        error "jisync: the $ring_cell in $path close no ring"
    }

    set ring {}
    set name [lindex $kept 0]
    for {set k 0} {$k < $ring_length} {incr k} {
        if {[info exists seen($name)]} {
            error "jisync: the $ring_cell in $path close a ring of $k, not $ring_length"
        }
        set seen($name) 1
        lappend ring [list $name $input($name) $output($name)]
        set next [dict get $readers $output($name)]
        if {[llength $next] != 1} {
            error "jisync: net $output($name) from $name drives [llength $next] $ring_cell in $path, not one, so the inverters form no single ring"
        }
        set name [lindex $next 0]
    }
    if {$name ne [lindex $kept 0] || [llength $kept] != $ring_length} {
        error "jisync: the $ring_cell in $path do not close one ring of $ring_length"
    }
    return $ring
}

# Other instances with a pin on a ring net
proc jisync::ring_loads {netlist ring} {
    set ring_names [lsearch -all -inline -index 0 -subindices $ring *]
    set ring_nets [lsearch -all -inline -index 1 -subindices $ring *]
    set loads {}
    dict for {name instance} [dict get $netlist instances] {
        lassign $instance cell pins
        if {$name in $ring_names} continue
        foreach {pin net} $pins {
            if {$net in $ring_nets} {
                lappend loads $name
                break
            }
        }
    }
    return $loads
}

# The cells a ring's deck needs: the ring's own and its loads'
proc jisync::ring_cells {netlist ring} {
    variable ring_cell
    set cells [list $ring_cell]
    foreach name [jisync::ring_loads $netlist $ring] {
        set cell [lindex [dict get $netlist instances $name] 0]
        if {$cell ni $cells} {
            lappend cells $cell
        }
    }
    return $cells
}

# The set_load of an output port, in farads
proc jisync::sdc_load {path port} {
    variable sdc_cap_unit
    set scale $sdc_cap_unit
    set load ""
    set number 0
    foreach line [jisync::read_lines $path "the block's SDC"] {
        incr number
        set line [string trim $line]
        if {[regexp {^set_units\s.*-capacitance\s+\{?([0-9.eE+-]*)\s*([fpnu])F\}?} $line -> value prefix]} {
            if {$value eq ""} {
                set value 1
            }
            set scale [expr {$value * [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6} $prefix]}]
            continue
        }
        if {![string match set_load* $line]} continue
        if {![regexp {^set_load\s+((?:-\w+\s+)*)([0-9.eE+-]+)\s+\[(all_outputs|get_ports)\s*(.*)\]\s*$} $line -> options value command objects]} {
            error "jisync: $path:$number: cannot read '$line'"
        }
        if {[string match *-wire_load* $options]} continue
        set objects [string map {\{ "" \} ""} $objects]
        set hit [expr {$command eq "all_outputs"}]
        foreach pattern $objects {
            if {[string match $pattern $port]} {
                set hit 1
            }
        }
        if {$hit} {
            set load [expr {[jisync::spef_number $path $number $value] * $scale}]
        }
    }
    if {$load eq ""} {
        error "jisync: $path sets no load on output $port"
    }
    return $load
}

# Port order of a subcircuit in an extracted netlist
proc jisync::subckt_ports {path cell} {
    set lines [jisync::read_lines $path "the extracted netlist of $cell"]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            return [lrange $words 2 end]
        }
    }
    error "jisync: $path has no .subckt $cell"
}

# deck

# An X line for an instance: supplies on the rails, pins by name
proc jisync::spice_instance {name cell ports nodes} {
    set line "X$name"
    foreach port $ports {
        switch -- $port {
            VPWR - VPB { append line " vdd" }
            VGND - VNB { append line " 0" }
            default {
                if {![dict exists $nodes $port]} {
                    error "jisync: no node for port $port of $name ($cell)"
                }
                append line " [dict get $nodes $port]"
            }
        }
    }
    return "$line $cell"
}

# The SPEF node of an instance's pin on a net
proc jisync::pin_node {spef net instance pin} {
    set node $instance:$pin
    foreach entry [dict get [jisync::spef_net $spef $net] conn] {
        if {[lindex $entry 0] eq $node} {
            return $node
        }
    }
    error "jisync: net $net in [dict get $spef path] has no *I for $instance pin $pin"
}

proc jisync::port_node {spef net port} {
    foreach entry [dict get [jisync::spef_net $spef $net] conn] {
        lassign $entry node kind
        if {$kind eq "P" && $node eq $port} {
            return $node
        }
    }
    error "jisync: net $net in [dict get $spef path] has no *P for port $port"
}

# The rail that holds an input of a load off the ring: a register's clear
# at its inactive level, so that a flop clocked by the ring runs as it does
# in the block, and every other input at 0
proc jisync::held_node {cell pin} {
    if {![catch {jisync::cell_info $cell register} register] && [dict exists $register clear]
        && [string trim [dict get $register clear]] eq "!$pin"} {
        return vdd
    }
    return 0
}

# One corner's deck. INPUTS holds the paths netlist, spef, sdc, models and
# extracted (a folder of CELL.spice). Returns the deck's text, the ring's
# nets in order and the wire cap a stage of the second calculation carries.
proc jisync::ring_deck {block corner inputs} {
    variable ring_cell
    variable ring_length
    set c [jisync::corner $corner]
    set vdd [dict get $c vdd]
    set models [dict get $inputs models]
    if {![file readable $models]} {
        error "jisync: cannot read the models $models"
    }
    set netlist [jisync::read_netlist [dict get $inputs netlist]]
    set ring [jisync::find_ring $netlist]
    set spef [jisync::read_spef [dict get $inputs spef]]
    set ring_nets {}
    foreach stage $ring {
        lappend ring_nets [lindex $stage 1]
    }
    foreach net $ring_nets {
        jisync::spef_net $spef $net
    }

    # cells and their port orders
    set cells [dict create]
    set loads [jisync::ring_loads $netlist $ring]
    foreach cell [jisync::ring_cells $netlist $ring] {
        set ports [jisync::subckt_ports [file join [dict get $inputs extracted] $cell.spice] $cell]
        foreach port {VGND VNB VPB VPWR} {
            if {$port ni $ports} {
                error "jisync: the extracted $cell has no $port"
            }
        }
        dict set cells $cell $ports
    }

    set title "* $block ring at $corner, written by jisync::ring_frequency (tcl/ring.tcl)"
    set lines [list $title ".lib $models [dict get $c process]"]
    dict for {cell -} $cells {
        lappend lines ".include [file normalize [file join [dict get $inputs extracted] $cell.spice]]"
    }
    lappend lines ".temp [dict get $c temp]" "vdd vdd 0 $vdd" ""

    # ring stages
    lappend lines "* ring"
    set ports [dict get $cells $ring_cell]
    foreach stage $ring {
        lassign $stage name input output
        set nodes [dict create A [jisync::pin_node $spef $input $name A] Y [jisync::pin_node $spef $output $name Y]]
        lappend lines [jisync::spice_instance $name $ring_cell $ports $nodes]
    }

    # loads on the ring
    set deck_nets $ring_nets
    set port_loads {}
    if {[llength $loads]} {
        lappend lines "" "* loads on the ring"
    }
    foreach name $loads {
        lassign [dict get $netlist instances $name] cell pins
        set short [string map {jisync__ ""} $cell]
        if {[catch {jisync::cell_info $short pins} directions]} {
            error "jisync: $name is a $cell, whose pins jisync does not know"
        }
        set nodes [dict create]
        set held {}
        dict for {pin direction} $directions {
            set net ""
            if {[dict exists $pins $pin]} {
                set net [dict get $pins $pin]
            }
            if {$direction eq "output"} {
                if {$net eq ""} {
                    dict set nodes $pin $name:$pin
                    continue
                }
                dict set nodes $pin [jisync::pin_node $spef $net $name $pin]
                if {$net ni $deck_nets} {
                    lappend deck_nets $net
                }
                if {$net in [dict get $netlist outputs]} {
                    dict set port_loads $net [jisync::sdc_load [dict get $inputs sdc] $net]
                }
            } elseif {$net in $ring_nets} {
                dict set nodes $pin [jisync::pin_node $spef $net $name $pin]
            } else {
                dict set nodes $pin [jisync::held_node $short $pin]
                lappend held "$pin at [dict get $nodes $pin]"
            }
        }
        if {[llength $held]} {
            lappend lines "* $name holds [join $held {, }]"
        }
        lappend lines [jisync::spice_instance $name $cell [dict get $cells $cell] $nodes]
    }

    lappend lines "" "* routed wires" {*}[jisync::spef_spice $spef $deck_nets]
    if {[dict size $port_loads]} {
        lappend lines "" "* output port loads from the SDC"
        dict for {port load} $port_loads {
            set node [jisync::port_node $spef $port $port]
            lappend lines [format "Cload_%s %s 0 %.6g" $port $node $load]
        }
    }

    # second calculation
    set wire 0.0
    foreach net $ring_nets {
        set wire [expr {$wire + [jisync::spef_net_cap $spef $net]}]
    }
    set wire [expr {$wire / $ring_length}]
    lappend lines "" "* one stage, loaded as a ring stage and driven through two more" \
        "vstage stage:in 0 pulse(0 $vdd 0.2n 20p 20p 2n 4n)"
    set previous stage:in
    foreach name {stage_drive1 stage_drive2 stage stage_next} node {stage:a stage:b stage:y stage:z} {
        lappend lines [jisync::spice_instance $name $ring_cell $ports [dict create A $previous Y $node]] \
            [format "C%s %s 0 %.6g" $name $node $wire]
        set previous $node
    }

    # Alternate 0 and VDD round the ring, which being odd starts with one edge.
    lappend lines "" "* start"
    set k 0
    foreach net $ring_nets {
        set value [expr {$k % 2 ? $vdd : 0}]
        foreach node [dict get [jisync::spef_net $spef $net] nodes] {
            lappend lines ".ic v($node)=$value"
        }
        incr k
    }

    # The ring is timed over three periods from its second rising edge, by
    # which it has settled. Autostop ends the run once every measure is
    # taken, so tstop only bounds a ring some 20 times slower than at ss.
    # The 2 ps step cap puts the period within 0.01 % of a 1 ps run's.
    set half [expr {$vdd / 2.0}]
    set probe [jisync::pin_node $spef [lindex $ring_nets 0] [lindex $ring 0 0] A]
    lappend lines "" "* run and measure" \
        ".options autostop" \
        ".tran 1p 400n 0 2p" \
        ".meas tran ring_periods trig v($probe) val=$half rise=2 targ v($probe) val=$half rise=5" \
        ".meas tran stage_fall trig v(stage:b) val=$half rise=1 targ v(stage:y) val=$half fall=1" \
        ".meas tran stage_rise trig v(stage:b) val=$half fall=1 targ v(stage:y) val=$half rise=1" \
        ".control" "set num_threads=1" "run" "quit" ".endc" ".end" ""
    return [dict create text [join $lines \n] ring_nets $ring_nets wire $wire periods 3]
}

# results

# The value of each measure in an ngspice log; a measure that failed or
# is missing fails.
proc jisync::ngspice_measures {text names} {
    set values [dict create]
    foreach name $names {
        set name [string tolower $name]
        if {[regexp -line "^\\s*(?:Error:\\s*measure\\s+$name\\M|\\.meas\\S*\\s+\\S+\\s+$name\\s.*failed)" $text]} {
            error "jisync: ngspice measure $name failed"
        }
        if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $text -> value]} {
            error "jisync: ngspice printed no measure $name"
        }
        if {![string is double -strict $value] || $value <= 0} {
            error "jisync: ngspice measure $name is '$value', not a positive time"
        }
        dict set values $name $value
    }
    return $values
}

# f_stage in MHz from t_stage in s
proc jisync::stage_frequency {t_stage} {
    variable ring_length
    return [expr {1e-6 / (2.0 * $ring_length * $t_stage)}]
}

proc jisync::ring_agrees {corner ratio} {
    variable ring_agreement
    lassign $ring_agreement low high
    if {$ratio < $low || $ratio > $high} {
        error "jisync: at $corner f_ring / f_stage is [format %.3f $ratio], outside $low to $high"
    }
    return $ratio
}

# Figures of one corner from ngspice's log
proc jisync::ring_figures {text periods} {
    set m [jisync::ngspice_measures $text {ring_periods stage_fall stage_rise}]
    set t_stage [expr {([dict get $m stage_fall] + [dict get $m stage_rise]) / 2.0}]
    set f_ring [expr {1e-6 * $periods / [dict get $m ring_periods]}]
    set f_stage [jisync::stage_frequency $t_stage]
    return [dict create f_ring_MHz $f_ring t_stage_ps [expr {$t_stage * 1e12}] \
                f_stage_MHz $f_stage ratio [expr {$f_ring / $f_stage}]]
}

# The kit's combined models, which every deck loads by corner
proc jisync::spice_models {} {
    return [file join [jisync::pdk_root] sky130A libs.tech combined sky130.lib.spice]
}

# Run a deck in ngspice's batch mode with one thread, in the deck's folder,
# where ngspice writes the models' bsim4v5.out, and keep its log there as
# ngspice.log. WHAT says which run failed.
proc jisync::run_ngspice {path what} {
    set folder [file dirname $path]
    set log [file join $folder ngspice.log]
    set here [pwd]
    cd $folder
    set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b [file tail $path] 2>@1} output]
    cd $here
    jisync::write_file $log $output
    if {$status} {
        error "jisync: ngspice failed $what; see $log"
    }
    return $output
}

# signoff extract writes CELL.spice for each cell into build/extracted,
# and its own files into FOLDER.
proc jisync::signoff_extract {cells folder} {
    set to [jisync::build_dir extracted]
    set here [pwd]
    cd $::jisync::root
    set status [catch {exec signoff extract [file join signoff jisync.toml] {*}$cells --to $to --out $folder 2>@1} output]
    cd $here
    if {$status} {
        error "jisync: signoff extract failed:\n$output"
    }
    foreach cell $cells {
        if {![file readable [file join $to $cell.spice]]} {
            error "jisync: signoff extract wrote no [file join $to $cell.spice]"
        }
    }
    return $to
}

proc jisync::extract_cells {block cells} {
    return [jisync::signoff_extract $cells [jisync::build_dir ring $block extract]]
}

proc jisync::ring_table {figures} {
    set lines [list [format "%-14s %10s %10s %11s %7s" corner "f_ring MHz" "t_stage ps" "f_stage MHz" ratio]]
    dict for {corner f} $figures {
        lappend lines [format "%-14s %10.1f %10.2f %11.1f %7.3f" $corner [dict get $f f_ring_MHz] \
                           [dict get $f t_stage_ps] [dict get $f f_stage_MHz] [dict get $f ratio]]
    }
    return [join $lines \n]
}

# ring_frequency BLOCK ?-corners LIST?: simulate the routed ring and one
# stage of it at each corner, write build/ring/BLOCK/ring.tsv, and return
# the figures by corner.
proc jisync::ring_frequency {block args} {
    set corners {tt_025C_1v80 ss_125C_1v60}
    if {[llength $args] % 2} {
        error "jisync: ring_frequency $block: [lindex $args end] needs a value"
    }
    foreach {option value} $args {
        switch -- $option {
            -corners { set corners $value }
            default { error "jisync: ring_frequency takes -corners, not '$option'" }
        }
    }
    foreach corner $corners {
        jisync::corner $corner
    }

    set routed [jisync::build_dir block $block]
    set inputs [dict create netlist [file join $routed 6_final.v] spef [file join $routed 6_final.spef] \
                    sdc [file join $routed 6_final.sdc] models [jisync::spice_models]]
    set netlist [jisync::read_netlist [dict get $inputs netlist]]
    set cells [jisync::ring_cells $netlist [jisync::find_ring $netlist]]
    dict set inputs extracted [jisync::extract_cells $block $cells]

    set figures [dict create]
    set out [jisync::build_dir ring $block]
    file delete [file join $out ring.tsv]
    foreach corner $corners {
        set deck [jisync::ring_deck $block $corner $inputs]
        set path [jisync::write_file [file join $out $corner ring.spice] [dict get $deck text]]
        set log [jisync::run_ngspice $path "at $corner"]
        dict set figures $corner [jisync::ring_figures $log [dict get $deck periods]]
    }
    puts [jisync::ring_table $figures]
    dict for {corner f} $figures {
        jisync::ring_agrees $corner [dict get $f ratio]
    }

    set lines [list "# written by jisync::ring_frequency (tcl/ring.tcl) from [dict get $inputs spef]" \
                   [join {corner f_ring_MHz t_stage_ps f_stage_MHz ratio} \t]]
    dict for {corner f} $figures {
        lappend lines [format "%s\t%.2f\t%.3f\t%.2f\t%.4f" $corner [dict get $f f_ring_MHz] \
                           [dict get $f t_stage_ps] [dict get $f f_stage_MHz] [dict get $f ratio]]
    }
    jisync::write_file [file join $out ring.tsv] [join $lines \n]\n
    return $figures
}
