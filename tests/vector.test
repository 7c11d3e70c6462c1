# width vectors: a bad one fails and writes nothing, a partial one takes the rest from the committed vector

set ::bad_vectors {
    unknown   {mn 0.65 mp 1.0 mq 0.5}  {*width 'mq' is not a width of inv_1*}
    notnumber {mn 0.65 mp wide}        {*width mp of inv_1 is not a number: 'wide'*}
    odd       {mn 0.65 mp}             {*odd number of entries*}
    twice     {mn 0.65 mn 0.7 mp 1.0}  {*width 'mn' of inv_1 is given twice*}
    notlist   "mn \{0.65 mp 1.0"       {*is not a Tcl list*}
}

foreach {case vector message} $::bad_vectors {
    test vector-$case "a vector with a $case width fails" -body {
        jisync::check_vector inv_1 $vector
    } -returnCodes error -match glob -result $message

    test draw-$case "draw with a $case width fails and writes no file" -setup {
        set dir [fresh_build]
    } -body {
        set failed [catch {jisync::draw inv_1 -w $vector} text]
        list $failed [string match $message $text] [llength [files_under $dir]]
    } -cleanup {
        restore_build
    } -result {1 1 0}
}

# draw-missing used to fail like vector-missing. It now draws, because a
# vector given to draw names only the widths it changes and takes the rest,
# here mp, from widths/inv_1.tcl. check_vector still wants every width.
test vector-missing {a vector with a missing width fails} -body {
    jisync::check_vector inv_1 {mn 0.65}
} -returnCodes error -match glob -result {*missing width 'mp'*}

test draw-missing {draw with a missing width takes it from the committed vector and draws} -setup {
    set dir [fresh_build]
    fake_magic
} -body {
    set vector [jisync::draw inv_1 -w {mn 0.65}]
    list $vector [llength [painted nfet]] [file exists [file join $dir views cells jisync__inv_1.spice]]
} -cleanup {
    real_magic
    restore_build
} -output "jisync: inv_1 takes mp 1.000 from widths/inv_1.tcl\n" -result {{mn 0.650 mp 1.000} 1 1}

test draw-in-magic-bad {with Magic present, a bad vector still stops before anything is painted or written} -setup {
    set dir [fresh_build]
    fake_magic
} -body {
    set failed [catch {jisync::draw inv_1 -w {mn 0.65 mp 0.415}} text]
    list $failed [string match "*under the least width 0.42 um*" $text] [llength $::painted] [llength [files_under $dir]]
} -cleanup {
    real_magic
    restore_build
} -result {1 1 0 0}

test draw-needs-magic {a good vector in tclsh fails for want of Magic and writes no file} -setup {
    set dir [fresh_build]
} -body {
    set failed [catch {jisync::draw inv_1 -w {mn 0.65 mp 1.0}} text]
    list $failed [string match "*draw needs Magic*" $text] [llength [files_under $dir]]
} -cleanup {
    restore_build
} -result {1 1 0}

test draw-bad-option {an unknown option fails} -body {
    jisync::draw inv_1 -x {mn 0.65 mp 1.0}
} -returnCodes error -match glob -result "*draw takes -w VECTOR*"

test draw-unknown-cell {an unknown cell fails} -body {
    jisync::draw nand7_1 -w {}
} -returnCodes error -match glob -result "*unknown cell 'nand7_1'*"

test widths-committed {the committed vector of inv_1 is read and snapped} -body {
    jisync::widths inv_1
} -result {mn 0.650 mp 1.000}

test widths-none {a cell with no committed vector fails} -body {
    jisync::widths probe
} -returnCodes error -match glob -result "*no committed widths for probe*"

test vector-order {a vector comes back in the cell's own order} -body {
    jisync::check_vector buf_2 {mp2 1.0 mn2 0.65 mp1 0.64 mn1 0.42}
} -result {mn1 0.420 mp1 0.640 mn2 0.650 mp2 1.000}

# partial vectors

# A stand-in draw keeps the vector it is handed, so that these cases judge
# the vector alone; the cell's real draw is set aside and put back.
proc stub_draw {cell} {
    fake_magic
    set ::stub_vector {}
    set ::stub_real [expr {[info commands ::jisync::cells::${cell}::draw] ne ""}]
    if {$::stub_real} {
        rename ::jisync::cells::${cell}::draw ::jisync::cells::${cell}::draw_aside
    }
    proc ::jisync::cells::${cell}::draw {w} {
        set ::stub_vector $w
    }
}

