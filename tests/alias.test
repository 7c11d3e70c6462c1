# the alias study of ringcount's counter (study/alias/alias.tcl)

source [file join $::jisync_root study alias alias.tcl]

# by hand: 400 MHz / (16 x 128) / 1.024 MHz = 0.1907 cycles a clk, 195.3 edges in 1024 clks
test alias-count-k7 {COUNT at k = 7 is the hand figure} -body {
    alias::count [alias::rate 400e6 1.024e6 7] 1024
} -result 195

# by hand: 1.526 cycles a clk folds to 0.474, 485.4 edges in 1024 clks
test alias-count-k4 {COUNT at k = 4 folds as the review's case says} -body {
    alias::count [alias::rate 400e6 1.024e6 4] 1024
} -result 485

test alias-plan-misses-k4 {the plan's rule leaves the flag clear at k = 4} -body {
    alias::plan_flag 400e6 1.024e6 1024 4
} -result 0

# bit 5 at 0.51 and 0.49 cycles a clk, each side of the sampling limit
test alias-tap-past {the fixed tap flags bit 5 just past half a cycle a clk} -body {
    alias::tap_flag [expr {0.51 * 16 * 32 * 1.024e6}] 1.024e6 1024 5
} -result 1

test alias-tap-under {the fixed tap leaves bit 5 clear just under half a cycle a clk} -body {
    alias::tap_flag [expr {0.49 * 16 * 32 * 1.024e6}] 1.024e6 1024 5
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
