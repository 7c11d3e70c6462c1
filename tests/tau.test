# the tau benches: the tail's fit, tau_ss, the reuse key and the measured flops

# A synthetic tail: the latch resolves at T0 - TAU ln |u| ps, where u is
# the data edge's true offset from the balance, and the bisection's balance
# is SHIFT ps off the true one. The late side resolves SPLIT ps later. With
# SWAP the sides' labels are exchanged.
proc synthetic_tail {tau t0 shift {offsets {}} {split 0.0} {swap 0}} {
    if {![llength $offsets]} {
        set offsets [jisync::tau_offsets]
    }
    set points {}
    foreach offset $offsets {
        foreach side {1 -1} {
            set u [expr {$side * $offset + $shift}]
            set verdict [expr {$u > 0 ? 1.8 : -1.8}]
            set time [expr {$t0 - $tau * log(abs($u)) + ($u > 0 ? 0.0 : $split)}]
            set label [expr {$swap ? -$side : $side}]
            lappend points [dict create offset $offset side $label time $time verdict $verdict captured 1]
        }
    }
    return $points
}

proc near {value target share} {
    return [expr {abs($value / $target - 1) <= $share}]
}

test tau-fit-exact "a tail with its balance found exactly gives its tau" -body {
    near [dict get [jisync::tau_fit [synthetic_tail 80.0 300.0 0.0]] tau] 80.0 1e-9
} -result 1

test tau-fit-shift-late "a balance 3 fs late of the true one still gives tau within 2%" -body {
    set fit [jisync::tau_fit [synthetic_tail 80.0 300.0 0.003 {} 48.0]]
    list [near [dict get $fit tau] 80.0 0.02] [expr {[dict get $fit points] >= 6}]
} -result {1 1}

test tau-fit-shift-early "a balance 3 fs early of the true one still gives tau within 2%" -body {
    set fit [jisync::tau_fit [synthetic_tail 80.0 300.0 -0.003 {} 48.0]]
    list [near [dict get $fit tau] 80.0 0.02] [expr {[dict get $fit points] >= 6}]
} -result {1 1}

test tau-fit-floor "points within ten times the floor's offset are left out of the window" -body {
    # the floor lies at the first offset whose sides resolve alike
    set fit [jisync::tau_fit [synthetic_tail 80.0 300.0 0.003]]
    set floor 0.00177828
    expr {[lindex [dict get $fit window] 1] >= 10 * $floor * (1 - 1e-9)}
} -result 1

test tau-fit-six "six usable points fit" -body {
    dict get [jisync::tau_fit [synthetic_tail 50.0 200.0 0.0 {1.0 0.562341 0.316228 0.177828 0.1 0.0562341}]] points
} -result 6

test tau-fit-five "five usable points fail with a message" -body {
    jisync::tau_fit [synthetic_tail 50.0 200.0 0.0 {1.0 0.562341 0.316228 0.177828 0.1}]
} -returnCodes error -result "jisync: the tail holds 5 usable points, and the fit needs 6"

test tau-fit-swapped "a tail whose sides are swapped is caught" -body {
    jisync::tau_fit [synthetic_tail 80.0 300.0 0.0 {} 0.0 1]
} -returnCodes error -match glob -result "*sides are swapped*"

# A knee: the first point lies off the line so that its half-decade slope
# to the third point differs from tau by SHARE.
proc knee_tail {share} {
    set offsets {3.16228 1.77828 1.0 0.562341 0.316228 0.177828 0.1 0.0562341}
    set points [synthetic_tail 80.0 300.0 0.0 $offsets]
    set top [expr {300.0 - 80.0 * (1 + $share) * log(3.16228)}]
    set out {}
    foreach point $points {
        if {[dict get $point offset] == 3.16228} {
            dict set point time $top
        }
        lappend out $point
    }
    return $out
}

test tau-fit-knee-inside "a half-decade slope 4.5% off the median stays in the window" -body {
    dict get [jisync::tau_fit [knee_tail 0.045]] points
} -result 8

test tau-fit-knee-outside "a half-decade slope 5.5% off the median is left out as the knee" -body {
    dict get [jisync::tau_fit [knee_tail 0.055]] points
} -result 7

test tau-fit-knee-below "a slope 5.5% under the median is left out too" -body {
    dict get [jisync::tau_fit [knee_tail -0.055]] points
} -result 7

