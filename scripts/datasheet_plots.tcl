# Datasheet curves from a sign-off run: tclsh scripts/datasheet_plots.tcl RUN NAME ?PLOT ...?

source [file join [file dirname [info script]] measure analysis.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set all_plots {thd offset loop wakeup}

proc fail {message} {
    if {[info exists ::work]} {
        file delete -force $::work
    }
    puts stderr "datasheet_plots: $message"
    exit 1
}

# arguments
if {[llength $argv] < 2} {
    fail "usage: tclsh scripts/datasheet_plots.tcl RUN NAME ?PLOT ...?, PLOT one of $all_plots"
}
lassign $argv run name
set plots [lrange $argv 2 end]
if {[llength $plots] == 0} {
    set plots $all_plots
}
foreach plot $plots {
    if {$plot ni $all_plots} {
        fail "unknown plot '$plot', expected one of $all_plots"
    }
}
if {[string trim $name] eq ""} {
    fail "the run needs a name for the titles"
}
set spec [file join $run spec]
if {![file isdirectory $spec]} {
    fail "no folder $spec: RUN is the folder that signoff run or signoff sim --out left"
}
if {[auto_execok gnuplot] eq ""} {
    fail "gnuplot is missing (Debian package gnuplot-nox)"
}

set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] datasheet_plots.[pid]]
file delete -force $work
file mkdir $work

# run folders and their records, typical first
proc bench_folders {bench} {
    set folders [glob -nocomplain -type d [file join $::spec $bench *]]
    if {[llength $folders] == 0} {
        fail "no runs of bench $bench in $::spec"
    }
    set keyed {}
    foreach folder $folders {
        set rank [lsearch -exact {tt ss_cold ff_hot} [corner_of $folder]]
        if {$rank < 0} {
            set rank 3
        }
        lappend keyed [list $rank [file tail $folder] $folder]
    }
    set sorted {}
    foreach entry [lsort -integer -index 0 [lsort -dictionary -index 1 $keyed]] {
        lappend sorted [lindex $entry 2]
    }
    return $sorted
}

proc corner_of {folder} {
    regsub {_sample_[0-9]+$} [file tail $folder] {} corner
    return $corner
}

proc record {folder file} {
    set path [file join $folder $file]
    if {![file isfile $path] || [file size $path] == 0} {
        fail "missing record $path"
    }
    return $path
}

proc read_table {path} {
    if {[catch {wave::read $path} table]} {
        fail $table
    }
    return $table
}

proc column {table name} {
    if {[catch {wave::column $table $name} values]} {
        fail $values
    }
    return $values
}

# a .param that signoff wrote into the run's deck
proc deck_param {folder param} {
    set handle [open [record $folder run.sp] r]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\.param $param=(\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        fail "no .param $param in [file join $folder run.sp]"
    }
    return $value
}

proc write_columns {path rows} {
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
}

# one colour a corner, the same in every plot
set colours {tt "#1f4e9c" ss_cold "#2a8c3a" ff_hot "#c0392b"}
set spare_colours {"#7d3c98" "#b9770e" "#117a65" "#555555"}
proc colour {corner} {
    if {![dict exists $::colours $corner]} {
        dict set ::colours $corner [lindex $::spare_colours [expr {([dict size $::colours] - 3) % [llength $::spare_colours]}]]
    }
    return [dict get $::colours $corner]
}

proc quote {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

proc gnuplot_header {output title {height 480}} {
    set lines {}
    lappend lines "set terminal pngcairo size 720,$height font \"DejaVu Sans,10\" noenhanced"
    lappend lines "set output [quote $output]"
    lappend lines "set grid lc rgb \"#dddddd\""
    lappend lines "set key top right box opaque"
    if {$title ne ""} {
        lappend lines "set title [quote $title]"
    }
    return $lines
}

# THD against input level, from the model bench's table
proc plot_thd {} {
    set folder [file join $::spec model tt]
    set path [record $folder thd_levels.txt]
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$names ne {vpp_v thd_20k_db}} {
        fail "$path: the header must be 'vpp_v thd_20k_db', found '[lindex $lines 0]'"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            fail "$path line $number has [llength $values] fields, the header names [llength $names]"
        }
        foreach value $values {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                fail "$path line $number: '$value' is not a number"
            }
        }
        lappend rows $values
    }
    if {[llength $rows] < 2} {
        fail "$path holds [llength $rows] levels, a curve needs two"
    }
    set data [file join $::work thd.dat]
    write_columns $data $rows

    set script [gnuplot_header [file join $::work datasheet_thd.png] "THD (harmonics 2 to 5) against input level, model bench at tt, $::name"]
    lappend script "set xlabel \"input (V peak-to-peak)\"" "set ylabel \"THD (dB)\""
    lappend script "set key bottom right" "set offsets 0, 0, 3, 0"
    set curves [list "-60 with lines dt 2 lc rgb \"#888888\" title \"-60 dB, limit of row thd\""]
    lappend curves "[quote $data] using 1:2 with linespoints pt 7 ps 0.6 lw 1.5 lc rgb \"#1f4e9c\" title \"model, 20 kHz\""
    lappend script "plot [join $curves {, }]"
    return $script
}

