# Wake-up from offset capacitors that start at 0 V and at VDD (design review D4).
#
# Runs benches/wakeup.sp at typical (tt, 3.3 V, 27 C) twice, with every offset
# capacitor's top plate set by .ic to 0 V and then to VDD, and prints the wakeup
# figures of each run. This is a design run, not the sign-off: its results are
# copied from the printed lines into "Wake-up from charged offset capacitors".

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure analysis.tcl]

foreach tool {ngspice tclsh} {
    if {[auto_execok $tool] eq ""} {
        error "wakeup_ic: $tool is not on PATH"
    }
}
if {![info exists ::env(PDK_ROOT)]} {
    error "wakeup_ic: PDK_ROOT is not set"
}
set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
set stdcells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
foreach path [list $models $osdi $stdcells [file join $root build sequencer danpong_sequencer_cosim.spice]] {
    if {![file exists $path]} {
        error "wakeup_ic: $path is missing (run 'make sequencer' for the sequencer)"
    }
}

proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc spill {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

set deck [slurp [file join $root benches wakeup.sp]]
set lines [split $deck \n]
set title [lindex $lines 0]
set body [join [lrange $lines 1 end] \n]
# the includes are relative to benches/
set body [string map [list "../cells/" "$root/cells/" "../build/" "$root/build/"] $body]

set header "$title (offset capacitors from .ic)
.lib $models/cornerMOSlv.lib mos_tt
.lib $models/cornerMOShv.lib mos_tt
.lib $models/cornerRES.lib res_typ
.lib $models/cornerCAP.lib cap_typ
.lib $models/cornerHBT.lib hbt_typ
.lib $models/cornerDIO.lib dio_tt
.temp 27
.param vdd=3.3
.param vcore=1.2
.options reltol=1e-4
.include $stdcells
"
foreach cell {danpong_ota_n danpong_ota_p danpong_switches danpong_steering danpong_driver danpong_output danpong_bias} {
    append header ".include $root/cells/$cell.spice\n"
}

set init "set num_threads=1
set ng_nomodcheck
osdi $osdi/psp103.osdi
osdi $osdi/psp103_nqs.osdi
osdi $osdi/r3_cmc.osdi
osdi $osdi/mosvar.osdi
"

set failed 0
foreach {name level} {zero 0 vdd 3.3} {
    set dir [file join $root build wakeup_ic $name]
    file mkdir $dir
    set ic ""
    foreach half {a b} {
        foreach plate {capn capp} {
            append ic ".ic v(xdut.xhalf${half}.${plate})=$level\n"
        }
    }
    spill [file join $dir run.sp] "$header$ic$body"
    spill [file join $dir .spiceinit] $init
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b run.sp > run.log 2>@1} message]
    cd $here
    if {$status} {
        puts "wakeup_ic $name: ngspice failed: $message (see $dir/run.log)"
        incr failed
        continue
    }
    set env(SIGNOFF_DIR) $dir
    set env(SIGNOFF_VCORE) 1.2
    if {[catch {exec tclsh [file join $root scripts benches wakeup.tcl]} figures]} {
        puts "wakeup_ic $name: post-processing failed: $figures"
        incr failed
        continue
    }
    foreach line [split $figures \n] {
        puts "wakeup_ic $name ($level V on the capacitors): $line"
    }
}
if {$failed} {
    error "wakeup_ic: $failed of 2 runs failed"
}
