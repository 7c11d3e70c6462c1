# ringcount's counter sampled in time: what COUNT reads, and which alias rule catches a misread k

namespace eval alias {}

# Level of divider bit k at clk edge n. The divider is one binary counter,
# so its bits are locked in phase: m counts half cycles of bit 0, and
# start sets where the count stands at the first clk edge.
proc alias::level {rate0 k n start} {
    set m [expr {2.0 * $rate0 * $n + $start}]
    return [expr {int(floor($m / (1 << $k))) % 2}]
}

# Rising edges of bit k that the clk domain sees over gate periods
proc alias::count {rate0 k gate {start 0.5}} {
    set edges 0
    set last [alias::level $rate0 $k 0 $start]
    for {set n 1} {$n <= $gate} {incr n} {
        set now [alias::level $rate0 $k $n $start]
        if {$now && !$last} {
            incr edges
        }
        set last $now
    }
    return $edges
}

# cycles of bit 0 in one clk period, bit 0 being the ring divided by 16
proc alias::rate0 {f_ring f_clk} {
    return [expr {$f_ring / 16.0 / $f_clk}]
}

proc alias::rate {rate0 k} {
    return [expr {$rate0 / (1 << $k)}]
}

# the plan's rule: COUNT against twice the next bit's count, within two
proc alias::plan_flag {rate0 gate k {start 0.5}} {
    set here [alias::count $rate0 $k $gate $start]
    set next [alias::count $rate0 [expr {$k + 1}] $gate $start]
    return [expr {abs($here - 2 * $next) > 2}]
}

# The fixed-tap rule: bit 8, which cannot alias below 2 GHz at 1.024 MHz,
# scaled to bit k against half the window. The tap's count is one short of
# its true rate at worst, so one more count is added before scaling; a set
# flag then means that k is not proven safe for this window.
proc alias::tap_flag {rate0 gate k {start 0.5} {tap 8}} {
    set fixed [alias::count $rate0 $tap $gate $start]
    return [expr {($fixed + 1) * pow(2, $tap - $k) > $gate / 2.0}]
}

# fixed starting points of the counter, spread over one cycle of bit 8
proc alias::starts {count} {
    set out {}
    for {set i 0} {$i < $count} {incr i} {
        lappend out [expr {(($i + 0.5) / $count) * 512.0}]
    }
    return $out
}

proc alias::table {f_ring f_clk gate} {
    set rate0 [alias::rate0 $f_ring $f_clk]
    set rows {}
    for {set k 0} {$k <= 9} {incr k} {
        set rate [alias::rate $rate0 $k]
        set count [alias::count $rate0 $k $gate]
        set read [expr {$count * 16.0 * (1 << $k) * $f_clk / $gate}]
        lappend rows [list $k [format %.3f $rate] $count [format %.1f [expr {$read / 1e6}]] \
                          [expr {$rate > 0.5}] [alias::plan_flag $rate0 $gate $k] [alias::tap_flag $rate0 $gate $k]]
    }
    return $rows
}

# Over rates of bit k from low to high and every starting point: settings
# that alias with the flag clear, and settings safe by at least margin
# that the flag still sets.
proc alias::sweep {k gate rates starts {margin 0}} {
    set missed 0
    set false 0
    set total 0
    foreach rate $rates {
        set rate0 [expr {$rate * (1 << $k)}]
        foreach start $starts {
            incr total
            set flag [alias::tap_flag $rate0 $gate $k $start]
            if {$rate > 0.5 && !$flag} { incr missed }
            if {$rate < 0.5 - $margin && $flag} { incr false }
        }
    }
    return [list $missed $false $total]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set f_clk 1.024e6
    set gate 1024
    foreach f_ring {400e6 600e6} {
        puts "f_ring = [expr {$f_ring / 1e6}] MHz, f_clk = 1.024 MHz, GATE = $gate"
        puts "| k | cycles of bit k a clk | COUNT | read (MHz) | aliased | plan's flag | fixed-tap flag |"
        puts "|---|---|---|---|---|---|---|"
        foreach row [alias::table $f_ring $f_clk $gate] {
            puts "| [join $row { | }] |"
        }
        puts ""
    }
    set rates {}
    for {set r 0.30} {$r <= 0.801} {set r [expr {$r + 0.01}]} {
        lappend rates [format %.2f $r]
    }
    puts "Rates of bit k from 0.30 to 0.80 cycles a clk, 32 starting points each:"
    puts "| GATE | k | aliased with the flag clear | safe by 0.1 or more with the flag set | settings |"
    puts "|---|---|---|---|---|"
    foreach g {24 64 1024} {
        foreach k {0 2 4 6 7} {
            lassign [alias::sweep $k $g $rates [alias::starts 32] 0.1] missed false total
            puts "| $g | $k | $missed | $false | $total |"
        }
    }
}