# Residual offset of each half at each level, from the same windows as the offset bench:
# every settled phase, 300 ns after its handover to the next handover.
proc plot_offset {} {
    set series {}
    foreach folder [bench_folders offset] {
        set corner [corner_of $folder]
        foreach half {A B} {
            if {![dict exists $series "$corner half $half"]} {
                dict set series "$corner half $half" {}
            }
        }
        set table [read_table [record $folder offset.txt]]
        set vcore [deck_param $folder vcore]
        set vdd [deck_param $folder vdd]
        set times [column $table time]
        set drive [column $table v(vin)]
        set phase [column $table v(xdut.ph2h)]
        set error {}
        foreach out [column $table v(out)] inp [column $table v(inp)] {
            lappend error [expr {$out - $inp}]
        }

        set released [wave::crossings $times [column $table v(ready)] [expr {$vcore / 2}] rise]
        if {[llength $released] == 0} {
            fail "[file join $folder offset.txt]: READY never rose"
        }
        set handovers {}
        foreach edge [wave::crossings $times $phase [expr {$vdd / 2}]] {
            if {$edge > [lindex $released 0] - 100e-9} {
                lappend handovers $edge
            }
        }
        set count 0
        foreach window [analysis::offset_windows $times $drive $handovers 300e-9 700e-9 300e-9 1e-3] {
            lassign $window kind start stop
            if {$kind ne "settled"} {
                continue
            }
            set half [expr {[wave::at $times $phase [expr {0.5 * ($start + $stop)}]] > $vdd / 2 ? "A" : "B"}]
            set level [wave::mean $times $drive $start $stop]
            set mean [wave::mean $times $error $start $stop]
            dict lappend series "$corner half $half" [list $level [expr {$mean * 1e6}]]
            incr count
        }
        if {$count == 0} {
            fail "[file join $folder offset.txt]: no settled phase"
        }
    }

    set script [gnuplot_header [file join $::work datasheet_offset.png] "Residual input offset after auto-zero, every sample, $::name"]
    lappend script "set xlabel \"common mode (V)\"" "set ylabel \"offset (uV)\"" "set key outside right top"
    set curves {}
    set index 0
    foreach key [dict keys $series] {
        if {[llength [dict get $series $key]] == 0} {
            fail "no settled phase of $key in the offset runs"
        }
        set data [file join $::work offset[incr index].dat]
        write_columns $data [dict get $series $key]
        set corner [lindex $key 0]
        set point [expr {[string match "*half A" $key] ? 7 : 8}]
        lappend curves "[quote $data] using 1:2 with points pt $point ps 0.9 lc rgb \"[colour $corner]\" title [quote $key]"
    }
    lappend script "plot [join $curves {, }]"
    return $script
}

# Bode plot of the loop at the common mode and half of the worst phase margin
proc plot_loop {} {
    set magnitude_curves {}
    set phase_curves {}
    set index 0
    foreach folder [bench_folders loop] {
        set corner [corner_of $folder]
        set path [record $folder loop_worst.txt]
        set table [read_table $path]
        set frequency [column $table frequency]
        set magnitude [column $table mag]
        set phase [column $table phase]
        set common_mode [lindex [column $table common_mode] 0]
        set half [expr {[lindex [column $table signal_half] 0] == 1 ? "A" : "B"}]
        set unity [wave::crossings $frequency $magnitude 0 fall]
        if {[llength $unity] == 0} {
            fail "$path: the gain never falls through 0 dB"
        }
        set margin [expr {180 + [wave::at $frequency $phase [lindex $unity 0]]}]

        set data [file join $::work loop[incr index].dat]
        set rows {}
        foreach f $frequency m $magnitude p $phase {
            lappend rows [list $f $m $p]
        }
        write_columns $data $rows
        set label [format "%s, half %s at %.1f V: %.2f MHz, %.1f deg" $corner $half $common_mode [expr {[lindex $unity 0] / 1e6}] $margin]
        set style "with lines lw 1.5 lc rgb \"[colour $corner]\""
        lappend magnitude_curves "[quote $data] using 1:2 $style title [quote $label]"
        lappend phase_curves "[quote $data] using 1:3 $style notitle"
    }

    set script [gnuplot_header [file join $::work datasheet_loop.png] "" 560]
    lappend script "set multiplot layout 2,1 title [quote "Follower loop gain at the common mode of the worst phase margin, $::name"]"
    lappend script "set logscale x" "set format x \"%.0s%c\"" "set xrange \[1e3:1e8\]"
    lappend script "set ylabel \"gain (dB)\"" "set key bottom left"
    lappend script "set arrow 1 from graph 0, first 0 to graph 1, first 0 nohead dt 2 lc rgb \"#888888\""
    lappend script "plot [join $magnitude_curves {, }]"
    lappend script "unset arrow 1" "unset key" "set xlabel \"frequency (Hz)\"" "set ylabel \"phase (deg)\""
    lappend script "set arrow 2 from graph 0, first -180 to graph 1, first -180 nohead dt 2 lc rgb \"#888888\""
    lappend script "plot [join $phase_curves {, }]"
    lappend script "unset multiplot"
    return $script
}

