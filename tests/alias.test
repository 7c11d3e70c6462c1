# the alias study of ringcount's counter (study/alias/alias.tcl)

source [file join $::jisync_root study alias alias.tcl]

# by hand: 400 MHz / 16 / 128 / 1.024 MHz = 0.1907 cycles a clk, 195.3 edges in 1024 clks
test alias-count-k7 {COUNT at k = 7 is the hand figure} -body {
    alias::count [alias::rate0 400e6 1.024e6] 7 1024
} -result 195

# by hand: 1.526 cycles a clk folds to 0.474, 485.4 edges in 1024 clks
test alias-count-k4 {COUNT at k = 4 folds as the review's case says, within one edge} -body {
    set count [alias::count [alias::rate0 400e6 1.024e6] 4 1024]
    expr {abs($count - 485.4) <= 1}
} -result 1

test alias-plan-misses-k4 {the plan's rule leaves the flag clear at k = 4} -body {
    alias::plan_flag [alias::rate0 400e6 1.024e6] 1024 4
} -result 0

# Bit 0 at 0.013 cycles a clk is seen at every edge of the clk, so each of
# its falls shows; bit 1 must toggle at each of those falls and nowhere else.
test alias-locked {bit 1 toggles exactly where bit 0 falls, as in a binary counter} -body {
    set rate0 0.013
    set stray 0
    set falls 0
    set moves 0
    for {set n 1} {$n < 4000} {incr n} {
        set fell [expr {[alias::level $rate0 0 [expr {$n - 1}] 0.5] && ![alias::level $rate0 0 $n 0.5]}]
        set moved [expr {[alias::level $rate0 1 [expr {$n - 1}] 0.5] != [alias::level $rate0 1 $n 0.5]}]
        incr falls $fell
        incr moves $moved
        if {$moved && !$fell} { incr stray }
    }
    list $stray [expr {$moves == $falls}] [expr {$falls > 40}]
} -result {0 1 1}

# just past the limit: bit k at 0.51 to 0.8 cycles a clk, every k, three windows, 32 starts
test alias-tap-past {the fixed tap flags every aliased setting, at every k and window} -body {
    set missed 0
    foreach gate {24 64 1024} {
        for {set k 0} {$k <= 7} {incr k} {
            incr missed [lindex [alias::sweep $k $gate {0.51 0.6 0.8} [alias::starts 32]] 0]
        }
    }
    set missed
} -result 0

test alias-tap-safe {at GATE = 1024 and k = 7, a bit at 0.3 cycles a clk is never flagged} -body {
    lindex [alias::sweep 7 1024 {0.30 0.35} [alias::starts 32] 0.1] 1
} -result 0

test alias-tap-every-k {at 400 and 600 MHz the fixed tap flags exactly the aliased settings} -body {
    set wrong 0
    foreach f {400e6 600e6} {
        foreach row [alias::table $f 1.024e6 1024] {
            lassign $row k rate count read aliased plan tap
            if {$tap != $aliased} { incr wrong }
        }
    }
    set wrong
} -result 0
