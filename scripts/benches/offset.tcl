# offset bench: each half's mean OUT - INP over the phases it carries, at each input level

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

# every edge of PH2H from the release on is a handover; half A carries while it is high
set released [bench::first [wave::crossings $times [wave::column $table v(ready)] [expr {[bench::vcore] / 2}] rise] "READY never rose"]
set handovers {}
foreach edge [wave::crossings $times $phase [expr {$vdd / 2}]] {
    if {$edge > $released - 100e-9} {
        lappend handovers $edge
    }
}

# The source, not the pin, tells the levels apart, because the switches kick the pin at
# every handover. A settled phase is judged from 300 ns after its handover, the phase
# after a step from 700 ns after the step.
set windows [analysis::offset_windows $times $drive $handovers 300e-9 700e-9 300e-9 1e-3]
array set settled {}
set first {}
foreach window $windows {
    lassign $window kind start stop
    set middle [expr {0.5 * ($start + $stop)}]
    set half [expr {[wave::at $times $phase $middle] > $vdd / 2 ? "a" : "b"}]
    set level [expr {round([wave::mean $times $drive $start $stop] * 1000)}]
    set mean [wave::mean $times $error $start $stop]
    puts [format "%-7s half %s at %4d mV, %7.3f to %7.3f us: %8.1f uV" $kind $half $level \
        [expr {$start * 1e6}] [expr {$stop * 1e6}] [expr {$mean * 1e6}]]
    if {$kind eq "first"} {
        lappend first $mean
    } else {
        lappend settled($level) $half $mean
    }
}

# each level must have been carried by both halves after zeroing there
set worst {}
foreach level [lsort -integer [array names settled]] {
    array unset by_half
    foreach {half mean} $settled($level) {
        lappend by_half($half) $mean
    }
    foreach half {a b} {
        if {![info exists by_half($half)]} {
            error "offset: half $half carries no settled phase at $level mV"
        }
        lappend worst {*}$by_half($half)
    }
}
# the deck steps through 8 levels, two of them at 0.1 V, with 7 steps
if {[array size settled] < 7 || [llength $first] < 7} {
    error "offset: [array size settled] levels and [llength $first] steps judged, the deck makes 7 of each"
}

bench::figure vmid_v [lindex [wave::column $table v(held)] end]
bench::figure levels [array size settled]
bench::figure steps [llength $first]
bench::figure offset_mv [expr {[analysis::worst $worst] * 1e3}]
bench::figure first_phase_mv [expr {[analysis::worst $first] * 1e3}]
bench::analysis_time