# wake-up from PD release: READY, OUT against its final value, the OUT pin current
proc plot_wakeup {} {
    set ready_curves {}
    set out_curves {}
    set pin_curves {}
    set index 0
    foreach folder [bench_folders wakeup] {
        set corner [corner_of $folder]
        set path [record $folder wakeup.txt]
        set table [read_table $path]
        set vcore [deck_param $folder vcore]
        set times [column $table time]
        set out [column $table v(out)]
        set ready [column $table v(ready)]
        set pd [column $table v(pd)]
        set pin [column $table i(vsense)]
        set release [wave::crossings $times $pd [expr {$vcore / 2}] fall]
        if {[llength $release] == 0} {
            fail "$path: PD never fell"
        }
        set release [lindex $release 0]

        # final value as the bench takes it: the mean over the last ping-pong cycle
        set stop [lindex $times end]
        set final [wave::mean $times $out [expr {$stop - 5e-6}] $stop]

        set data [file join $::work wakeup[incr index].dat]
        set rows {}
        foreach t $times o $out r $ready p $pd i $pin {
            lappend rows [list [expr {($t - $release) * 1e6}] [expr {$r / $vcore}] [expr {$p / $vcore}] \
                [expr {($o - $final) * 1e3}] [expr {$i * 1e6}]]
        }
        write_columns $data $rows
        set style "with lines lw 1.2 lc rgb \"[colour $corner]\""
        lappend ready_curves "[quote $data] using 1:2 $style title [quote "READY $corner"]"
        if {$index == 1} {
            lappend ready_curves "[quote $data] using 1:3 with lines lw 1.2 dt 2 lc rgb \"#555555\" title \"PD\""
        }
        lappend out_curves "[quote $data] using 1:4 $style title [quote [format "%s, final %.4f V" $corner $final]]"
        lappend pin_curves "[quote $data] using 1:5 $style title [quote $corner]"
    }

    set script [gnuplot_header [file join $::work datasheet_wakeup.png] "" 720]
    lappend script "set multiplot layout 3,1 title [quote "Wake-up from power-down release, $::name"]"
    lappend script "set xrange \[-1:*\]"
    lappend script "set ylabel \"fraction of VCORE\"" "set yrange \[-0.1:1.1\]" "set key center right"
    lappend script "plot [join $ready_curves {, }]"
    lappend script "set ylabel \"OUT - final (mV)\"" "set yrange \[-3:3\]" "set key top right"
    lappend script "set arrow 1 from graph 0, first 0.5 to graph 1, first 0.5 nohead dt 2 lc rgb \"#888888\""
    lappend script "set arrow 2 from graph 0, first -0.5 to graph 1, first -0.5 nohead dt 2 lc rgb \"#888888\""
    lappend script "plot [join $out_curves {, }]"
    lappend script "unset arrow 1" "unset arrow 2"
    lappend script "set xlabel \"time from PD release (us)\"" "set ylabel \"OUT pin current (uA)\"" "set yrange \[*:*\]"
    lappend script "plot [join $pin_curves {, }]"
    lappend script "unset multiplot"
    return $script
}

# Every record is read and every picture drawn in the scratch folder before any lands in
# doc/, so a missing record leaves the old pictures as they were.
set scripts {}
foreach plot $plots {
    lappend scripts $plot [plot_$plot]
}
foreach {plot lines} $scripts {
    set path [file join $work $plot.gp]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    if {[catch {exec gnuplot $path 2>@1} message]} {
        fail "gnuplot failed on the $plot plot: $message"
    }
    if {$message ne ""} {
        puts stderr $message
    }
    if {![file isfile [file join $work datasheet_$plot.png]]} {
        fail "gnuplot drew no $plot plot"
    }
}
foreach plot $plots {
    file rename -force [file join $work datasheet_$plot.png] [file join $root doc datasheet_$plot.png]
    puts "doc/datasheet_$plot.png"
}
file delete -force $work
