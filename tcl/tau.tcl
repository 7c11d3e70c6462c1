# Resolution of a register's latches: tau from the tail, tau_ss and the loop estimate

namespace eval jisync {
    # Tau runs take a tight tolerance, because the balance point is bisected
    # far below the offsets that a looser one resolves.
    variable tau_options "reltol=1e-6 method=gear"
    # Largest step in ns: 0.5 ps, or a share of the latch's tau_ss where
    # that is longer (the cold corner), with 0.5 ps kept near the edges. A
    # 2 ps step in the hold phase at tt_025C_1v80 scattered the tail's
    # quarter-decade steps by up to 7%, where 0.5 ps kept them within 1%.
    variable tau_step 0.0005
    variable tau_step_share 0.00125
    # bisection window of the data edge (of the clock's high width for the
    # slave), its steps, and the tail's offsets as powers of ten in ps
    variable tau_window {-0.5 0.5}
    variable tau_slave_window {0.0 1.0}
    variable tau_bisections 26
    variable tau_decades {0.5 -4.0}
    # a latch is resolved when its loop nodes differ by this share of the supply
    variable tau_resolved 0.5
    # Hold phase after the edge, in tau_ss. A tail point at 1e-4 ps
    # resolves some 15 tau_ss after its edge (t0 of 4 to 6 tau and 9.2 tau
    # more), and a run of the bisection needs only the sign.
    variable tau_hold 18
    # the fit: least points, the floor's step as a share of the median,
    # how far above the floor a point must be, and the spread of slopes
    # that the window may hold
    variable tau_least_points 6
    variable tau_floor_share 0.5
    variable tau_floor_margin 10.0
    variable tau_slope_spread 0.05
    # the floor also lies where the sides' split, steady over three steps,
    # moves by more than this share of the median slope in one
    variable tau_split_share 0.1
    # tau_ss: the node current's sweep (then a hundred times finer over two
    # of its steps), the low frequency of G, and the rounds that bring C to
    # the loop's own rate. A balance 44 uV off in a, from 500 steps alone,
    # moved the loop estimate by 2%.
    variable tau_ss_sweep 500
    variable tau_ss_low 1e6
    variable tau_ss_rounds 4
    # loop estimate: first imbalance and the two levels it is timed at, in V
    variable loop_imbalance 0.001
    variable loop_levels {0.01 0.1}
    # latches of a register, and the clock level that holds each
    variable tau_latches {master 1 slave 0}
    # Times of the benches in ns: reset released, D settled for the slave,
    # and the clock edge
    variable tau_times {reset 0.05 data 0.3 clock 1.2}
}

# Offsets of the tail in ps, largest first, at quarter decades, or at
# eighth decades with PARTS 8, which the cold corner takes: there the knee
# of dfrtp_1's master reached down to 0.05 ps and ten times its floor up
# to 5.6e-3 ps, which left five quarter-decade points between them.
proc jisync::tau_offsets {{parts 4}} {
    lassign $::jisync::tau_decades top bottom
    set offsets {}
    for {set k 0} {$top - double($k) / $parts >= $bottom - 1e-9} {incr k} {
        lappend offsets [format %.6g [expr {pow(10, $top - double($k) / $parts)}]]
    }
    return $offsets
}

# The two loop nodes of each latch of SUBJECT, as xdut's inner nets
proc jisync::tau_nodes {subject latch} {
    set name [dict get $subject name]
    set key [expr {[dict get $subject kit] ? "kit_loops" : "loops"}]
    set loops [jisync::cell_info $name $key]
    if {![dict exists $loops $latch]} {
        error "jisync: [dict get $subject cell] names no loop nodes of its $latch latch"
    }
    return [lmap node [dict get $loops $latch] {string cat xdut. [string tolower $node]}]
}

# A deck's first lines. With ::jisync::tau_header set (signoff's header of
# the corner), the models and temperature come from that file.
proc jisync::tau_header {subject corner netlist title options} {
    set lines [jisync::deck_header $subject $corner $netlist $title $options]
    set lines [lreplace $lines 0 0 "* $title of [dict get $subject subckt] at $corner, written by jisync::measure (tcl/tau.tcl)"]
    if {[info exists ::jisync::tau_header] && $::jisync::tau_header ne ""} {
        set lines [lreplace $lines 1 1 ".include [file normalize $::jisync::tau_header]"]
        set lines [lsearch -all -inline -not -glob $lines ".temp *"]
    }
    return $lines
}

# Copy COPY of the cell on the clock node CLOCK, its output on a node of
# its own with the benches' load, as lines of the deck
proc jisync::tau_copy {subject copy clock} {
    set nodes {}
    set loads {}
    foreach port [dict get $subject ports] {
        switch -- $port {
            VPWR - VPB { lappend nodes vpwr }
            VGND - VNB { lappend nodes 0 }
            default {
                set node [string tolower $port]
                if {$port eq [dict get $subject clock]} {
                    set node $clock
                } elseif {$port in [dict get $subject outputs]} {
                    set node ${copy}_$node
                    lappend loads "c$node $node 0 [lindex [jisync::measure_loads $subject] 1]p"
                }
                lappend nodes $node
            }
        }
    }
    return [list "$copy [join $nodes] [dict get $subject subckt]" {*}$loads]
}

# families: tau_ss and the loop estimate

