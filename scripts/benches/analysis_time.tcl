# ngspice analysis time of a bench without its own post script

source [file join [file dirname [info script]] common.tcl]

bench::analysis_time
