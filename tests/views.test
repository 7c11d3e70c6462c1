# LEF, Verilog and Liberty writers

proc case_build {args} {
    set dir [fresh_build]
    file mkdir [file join $dir mag]
    foreach name $args {
        file copy [file join $::cases mag $name] [file join $dir mag $name]
    }
    return $dir
}

test mag-read {a small layout read in um} -body {
    set mag [jisync::read_mag [file join $::cases mag jisync__inv_1.mag]]
    list [dict get $mag bbox] [lindex [dict get $mag rects locali] 2] [llength [dict get $mag labels]]
} -result {{0.000 0.000 1.380 4.080} {0.605 1.700 0.775 2.040} 6}

test mag-missing {a missing layout fails} -body {
    jisync::read_mag [file join $::cases mag no_such.mag]
} -returnCodes error -match glob -result "*no layout*"

test mag-not-magic {a file that is no Magic layout fails} -body {
    jisync::read_mag [write_case notmag.mag "hello\n"]
} -returnCodes error -match glob -result "*is not a Magic layout*"

test mag-garbled-rect {a rect line with three numbers fails, naming its line} -body {
    jisync::read_mag [write_case garbled.mag "magic\ntech sky130A\n<< locali >>\nrect 0 0 10\n<< properties >>\nstring FIXED_BBOX 0 0 92 816\n"]
} -returnCodes error -match glob -result "*garbled.mag:4: cannot read*"

test mag-hierarchy {a layout with a subcell fails} -body {
    jisync::read_mag [write_case sub.mag "magic\ntech sky130A\nuse foo foo_0\n<< properties >>\nstring FIXED_BBOX 0 0 92 816\n"]
} -returnCodes error -match glob -result "*must be flat*"

test mag-no-bbox {a layout without FIXED_BBOX fails} -body {
    jisync::read_mag [write_case nobbox.mag "magic\ntech sky130A\n<< locali >>\nrect 0 0 10 10\n"]
} -returnCodes error -match glob -result "*has no FIXED_BBOX*"

test merge-either-order {two rectangles sharing an edge become one, given in either order} -body {
    list [jisync::merge_rects {{0 0 1 1} {1 0 2 1}}] [jisync::merge_rects {{1 0 2 1} {0 0 1 1}}]
} -result {{{0 0 2 1}} {{0 0 2 1}}}

test merge-part-edge {rectangles sharing part of an edge stay apart} -body {
    llength [jisync::merge_rects {{0 0 1 1} {1 0 2 2}}]
} -result 2

test components-corner {rectangles meeting at a corner only are two groups} -body {
    llength [jisync::components {{0 0 1 1} {1 1 2 2}}]
} -result 2

test components-edge {rectangles sharing an edge are one group} -body {
    llength [jisync::components {{0 0 1 1} {1 0 2 2} {5 5 6 6}}]
} -result 2

test lef-pins {the case layout's pins: A and Y on li1, the rails on met1, the rest as OBS} -setup {
    case_build jisync__inv_1.mag
} -body {
    set lef [jisync::lef_macro inv_1 {mn 0.65 mp 1.0}]
    list [regexp {PIN A\n.*?RECT 0.605 1.700 0.775 2.040 ;\n    END\n  END A} $lef] \
        [regexp {PIN Y\n.*?LAYER li1 ;\n        RECT 0.945 0.500 1.235 3.500 ;\n    END} $lef] \
        [regexp {PIN VGND\n.*?SHAPE ABUTMENT ;\n    PORT\n      LAYER met1 ;\n        RECT 0.000 -0.240 1.380 0.240 ;} $lef] \
        [regexp {OBS\n      LAYER li1 ;\n.*RECT 0.390 0.085 0.560 0.900 ;.*LAYER met1 ;\n        RECT 0.500 2.000 0.650 2.500 ;\n  END} $lef] \
        [regexp {ANTENNAGATEAREA 0.247500} $lef]
} -cleanup {
    restore_build
} -result {1 1 1 1 1}

test lef-label-off-metal {a port label on no metal fails} -setup {
    set dir [case_build]
    set f [open [file join $::cases mag jisync__inv_1.mag]]
    set text [string map {"flabel locali 121 340 155 408" "flabel locali 20 500 40 520"} [read $f]]
    close $f
    set f [open [file join $dir mag jisync__inv_1.mag] w]
    puts -nonewline $f $text
    close $f
} -body {
    jisync::lef_macro inv_1 {mn 0.65 mp 1.0}
} -cleanup {
    restore_build
} -returnCodes error -match glob -result "*label A of jisync__inv_1 is on no li1*"

test lef-port-missing {a port with no label fails} -setup {
    set dir [case_build]
    set f [open [file join $::cases mag jisync__inv_1.mag]]
    set text [string map {"0 0 0 Y\n" "0 0 0 VNB\n"} [read $f]]
    close $f
    set f [open [file join $dir mag jisync__inv_1.mag] w]
    puts -nonewline $f $text
    close $f
} -body {
    jisync::lef_macro inv_1 {mn 0.65 mp 1.0}
} -cleanup {
    restore_build
} -returnCodes error -match glob -result "*port Y of jisync__inv_1 has no label*"

# The kit's LEF gives sky130_fd_sc_hd__inv_1 SIZE 1.380 BY 2.720.
test kit-size {the kit inverter's size from its LEF} -body {
    dict get [jisync::lef_sizes [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]] sky130_fd_sc_hd__inv_1
} -result {1.380 2.720}

test kit-lef-missing {a missing LEF fails} -body {
    jisync::lef_sizes [file join $::cases no_such.lef]
} -returnCodes error -match glob -result "*cannot read the LEF*"

# area by hand: 1.38 x 4.08 = 5.6304 um2
test liberty-area {the Liberty area of the case layout} -setup {
    case_build jisync__inv_1.mag
} -body {
    join [jisync::liberty_cell inv_1] \n
} -cleanup {
    restore_build
} -match glob -result "*area : 5.6304;*function : \"!A\";*"

test liberty-corner-unknown {an unknown corner fails} -body {
    jisync::liberty_text tt_nokit
} -returnCodes error -match glob -result "*unknown corner 'tt_nokit'*"

test liberty-header {each Liberty file says that nothing is characterised yet} -setup {
    case_build jisync__inv_1.mag
    set saved $::jisync::library
    set ::jisync::library {inv_1}
} -body {
    lindex [split [jisync::liberty_text ss_125C_1v60] \n] 0
} -cleanup {
    set ::jisync::library $saved
    restore_build
} -match glob -result "/\\* generated by jisync::views*no timing, power or capacitance is characterised yet*"

test verilog-tie {conb_1's model ties HI and LO} -body {
    jisync::verilog_text conb_1
} -match glob -result "*assign HI = 1'b1;*assign LO = 1'b0;*"

test verilog-inv {inv_1's model inverts} -body {
    jisync::verilog_text inv_1
} -match glob -result "*input  A,*output Y*`ifdef USE_POWER_PINS*assign Y = ~A;*"

test views-missing-layout {views with a cell not drawn fails and writes no view} -setup {
    set dir [case_build jisync__inv_1.mag]
} -body {
    list [catch {jisync::views} message] [string match "*no layout*" $message] [file exists [file join $dir views]]
} -cleanup {
    restore_build
} -result {1 1 0}

test merge-inside {a rectangle inside another is dropped} -body {
    jisync::merge_rects {{0 0 4 4} {1 1 2 2}}
} -result {{0 0 4 4}}