# Both latches held by their clock level, D and RESET_B high. For each,
# three copies of the cell: one whose node a is swept by a source to find
# the balance, where the node current rises through zero (the unstable one
# of three equilibria), in a coarse sweep and a fine one; one with both
# nodes held there, whose admittances give G at a low frequency and C at
# the loop's own rate, and so tau_ss from the two-node loop; and one held
# there with a imbalanced by a millivolt through switches that open at
# 1 ps, whose imbalance grows at the loop's rate (the loop estimate).
proc jisync::tau_ss_family {subject corner netlist} {
    set c [jisync::corner $corner]
    set vdd [dict get $c vdd]
    set lines [jisync::tau_header $subject $corner $netlist "tau_ss and loop estimate" $::jisync::tau_options]
    set data [string tolower [dict get $subject data]]
    set clear [string tolower [dict get $subject clear]]
    set lines [lreplace $lines end end]
    lappend lines "v$data $data 0 $vdd" "v$clear $clear 0 $vdd" \
        "vrelease release 0 pwl(0 1 1p 1 2p 0)" \
        ".model hold sw vt=0.5 vh=0.1 ron=1 roff=1e15"
    set body {}
    dict for {latch level} $::jisync::tau_latches {
        set l [string index $latch 0]
        lappend lines "vclk$l clk$l 0 [expr {$level * $vdd}]"
        lassign [jisync::tau_nodes $subject $latch] a b
        foreach copy {s y t} {
            set node($copy) [list [string map [list xdut. x$l$copy.] $a] [string map [list xdut. x$l$copy.] $b]]
            lappend lines {*}[jisync::tau_copy $subject x$l$copy clk$l]
        }
        lassign $node(s) sa sb
        lassign $node(y) ya yb
        lassign $node(t) ta tb
        lappend lines "vbal$l $sa 0 dc [expr {$vdd / 2}]" \
            "vadm${l}a $ya 0 dc 0 ac 0" "vadm${l}b $yb 0 dc 0 ac 0" \
            "vrun${l}a ${l}ta 0 dc 0" "vrun${l}b ${l}tb 0 dc 0" \
            "s${l}a ${l}ta $ta release 0 hold" "s${l}b ${l}tb $tb release 0 hold"

        set low $::jisync::tau_ss_low
        set step [expr {$vdd / $::jisync::tau_ss_sweep}]
        set block [list \
            "let a = -1" \
            "dc vbal$l 0 $vdd $step" \
            "meas dc a when i(vbal$l)=0 rise=1" \
            "let from = a - $step" "let to = a + $step" "let fine = $step / 100" \
            "set froms = \"\$&from\"" "set tos = \"\$&to\"" "set fines = \"\$&fine\"" "destroy all" \
            "let a = -1" \
            "dc vbal$l \$froms \$tos \$fines" \
            "meas dc a when i(vbal$l)=0 rise=1" \
            "set as = \"\$&a\"" "destroy all" \
            "alter vbal$l dc = \$as" "op" \
            "let b = v($sb)" "set bs = \"\$&b\"" "destroy all" \
            "alter vadm${l}a dc = \$as" "alter vadm${l}b dc = \$bs" \
            "alter vrun${l}a dc = \$as" "alter vrun${l}b dc = \$bs"]
        # G at a low frequency, then C at the rate that the last round found
        lappend block {*}[jisync::admittance_lines $l $low g] "let fc = 1e9"
        for {set round 0} {$round < $::jisync::tau_ss_rounds} {incr round} {
            lappend block "set fcs = \"\$&fc\"" {*}[jisync::admittance_lines $l "\$fcs" c] \
                "let qa = c11 * c22 - c12 * c21" \
                "let qb = g11 * c22 + g22 * c11 - g12 * c21 - g21 * c12" \
                "let qc = g11 * g22 - g12 * g21" \
                "let rate = (-qb + sqrt(qb * qb - 4 * qa * qc)) / (2 * qa)" \
                "let fc = rate / (2 * pi)"
        }
        lappend block "let tss = 1e12 / rate" "set tsss = \"\$&tss\""
        # the loop estimate
        lassign $::jisync::loop_levels first second
        lappend block "let at = \$as + $::jisync::loop_imbalance" "set ats = \"\$&at\"" "alter vrun${l}a dc = \$ats" \
            "let tstop = 20 * tss * 1e-12" "let tmax = tss * 1e-14" \
            "set tstops = \"\$&tstop\"" "set tmaxs = \"\$&tmax\"" \
            "tran \$tmaxs \$tstops 0 \$tmaxs" \
            "let grow = abs(v($ta) - v($tb) - (\$as - \$bs))" \
            "let t1 = -1" "let t2 = -1" \
            "meas tran t1 when grow=$first cross=1" "meas tran t2 when grow=$second cross=1" \
            "let loop = 1e12 * (t2 - t1) / ln($second / $first)" \
            "set loops = \"\$&loop\"" "destroy all" \
            "alter vrun${l}a dc = \$as" \
            "echo \"point $latch \$as \$bs \$&g11 \$&g12 \$&g21 \$&g22 \$&c11 \$&c12 \$&c21 \$&c22 \$tsss \$loops\" >> points.txt"
        lappend body $block
    }
    lappend lines {*}[jisync::control_lines $body [llength $body]]
    return [dict create deck [join $lines \n] points 2 \
                fields {@latch a b g11 g12 g21 g22 c11 c12 c21 c22 tau_ss loop}]
}

# One pair of AC runs of latch L's held copy at FREQUENCY: the real parts
# (KIND g, in S) or the imaginary parts over omega (KIND c, in F) of the
# admittances that its two nodes see, as g11 ... g22 or c11 ... c22
proc jisync::admittance_lines {l frequency kind} {
    set lines {}
    foreach column {1 2} on {a b} off {b a} {
        lappend lines "alter vadm$l$on ac = 1" "alter vadm$l$off ac = 0" "ac lin 1 $frequency $frequency"
        foreach row {1 2} source {a b} {
            set value [expr {$kind eq "g" ? "real(-i(vadm$l$source))" : "imag(-i(vadm$l$source)) / (2 * pi * $frequency)"}]
            lappend lines "let x = $value" "set x$row$column = \"\$&x\""
        }
        lappend lines "destroy all"
    }
    foreach element {11 12 21 22} {
        lappend lines "let $kind$element = \$x$element"
    }
    lappend lines "alter vadm${l}a ac = 0"
    return $lines
}

# families: the balance and the tail

