# width vectors: each bad vector fails with a clear message and writes nothing

set ::bad_vectors {
    unknown   {mn 0.65 mp 1.0 mq 0.5}  {*width 'mq' is not a width of inv_1*}
    missing   {mn 0.65}                {*missing width 'mp'*}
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
