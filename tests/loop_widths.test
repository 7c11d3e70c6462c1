# the loop_widths study's ranking (study/loop_widths/loop.tcl)

source [file join $::jisync_root study loop_widths loop.tcl]

# estimates by corner and latch, as loop::estimates returns them
proc loop_case {tt_m tt_s ss_m ss_s} {
    return [dict create tt_025C_1v80 [dict create master $tt_m slave $tt_s] \
                ss_125C_1v60 [dict create master $ss_m slave $ss_s]]
}

set loop_corners {tt_025C_1v80 ss_125C_1v60}

# tau_eff

# by hand: 2 / (1/60 + 1/75) = 2 / (0.016667 + 0.013333) = 2 / 0.03 = 66.67
test loop-tau-eff-hand "loop tau_eff of 60 and 75 ps is the hand figure" -body {
    format %.2f [loop::tau_eff 60 75]
} -result 66.67

test loop-tau-eff-order "loop tau_eff is the same with the latches exchanged" -body {
    list [format %.2f [loop::tau_eff 75 60]] [format %.2f [loop::tau_eff 50 50]]
} -result {66.67 50.00}

test loop-tau-eff-garbled "a garbled loop estimate fails" -body {
    loop::tau_eff 60 7.5.1
} -returnCodes error -match glob -result "*tau of the slave is '7.5.1', not a positive number*"

test loop-tau-eff-zero "a loop estimate of zero fails rather than giving zero" -body {
    loop::tau_eff 0 75
} -returnCodes error -match glob -result "*tau of the master is '0'*"

# worst corner

test loop-worst-slow-larger "the worst corner is the larger ratio when the slow corner's is larger" -body {
    loop::worst {tt_025C_1v80 0.91 ss_125C_1v60 1.07} $loop_corners
} -result 1.07

test loop-worst-typical-larger "the worst corner is the larger ratio when the typical corner's is larger" -body {
    loop::worst {tt_025C_1v80 1.07 ss_125C_1v60 0.91} $loop_corners
} -result 1.07

test loop-worst-corner-order "the worst corner does not hang on the order of the corners" -body {
    list [loop::worst {tt_025C_1v80 0.91 ss_125C_1v60 1.07} [lreverse $loop_corners]] \
        [loop::worst {tt_025C_1v80 1.07 ss_125C_1v60 0.91} [lreverse $loop_corners]]
} -result {1.07 1.07}

test loop-worst-tie "equal ratios give that ratio" -body {
    loop::worst {tt_025C_1v80 0.98 ss_125C_1v60 0.98} $loop_corners
} -result 0.98

test loop-worst-missing-corner "a corner with no ratio fails" -body {
    loop::worst {tt_025C_1v80 0.91} $loop_corners
} -returnCodes error -result "loop: no ratio at ss_125C_1v60"

test loop-worst-garbled "a ratio that is no number fails" -body {
    loop::worst {tt_025C_1v80 0.91 ss_125C_1v60 1.07x} $loop_corners
} -returnCodes error -match glob -result "*ratio at ss_125C_1v60 is '1.07x'*"

test loop-worst-nan "a ratio of NaN fails" -body {
    loop::worst {tt_025C_1v80 0.91 ss_125C_1v60 NaN} $loop_corners
} -returnCodes error -match glob -result "*ratio at ss_125C_1v60 is 'NaN'*"

# ratios against the kit flop

# by hand: 66.67 / 50 = 1.3333 at tt, and 2 / (1/90 + 1/110) = 99.00 over 100 = 0.99 at ss
test loop-ratios-hand "the ratios are loop tau_eff over the kit's at each corner" -body {
    set ratios [loop::ratios [loop_case 60 75 90 110] [loop_case 50 50 100 100] $loop_corners]
    list [format %.4f [dict get $ratios tt_025C_1v80]] [format %.4f [dict get $ratios ss_125C_1v60]] \
        [format %.4f [loop::worst $ratios $loop_corners]]
} -result {1.3333 0.9900 1.3333}

test loop-ratios-missing-kit-corner "a corner the kit flop was not measured at fails" -body {
    loop::ratios [loop_case 60 75 90 110] [dict create tt_025C_1v80 {master 50 slave 50}] $loop_corners
} -returnCodes error -result "loop: the kit flop has no master loop estimate at ss_125C_1v60"