proc unstub_draw {cell} {
    rename ::jisync::cells::${cell}::draw {}
    if {$::stub_real} {
        rename ::jisync::cells::${cell}::draw_aside ::jisync::cells::${cell}::draw
    }
    real_magic
}

# counts the reads of a committed vector
proc watch_widths {} {
    set ::widths_read 0
    trace add execution ::jisync::widths enter count_widths_read
}

proc count_widths_read {args} {
    incr ::widths_read
}

proc unwatch_widths {} {
    trace remove execution ::jisync::widths enter count_widths_read
}

# The line draw prints when it takes these widths from the committed vector
proc taken_line {cell keys} {
    set committed [jisync::widths $cell]
    set taken {}
    foreach key $keys {
        lappend taken $key [dict get $committed $key]
    }
    return "jisync: $cell takes $taken from widths/$cell.tcl\n"
}

proc spice_of {dir cell} {
    return [join [jisync::read_lines [file join $dir views cells jisync__$cell.spice] "the schematic"] \n]
}

test draw-partial-sync2rtp_1 {sync2rtp_1 draws as typed and takes the rest from its committed vector} -setup {
    set dir [fresh_build]
    stub_draw sync2rtp_1
} -body {
    jisync::draw sync2rtp_1 -w {mn 0.52 mp 0.84 fb 0.36}
    list $::stub_vector [file exists [file join $dir views cells jisync__sync2rtp_1.spice]]
} -cleanup {
    unstub_draw sync2rtp_1
    restore_build
} -output [taken_line sync2rtp_1 {fbp lvt smn smp kn kp}] \
  -result [list [dict merge [jisync::widths sync2rtp_1] {mn 0.520 mp 0.840 fb 0.360}] 1]

test draw-partial-dfrtp_1 {dfrtp_1 draws as typed and takes the rest from its committed vector} -setup {
    set dir [fresh_build]
    stub_draw dfrtp_1
} -body {
    jisync::draw dfrtp_1 -w {smp 0.7 mp 0.9}
    set spice [spice_of $dir dfrtp_1]
    list $::stub_vector [string match "*XMP mb m VPWR VPB sky130_fd_pr__pfet_01v8 w=0.9 *" $spice] \
        [string match "*XP12 sb s VPWR VPB sky130_fd_pr__pfet_01v8 w=0.7 *" $spice]
} -cleanup {
    unstub_draw dfrtp_1
    restore_build
} -output [taken_line dfrtp_1 {mn fb fbp lvt smn kn kp}] \
  -result [list [dict merge [jisync::widths dfrtp_1] {mp 0.900 smp 0.700}] 1 1]

test draw-taken-exactly {the printed line names exactly the widths taken, in the cell's order} -setup {
    set dir [fresh_build]
    stub_draw sync2rtp_1
} -body {
    jisync::draw sync2rtp_1 -w {smn 0.5 mn 0.6}
    dict get $::stub_vector smn
} -cleanup {
    unstub_draw sync2rtp_1
    restore_build
} -output [taken_line sync2rtp_1 {mp fb fbp lvt smp kn kp}] -result 0.500

test draw-taken-all {an empty vector takes every width} -setup {
    set dir [fresh_build]
    fake_magic
} -body {
    jisync::draw inv_1 -w {}
} -cleanup {
    real_magic
    restore_build
} -output [taken_line inv_1 {mn mp}] -result [jisync::widths inv_1]

test draw-complete-silent {a complete vector prints nothing and leaves the committed vector unread} -setup {
    set dir [fresh_build]
    stub_draw sync2rtp_1
    watch_widths
} -body {
    jisync::draw sync2rtp_1 -w {kp 0.6 smp 0.7 smn 0.5 kn 0.45 lvt 1 fbp 0.5 fb 0.4 mp 0.9 mn 0.6}
    list $::stub_vector $::widths_read
} -cleanup {
    unwatch_widths
    unstub_draw sync2rtp_1
    restore_build
} -output "" -result {{mn 0.600 mp 0.900 fb 0.400 fbp 0.500 lvt 1 smn 0.500 smp 0.700 kn 0.450 kp 0.600} 0}