# Bisection and tail of one latch. The master's bench moves the data edge
# c ns before a fixed clock edge; the slave's lets D settle early and
# moves the falling clock edge, the clock's high width being c ns past the
# window's start. Each run's verdict is the sign of the loop nodes'
# difference at the end of its hold phase; its time is when that
# difference last reaches half the supply, after the edge that starts the
# hold phase. A run that stops short of its end prints "short" for its
# time in the tail, which fails the results, and is counted in the
# balance's line. SS is the latch's tau_ss point.
proc jisync::tau_family {subject corner netlist latch ss} {
    set c [jisync::corner $corner]
    set vdd [dict get $c vdd]
    set f $::jisync::fast_ramp
    set tss [expr {[dict get $ss tau_ss] * 1e-3}]
    if {!($tss > 0)} {
        error "jisync: tau_ss of the $latch latch of [dict get $subject cell] at $corner is [dict get $ss tau_ss] ps"
    }
    set reset [dict get $::jisync::tau_times reset]
    set settle [dict get $::jisync::tau_times data]
    set clock [dict get $::jisync::tau_times clock]
    set hold [expr {$::jisync::tau_hold * $tss}]
    set clock_node [string tolower [dict get $subject clock]]
    set data [string tolower [dict get $subject data]]
    set clear [string tolower [dict get $subject clear]]
    set out [string tolower [lindex [dict get $subject outputs] 0]]
    lassign [jisync::tau_nodes $subject $latch] a b

    set lines [jisync::tau_header $subject $corner $netlist "$latch latch tau" $::jisync::tau_options]
    lappend lines ".param ca=0 cb=0 c={ca+cb*1e-5}" "cload $out 0 [lindex [jisync::measure_loads $subject] 1]p" \
        [jisync::pwl_source $clear $clear [jisync::wave 0 [list [list $reset 1 $f]] $vdd]]
    if {$latch eq "master"} {
        lassign $::jisync::tau_window lo hi
        lappend lines [jisync::pwl_source $clock_node $clock_node [jisync::wave 0 [list [list $clock 1 $f]] $vdd]] \
            [jisync::pwl_source $data $data [jisync::wave 0 [list [list "$clock-c" 1 $f]] $vdd]]
        set reference "$clock + $f / 2"
        set near [list [expr {$clock - $hi - $f}] [expr {$clock - $lo + $f}]]
        set stop [expr {$clock + $hold}]
    } else {
        lassign $::jisync::tau_slave_window lo hi
        set base [expr {2 * $f}]
        lappend lines [jisync::pwl_source $clock_node $clock_node [jisync::wave 0 [list [list $clock 1 $f] [list "$clock+$base+c" 0 $f]] $vdd]] \
            [jisync::pwl_source $data $data [jisync::wave 0 [list [list $settle 1 $f]] $vdd]]
        set reference "$clock + $base + \$xs + $f / 2"
        set near [list $clock [expr {$clock + $base + $hi + 2 * $f}]]
        set stop "\$stops"
        set stop_of_run [list "let stop = ($clock + $base + x + $hold) * 1e-9" "set stops = \"\$&stop\""]
    }
    set tmax [expr {max($::jisync::tau_step, $::jisync::tau_step_share * $tss)}]
    set parts 4
    if {$tmax > $::jisync::tau_step} {
        lappend lines {*}[jisync::step_comb $near $::jisync::tau_step]
        set parts 8
    }
    set offsets [jisync::tau_offsets $parts]
    set end "\$stops"
    if {[string is double -strict $stop]} {
        set stop [jisync::ns $stop]
        set end [format %.9g [expr {[string trimright $stop n] * 1e-9}]]
        set stop_of_run {}
    }
    set tran [format "tran %s %s 0 %s" [jisync::ns [expr {min($tmax, 0.01)}]] $stop [jisync::ns $tmax]]
    set threshold [expr {$::jisync::tau_resolved * $vdd}]

    # one run at x, leaving its verdict in v and its time in ps in t
    set run [list "set xs = \"\$&x\"" {*}[jisync::offset_lines] {*}$stop_of_run \
        "reset" "save v($a) v($b)" $tran \
        "let d = v($a) - v($b)" "let e = abs(d)" \
        "let v = d\[length(d) - 1\]" \
        "let tr = -1" "meas tran tr when e=$threshold cross=last" \
        "let t = -1" "if tr gt 0" "  let t = 1e12 * (tr - ($reference) * 1e-9)" "end" \
        "set vs = \"\$&v\"" "set ts = \"\$&t\"" {*}[jisync::short_lines $end] "destroy all" \
        "let v = \$vs" "let runs = runs + 1" "if \$fulls eq 0" "  let short = short + 1" "end"]
    set body {}
    set block [list "let runs = 0" "let short = 0" "let x = $lo" {*}$run "let vlo = v" "let x = $hi" {*}$run "let vhi = v" \
                   "let captured = vhi gt 0" "let lo = $lo" "let hi = $hi" "let status = 0" \
                   "if (vlo gt 0) eq captured" "  let status = 1" "end" \
                   "let n = 0" "while (n lt $::jisync::tau_bisections) and (status eq 0)" \
                   "  let x = (lo + hi) / 2"]
    foreach line $run {
        lappend block "  $line"
    }
    lappend block "  if (v gt 0) eq captured" "    let hi = x" "  else" "    let lo = x" "  end" \
        "  let n = n + 1" "end" "let balance = (lo + hi) / 2" \
        "echo \"balance \$&balance \$&status \$&runs \$&short \$&captured\" >> points.txt"
    lappend body $block
    foreach offset $offsets {
        set block {}
        foreach side {1 -1} {
            lappend block "let x = balance + $side * $offset * 1e-3" {*}$run \
                "echo \"point $offset $side \$ts \$&v \$&captured\" >> points.txt"
        }
        lappend body $block
    }
    lappend lines {*}[jisync::control_lines $body [llength $body]]
    return [dict create deck [join $lines \n] points [expr {1 + 2 * [llength $offsets]}] \
                fields {offset side time verdict captured}]
}

# Control lines that hand the vector x to the deck's parameter c = ca +
# cb * 1e-5. ngspice writes a vector as text in six figures, which would
# round a data edge near 0.05 ns by 5e-8 ns; ca on a 1e-5 ns grid and cb,
# the rest in units of 1e-5 ns, each fit in six.
proc jisync::offset_lines {} {
    return [list "let ca = floor(x * 1e5) / 1e5" "let cb = (x - ca) * 1e5" \
                "set cas = \"\$&ca\"" "set cbs = \"\$&cb\"" "alterparam ca = \$cas" "alterparam cb = \$cbs"]
}

# Control lines after a run: fulls is 0 and ts "short" when the run's last
# time point falls short of END (s), as when ngspice gives up on a step
# and goes on to the next command
proc jisync::short_lines {end} {
    return [list "let full = time\[length(time) - 1\] ge $end * (1 - 1e-6)" "set fulls = \"\$&full\"" \
                "if full eq 0" "  set ts = \"short\"" "end"]
}

# A source whose corners are breakpoints every STEP ns over the span NEAR,
# so that ngspice's steps there are no longer, while the rest of the run
# takes the larger step that the cold corner's long hold phase needs
proc jisync::step_comb {near step} {
    lassign $near from to
    set from [expr {max($from, 0.01)}]
    set words {}
    set lines {}
    for {set t $from} {$t <= $to} {set t [expr {$t + $step}]} {
        lappend words [format %.6gn $t] 0
        if {[llength $words] >= 16} {
            lappend lines "+ [join $words]"
            set words {}
        }
    }
    if {[llength $words]} {
        lappend lines "+ [join $words]"
    }
    return [list "vcomb comb 0 pwl(0 0" {*}$lines "+ )" "rcomb comb 0 1k"]
}

# the fit

