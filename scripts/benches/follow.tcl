# follow bench: error, handovers and handover steps over two cycles after release

source [file join [file dirname [info script]] .. measure analysis.tcl]
source [file join [file dirname [info script]] common.tcl]

set table [wave::read [file join [bench::dir] follow.txt]]
set times [wave::column $table time]
set inp [wave::column $table v(inp)]
set out [wave::column $table v(out)]
set ready [wave::column $table v(ready)]
set phase [wave::column $table v(xdut.ph2h)]
set vdd [lindex [wave::column $table v(vdd)] end]

# the window opens at the first handover after the output has settled from its
# release (1 us after READY; A closes into the signal path at release itself)
# and spans two ping-pong cycles
set released [bench::first [wave::crossings $times $ready [expr {[bench::vcore] / 2}] rise] "READY never rose"]
set edges {}
foreach edge [wave::crossings $times $phase [expr {$vdd / 2}]] {
    if {$edge > $released + 1e-6} {
        lappend edges $edge
    }
}
set start [bench::first $edges "no handover after READY"]
set stop [expr {$start + 10e-6 - 50e-9}]
if {$stop > [lindex $times end]} {
    error "follow: the record ends before two cycles after the first handover"
}

set handovers {}
foreach edge $edges {
    if {$edge >= $start && $edge < $stop} {
        lappend handovers $edge
    }
}
set error [wave::max_difference $times $out $inp $start $stop]
set steps [analysis::handover_steps $times $out $handovers 300e-9]

# non-overlap at the switch gates over the whole record: each opening of a
# half's signal or zeroing switch against the nearest closing of the other
proc drive {table phase vdd} {
    set h [wave::column $table v(xdut.${phase}h)]
    set hb [wave::column $table v(xdut.${phase}hb)]
    return [analysis::switch_drive $h $hb $vdd]
}
set gaps {}
foreach {signal zero} {ph2 ph1 ph3 ph4} {
    set signal_drive [drive $table $signal $vdd]
    set zero_drive [drive $table $zero $vdd]
    set level [expr {$vdd / 2}]
    foreach {opening closing} [list $signal_drive $zero_drive $zero_drive $signal_drive] {
        lappend gaps {*}[analysis::nonoverlap [wave::crossings $times $opening $level fall] \
            [wave::crossings $times $closing $level rise] 50e-9]
    }
}
lassign [analysis::extremes $gaps] shortest longest

bench::figure released_us [expr {$released * 1e6}]
bench::figure error_mv [expr {$error * 1e3}]
bench::figure handovers [llength $handovers]
bench::figure handover_step_mv [expr {[analysis::worst $steps] * 1e3}]
bench::figure nonoverlap_pairs [llength $gaps]
bench::figure nonoverlap_min_ns [expr {$shortest * 1e9}]
bench::figure nonoverlap_max_ns [expr {$longest * 1e9}]
bench::analysis_time
