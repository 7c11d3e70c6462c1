# cell limits, schematics and painted geometry

# each limit: the widest vector that draws, then one grid step past it
set ::limits {
    inv_1  {mn 1.305 mp 1.0}                      {mn 1.310 mp 1.0}                      {*mn = 1.310 um is too wide*}
    inv_1  {mn 0.65 mp 1.645}                     {mn 0.65 mp 1.650}                     {*mp = 1.650 um is too wide*}
    conb_1 {mn 0.625 mp 0.42}                     {mn 0.630 mp 0.42}                     {*mn = 0.630 um is too wide*}
    conb_1 {mn 0.42 mp 0.625}                     {mn 0.42 mp 0.630}                     {*mp = 0.630 um is too wide*}
    buf_2  {mn1 0.42 mp1 0.64 mn2 0.965 mp2 1.0}  {mn1 0.42 mp1 0.64 mn2 0.970 mp2 1.0}  {*c3n rail strap*}
    buf_2  {mn1 0.42 mp1 0.64 mn2 0.65 mp2 1.305} {mn1 0.42 mp1 0.64 mn2 0.65 mp2 1.310} {*c3p rail strap*}
    buf_2  {mn1 0.65 mp1 0.64 mn2 0.65 mp2 1.0}   {mn1 0.655 mp1 0.64 mn2 0.65 mp2 1.0}  {*mn1 <= mn2*}
    buf_2  {mn1 0.42 mp1 1.0 mn2 0.65 mp2 1.0}    {mn1 0.42 mp1 1.005 mn2 0.65 mp2 1.0}  {*mp1 <= mp2*}
}
set i 0
foreach {cell good bad message} $::limits {
    incr i
    test limit-$cell-$i-at "$cell draws at $good" -body {
        catch {jisync::check_vector $cell $good}
    } -result 0
    test limit-$cell-$i-past "$cell refuses $bad" -body {
        jisync::check_vector $cell $bad
    } -returnCodes error -match glob -result $message
}