# The fit of one latch's tail. POINTS are dicts of offset (ps), side (1
# early, -1 late), time (ps, or -1 when the latch never resolved), verdict
# (the loop nodes' difference at the end, V) and captured (1 when a
# positive difference is the early side's). At each offset the two sides
# must resolve opposite ways, the early side as captured; a tail whose
# sides are swapped fails. The floor is the first offset where both
# resolve alike, or a time is missing, or the mean time grows by less than
# half the median slope of the points above it, or the split between the
# sides, steady over three steps, moves by more than a tenth of that
# slope, and points closer than ten times its offset are dropped. The
# window is then the longest run of kept points, down to the deepest,
# whose half-decade slopes (the mean's growth over half a decade) all lie
# within 5% of their median, and the fit needs six points in it over at
# least a decade, so a tail still bending at its deep end gives no fit.
# Returns tau, t0 (ps at 1 ps), the window's offsets, its rms residual and
# its points.
proc jisync::tau_fit {points} {
    set sides [dict create]
    foreach point $points {
        foreach field {offset side time verdict captured} {
            if {![dict exists $point $field] || ![jisync::finite [dict get $point $field]]} {
                error "jisync: a tail point has no number for $field: $point"
            }
        }
        set offset [dict get $point offset]
        if {$offset <= 0} {
            error "jisync: a tail point has the offset $offset"
        }
        set side [expr {[dict get $point side] > 0 ? "early" : "late"}]
        if {[dict exists $sides $offset $side]} {
            error "jisync: the tail holds the $side side of offset $offset twice"
        }
        dict set sides $offset $side $point
    }
    set offsets [lsort -real -decreasing [dict keys $sides]]
    set rows {}
    foreach offset $offsets {
        if {![dict exists $sides $offset early] || ![dict exists $sides $offset late]} {
            error "jisync: the tail has one side only at offset $offset ps"
        }
        set early [dict get $sides $offset early]
        set late [dict get $sides $offset late]
        set captured [expr {[dict get $early captured] > 0}]
        set early_way [expr {([dict get $early verdict] > 0) == $captured}]
        set late_way [expr {([dict get $late verdict] > 0) == $captured}]
        if {!$early_way && $late_way} {
            error "jisync: the tail's sides are swapped at offset $offset ps: the early side resolved as the late one"
        }
        set te [dict get $early time]
        set tl [dict get $late time]
        set alike [expr {$early_way == $late_way || $te < 0 || $tl < 0}]
        lappend rows [dict create offset $offset early $te late $tl mean [expr {($te + $tl) / 2.0}] alike $alike]
    }

    # the floor
    set floor ""
    set slopes {}
    set steady 0
    set k 0
    foreach row $rows {
        if {[dict get $row alike]} {
            set floor [dict get $row offset]
            break
        }
        if {$k > 0} {
            set above [lindex $rows [expr {$k - 1}]]
            set slope [jisync::tail_slope $above $row]
            set median [jisync::median $slopes]
            if {[llength $slopes] >= 3 && $slope < $::jisync::tau_floor_share * $median} {
                set floor [dict get $row offset]
                break
            }
            # the sides' split moves once the balance's error shows
            if {[llength $slopes] >= 3} {
                set moved [expr {abs(([dict get $row late] - [dict get $row early]) - ([dict get $above late] - [dict get $above early]))}]
                if {$moved <= $::jisync::tau_split_share * $median} {
                    incr steady
                } elseif {$steady >= 3} {
                    set floor [dict get $row offset]
                    break
                } else {
                    set steady 0
                }
            }
            lappend slopes $slope
        }
        incr k
    }
    set kept {}
    foreach row $rows {
        if {$floor ne "" && [dict get $row offset] < $::jisync::tau_floor_margin * $floor * (1 - 1e-9)} break
        lappend kept $row
    }

    # the knee: the longest run of kept points down to the deepest whose
    # half-decade slopes all lie within 5% of their own median
    set window {}
    set n [llength $kept]
    set span 2
    if {$n >= 2} {
        set span [expr {max(1, round(0.5 / log10([dict get [lindex $kept 0] offset] / [dict get [lindex $kept 1] offset])))}]
    }
    set slopes {}
    for {set k $span} {$k < $n} {incr k} {
        lappend slopes [jisync::tail_slope [lindex $kept [expr {$k - $span}]] [lindex $kept $k]]
    }
    for {set first 0} {$first <= $n - $span - 1} {incr first} {
        set inside [lrange $slopes $first end]
        set median [jisync::median $inside]
        set near 1
        foreach slope $inside {
            if {abs($slope - $median) > $::jisync::tau_slope_spread * abs($median)} {
                set near 0
                break
            }
        }
        if {$near} {
            set window [lrange $kept $first end]
            break
        }
    }
    if {[llength $window] < $::jisync::tau_least_points} {
        error "jisync: the tail holds [llength $window] usable points, and the fit needs $::jisync::tau_least_points"
    }
    set decades [expr {log10([dict get [lindex $window 0] offset] / [dict get [lindex $window end] offset])}]
    if {$decades < 1.0 - 1e-9} {
        error [format "jisync: the tail's window spans %.3g decades of offset, and the fit needs one" $decades]
    }

    # least squares of t against -ln(offset)
    set n [llength $window]
    set sx 0.0
    set sy 0.0
    foreach row $window {
        set sx [expr {$sx - log([dict get $row offset])}]
        set sy [expr {$sy + [dict get $row mean]}]
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0
    set sxy 0.0
    foreach row $window {
        set x [expr {-log([dict get $row offset]) - $mx}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * ([dict get $row mean] - $my)}]
    }
    set tau [expr {$sxy / $sxx}]
    set t0 [expr {$my - $tau * $mx}]
    set sum 0.0
    foreach row $window {
        set residual [expr {[dict get $row mean] - ($t0 - $tau * log([dict get $row offset]))}]
        set sum [expr {$sum + $residual * $residual}]
    }
    if {!($tau > 0)} {
        error "jisync: the tail's fit gives tau $tau ps"
    }
    return [dict create tau $tau t0 $t0 window [list [dict get [lindex $window 0] offset] [dict get [lindex $window end] offset]] \
                rms [expr {sqrt($sum / $n)}] points $n rows $rows in [lmap row $window {dict get $row offset}]]
}

