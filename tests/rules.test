# grid, least widths, tap distance and the kit's location

test snap-under-half {a hair under a half step rounds down} -body {
    jisync::snap 0.42249
} -result 0.420

test snap-over-half {a hair over a half step rounds up} -body {
    jisync::snap 0.42251
} -result 0.425

test snap-on-grid {a value on the grid stays} -body {
    jisync::snap 0.36
} -result 0.360

set ::probe_least {n 0.36 nl 0.42 p 0.42 ph 0.42}

test least-at-limit {every device kind at its least width} -body {
    jisync::check_vector probe $::probe_least
} -result {n 0.360 nl 0.420 p 0.420 ph 0.420}

foreach {key kind least} {n nfet_01v8 0.36 nl nfet_01v8_lvt 0.42 p pfet_01v8 0.42 ph pfet_01v8_hvt 0.42} {
    set under [format %.3f [expr {$least - 0.005}]]
    test least-under-$key "$kind one grid step under $least um fails" -body {
        jisync::check_vector probe [dict replace $::probe_least $key $under]
    } -returnCodes error -match glob -result "*width $key of probe is $under um, under the least width $least um of $kind*"
}

# LU.2 in the kit's sky130A.tech reads "N-diff distance to P-tap must be < 15.0um (LU.2)",
# and LU.3 the same 15.0 um for P-diff to N-tap.
test tap-kit {the kit's latch-up distance, 15 um as LU.2 states} -body {
    jisync::tap_spacing
} -result 15.0

test tap-least-lu2 {LU.2 under LU.3 gives LU.2} -body {
    jisync::tap_spacing [file join $::cases lu_lu2_least.tech]
} -result 12.5

test tap-least-lu3 {LU.3 under LU.2 gives LU.3} -body {
    jisync::tap_spacing [file join $::cases lu_lu3_least.tech]
} -result 11.5

test tap-distance-kit {tapcell's distance is one site under the kit's 15 um} -body {
    jisync::tap_distance
} -result 14.54

test tap-distance-least {tapcell's distance follows the lesser of LU.2 and LU.3} -body {
    list [jisync::tap_distance [file join $::cases lu_lu2_least.tech]] [jisync::tap_distance [file join $::cases lu_lu3_least.tech]]
} -result {12.04 11.04}

test tap-rule-missing {a technology file without LU.3 fails} -body {
    jisync::tap_spacing [file join $::cases lu_no_lu3.tech]
} -returnCodes error -match glob -result "*no LU.3 distance*"

test tap-file-missing {a missing technology file fails} -body {
    jisync::tap_spacing [file join $::cases no_such.tech]
} -returnCodes error -match glob -result "*cannot read the technology file*"

test pdk-root-unset {no PDK_ROOT fails} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    jisync::tap_spacing
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result "*PDK_ROOT is not set*"

test pdk-root-nokit {a PDK_ROOT without sky130A fails} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join [tcltest::configure -tmpdir] nokit]
    file mkdir $::env(PDK_ROOT)
} -body {
    jisync::pdk_root
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result "*holds no sky130A*"

test pdk-root-unset-template {the template fails without PDK_ROOT and writes no technology LEF} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    set dir [fresh_build]
} -body {
    list [catch {jisync::template_files} message] [string match "*PDK_ROOT is not set*" $message] \
        [file exists [file join $dir template jisync_tech.tlef]]
} -cleanup {
    set ::env(PDK_ROOT) $saved
    restore_build
} -result {1 1 0}

test unknown-rule {an unknown rule name fails} -body {
    jisync::rule no_such_rule
} -returnCodes error -match glob -result "*no rule named*"

test pc-edge {a gate contact's npc keeps half of npc_space from the edge: 0.085 + 0.1 + 0.135} -body {
    jisync::pc_edge_x
} -result 0.320