test loop-ratios-missing-latch "a corner with one latch fails" -body {
    loop::ratios [dict create tt_025C_1v80 {master 60} ss_125C_1v60 {master 90 slave 110}] [loop_case 50 50 100 100] $loop_corners
} -returnCodes error -result "loop: ours has no slave loop estimate at tt_025C_1v80"

# best two

test loop-best-listed-first "the least ratios win when they come first in the list" -body {
    loop::best {a 0.90 b 0.95 c 1.10} 2
} -result {a b}

test loop-best-listed-last "the least ratios win when they come last in the list" -body {
    loop::best {c 1.10 b 0.95 a 0.90} 2
} -result {a b}

test loop-best-not-greatest "the greatest ratio is never among the best" -body {
    list [loop::best {a 1.30 b 0.80 c 0.85} 2] [loop::best {a 0.85 b 0.80 c 1.30} 2]
} -result {{b c} {b a}}

test loop-best-tie "equal ratios keep the order of the vectors" -body {
    list [loop::best {a 1.00 b 0.90 c 1.00} 2] [loop::best {c 1.00 b 0.90 a 1.00} 2]
} -result {{b a} {b c}}

test loop-best-garbled "a garbled worst-corner ratio fails" -body {
    loop::best {a 1.00 b - c 0.95} 2
} -returnCodes error -match glob -result "*worst-corner ratio of b is '-'*"

# the area limit: 14% over 22 sites of 0.46 by 4.08 um is 47.07 um^2

test loop-area-at "25 sites keep within the area limit" -body {
    loop::area_ok 25
} -result 1

test loop-area-past "26 sites, one past the limit, do not" -body {
    loop::area_ok 26
} -result 0

test loop-area-garbled "sites that are not a whole number fail" -body {
    loop::area_ok 25.5
} -returnCodes error -result "loop: a cell of '25.5' sites"

# results as the tau_ss family writes them

# A study folder NAME whose tau_ss results of dfrtp_1 at tt_025C_1v80 are LINES
proc loop_folder {name lines} {
    set dir [file join [tcltest::configure -tmpdir] $name]
    file delete -force $dir
    jisync::write_file [file join $dir build measure dfrtp_1 tt_025C_1v80 tau_ss.txt] \
        "# dfrtp_1/tt_025C_1v80/tau_ss, written by jisync::measure (tcl/measure.tcl)\n[join $lines \n]\n"
    return $dir
}

test loop-estimates-read "each latch's loop estimate is read from a study folder's results" -body {
    set dir [loop_folder loop_tau_ss [list [list {kind point latch master a 0.85 tau_ss 64.5 loop 63.89}] \
                                          [list {kind point latch slave a 0.88 tau_ss 73.9 loop 76.78}]]]
    loop::folder_estimates $dir dfrtp_1 tt_025C_1v80
} -result {tt_025C_1v80 {master 63.89 slave 76.78}}

test loop-estimates-missing-field "a latch with no loop field fails and names the folder" -body {
    set dir [loop_folder loop_no_field [list [list {kind point latch master a 0.85 tau_ss 64.5}] \
                                            [list {kind point latch slave a 0.88 tau_ss 73.9 loop 76.78}]]]
    loop::folder_estimates $dir dfrtp_1 tt_025C_1v80
} -returnCodes error -match glob -result "loop: *loop_no_field: the master latch at tt_025C_1v80 has no loop estimate"

test loop-estimates-missing-corner "a corner with no results fails" -body {
    loop::estimates [dict create tt_025C_1v80 {master {loop 63.89} slave {loop 76.78}}] $loop_corners
} -returnCodes error -result "loop: no results at ss_125C_1v60"

test loop-estimates-garbled "a loop estimate that is no number fails" -body {
    loop::estimates [dict create tt_025C_1v80 {master {loop 63.89} slave {loop 7e}}] tt_025C_1v80
} -returnCodes error -match glob -result "*slave loop estimate at tt_025C_1v80 is '7e'*"

test loop-estimates-negative "a negative loop estimate, as a failed measure gives, fails" -body {
    loop::estimates [dict create tt_025C_1v80 {master {loop -1} slave {loop 76.78}}] tt_025C_1v80
} -returnCodes error -match glob -result "*master loop estimate at tt_025C_1v80 is '-1'*"