# a number that is neither NaN nor infinite, as ngspice may print either
proc jisync::finite {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

# slope of the mean time against -ln(offset) between two rows
proc jisync::tail_slope {above below} {
    return [expr {([dict get $below mean] - [dict get $above mean]) / log([dict get $above offset] / [dict get $below offset])}]
}

proc jisync::median {values} {
    if {![llength $values]} {
        return ""
    }
    set sorted [lsort -real $values]
    set n [llength $sorted]
    if {$n % 2} {
        return [lindex $sorted [expr {$n / 2}]]
    }
    return [expr {([lindex $sorted [expr {$n / 2 - 1}]] + [lindex $sorted [expr {$n / 2}]]) / 2.0}]
}

# tau_ss in ps from the two-node loop's G (S) and C (F), each a dict of 11
# 12 21 22: the positive root of det(G + sC) = 0. A pair that does not
# regenerate fails.
proc jisync::two_node_tau {g c} {
    set g11 [dict get $g 11]
    set g12 [dict get $g 12]
    set g21 [dict get $g 21]
    set g22 [dict get $g 22]
    set c11 [dict get $c 11]
    set c12 [dict get $c 12]
    set c21 [dict get $c 21]
    set c22 [dict get $c 22]
    set qa [expr {$c11 * $c22 - $c12 * $c21}]
    set qb [expr {$g11 * $c22 + $g22 * $c11 - $g12 * $c21 - $g21 * $c12}]
    set qc [expr {$g11 * $g22 - $g12 * $g21}]
    if {$qa <= 0 || $qc >= 0} {
        error "jisync: the pair does not regenerate (det C $qa, det G $qc)"
    }
    set rate [expr {(-$qb + sqrt($qb * $qb - 4 * $qa * $qc)) / (2 * $qa)}]
    return [expr {1e12 / $rate}]
}

# figures

# the tau_ss results of CELL at CORNER by latch
proc jisync::tau_ss_points {cell corner} {
    set ss [dict create]
    foreach point [jisync::measured $cell $corner tau_ss] {
        dict set ss [dict get $point latch] $point
    }
    return $ss
}

# tau_m, tau_s, tau_eff, tau_ss and the loop estimates of CELL at CORNER in
# ps, from its tau families' results, with each latch's fit and balance
proc jisync::tau_figures {cell corner} {
    set figures [dict create]
    set ss [jisync::tau_ss_points $cell $corner]
    foreach latch {master slave} {
        if {![dict exists $ss $latch]} {
            error "jisync: the tau_ss results of $cell at $corner hold no $latch latch"
        }
        set points [jisync::measured $cell $corner tau_$latch]
        set balance [lindex $points 0]
        if {[dict get $balance kind] ne "balance"} {
            error "jisync: the tau_$latch results of $cell at $corner open with no balance"
        }
        if {[dict get $balance side] != 0} {
            error "jisync: the bisection of $cell's $latch latch at $corner found no balance in its window"
        }
        if {[dict get $balance verdict] != 0} {
            error "jisync: [dict get $balance verdict] runs of $cell's $latch bisection at $corner stopped short of their end"
        }
        set fit [jisync::tau_fit [lrange $points 1 end]]
        set point [dict get $ss $latch]
        set vdd [dict get [jisync::corner $corner] vdd]
        foreach {field least most} [list a 0 $vdd b 0 $vdd tau_ss 0 Inf loop 0 Inf] {
            set value [dict get $point $field]
            if {![jisync::finite $value] || $value <= $least || $value >= $most} {
                error "jisync: the $latch latch of $cell at $corner has $field $value"
            }
        }
        set g [dict create 11 [dict get $point g11] 12 [dict get $point g12] 21 [dict get $point g21] 22 [dict get $point g22]]
        set c [dict create 11 [dict get $point c11] 12 [dict get $point c12] 21 [dict get $point c21] 22 [dict get $point c22]]
        # ngspice's own root of the loop, against the same formula here
        set check [jisync::two_node_tau $g $c]
        if {abs($check / [dict get $point tau_ss] - 1) > 1e-3} {
            error "jisync: tau_ss of $cell's $latch latch at $corner is [dict get $point tau_ss] ps in ngspice and $check ps from its G and C"
        }
        dict set figures $latch [dict create tau [dict get $fit tau] fit $fit balance [dict get $balance offset] \
                                     runs [dict get $balance time] tau_ss [dict get $point tau_ss] \
                                     loop [dict get $point loop]]
    }
    set tau_m [dict get $figures master tau]
    set tau_s [dict get $figures slave tau]
    dict set figures tau_m $tau_m
    dict set figures tau_s $tau_s
    dict set figures tau_eff [expr {2.0 / (1.0 / $tau_m + 1.0 / $tau_s)}]
    dict set figures tau_ss [dict get $figures master tau_ss]
    dict set figures tau_ss_ratio [expr {[dict get $figures master tau_ss] / $tau_m}]
    return $figures
}

# reuse by hash

# The key of a measurement: the subckt's text, the corner, the code of the
# benches and, for a register SUBJECT, the text of its tau decks less the
# netlist's path, which also holds its loop nodes and the models. The spec
# bench reuses a result only under the same key.
proc jisync::tau_key {netlist subckt corner {subject {}}} {
    package require sha256
    set text [jisync::subckt_text $netlist $subckt]
    set code ""
    foreach part {tau measure corners} {
        append code [join [jisync::read_lines [file join $::jisync::root tcl $part.tcl] "the bench code"] \n]
    }
    if {[dict exists $subject kind] && [dict get $subject kind] eq "register"} {
        set decks [list [jisync::tau_ss_family $subject $corner netlist.spice]]
        foreach latch {master slave} {
            lappend decks [jisync::tau_family $subject $corner netlist.spice $latch {tau_ss 100.0}]
        }
        foreach deck $decks {
            append code [regsub -all -line {^\.include .*$} [dict get $deck deck] ""]
        }
    }
    return [sha2::sha256 -hex "$text\n$corner [jisync::corner $corner]\n$code"]
}

# SUBCKT's lines in NETLIST, from .subckt to .ends
proc jisync::subckt_text {netlist subckt} {
    set lines {}
    set inside 0
    foreach line [jisync::read_lines $netlist "the netlist"] {
        if {[regexp -nocase "^\\.subckt\\s+$subckt\\s" "$line "]} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
            if {[regexp -nocase {^\.ends} $line]} {
                return [join $lines \n]
            }
        }
    }
    error "jisync: $netlist holds no whole subckt $subckt"
}

proc jisync::tau_key_path {cell corner} {
    return [file join [jisync::measure_dir $cell $corner] tau.key]
}

# whether the key file PATH holds KEY
proc jisync::key_matches {path key} {
    return [expr {[file readable $path] && [string trim [join [jisync::read_lines $path "a key"]]] eq $key}]
}

# the spec benches

