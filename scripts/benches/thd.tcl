# thd bench: harmonics 2 to 5 of OUT over the second of two 20 kHz periods

source [file join [file dirname [info script]] .. measure analysis.tcl]
source [file join [file dirname [info script]] common.tcl]

set frequency 20e3
set sine_start 14.5e-6

set table [wave::read [file join [bench::dir] thd.txt]]
set times [wave::column $table time]
set start [expr {$sine_start + 1.0 / $frequency}]
if {[lindex $times end] < $start + 1.0 / $frequency - 1e-9} {
    error "thd: the record ends before the second period does"
}

bench::figure thd_db [analysis::thd_db $times [wave::column $table v(out)] $frequency $start]
bench::figure input_thd_db [analysis::thd_db $times [wave::column $table v(inp)] $frequency $start]
bench::analysis_time