test vector-partial {check_vector still wants a complete vector} -body {
    jisync::check_vector sync2rtp_1 {mn 0.52 mp 0.84 fb 0.36}
} -returnCodes error -match glob -result "*width vector for sync2rtp_1 is missing width 'fbp'*"

test draw-partial-uncommitted {a partial vector of a cell with no committed vector fails and writes no file} -setup {
    set dir [fresh_build]
    fake_magic
} -body {
    set failed [catch {jisync::draw probe -w {n 0.36}} text]
    list $failed [string match "*no committed widths for probe*" $text] [llength $::painted] [llength [files_under $dir]]
} -cleanup {
    real_magic
    restore_build
} -result {1 1 0 0}

# Every bad partial vector fails before the committed vector is read, and
# prints, paints and writes nothing.
set ::bad_partials {
    unknown   {mn 0.52 mq 0.5}   {*width 'mq' is not a width of sync2rtp_1*}
    notnumber {mp wide}          {*width mp of sync2rtp_1 is not a number: 'wide'*}
    odd       {mn 0.52 mp}       {*odd number of entries*}
    twice     {fb 0.36 fb 0.4}   {*width 'fb' of sync2rtp_1 is given twice*}
    notlist   "mn \{0.52"        {*is not a Tcl list*}
    undern    {fb 0.355}         {*width fb of sync2rtp_1 is 0.355 um, under the least width 0.36 um of nfet_01v8*}
    underp    {smp 0.415}        {*width smp of sync2rtp_1 is 0.415 um, under the least width 0.42 um of pfet_01v8*}
    lvt       {lvt 1 mn 0.415}   {*width mn of sync2rtp_1 is 0.415 um with lvt 1, under the least width 0.42 um of nfet_01v8_lvt*}
    lvtlast   {mn 0.415 lvt 1}   {*width mn of sync2rtp_1 is 0.415 um with lvt 1, under the least width 0.42 um of nfet_01v8_lvt*}
    choice    {lvt 2}            {*choice lvt of sync2rtp_1 must be 0 or 1, not 2*}
    nearone   {lvt 0.998}        {*choice lvt of sync2rtp_1 must be 0 or 1, not 0.998*}
}

foreach {case vector message} $::bad_partials {
    test draw-partial-$case "draw -w {$vector} fails before the committed vector is read and writes no file" -setup {
        set dir [fresh_build]
        stub_draw sync2rtp_1
        watch_widths
    } -body {
        set failed [catch {jisync::draw sync2rtp_1 -w $vector} text]
        list $failed [string match $message $text] $::widths_read [llength $::painted] $::stub_vector [llength [files_under $dir]]
    } -cleanup {
        unwatch_widths
        unstub_draw sync2rtp_1
        restore_build
    } -output "" -result {1 1 0 0 {} 0}
}

# lvt limits, each mn at its least width and one grid step under
set ::lvt_base {mn 0.520 mp 0.840 fb 0.360 fbp 0.420 lvt 0 smn 0.420 smp 0.640 kn 0.420 kp 0.420}
set ::lvt_limits {
    1 0.42 0.415 nfet_01v8_lvt {*width mn of dfrtp_1 is 0.415 um with lvt 1, under the least width 0.42 um of nfet_01v8_lvt, which has no narrower model bin*}
    0 0.36 0.355 nfet_01v8     {*width mn of dfrtp_1 is 0.355 um, under the least width 0.36 um of nfet_01v8*}
}