# signoff's [[bench]] command for NAME (dfrtp_1, sync2rtp_1) at the corner
# that SIGNOFF_CORNER names: tau_vs_kit, tau_ss_ratio and, for a
# synchroniser, energy_vs_kit, each judged by a spec row. A cell or the kit
# flop whose tau results in build/measure carry the key of signoff's
# netlist, this corner and this code is not simulated again; any other is
# measured afresh in SIGNOFF_DIR with signoff's header.
proc jisync::spec_bench {name} {
    foreach variable {SIGNOFF_CORNER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_PROCESS} {
        if {![info exists ::env($variable)] || $::env($variable) eq ""} {
            error "jisync: spec_bench runs under signoff, and $variable is not set"
        }
    }
    set corner $::env(SIGNOFF_CORNER)
    set c [jisync::corner $corner]
    if {abs([dict get $c vdd] - $::env(SIGNOFF_VDD)) > 1e-9 || abs([dict get $c temp] - $::env(SIGNOFF_TEMP)) > 1e-9
        || [dict get $c process] ne $::env(SIGNOFF_PROCESS)} {
        error "jisync: signoff's corner $corner ($::env(SIGNOFF_PROCESS), $::env(SIGNOFF_VDD) V, $::env(SIGNOFF_TEMP) C) is not ours ($c)"
    }
    set kit_cell [jisync::cell_info $name kit]
    set ours [jisync::spec_tau $name $::env(SIGNOFF_NETLIST) $corner]
    set kit_netlist [jisync::measure_netlist $kit_cell]
    if {![file readable $kit_netlist]} {
        jisync::signoff_extract [list $kit_cell] [file join $::env(SIGNOFF_DIR) extract]
    }
    set theirs [jisync::spec_tau $kit_cell $kit_netlist $corner]
    foreach {label value} [list tau_m_ps [dict get $ours tau_m] tau_s_ps [dict get $ours tau_s] \
                               tau_eff_ps [dict get $ours tau_eff] tau_ss_ps [dict get $ours tau_ss] \
                               loop_ps [dict get $ours master loop] kit_tau_eff_ps [dict get $theirs tau_eff] \
                               tau_vs_kit [expr {[dict get $ours tau_eff] / [dict get $theirs tau_eff]}] \
                               tau_ss_ratio [dict get $ours tau_ss_ratio]] {
        puts [format "%s = %.4g" $label $value]
    }
    if {[llength [jisync::register_stages $name]] > 1} {
        set mine [jisync::spec_energy $name $::env(SIGNOFF_NETLIST) $corner]
        set kits [jisync::spec_energy $kit_cell $kit_netlist $corner]
        puts [format "energy_vs_kit = %.4g" [expr {$mine / $kits}]]
    }
}

# tau figures of CELL on NETLIST at CORNER, reused or measured afresh
proc jisync::spec_tau {cell netlist corner} {
    set subject [jisync::measure_subject $cell]
    set key [jisync::tau_key $netlist [dict get $subject subckt] $corner $subject]
    set path [jisync::tau_key_path $cell $corner]
    if {[jisync::key_matches $path $key]} {
        puts "$cell at $corner: tau from build/measure, whose key matches"
        return [jisync::tau_figures $cell $corner]
    }
    puts "$cell at $corner: measured afresh, since build/measure holds no tau under this key"
    set saved [jisync::build_dir]
    set ::jisync::tau_header $::env(SIGNOFF_HEADER)
    set ::jisync::build [file join $::env(SIGNOFF_DIR) build]
    set status [catch {
        jisync::run_tau $cell $netlist [list $corner]
        jisync::tau_figures $cell $corner
    } result options]
    set ::jisync::build $saved
    set ::jisync::tau_header ""
    return -options $options $result
}

# Energy per clock with D toggling, in fJ, from the power family that
# measure wrote on the same netlist
proc jisync::spec_energy {cell netlist corner} {
    if {![jisync::measured_on_netlist $cell [list $corner] $netlist]} {
        error "jisync: the energy of $cell at $corner was not measured on this netlist; run jisync::measure $cell first"
    }
    return [expr {1000 * [dict get [jisync::cell_figures $cell $corner] energy_per_clock toggling]}]
}

# The tau families of CELL on NETLIST at CORNERS: tau_ss first, then the
# two latches' benches side by side, each result in build/measure
proc jisync::run_tau {cell netlist corners} {
    set subject [jisync::measure_subject $cell]
    set jobs {}
    foreach corner $corners {
        lappend jobs [jisync::tau_ss_job $subject $corner $netlist]
    }
    jisync::run_families $jobs
    set costs $::jisync::family_costs
    jisync::keep_results $jobs
    set after [jisync::tau_latch_jobs $jobs]
    jisync::run_families $after
    lappend costs {*}$::jisync::family_costs
    jisync::keep_results $after
    jisync::tau_keep_keys $jobs
    return $costs
}

proc jisync::tau_ss_job {subject corner netlist} {
    set cell [dict get $subject cell]
    set dir [jisync::measure_dir $cell $corner]
    set deck [jisync::tau_ss_family $subject $corner $netlist]
    file delete -force [file join $dir tau_ss.txt] [file join $dir tau_master.txt] [file join $dir tau_slave.txt] [jisync::tau_key_path $cell $corner]
    return [dict create name $cell/$corner/tau_ss folder [file join $dir run tau_ss] \
                deck [dict get $deck deck] points [dict get $deck points] fields [dict get $deck fields] \
                result [file join $dir tau_ss.txt] tau [list $subject $corner $netlist]]
}

# The latches' jobs of each tau_ss job, from its result
proc jisync::tau_latch_jobs {jobs} {
    set after {}
    foreach job $jobs {
        if {![dict exists $job tau]} continue
        lassign [dict get $job tau] subject corner netlist
        set cell [dict get $subject cell]
        set dir [jisync::measure_dir $cell $corner]
        set ss [jisync::tau_ss_points $cell $corner]
        foreach latch {master slave} {
            set deck [jisync::tau_family $subject $corner $netlist $latch [dict get $ss $latch]]
            lappend after [dict create name $cell/$corner/tau_$latch folder [file join $dir run tau_$latch] \
                               deck [dict get $deck deck] points [dict get $deck points] fields [dict get $deck fields] \
                               result [file join $dir tau_$latch.txt]]
        }
    }
    return $after
}

# Each tau result's key, once all its families are kept; the fit is made
# where a figure is asked for
proc jisync::tau_keep_keys {jobs} {
    foreach job $jobs {
        if {![dict exists $job tau]} continue
        lassign [dict get $job tau] subject corner netlist
        set cell [dict get $subject cell]
        jisync::write_file [jisync::tau_key_path $cell $corner] "[jisync::tau_key $netlist [dict get $subject subckt] $corner $subject]\n"
    }
}

# a wrong Q past the balance