test loop-folder-missing "a folder with no results fails and names the folder" -body {
    loop::folder_estimates [file join [tcltest::configure -tmpdir] loop_nowhere] dfrtp_1 $loop_corners
} -returnCodes error -match glob -result "loop: *loop_nowhere: cannot read the tau_ss results of dfrtp_1 at tt_025C_1v80 *"

test loop-results-garbled "a garbled line of a result file fails and names the folder" -body {
    loop::folder_estimates [loop_folder loop_garbled [list "\{kind point latch"]] dfrtp_1 tt_025C_1v80
} -returnCodes error -match glob -result "loop: *loop_garbled: *tau_ss.txt: line 2 is garbled"

test loop-folder-restores "a folder's failure leaves the package's build folder as it was" -body {
    set before [jisync::build_dir]
    catch {loop::folder_estimates [file join [tcltest::configure -tmpdir] loop_nowhere] dfrtp_1 $loop_corners}
    expr {[jisync::build_dir] eq $before}
} -result 1

# area from the drawn LEF

test loop-area "sites and area come from the LEF's SIZE" -body {
    lassign [loop::lef_area [write_case loop_cell.lef "MACRO jisync__dfrtp_1\n  ORIGIN 0.000 0.000 ;\n  SIZE 10.120 BY 4.080 ;\nEND jisync__dfrtp_1\n"]] sites area
    list $sites [format %.4f $area]
} -result {22 41.2896}

test loop-area-part-site "a width that is no whole number of sites fails" -body {
    loop::lef_area [write_case loop_part.lef "MACRO x\n  SIZE 10.000 BY 4.080 ;\nEND x\n"]
} -returnCodes error -match glob -result "*10.000 um is not a whole number of 0.46 um sites*"

test loop-area-kit-row "a cell of the kit's row height fails" -body {
    loop::lef_area [write_case loop_kit.lef "MACRO x\n  SIZE 9.200 BY 2.720 ;\nEND x\n"]
} -returnCodes error -match glob -result "*height 2.720 um is not the row's 4.08 um*"

test loop-area-no-size "a LEF with no SIZE fails" -body {
    loop::lef_area [write_case loop_nosize.lef "MACRO x\nEND x\n"]
} -returnCodes error -match glob -result "*gives no SIZE of one cell"

# vectors

test loop-vectors "labels and vectors are read in order, past comments" -body {
    loop::vectors [write_case loop_vectors.tcl "# a study\n# the committed vector\ncommitted {}\n# a wider keeper\nkp_0.64 {kp 0.64 kn 0.52}\n"]
} -result {{committed {}} {kp_0.64 {kp 0.64 kn 0.52}}}

test loop-vectors-nine "a ninth vector fails" -body {
    set text ""
    for {set i 1} {$i <= 9} {incr i} {
        append text "v$i {mp 0.[expr {50 + $i}]}\n"
    }
    loop::vectors [write_case loop_nine.tcl $text]
} -returnCodes error -match glob -result "*holds 9 vectors; the study takes 1 to 8"

test loop-vectors-twice "a label given twice fails" -body {
    loop::vectors [write_case loop_twice.tcl "a {mp 0.64}\na {mp 0.70}\n"]
} -returnCodes error -match glob -result "*label a is given twice"

test loop-vectors-kit "the kit flop's folder name is no label" -body {
    loop::vectors [write_case loop_kit.tcl "kit {mp 0.64}\n"]
} -returnCodes error -match glob -result "*'kit' cannot name a folder*"

test loop-vectors-odd "a vector of odd length fails" -body {
    loop::vectors [write_case loop_odd.tcl "a {mp 0.64 fb}\n"]
} -returnCodes error -match glob -result "*the vector of a is not a dict*"

test loop-vectors-garbled "a width that is no number fails" -body {
    loop::vectors [write_case loop_width.tcl "a {mp 0,64}\n"]
} -returnCodes error -match glob -result "*width mp of a is '0,64', not a number"

test loop-vectors-study "the study's own vectors read" -body {
    expr {[llength [loop::vectors [file join $::jisync_root study loop_widths vectors.tcl]]] >= 1}
} -result 1
