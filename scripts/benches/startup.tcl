# startup bench: time from the last supply ramp, or from PD release, to both bias probes within 5%

source [file join [file dirname [info script]] .. measure analysis.tcl]
source [file join [file dirname [info script]] common.tcl]

# record file and the instant its clock starts: the later ramp, or PD release
set cases {
    startup_vdd_first.txt 2e-6
    startup_core_first.txt 2e-6
    startup_pd_release.txt 2.705e-6
}

set worst 0.0
foreach {name start} $cases {
    set table [wave::read [file join [bench::dir] $name]]
    set times [wave::column $table time]
    foreach probe {i(vproben) i(vprobep)} {
        set current [wave::column $table $probe]
        set final [wave::mean $times $current [expr {[lindex $times end] - 1e-6}] [lindex $times end]]
        if {abs($final) < 0.5e-6} {
            error "startup: $name $probe settles at [expr {$final * 1e6}] uA, the bias never started"
        }
        set settle [analysis::settling_time $times $current $final [expr {0.05 * abs($final)}] $start]
        puts [format "%s %s: %.3f us to 5%% of %.3f uA" $name $probe [expr {$settle * 1e6}] [expr {abs($final) * 1e6}]]
        if {$settle > $worst} {
            set worst $settle
        }
    }
}
bench::figure settle_us [expr {$worst * 1e6}]
bench::analysis_time
