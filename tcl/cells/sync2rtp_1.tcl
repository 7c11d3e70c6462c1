# sync2rtp_1: two dfrtp_1 stages in series on one clock buffer

jisync::define sync2rtp_1 {
    variable register [dict replace $::jisync::cells::dfrtp_1::register stages 2]
    variable sites 41
    variable loops {master {m_1 mb_1} slave {s_1 sb_1}}
}
apply {{} {
    foreach key {ports pins function widths lvt_widths kit kit_loops} {
        set ::jisync::cells::sync2rtp_1::$key [set ::jisync::cells::dfrtp_1::$key]
    }
}}

# q1, the first stage's output, keeps its name through extraction, where the
# constraint and tau benches probe it.
proc jisync::cells::sync2rtp_1::topology {w} {
    return [concat [::jisync::cells::dfrtp_1::clock_devices 2] \
                [::jisync::cells::dfrtp_1::stage_devices $w _1 D q1] \
                [::jisync::cells::dfrtp_1::stage_devices $w _2 q1 Q]]
}

proc jisync::cells::sync2rtp_1::draw {w} {
    ::jisync::cells::dfrtp_1::draw_flop $w {_1 _2} {q1}
}

proc jisync::cells::sync2rtp_1::limits {w} {
    ::jisync::cells::dfrtp_1::limits $w
}