test tau-fit-one-side "an offset with one side only fails" -body {
    jisync::tau_fit [lrange [synthetic_tail 80.0 300.0 0.0] 1 end]
} -returnCodes error -match glob -result "*one side only*"

test tau-fit-garbled "a point with no number fails" -body {
    set points [synthetic_tail 80.0 300.0 0.0]
    lset points 3 [dict replace [lindex $points 3] time nan]
    jisync::tau_fit $points
} -returnCodes error -match glob -result "*no number for time*"

test tau-fit-unresolved "a run that never resolved counts as the floor" -body {
    set points [synthetic_tail 80.0 300.0 0.0]
    set k [expr {[llength $points] - 4}]
    lset points $k [dict replace [lindex $points $k] time -1]
    set fit [jisync::tau_fit $points]
    list [near [dict get $fit tau] 80.0 1e-9] [expr {[lindex [dict get $fit window] 1] > 0.001}]
} -result {1 1}

# tau_ss by hand: a symmetric pair of transconductance gm, output
# conductance go and node capacitance C grows at (gm - go) / C.
test tau-ss-hand "the two-node loop's tau against C / (gm - go) by hand" -body {
    set g [dict create 11 2e-6 12 5e-5 21 5e-5 22 2e-6]
    set c [dict create 11 4e-15 12 0 21 0 22 4e-15]
    near [jisync::two_node_tau $g $c] [expr {1e12 * 4e-15 / (5e-5 - 2e-6)}] 1e-9
} -result 1

test tau-ss-unequal "an unequal pair, in both orders, gives one tau" -body {
    set g [dict create 11 1e-6 12 6e-5 21 1.3e-4 22 7e-6]
    set c [dict create 11 4.5e-15 12 -1e-15 21 -1e-15 22 6e-15]
    set h [dict create 11 7e-6 12 1.3e-4 21 6e-5 22 1e-6]
    set d [dict create 11 6e-15 12 -1e-15 21 -1e-15 22 4.5e-15]
    near [jisync::two_node_tau $g $c] [jisync::two_node_tau $h $d] 1e-12
} -result 1

test tau-ss-stable "a pair that does not regenerate fails" -body {
    jisync::two_node_tau [dict create 11 6e-5 12 1e-5 21 1e-5 22 6e-5] [dict create 11 4e-15 12 0 21 0 22 4e-15]
} -returnCodes error -match glob -result "*does not regenerate*"

# reuse of a measured tau

test tau-key-same "the key reads the subckt alone, not the lines round it" -body {
    set body "* a\n.subckt cellx A Y\nX0 Y A 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nC1 Y 0 1f\n.ends cellx\n"
    set one [write_case key_one.spice $body]
    set two [write_case key_two.spice "* The cells of bench meta\n$body"]
    expr {[jisync::tau_key $one cellx tt_025C_1v80] eq [jisync::tau_key $two cellx tt_025C_1v80]}
} -result 1

test tau-key-changed "a changed capacitor, or another corner, changes the key" -body {
    set one [write_case key_a.spice ".subckt cellx A Y\nC1 Y 0 1f\n.ends\n"]
    set two [write_case key_b.spice ".subckt cellx A Y\nC1 Y 0 1.1f\n.ends\n"]
    list [expr {[jisync::tau_key $one cellx tt_025C_1v80] eq [jisync::tau_key $two cellx tt_025C_1v80]}] \
        [expr {[jisync::tau_key $one cellx tt_025C_1v80] eq [jisync::tau_key $one cellx ss_125C_1v60]}]
} -result {0 0}

test tau-key-missing "a netlist without the subckt fails" -body {
    jisync::tau_key [write_case key_c.spice ".subckt other A\n.ends\n"] cellx tt_025C_1v80
} -returnCodes error -match glob -result "*holds no whole subckt cellx*"