# Each width of the flops at its least and widest, and one grid step past
# either, the others at the widths of 5d2d54e's drawing; the widest are
# where the drawing runs out of room
set ::flop_base {mn 0.520 mp 0.840 fb 0.360 fbp 0.420 lvt 0 smn 0.420 smp 0.640 kn 0.420 kp 0.420}
set ::flop_limits {
    mn  0.36 1.36  {its diffusion reaches the n-well}
    mp  0.42 1.33  {the pair's pFET reaches m's gate contact on T5}
    fb  0.36 1.02  {the feedback stack reaches the clkp contact on T4}
    fbp 0.42 0.655 {the feedback's pFETs reach RESET_B's gate contact on T7}
    smn 0.36 1.36  {its diffusion reaches the n-well}
    smp 0.42 0.99  {the slave pair's pFET reaches s's gate contact on T6}
    kn  0.36 0.68  {the keeper's nFETs reach the clkn contact on T3}
    kp  0.42 0.65  {the keeper's pFETs reach the clkp contact on T7}
}

foreach cell {dfrtp_1 sync2rtp_1} {
    foreach {key least most why} $::flop_limits {
        test limit-$cell-$key-least "$cell takes $key at its least width, $least um" -body {
            dict get [jisync::check_vector $cell [dict replace $::flop_base $key $least]] $key
        } -result [format %.3f $least]

        test limit-$cell-$key-under "$cell refuses $key one grid step under its least width" -body {
            jisync::check_vector $cell [dict replace $::flop_base $key [expr {$least - 0.005}]]
        } -returnCodes error -match glob -result "*width $key of $cell is [format %.3f [expr {$least - 0.005}]] um, under the least width*"

        test limit-$cell-$key-widest "$cell takes $key at its widest, $most um" -body {
            dict get [jisync::check_vector $cell [dict replace $::flop_base $key $most]] $key
        } -result [format %.3f $most]

        test limit-$cell-$key-past "$cell refuses $key one grid step past its widest" -body {
            jisync::check_vector $cell [dict replace $::flop_base $key [expr {$most + 0.005}]]
        } -returnCodes error -result "jisync: $key = [format %.3f [expr {$most + 0.005}]] um is too wide for the flop: $why (at most [format %.3f $most] um)"
    }
}

test limit-mn-lvt-widest {with lvt 1, mn stops where its LVTN keeps implant_width from the HVTP band} -body {
    list [dict get [jisync::check_vector dfrtp_1 [dict replace $::flop_base lvt 1 mn 1.005]] mn] \
        [catch {jisync::check_vector dfrtp_1 [dict replace $::flop_base lvt 1 mn 1.01]} text] $text
} -result {1.005 1 {jisync: mn = 1.010 um is too wide for the flop: its LVTN comes within implant_width of the HVTP band (at most 1.005 um)}}

test schematic-inv_1 {inv_1's schematic from its topology, with the widths it was drawn at} -body {
    lrange [split [jisync::schematic_text inv_1 {mn 0.65 mp 1.0}] \n] 1 end-1
} -result {{* widths mn 0.65 mp 1.0} {.subckt jisync__inv_1 A VGND VNB VPB VPWR Y} {XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15} {XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15} {.ends jisync__inv_1}}

test schematic-garbled {a topology device with missing fields fails} -body {
    jisync::schematic_text probe {n 0.36 nl 0.42 p 0.42 ph 0.42}
} -returnCodes error -match glob -result "*must be {name kind drain gate source body width}*"

test schematic-first-line {a schematic names its generator first} -body {
    string match "* jisync__buf_2, written by jisync::write_schematic*" [lindex [split [jisync::schematic_text buf_2 [jisync::widths buf_2]] \n] 0]
} -result 1

# gate area by hand: inv_1 (0.65 + 1.0) x 0.15 = 0.2475 um2, buf_2 (0.42 + 0.64) x 0.15 = 0.159 um2
test gate-area-inv_1 {A's gate area} -body {
    format %.4f [dict get [jisync::gate_areas inv_1 {mn 0.65 mp 1.0}] A]
} -result 0.2475

test gate-area-buf_2 {A's gate area} -body {
    format %.4f [dict get [jisync::gate_areas buf_2 {mn1 0.42 mp1 0.64 mn2 0.65 mp2 1.0}] A]
} -result 0.1590

test contacts-one {a 0.42 um diffusion holds one cut, centred} -body {
    jisync::paint::contact_rows 0.235 0.655
} -result 0.445

test contacts-two {a 0.65 um diffusion from the floor holds two cuts} -body {
    jisync::paint::contact_rows 0.235 0.885
} -result {0.390 0.730}

test contacts-none {a diffusion shorter than a cut and its two ends fails} -body {
    jisync::paint::contact_rows 0.235 0.520
} -returnCodes error -match glob -result "*no room for a contact*"

test diff-band-n {an nFET diffusion one grid step into the well's spacing fails} -setup {
    fake_magic
} -body {
    jisync::paint::diff nfet_01v8 0.35 0.235 1.03 1.600
} -cleanup {
    real_magic
} -returnCodes error -match glob -result "*comes within 0.34 um of the n-well*"

test diff-band-n-at {an nFET diffusion at the well's spacing is painted} -setup {
    fake_magic
} -body {
    jisync::paint::diff nfet_01v8 0.35 0.235 1.03 1.595
    painted ndiff
} -cleanup {
    real_magic
} -result {{0.350 0.235 1.030 1.595}}

test diff-band-p {a pFET diffusion one grid step short of the well's enclosure fails} -setup {
    fake_magic
} -body {
    jisync::paint::diff pfet_01v8_hvt 0.35 2.110 1.03 3.845
} -cleanup {
    real_magic
} -returnCodes error -match glob -result "*less than 0.18 um inside the n-well*"

test paint-off-grid {a coordinate off the 0.005 um grid fails} -setup {
    fake_magic
} -body {
    jisync::paint::rect li 0.1 0.1 0.2023 0.3
} -cleanup {
    real_magic
} -returnCodes error -match glob -result "*off the 0.005 um grid*"

test inv_1-geometry {inv_1 paints one gate of each kind, at the middle track} -setup {
    fake_magic
    set ::jisync::current_ports [jisync::cell_info inv_1 ports]
} -body {
    jisync::cells::inv_1::draw {mn 0.650 mp 1.000}
    list [painted nfet] [painted pfethvt]
} -cleanup {
    real_magic
} -result {{{0.615 0.235 0.765 0.885}} {{0.615 2.845 0.765 3.845}}}
