# wakeup bench: PD release to OUT within 0.5 mV of its final value, and OUT undriven before release

source [file join [file dirname [info script]] .. measure analysis.tcl]
source [file join [file dirname [info script]] common.tcl]

set table [wave::read [file join [bench::dir] wakeup.txt]]
set times [wave::column $table time]
set out [wave::column $table v(out)]
set half_core [expr {[bench::vcore] / 2}]
set release_pd [bench::first [wave::crossings $times [wave::column $table v(pd)] $half_core fall] "PD never fell"]
set released [bench::first [wave::crossings $times [wave::column $table v(ready)] $half_core rise] "READY never rose"]

# final value: the mean over the last ping-pong cycle of the record
set stop [lindex $times end]
set final [wave::mean $times $out [expr {$stop - 5e-6}] $stop]
set wakeup [analysis::settling_time $times $out $final 0.5e-3 $release_pd]

# OUT pin current from PD release until 100 ns before READY
set pin [wave::column $table i(vsense)]
set idle [wave::max_difference $times $pin [lrepeat [llength $pin] 0.0] $release_pd [expr {$released - 100e-9}]]

bench::figure time_us [expr {$wakeup * 1e6}]
bench::figure released_us [expr {($released - $release_pd) * 1e6}]
bench::figure out_current_before_release_ua [expr {$idle * 1e6}]
bench::analysis_time
