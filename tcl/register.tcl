# The stages and pins of a cell's register, as its definition gives them

# The stages of a register, first to last: the last holds IQ, the state
# that the Liberty and the output's function name, and the ones before it
# are named q1, q2 and so on after the nets of the schematic.
proc jisync::register_stages {name} {
    set register [jisync::cell_info $name register]
    if {![dict size $register]} {
        return {}
    }
    foreach key {clocked_on next_state clear stages} {
        if {![dict exists $register $key]} {
            error "jisync: the register of $name has no $key"
        }
    }
    set count [dict get $register stages]
    if {![string is integer -strict $count] || $count < 1} {
        error "jisync: the register of $name has '$count' stages, not a whole number from 1"
    }
    set stages {}
    for {set k 1} {$k < $count} {incr k} {
        lappend stages q$k
    }
    lappend stages IQ
    return $stages
}

# A register's clock, data and clear as {PIN ACTIVE}, ACTIVE being the
# level or edge that acts: H or L for a level, R or F for an edge.
proc jisync::register_pins {name} {
    set register [jisync::cell_info $name register]
    set pins [jisync::cell_info $name pins]
    set out {}
    foreach key {clocked_on next_state clear} active {R H H} inverse {F L L} {
        set expression [string trim [dict get $register $key]]
        if {[regexp {^!\s*(\w+)$} $expression -> pin]} {
            set active $inverse
        } elseif {![regexp {^\w+$} $expression pin]} {
            error "jisync: $key '$expression' of $name is not a pin or an inverted pin"
        }
        if {![dict exists $pins $pin] || [dict get $pins $pin] ne "input"} {
            error "jisync: $key '$expression' of $name names no input of the cell"
        }
        if {$key eq "next_state" && $active ne "H"} {
            error "jisync: next_state '$expression' of $name must name an input uninverted"
        }
        dict set out $key [list $pin $active]
    }
    return $out
}