test spec-bench-outside "the spec bench outside signoff fails" -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
} -body {
    jisync::spec_bench dfrtp_1
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result "*runs under signoff*"

test spec-bench-corner "a corner of signoff's that differs from ours fails" -setup {
    set saved [array get ::env SIGNOFF_*]
    array set ::env {SIGNOFF_CORNER tt_025C_1v80 SIGNOFF_NETLIST x SIGNOFF_DIR x SIGNOFF_HEADER x
        SIGNOFF_VDD 1.62 SIGNOFF_TEMP 25 SIGNOFF_PROCESS tt}
} -body {
    jisync::spec_bench dfrtp_1
} -cleanup {
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
} -returnCodes error -match glob -result "*is not ours*"

# results

test tau-results-garbled "a garbled tau result fails and keeps no figure" -body {
    set dir [file join [tcltest::configure -tmpdir] garbled_tau]
    file delete -force $dir
    file mkdir $dir
    jisync::write_file [file join $dir points.txt] "balance 0.0457 0 32 0 1\npoint 3.16 1 223.6 -1.79 1\npoint 3.16 -1 oops 1.79 1\n"
    set result [file join $dir tau_master.txt]
    set job [dict create name garbled folder $dir points 3 fields {offset side time verdict captured} result $result]
    list [catch {jisync::keep_results [list $job]} message] [file exists $result] [string match "*not a number*" $message]
} -result {1 0 1}

test tau-results-missing "a missing tau result fails" -setup {
    fresh_build
} -body {
    jisync::tau_figures dfrtp_1 tt_025C_1v80
} -cleanup {
    restore_build
} -returnCodes error -match glob -result "*cannot read*"

# the measured flops

# the figures of CELL at CORNER, which must carry the key of the code here
proc fresh_tau {cell corner} {
    set subject [jisync::measure_subject $cell]
    set key [jisync::tau_key [jisync::measure_netlist $cell] [dict get $subject subckt] $corner $subject]
    set path [jisync::tau_key_path $cell $corner]
    if {![jisync::key_matches $path $key]} {
        error "the tau results of $cell at $corner were measured by other code or on another netlist"
    }
    return [jisync::tau_figures $cell $corner]
}

foreach corner {tt_025C_1v80 ss_125C_1v60} {
    foreach latch {master slave} {
        test tau-loop-$latch-$corner "dfrtp_1's $latch tau at $corner against the loop estimate, a second simulation" -body {
            set figures [fresh_tau dfrtp_1 $corner]
            near [dict get $figures $latch tau] [dict get $figures $latch loop] 0.10
        } -result 1
    }

    test wrong-q-$corner "sync2rtp_1 at $corner: 3 ps past the balance Q is wrong a period later, 3 ps before it right" -body {
        lassign [jisync::wrong_q_check sync2rtp_1 $corner] early late
        list [expr {$early > 0.9}] [expr {$late < 0.1}]
    } -result {1 1}
}

test tau-decks-save-destroy "each tau run saves only the loop nodes after its reset and drops its plot" -body {
    set subject [jisync::measure_subject dfrtp_1]
    set netlist [jisync::measure_netlist dfrtp_1]
    set wrong {}
    foreach latch {master slave} {
        set lines [split [dict get [jisync::tau_family $subject tt_025C_1v80 $netlist $latch {tau_ss 80.0}] deck] \n]
        set counts [dict create reset 0 save 0 tran 0 destroy 0]
        foreach line $lines {
            switch -glob -- [string trim $line] {
                reset { dict incr counts reset }
                "save v(xdut.*) v(xdut.*)" { dict incr counts save }
                "tran *" { dict incr counts tran }
                "destroy all" { dict incr counts destroy }
            }
        }
        dict with counts {
            if {!$reset || $reset != $save || $tran != $destroy || $tran != $reset} {
                lappend wrong "$latch: $counts"
            }
        }
    }
    set wrong
} -result {}

# the cold corner's check against the rows, with tau_eff stubbed
proc limit_case {ours kits} {
    rename ::jisync::tau_figures ::jisync::tau_figures_measured
    set ::limit_stub [list $ours $kits]
    proc ::jisync::tau_figures {cell corner} {
        lassign $::limit_stub ours kits
        dict create tau_eff [expr {[string match sky130_* $cell] ? $kits : $ours}]
    }
    set status [catch {jisync::tau_limit_breaks ss_n40C_1v60} result]
    rename ::jisync::tau_figures {}
    rename ::jisync::tau_figures_measured ::jisync::tau_figures
    if {$status} {
        error $result
    }
    return [llength $result]
}

test tau-limits-rows "the binding tau_vs_kit rows are read with their cells" -body {
    jisync::tau_limits
} -result {dfrtp_1 1.0 sync2rtp_1 1.0}

test tau-limits-just-over "tau_eff 0.1% over the kit flop's breaks both rows" -body {
    limit_case 1001.0 1000.0
} -result 2

test tau-limits-just-under "tau_eff 0.1% under the kit flop's breaks none" -body {
    limit_case 999.0 1000.0
} -result 0

# The split parameter carries an offset to 1e-11 ns (1e-8 ps), where one
# number in six figures is off by up to 5e-8 ns. The error is in 1e-12 ns.
proc offset_case {x lines} {
    set run [file join [tcltest::configure -tmpdir] offset[incr ::offset_runs]]
    set deck [list "* offset parameter" ".param ca=0 cb=0 c={ca+cb*1e-5}" "v1 a 0 {c}" "r1 a 0 1" \
                  ".control" "set noaskquit" "let x = $x" {*}$lines "reset" "op" \
                  "let error = abs(v(a) - $x) * 1e12" "echo \"point \$&error\" >> points.txt" "quit" ".endc" ".end" ""]
    jisync::run_families [list [dict create name offset folder $run deck [join $deck \n] points 1]] 1
    return [dict get [lindex [jisync::read_points [file join $run points.txt] {error} 1] 0] error]
}

test tau-offset-split "the split parameter carries a bisected offset to 1e-11 ns" -body {
    expr {[offset_case 0.0456798512345 [jisync::offset_lines]] < 10.0}
} -result 1

test tau-offset-whole "one number in six figures would not" -body {
    expr {[offset_case 0.0456798512345 [list "set xs = \"\$&x\"" "alterparam ca = \$xs"]] > 10000.0}
} -result 1

# A tail whose mean grows below 0.001 ps at SHARE of its slope above
proc collapse_tail {share} {
    set points {}
    foreach point [synthetic_tail 80.0 300.0 0.0] {
        set offset [dict get $point offset]
        if {$offset < 0.001} {
            set time [expr {300.0 - 80.0 * log(0.001) + $share * 80.0 * log(0.001 / $offset)}]
            dict set point time $time
        }
        lappend points $point
    }
    return $points
}

test tau-floor-just-under "a step at 0.49 of the median slope is the floor, ten times above which the window ends" -body {
    lindex [dict get [jisync::tau_fit [collapse_tail 0.49]] window] 1
} -result 0.00562341

test tau-floor-just-over "a step at 0.51 of the median slope is no floor, and a window down to the deepest point cannot cross the change" -body {
    jisync::tau_fit [collapse_tail 0.51]
} -returnCodes error -result "jisync: the tail holds 5 usable points, and the fit needs 6"

test tau-fit-decade "six eighth-decade points over 0.625 decades fail, and eleven over 1.25 fit" -body {
    set six {0.316228 0.237137 0.177828 0.133352 0.1 0.0749894}
    set eleven {0.316228 0.237137 0.177828 0.133352 0.1 0.0749894 0.0562341 0.0421697 0.0316228 0.0237137 0.0177828}
    list [catch {jisync::tau_fit [synthetic_tail 80.0 300.0 0.0 $six]} message] [string match "*needs one*" $message] \
        [dict get [jisync::tau_fit [synthetic_tail 80.0 300.0 0.0 $eleven]] points]
} -result {1 1 11}

# At the cold corner the slope grows from a third of tau at 3 ps to tau
# below 0.05 ps, which is no floor.
test tau-floor-rising-slope "a slope that rises toward the deep tail is not taken for the floor" -body {
    set points {}
    foreach point [synthetic_tail 2600.0 10000.0 0.0] {
        set offset [dict get $point offset]
        if {$offset > 0.05} {
            set grow [expr {log($offset / 0.05)}]
            dict set point time [expr {[dict get $point time] - 2600.0 * (0.7 * $grow - 0.7 * (1 - exp(-$grow)))}]
        }
        lappend points $point
    }
    set fit [jisync::tau_fit $points]
    list [near [dict get $fit tau] 2600.0 0.02] [lindex [dict get $fit window] 1]
} -result {1 0.0001}

test tau-short-run "a run that stops short of its end fails the tail's results" -body {
    set run [file join [tcltest::configure -tmpdir] short_run]
    set deck [list "* a run that stops short" "r1 a 0 1k" "c1 a 0 1p" "v1 b 0 1" "r2 a b 1k" \
                  ".control" "set noaskquit" "tran 10p 1n" "let v = v(a)\[length(v(a)) - 1\]" "set ts = \"0.5\"" \
                  {*}[jisync::short_lines 2e-9] "echo \"point 1 1 \$ts \$&v 1\" >> points.txt" "quit" ".endc" ".end" ""]
    jisync::run_families [list [dict create name short folder $run deck [join $deck \n] points 1]] 1
    set job [dict create name short folder $run points 1 fields {offset side time verdict captured} \
                 result [file join $run result.txt]]
    list [catch {jisync::keep_results [list $job]} message] [file exists [file join $run result.txt]] \
        [string match "*time is 'short'*" $message]
} -result {1 0 1}

# results of dfrtp_1 at tt_025C_1v80 in a fresh build, with FIELD of the
# master's tau_ss point set to VALUE
proc tau_results_case {field value} {
    set dir [jisync::measure_dir dfrtp_1 tt_025C_1v80]
    set point [dict create kind point latch master a 0.79 b 0.78 g11 1.8e-06 g12 6.1e-05 g21 1.3e-04 g22 7.4e-06 \
                   c11 4.5e-15 c12 -1.9e-15 c21 -9.3e-16 c22 6.1e-15 tau_ss 0 loop 80.0]
    dict set point tau_ss [jisync::two_node_tau [dict create 11 1.8e-06 12 6.1e-05 21 1.3e-04 22 7.4e-06] \
                               [dict create 11 4.5e-15 12 -1.9e-15 21 -9.3e-16 22 6.1e-15]]
    dict set point $field $value
    set slave [dict replace $point latch slave]
    jisync::write_file [file join $dir tau_ss.txt] "# case\n[list $point]\n[list $slave]\n"
    foreach latch {master slave} {
        set lines [list "# case" [list [dict create kind balance offset 0.05 side 0 time 28 verdict 0 captured 1]]]
        foreach point [synthetic_tail 80.0 300.0 0.0] {
            lappend lines [list [dict merge [dict create kind point] $point]]
        }
        jisync::write_file [file join $dir tau_$latch.txt] [join $lines \n]\n
    }
}

test tau-figures-case "a whole set of results gives its figures" -setup {
    fresh_build
    tau_results_case loop 80.0
} -body {
    set figures [jisync::tau_figures dfrtp_1 tt_025C_1v80]
    list [near [dict get $figures tau_m] 80.0 1e-9] [near [dict get $figures tau_eff] 80.0 1e-9]
} -cleanup {
    restore_build
} -result {1 1}

test tau-figures-loop-zero "a loop estimate of 0, as two failed measures leave it, fails" -setup {
    fresh_build
    tau_results_case loop 0
} -body {
    jisync::tau_figures dfrtp_1 tt_025C_1v80
} -cleanup {
    restore_build
} -returnCodes error -match glob -result "*has loop 0*"

test tau-figures-loop-nan "a loop estimate of nan fails" -setup {
    fresh_build
    tau_results_case loop nan
} -body {
    jisync::tau_figures dfrtp_1 tt_025C_1v80
} -cleanup {
    restore_build
} -returnCodes error -match glob -result "*has loop nan*"

test tau-figures-balance-outside "a balance of -1, as a failed sweep leaves it, fails" -setup {
    fresh_build
    tau_results_case a -1
} -body {
    jisync::tau_figures dfrtp_1 tt_025C_1v80
} -cleanup {
    restore_build
} -returnCodes error -match glob -result "*has a -1*"

test tau-figures-tau-ss-mismatch "a tau_ss that its own G and C do not give fails" -setup {
    fresh_build
    tau_results_case tau_ss 120.0
} -body {
    jisync::tau_figures dfrtp_1 tt_025C_1v80
} -cleanup {
    restore_build
} -returnCodes error -match glob -result "*from its G and C*"

test tau-fit-split-floor "a balance 5e-5 ps off, with no offset inside it, ends the window where the sides' split moves" -body {
    set fit [jisync::tau_fit [synthetic_tail 80.0 300.0 0.00005 {} 48.0]]
    list [near [dict get $fit tau] 80.0 0.005] [expr {[lindex [dict get $fit window] 1] >= 0.001}]
} -result {1 1}

test tau-key-loops "another loop node of the kit flop changes its key" -setup {
    set saved $::jisync::cells::dfrtp_1::kit_loops
} -body {
    set cell sky130_fd_sc_hd__dfrtp_1
    set netlist [jisync::measure_netlist $cell]
    set before [jisync::tau_key $netlist $cell tt_025C_1v80 [jisync::measure_subject $cell]]
    set ::jisync::cells::dfrtp_1::kit_loops {master {a_761_289 a_543_47} slave {a_1108_47 a_1283_21}}
    set after [jisync::tau_key $netlist $cell tt_025C_1v80 [jisync::measure_subject $cell]]
    expr {$before ne $after}
} -cleanup {
    set ::jisync::cells::dfrtp_1::kit_loops $saved
} -result 1
