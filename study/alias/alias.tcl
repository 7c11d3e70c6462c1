# ringcount's counter sampled in time: what COUNT reads, and which alias rule catches a misread k

namespace eval alias {}

# Rising edges that the clk domain sees on a square wave of f cycles per clk
# period, over gate periods, sampling once a period from phase (in cycles).
proc alias::count {f gate {phase 0.25}} {
    set edges 0
    set last [alias::level $f 0 $phase]
    for {set n 1} {$n <= $gate} {incr n} {
        set now [alias::level $f $n $phase]
        if {$now && !$last} {
            incr edges
        }
        set last $now
    }
    return $edges
}

proc alias::level {f n phase} {
    set cycles [expr {$f * $n + $phase}]
    return [expr {($cycles - floor($cycles)) < 0.5}]
}

# cycles of divider bit k in one clk period
proc alias::rate {f_ring f_clk k} {
    return [expr {$f_ring / (16.0 * (1 << $k)) / $f_clk}]
}

# the plan's rule: count against twice the next bit's count, within two
proc alias::plan_flag {f_ring f_clk gate k} {
    set here [alias::count [alias::rate $f_ring $f_clk $k] $gate]
    set next [alias::count [alias::rate $f_ring $f_clk [expr {$k + 1}]] $gate]
    return [expr {abs($here - 2 * $next) > 2}]
}

# the fixed-tap rule: bit 8, which cannot alias below 2 GHz at 1.024 MHz,
# scaled to bit k, against half the window
proc alias::tap_flag {f_ring f_clk gate k {tap 8}} {
    set fixed [alias::count [alias::rate $f_ring $f_clk $tap] $gate]
    return [expr {$fixed * pow(2, $tap - $k) > $gate / 2.0}]
}

proc alias::table {f_ring f_clk gate} {
    set rows {}
    for {set k 0} {$k <= 9} {incr k} {
        set rate [alias::rate $f_ring $f_clk $k]
        set count [alias::count $rate $gate]
        set read [expr {$count * 16.0 * (1 << $k) * $f_clk / $gate}]
        set aliased [expr {$rate > 0.5}]
        lappend rows [list $k [format %.3f $rate] $count [format %.1f [expr {$read / 1e6}]] \
                          $aliased [alias::plan_flag $f_ring $f_clk $gate $k] [alias::tap_flag $f_ring $f_clk $gate $k]]
    }
    return $rows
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
}
