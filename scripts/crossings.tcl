#!/usr/bin/env tclsh
# Runs each block's shortest bench once at the crossings of the specification's ranges
# and writes doc/crossings.rst from what the runs print.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# name, process, vdd, temp, resistors and capacitors, vcore
set crossings {
    ss_cold_3v6  ss 3.6 -40 wcs 1.08 "slow and cold at the highest supply"
    ff_hot_3v0   ff 3.0  85 bcs 1.32 "fast and hot at the lowest supply"
    ss_cold_bcs  ss 3.0 -40 bcs 1.08 "slow MOS with the low-value corner of resistors and capacitors"
    ff_hot_wcs   ff 3.6  85 wcs 1.32 "fast MOS with the high-value corner of resistors and capacitors"
}

# block and its shortest bench
set benches {
    danpong_bias     startup
    danpong_driver   follow
    danpong_ota      autozero
    danpong_half     half
    danpong_output   output_loop
    danpong_core     loop
}

# a configuration that includes one of the project's and adds the crossings as corners
proc write_config {path include crossings} {
    set handle [open $path w]
    puts $handle "# written by scripts/crossings.tcl: $include with the crossings added"
    puts $handle "include = \"$include\""
    foreach {name process vdd temp passives vcore about} $crossings {
        puts $handle "\n\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp"
        puts $handle "res = \"$passives\"\ncap = \"$passives\"\nhbt = \"$passives\"\nparams = {vcore = $vcore}"
    }
    close $handle
}

# the half bench lives in the drawn half's configuration
file mkdir build/crossings
set config build/crossings/crossings.toml
set half_config build/crossings/crossings_half.toml
write_config $config signoff/danpong.toml $crossings
write_config $half_config signoff/danpong_half.toml $crossings

set results {}
foreach {name process vdd temp passives vcore about} $crossings {
    foreach {block bench} $benches {
        set use [expr {$bench eq "half" ? $half_config : $config}]
        set command "signoff sim $use $bench --corner $name --samples 0"
        puts "running: $command"
        if {[catch {exec -ignorestderr {*}$command 2>@1} output]} {
            set status "failed"
        } else {
            set status "ran"
        }
        set figures {}
        set rows {}
        foreach line [split $output \n] {
            if {[regexp "^$bench $name: (.*)$" $line -> text]} {
                lappend figures $text
            } elseif {[regexp {^row (\S+), (.*) at \S+$} $line -> row state]} {
                lappend rows "$row: $state"
            }
        }
        if {[llength $figures] == 0} {
            set status "no figures"
        }
        lappend results [list $name $block $bench $command $status [join $figures "; "] [join $rows "; "]]
        puts "  $status"
    }
}

# the record
set handle [open doc/crossings.rst w]
puts $handle "Crossings"
puts $handle "========="
puts $handle ""
puts $handle "Written by ``scripts/crossings.tcl`` (``make crossings``) on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]"
puts $handle "from the runs listed here, failures included. Each block's shortest bench ran once, nominal"
puts $handle "devices without mismatch, at the crossings that the specification's ranges allow:"
puts $handle ""
foreach {name process vdd temp passives vcore about} $crossings {
    puts $handle "- ``$name``: $about ($process MOS, $vdd V, $temp C, resistors and capacitors $passives, VCORE $vcore V)"
}
foreach {name process vdd temp passives vcore about} $crossings {
    puts $handle ""
    puts $handle $name
    puts $handle [string repeat - [string length $name]]
    foreach result $results {
        lassign $result corner block bench command status figures rows
        if {$corner ne $name} {
            continue
        }
        puts $handle ""
        puts $handle "$block, bench ``$bench`` ($status): ``$command``"
        puts $handle ""
        puts $handle "  figures: [expr {$figures eq {} ? {none} : $figures}]"
        if {$rows ne ""} {
            puts $handle ""
            puts $handle "  rows: $rows"
        }
    }
}
close $handle
puts "doc/crossings.rst written"
