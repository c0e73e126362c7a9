# offset bench: each half's mean OUT - INP over each phase it carries, per
# common-mode level, and the peak of OUT against the input source within 300 ns
# after each handover

source [file join [file dirname [info script]] .. measure analysis.tcl]
source [file join [file dirname [info script]] common.tcl]

set table [wave::read [file join [bench::dir] offset.txt]]
set times [wave::column $table time]
set drive [wave::column $table v(vin)]
set inp [wave::column $table v(inp)]
set out [wave::column $table v(out)]
set phase [wave::column $table v(xdut.ph2h)]
set vdd [lindex [wave::column $table v(vdd)] end]
set error {}
foreach a $out b $inp {
    lappend error [expr {$a - $b}]
}

set released [bench::first [wave::crossings $times [wave::column $table v(ready)] [expr {[bench::vcore] / 2}] rise] "READY never rose"]
set handovers {}
foreach edge [wave::crossings $times $phase [expr {$vdd / 2}]] {
    if {$edge > $released + 1e-6} {
        lappend handovers $edge
    }
}
if {[llength $handovers] < 2} {
    error "offset: fewer than two handovers after READY"
}

# a phase counts when the input source holds within 5 mV from 200 ns before
# its handover to the end of its window. The window is the microsecond from
# 300 ns after the handover, so that both phases of a 5 us level, which starts
# 1 us before a handover, are judged. The pin itself is kicked at each handover,
# so the source is what tells the levels apart.
set skip 300e-9
set window 1.0e-6
set worst_mean 0.0
set worst_peak 0.0
array set means {}
array set peaks {}
foreach handover $handovers {
    set start [expr {$handover + $skip}]
    set stop [expr {$start + $window}]
    if {$stop > [lindex $times end]} {
        break
    }
    set low Inf
    set high -Inf
    foreach t $times v $drive {
        if {$t >= $handover - 200e-9 && $t <= $stop} {
            set low [expr {min($low, $v)}]
            set high [expr {max($high, $v)}]
        }
    }
    if {$high - $low > 5e-3} {
        continue
    }
    set level [expr {round([wave::mean $times $drive $start $stop] * 10) * 100}]
    set half [expr {[wave::at $times $phase [expr {$handover + 1e-6}]] > $vdd / 2 ? "a" : "b"}]
    set mean [wave::mean $times $error $start $stop]
    set peak [wave::max_difference $times $out $drive $handover [expr {$handover + $skip}]]
    set key [format "%s_cm%04d" $half $level]
    if {![info exists means($key)] || abs($mean) > abs($means($key))} {
        set means($key) $mean
    }
    if {![info exists peaks($key)] || $peak > $peaks($key)} {
        set peaks($key) $peak
    }
}

# every level from 0.1 V to VDD - 0.1 V, 0.2 V apart, needs both halves
set levels {}
for {set mv 100} {$mv < round(($vdd - 0.1) * 1000) - 1} {incr mv 200} {
    lappend levels $mv
}
lappend levels [expr {round(($vdd - 0.1) * 10) * 100}]
foreach mv $levels {
    foreach half {a b} {
        set key [format "%s_cm%04d" $half $mv]
        if {![info exists means($key)]} {
            error "offset: no clean phase of half $half at $mv mV"
        }
    }
}

foreach key [lsort [array names means]] {
    bench::figure ${key}_uv [expr {$means($key) * 1e6}]
    bench::figure ${key}_peak_uv [expr {$peaks($key) * 1e6}]
}
set worst_mean [analysis::worst [lmap key [array names means] {set means($key)}]]
set worst_peak [analysis::worst [lmap key [array names peaks] {set peaks($key)}]]
bench::figure levels [llength $levels]
bench::figure offset_mv [expr {$worst_mean * 1e3}]
bench::figure peak_mv [expr {$worst_peak * 1e3}]
bench::analysis_time