# For a synchroniser: data edges OFFSET ps before and after the balance
# that the master's bisection found, on the same bench with the clock
# falling and rising once more. Q one period later must hold D's new level
# for the early edge and the old one for the late edge, so the first
# stage's missed capture reaches Q. Returns Q's level at the end of each
# run as a share of the supply, early first.
proc jisync::wrong_q_check {cell corner {offset 3.0}} {
    set subject [jisync::measure_subject $cell]
    set netlist [jisync::measure_netlist $cell]
    set vdd [dict get [jisync::corner $corner] vdd]
    set points [jisync::measured $cell $corner tau_master]
    set balance [dict get [lindex $points 0] offset]
    set ss [jisync::tau_ss_points $cell $corner]
    set deck [jisync::tau_family $subject $corner $netlist master [dict get $ss master]]
    set text [dict get $deck deck]
    set period 8.0
    set clock [dict get $::jisync::tau_times clock]
    set f $::jisync::fast_ramp
    set clock_node [string tolower [dict get $subject clock]]
    set out [string tolower [lindex [dict get $subject outputs] 0]]
    set stop [expr {$clock + 1.5 * $period}]
    set lines {}
    foreach line [split $text \n] {
        if {[string match ".control" $line]} break
        if {[string match "v$clock_node *" $line]} {
            set line [jisync::pwl_source $clock_node $clock_node [jisync::wave 0 [list [list $clock 1 $f] \
                          [list [expr {$clock + $period / 2}] 0 $f] [list [expr {$clock + $period}] 1 $f]] $vdd]]
        }
        lappend lines $line
    }
    set tmax [expr {max($::jisync::tau_step, $::jisync::tau_step_share * [dict get $ss master tau_ss] * 1e-3)}]
    set body {}
    foreach side {1 -1} {
        set x [expr {$balance + $side * $offset * 1e-3}]
        lappend body [list "let x = $x" {*}[jisync::offset_lines] "reset" "save v($out)" \
                          [format "tran %s %s 0 %s" [jisync::ns [expr {min($tmax, 0.01)}]] [jisync::ns $stop] [jisync::ns $tmax]] \
                          "let q = v($out)\[length(v($out)) - 1\] / $vdd" \
                          "echo \"point $side \$&q\" >> points.txt" "destroy all"]
    }
    lappend lines {*}[jisync::control_lines $body 2]
    set folder [jisync::build_dir measure $cell $corner check wrong_q]
    jisync::run_families [list [dict create name $cell/$corner/wrong_q folder $folder deck [join $lines \n] points 2]]
    set results [jisync::read_points [file join $folder points.txt] {side q} 2]
    return [lmap point $results {dict get $point q}]
}

# views

# a cell's name in the views: ours in full, a kit cell as it is
proc jisync::view_name {cell} {
    return [expr {$cell in $::jisync::library ? [jisync::full_name $cell] : $cell}]
}

# The registers of the library and the kit flop that each is set beside
proc jisync::tau_cells {} {
    set cells {}
    set kits {}
    foreach name $::jisync::library {
        if {![llength [jisync::register_stages $name]]} continue
        lappend cells $name
        set kit_cell [jisync::cell_info $name kit]
        if {$kit_cell ni $kits} {
            lappend kits $kit_cell
        }
    }
    return [concat $cells $kits]
}

# Datasheet lines of tau at CORNERS: each register and the kit flop, with
# tau_eff over the kit flop's at the same corner. KEPT holds rows by view
# name and corner to take in place of those made from build/.
proc jisync::tau_datasheet_lines {corners {kept {}}} {
    set lines [list "| cell | corner | tau_m (ps) | tau_s (ps) | tau_eff (ps) | tau_ss (ps) | loop estimate (ps) | master fit window (ps) | fit rms (ps) | tau_eff over kit |" \
                   "|---|---|---|---|---|---|---|---|---|---|"]
    foreach corner $corners {
        set kit_eff [dict create]
        foreach cell [jisync::tau_cells] {
            set name [jisync::view_name $cell]
            if {[dict exists $kept "$name $corner"]} {
                lappend lines [dict get $kept "$name $corner"]
                continue
            }
            set figures [jisync::tau_figures $cell $corner]
            set kit_cell [expr {$name eq $cell ? $cell : [jisync::cell_info $cell kit]}]
            if {![dict exists $kit_eff $kit_cell]} {
                dict set kit_eff $kit_cell [dict get [jisync::tau_figures $kit_cell $corner] tau_eff]
            }
            set fit [dict get $figures master fit]
            lassign [dict get $fit window] top bottom
            lappend lines [format "| %s | %s | %s | %s | %s | %s | %s | %s to %s | %s | %.2f |" $name $corner \
                               [jisync::figure_text [dict get $figures tau_m]] [jisync::figure_text [dict get $figures tau_s]] \
                               [jisync::figure_text [dict get $figures tau_eff]] [jisync::figure_text [dict get $figures tau_ss]] \
                               [jisync::figure_text [dict get $figures master loop]] $top $bottom \
                               [jisync::figure_text [dict get $fit rms]] \
                               [expr {[dict get $figures tau_eff] / [dict get $kit_eff $kit_cell]}]]
        }
    }
    return $lines
}

proc jisync::tau_datasheet_section {corners {kept {}}} {
    return [list "## Resolution" "" \
        "tau_m and tau_s are the time constants of the master and slave latch, each fitted to the tail of resolution time against data offset from the balance point (for the slave, against the clock's high width), and tau_eff = 2 / (1/tau_m + 1/tau_s). tau_ss is the master's small-signal estimate from its balanced pair, and the loop estimate the growth of a millivolt's imbalance from the same balance in a transient. For sync2rtp_1 the first stage is measured. All come from \`jisync::measure\` on the netlists of \`signoff extract\` in the \`make library\` run that \`make views\` copied here, and doc/tau_tt_025C_1v80.png plots the master tails at tt_025C_1v80." "" \
        {*}[jisync::tau_datasheet_lines $corners $kept] ""]
}

# The master tails at CORNER for the plot: each cell's points and its fit,
# or the lines that KEPT holds by view name
proc jisync::tau_points_text {corner {kept {}}} {
    set lines [list "# generated by jisync::views (tcl/tau.tcl) from build/measure/*/$corner/tau_master.txt" \
                   "# point CELL OFFSET_PS EARLY_PS LATE_PS MEAN_PS IN_FIT, and fit CELL TAU_PS T0_PS HI_PS LO_PS CORNER"]
    foreach cell [jisync::tau_cells] {
        set name [jisync::view_name $cell]
        if {[dict exists $kept $name]} {
            lappend lines {*}[dict get $kept $name]
            continue
        }
        set fit [dict get [jisync::tau_figures $cell $corner] master fit]
        foreach row [dict get $fit rows] {
            if {[dict get $row early] < 0 || [dict get $row late] < 0} continue
            lappend lines [join [list point $name [dict get $row offset] [dict get $row early] [dict get $row late] \
                                     [format %.6g [dict get $row mean]] [expr {[dict get $row offset] in [dict get $fit in]}]] \t]
        }
        lassign [dict get $fit window] top bottom
        lappend lines [join [list fit $name [format %.6g [dict get $fit tau]] [format %.6g [dict get $fit t0]] $top $bottom $corner] \t]
    }
    return [join $lines \n]\n
}