foreach {lvt good bad kind message} $::lvt_limits {
    test lvt-$lvt-at "with lvt $lvt, mn at $good um passes" -body {
        jisync::check_vector dfrtp_1 [dict replace $::lvt_base lvt $lvt mn $good]
    } -result [dict replace $::lvt_base lvt $lvt mn [format %.3f $good]]

    test lvt-$lvt-past "with lvt $lvt, mn at $bad um fails" -body {
        jisync::check_vector dfrtp_1 [dict replace $::lvt_base lvt $lvt mn $bad]
    } -returnCodes error -match glob -result $message

    test draw-lvt-$lvt-at "draw with lvt $lvt and mn at $good um draws mn as $kind" -setup {
        set dir [fresh_build]
        stub_draw dfrtp_1
    } -body {
        jisync::draw dfrtp_1 -w [list lvt $lvt mn $good]
        list [dict get $::stub_vector mn] [string match "*XMN mb m VGND VNB sky130_fd_pr__${kind} w=$good *" [spice_of $dir dfrtp_1]]
    } -cleanup {
        unstub_draw dfrtp_1
        restore_build
    } -output [taken_line dfrtp_1 {mp fb fbp smn smp kn kp}] -result [list [format %.3f $good] 1]

    test draw-lvt-$lvt-past "draw with lvt $lvt and mn at $bad um fails before the committed vector is read and writes no file" -setup {
        set dir [fresh_build]
        stub_draw dfrtp_1
        watch_widths
    } -body {
        set failed [catch {jisync::draw dfrtp_1 -w [list lvt $lvt mn $bad]} text]
        list $failed [string match $message $text] $::widths_read [llength $::painted] [llength [files_under $dir]]
    } -cleanup {
        unwatch_widths
        unstub_draw dfrtp_1
        restore_build
    } -output "" -result {1 1 0 0 0}
}

test lvt-other-widths {lvt 1 leaves a width outside lvt_widths at the nfet_01v8 least width} -body {
    jisync::check_vector dfrtp_1 [dict replace $::lvt_base lvt 1 fb 0.36]
} -result {mn 0.520 mp 0.840 fb 0.360 fbp 0.420 lvt 1 smn 0.420 smp 0.640 kn 0.420 kp 0.420}

test draw-lvt-committed {lvt 1 with an mn the lvt pair can hold draws with the other committed widths} -setup {
    set dir [fresh_build]
    stub_draw dfrtp_1
} -body {
    jisync::draw dfrtp_1 -w {lvt 1 mn 1.0}
    dict get $::stub_vector lvt
} -cleanup {
    unstub_draw dfrtp_1
    restore_build
} -output [taken_line dfrtp_1 {mp fb fbp smn smp kn kp}] -result 1

# The committed mn is the widest that lvt 0 holds, past the lvt pair's limit,
# so lvt 1 alone fails on the LVTN limit and paints and writes nothing.
test draw-lvt-committed-wide {lvt 1 alone over the committed mn of 1.36 um fails and writes no file} -setup {
    set dir [fresh_build]
    stub_draw dfrtp_1
} -body {
    set failed [catch {jisync::draw dfrtp_1 -w {lvt 1}} text]
    list $failed $text [llength $::painted] $::stub_vector [llength [files_under $dir]]
} -cleanup {
    unstub_draw dfrtp_1
    restore_build
} -output [taken_line dfrtp_1 {mn mp fb fbp smn smp kn kp}] \
  -result {1 {jisync: mn = 1.360 um is too wide for the flop: its LVTN comes within implant_width of the HVTP band (at most 1.005 um)} 0 {} 0}

# A committed vector with lvt 1, and the user's call over it: fb at 0.36 um
# is not an lvt width, so the call draws as typed.
test draw-over-committed-lvt {the user's call over a committed vector with lvt 1 draws as typed with the committed rest} -setup {
    set dir [fresh_build]
    stub_draw sync2rtp_1
    set saved $::jisync::root
    set ::jisync::root [file join $::cases widths_lvt1]
} -body {
    jisync::draw sync2rtp_1 -w {mn 0.52 mp 0.84 fb 0.36}
    set spice [spice_of $dir sync2rtp_1]
    list $::stub_vector [string match "*XMN_1 mb_1 m_1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 *" $spice] \
        [string match "*XN4_1 m_1 clkp x3_1 VNB sky130_fd_pr__nfet_01v8 w=0.36 *" $spice]
} -cleanup {
    set ::jisync::root $saved
    unstub_draw sync2rtp_1
    restore_build
} -output "jisync: sync2rtp_1 takes fbp 0.650 lvt 1 smn 0.520 smp 0.840 kn 0.520 kp 0.650 from widths/sync2rtp_1.tcl\n" \
  -result {{mn 0.520 mp 0.840 fb 0.360 fbp 0.650 lvt 1 smn 0.520 smp 0.840 kn 0.520 kp 0.650} 1 1}
