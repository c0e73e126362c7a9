# half bench: mean OUT - INP over the last part of each signal phase after a zeroing at that level

source [file join [file dirname [info script]] .. measure analysis.tcl]
source [file join [file dirname [info script]] common.tcl]

set table [wave::read [file join [bench::dir] half.txt]]
set times [wave::column $table time]
set drive [wave::column $table v(vin)]
set inp [wave::column $table v(inp)]
set out [wave::column $table v(out)]
set signal [wave::column $table v(sigh)]
set vdd [lindex [wave::column $table v(vdd)] end]
set error {}
foreach a $out b $inp {
    lappend error [expr {$a - $b}]
}

# every edge of the signal switch's gate starts a zeroing or a signal phase; the
# loop takes up to a microsecond to reach a new level, so 1.2 us of each signal
# phase is left out
set edges [wave::crossings $times $signal [expr {$vdd / 2}]]
set windows [analysis::offset_windows $times $drive $edges 1.2e-6 1.2e-6 300e-9 1e-3]
array set means {}
foreach window $windows {
    lassign $window kind start stop
    if {$kind ne "settled" || [wave::at $times $signal [expr {0.5 * ($start + $stop)}]] < $vdd / 2} {
        continue
    }
    set level [expr {round([wave::mean $times $drive $start $stop] * 1000)}]
    set mean [wave::mean $times $error $start $stop]
    puts [format "level %4d mV, %7.3f to %7.3f us: %8.1f uV" $level [expr {$start * 1e6}] [expr {$stop * 1e6}] [expr {$mean * 1e6}]]
    lappend means($level) $mean
}

# the deck makes 10 levels
if {[array size means] < 10} {
    error "half: [array size means] levels judged, the deck makes 10"
}
set all {}
foreach level [array names means] {
    lappend all {*}$means($level)
}
bench::figure vmid_v [lindex [wave::column $table v(held)] end]
bench::figure levels [array size means]
bench::figure offset_mv [expr {[analysis::worst $all] * 1e3}]
bench::analysis_time