# doc/datasheet_corners.md: tau at the corners outside CI, from make
# corners. A latch whose tail gives no fit there is listed with the reason,
# beside its tau_ss and loop estimate.
proc jisync::corners_datasheet_text {corners} {
    set lines [list "<!-- generated by jisync::corner_views (tcl/tau.tcl) from build/measure at [join $corners {, }] -->" \
                   "# jisync datasheet, other corners" "" \
                   "These figures come from \`make corners\`, outside CI, on the netlists of \`signoff extract\`, with the benches of doc/design.rst, section Resolution. At ss_n40C_1v60 the pairs sit in weak inversion at the balance point, so the hold phase of each run lasts $::jisync::tau_hold times the latch's tau_ss and the step is [expr {$::jisync::tau_step * 1000}] ps only near the clock and data edges. The Liberty of ss_100C_1v60 and ff_n40C_1v95 is not characterised yet." "" \
                   "| cell | corner | latch | tau (ps) | fit window (ps) | fit rms (ps) | tau_ss (ps) | loop estimate (ps) |" \
                   "|---|---|---|---|---|---|---|---|"]
    foreach corner $corners {
        foreach cell [jisync::tau_cells] {
            set name [jisync::view_name $cell]
            set ss [jisync::tau_ss_points $cell $corner]
            foreach latch {master slave} {
                set points [jisync::measured $cell $corner tau_$latch]
                if {[catch {jisync::tau_fit [lrange $points 1 end]} fit]} {
                    set columns [list "no fit" [string map {"jisync: " ""} $fit] -]
                } else {
                    lassign [dict get $fit window] top bottom
                    set columns [list [jisync::figure_text [dict get $fit tau]] "$top to $bottom" [jisync::figure_text [dict get $fit rms]]]
                }
                lappend lines "| $name | $corner | $latch | [join $columns { | }] | [jisync::figure_text [dict get $ss $latch tau_ss]] | [jisync::figure_text [dict get $ss $latch loop]] |"
            }
        }
    }
    lappend lines "" "tau_eff and its ratio to the kit flop's, where every latch has a fit:" "" \
        "| cell | corner | tau_eff (ps) | tau_eff over kit |" "|---|---|---|---|"
    foreach corner $corners {
        foreach cell [jisync::tau_cells] {
            set name [jisync::view_name $cell]
            if {[catch {
                set ratio [expr {$name eq $cell ? 1.0 : [jisync::tau_eff_over_kit $cell $corner]}]
                set columns [list [jisync::figure_text [dict get [jisync::tau_figures $cell $corner] tau_eff]] [format %.2f $ratio]]
            }]} {
                set columns {"no fit" -}
            }
            lappend lines "| $name | $corner | [join $columns { | }] |"
        }
    }
    return [join $lines \n]\n
}

# make corners: the registers and the kit flop at the cold corner, and
# its page in build/views/doc; a tau_eff over its row's limit fails, after
# the page is written
proc jisync::corner_views {{corners {ss_n40C_1v60}}} {
    jisync::measure {*}[jisync::tau_cells] -corners $corners
    set path [jisync::write_file [jisync::build_dir views doc datasheet_corners.md] [jisync::corners_datasheet_text $corners]]
    set broken [jisync::tau_limit_breaks $corners]
    if {[llength $broken]} {
        error "jisync: [join $broken {; }]"
    }
    return $path
}

# The binding tau_vs_kit rows of the specification, each as its cell's
# short name and its largest ratio, from the limits and the benches that
# signoff/jisync.toml names
proc jisync::tau_limits {} {
    set benches [dict create]
    foreach block [jisync::toml_blocks [file join $::jisync::root signoff jisync.toml] bench] {
        if {[dict exists $block name] && [dict exists $block cell]} {
            dict set benches [dict get $block name] [string map {jisync__ ""} [dict get $block cell]]
        }
    }
    set limits [dict create]
    foreach block [jisync::toml_blocks [file join $::jisync::root signoff jisync.limits.toml] spec] {
        if {![dict exists $block figure] || ![dict exists $block max]} continue
        if {[dict exists $block stretch] && [dict get $block stretch] eq "true"} continue
        if {![regexp {^(\w+)\.tau_vs_kit$} [dict get $block figure] -> bench]} continue
        if {[dict exists $benches $bench]} {
            dict set limits [dict get $benches $bench] [dict get $block max]
        }
    }
    return $limits
}

# The key = value pairs of each [[KIND]] table in a TOML file, values as
# written less their quotes
proc jisync::toml_blocks {path kind} {
    set blocks {}
    set block ""
    foreach line [jisync::read_lines $path "the configuration"] {
        set line [string trim $line]
        if {[regexp {^\[\[?([^\]]+)\]\]?$} $line -> table]} {
            if {$block ne ""} {
                lappend blocks [lindex $block 1]
            }
            set block [expr {$table eq $kind ? [list $kind {}] : ""}]
            continue
        }
        if {$block ne "" && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            lset block 1 [dict replace [lindex $block 1] $key $value]
        }
    }
    if {$block ne ""} {
        lappend blocks [lindex $block 1]
    }
    return $blocks
}

# tau_eff of CELL over its kit flop's at CORNER
proc jisync::tau_eff_over_kit {cell corner} {
    set kit_cell [jisync::cell_info $cell kit]
    return [expr {[dict get [jisync::tau_figures $cell $corner] tau_eff] / [dict get [jisync::tau_figures $kit_cell $corner] tau_eff]}]
}

# Each register whose tau_eff over the kit flop's at CORNER passes its row
proc jisync::tau_limit_breaks {corners} {
    set broken {}
    dict for {cell most} [jisync::tau_limits] {
        foreach corner $corners {
            set ratio [jisync::tau_eff_over_kit $cell $corner]
            if {$ratio > $most} {
                lappend broken [format "%s at %s: tau_eff over the kit flop's is %.3f, over its limit %s" $cell $corner $ratio $most]
            }
        }
    }
    return $broken
}
