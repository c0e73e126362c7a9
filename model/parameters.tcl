# Block runs to model parameters, and the model's records

source [file join [file dirname [info script]] .. scripts measure analysis.tcl]

namespace eval parameters {}

proc parameters::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc parameters::read_file {path} {
    if {![file exists $path]} {
        error "parameters: $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# width and length of the Miller capacitor XCC in the output stage's subcircuit
proc parameters::miller_size {netlist} {
    set inside 0
    foreach line [split [read_file $netlist] \n] {
        if {[regexp -nocase {^\.subckt\s+danpong_output\s} $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            break
        } elseif {$inside && [regexp -nocase {^xcc\s.*cap_cmim} $line]} {
            if {[regexp -nocase {\sw=(\S+)} $line -> width] && [regexp -nocase {\sl=(\S+)} $line -> length]} {
                return [list $width $length]
            }
        }
    }
    error "parameters: no XCC cap_cmim with w and l in danpong_output of $netlist"
}

# a bench deck without its title and its own includes
proc parameters::deck_body {path} {
    set lines [lrange [split [read_file $path] \n] 1 end]
    set body {}
    foreach line $lines {
        if {![regexp -nocase {^\s*\.include\s} $line]} {
            lappend body $line
        }
    }
    return [join $body \n]
}

# ngspice in the current folder; a run that exits non-zero or logs an error fails
proc parameters::check_log {name} {
    foreach line [split [read_file $name.log] \n] {
        if {[regexp {^Error} $line]} {
            error "parameters: $name: $line (see $name.log)"
        }
    }
}

proc parameters::ngspice {name} {
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1} message]} {
        error "parameters: ngspice $name failed: $message (see $name.log)"
    }
    check_log $name
}

proc parameters::start_ngspice {name} {
    return [list [open "|ngspice -b -o $name.log $name.sp 2>@1" r] $name]
}

proc parameters::finish_ngspice {run} {
    lassign $run channel name
    if {[catch {close $channel} message]} {
        error "parameters: ngspice $name failed: $message (see $name.log)"
    }
    check_log $name
}

# "name = value" as ngspice's print writes it
proc parameters::printed {path name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" [read_file $path] -> value] ||
        ![string is double -strict $value]} {
        error "parameters: no value of $name in $path"
    }
    return $value
}

# least-squares slope
proc parameters::slope {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "parameters: a slope needs two or more points"
    }
    set mean_x 0.0
    set mean_y 0.0
    foreach x $xs y $ys {
        set mean_x [expr {$mean_x + $x / $count}]
        set mean_y [expr {$mean_y + $y / $count}]
    }
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
    }
    if {$sxx == 0} {
        error "parameters: a slope needs two different points"
    }
    return [expr {$sxy / $sxx}]
}

# mean of a column after a handover less its mean before
proc parameters::handover_step {path column before_start before_stop after_start after_stop} {
    set table [wave::read $path]
    set times [wave::column $table time]
    set values [wave::column $table $column]
    return [expr {[wave::mean $times $values $after_start $after_stop]
                  - [wave::mean $times $values $before_start $before_stop]}]
}

# the distinct values of a swept axis, checked to be evenly spaced
proc parameters::axis {values what} {
    set sorted [lsort -real -unique [lmap value $values {format %.6g $value}]]
    set points [llength $sorted]
    if {$points < 2} {
        error "parameters: $what has fewer than two points"
    }
    set start [lindex $sorted 0]
    set step [expr {([lindex $sorted end] - $start) / ($points - 1)}]
    set index 0
    foreach value $sorted {
        if {abs($value - ($start + $index * $step)) > 1e-3 * abs($step)} {
            error "parameters: $what is not evenly spaced near $value"
        }
        incr index
    }
    return [list $points $start $step]
}

# a 2-D sweep as a table over its outer and inner axes, outer first
proc parameters::grid {outer inner values what} {
    lassign [axis $outer "$what outer axis"] outer_points outer_start outer_step
    lassign [axis $inner "$what inner axis"] inner_points inner_start inner_step
    if {[llength $values] != $outer_points * $inner_points} {
        error "parameters: $what has [llength $values] points, not $outer_points x $inner_points"
    }
    set cells [lrepeat [expr {$outer_points * $inner_points}] {}]
    foreach o $outer i $inner value $values {
        set row [expr {round(($o - $outer_start) / $outer_step)}]
        set column [expr {round(($i - $inner_start) / $inner_step)}]
        set index [expr {$row * $inner_points + $column}]
        if {[lindex $cells $index] ne ""} {
            error "parameters: $what has point $o, $i twice"
        }
        lset cells $index $value
    }
    return [dict create outer [list $outer_points $outer_start $outer_step] \
                inner [list $inner_points $inner_start $inner_step] values $cells]
}

# one pair's current into X against common mode and input difference
proc parameters::pair_table {table column} {
    set common_mode [wave::column $table v(inp)]
    set difference [lmap p $common_mode n [wave::column $table v(inn)] {expr {$p - $n}}]
    return [grid $common_mode $difference [wave::column $table $column] "pair $column"]
}

# spread of a half's summed gm over the common modes of its tables, (max - min) / (max + min)
# in percent, each gm from the points either side of zero difference
proc parameters::gm_spread_pct {pairs} {
    lassign [dict get [lindex $pairs 0] inner] points start step
    set zero [expr {round(-$start / $step)}]
    if {$zero < 1 || $zero > $points - 2 || abs($start + $zero * $step) > 1e-3 * $step} {
        error "parameters: the difference axis has no point at zero with one either side"
    }
    set gms {}
    set rows [lindex [dict get [lindex $pairs 0] outer] 0]
    for {set row 0} {$row < $rows} {incr row} {
        set gm 0.0
        foreach pair $pairs {
            set values [dict get $pair values]
            set below [lindex $values [expr {$row * $points + $zero - 1}]]
            set above [lindex $values [expr {$row * $points + $zero + 1}]]
            set gm [expr {$gm + ($below - $above) / (2.0 * $step)}]
        }
        lappend gms $gm
    }
    set lowest [tcl::mathfunc::min {*}$gms]
    set highest [tcl::mathfunc::max {*}$gms]
    if {$lowest <= 0} {
        error "parameters: a half's gm is not positive at every common mode"
    }
    return [expr {100.0 * ($highest - $lowest) / ($highest + $lowest)}]
}

# the output stage's current into OUT, X as rows and OUT as columns
proc parameters::stage_table {path} {
    set table [wave::read $path]
    return [grid [wave::column $table v(xdut.x)] [wave::column $table v(out)] \
                [wave::column $table i(vouts)] "output stage"]
}

# the X level at which the stage gives no current with OUT at out_level
proc parameters::quiescent_x {stage out_level} {
    lassign [dict get $stage outer] x_points x_start x_step
    lassign [dict get $stage inner] out_points out_start out_step
    set position [expr {($out_level - $out_start) / $out_step}]
    set column [expr {int(floor($position))}]
    if {$column < 0 || $column >= $out_points - 1} {
        error "parameters: OUT = $out_level V lies outside the stage table"
    }
    set along [expr {$position - $column}]
    set values [dict get $stage values]
    set previous {}
    for {set row 0} {$row < $x_points} {incr row} {
        set index [expr {$row * $out_points + $column}]
        set current [expr {(1 - $along) * [lindex $values $index] + $along * [lindex $values $index+1]}]
        set x [expr {$x_start + $row * $x_step}]
        if {$previous ne "" && ($current <= 0) != ([lindex $previous 1] <= 0)} {
            lassign $previous x0 i0
            return [expr {$x0 + ($x - $x0) * $i0 / ($i0 - $current)}]
        }
        set previous [list $x $current]
    }
    error "parameters: the stage current does not cross zero with OUT = $out_level V"
}

proc parameters::write_model {path scalars pairs stage} {
    set text ""
    dict for {name value} $scalars {
        append text "$name [join [lmap v $value {format %.9g $v}]]\n"
    }
    set grid [dict get [lindex $pairs 0] outer]
    lappend grid {*}[dict get [lindex $pairs 0] inner]
    append text "pair_grid [join $grid]\n"
    set index 0
    foreach pair $pairs {
        if {[dict get $pair outer] ne [lrange $grid 0 2] || [dict get $pair inner] ne [lrange $grid 3 5]} {
            error "parameters: pair tables on different grids"
        }
        append text "pair_current $index\n"
        foreach value [dict get $pair values] {
            append text [format "%.9g\n" $value]
        }
        incr index
    }
    append text "stage_grid [join [dict get $stage outer]] [join [dict get $stage inner]]\n"
    append text "stage_current\n"
    foreach value [dict get $stage values] {
        append text [format "%.9g\n" $value]
    }
    write_file $path $text
}

# Linear stand-ins for the block runs, for the model's own tests and the logic's bench: each
# pair gives -100 uS x difference at every common mode, the secondary pairs -20 uS, each
# offset capacitor 5 pF, and the stage -5 mS x (X - 1.5 V) at every OUT. overrides may
# replace a scalar, add pair_offset, drop an entry or garble one (name and text).
proc parameters::linear_model {path overrides} {
    set pair_gm 100e-6
    set secondary_gm -20e-6
    set stage_gm 5e-3
    set offset_capacitance 5e-12
    set gain 1000.0
    if {[dict exists $overrides zeroing_gain]} {
        set gain [lindex [dict get $overrides zeroing_gain] 0]
    }
    set conductance [expr {-$secondary_gm / $gain}]
    set time_constant [expr {$offset_capacitance / (-$secondary_gm + $conductance)}]
    set scalars [dict create \
        supply_voltage 3.3 quiescent_x 1.5 miller_capacitance 5e-12 x_capacitance 0.3e-12 \
        load_resistance 10e3 load_capacitance 50e-12 load_reference 1.65 \
        secondary_transconductance [list $secondary_gm $secondary_gm] \
        zeroing_gain [list $gain $gain] \
        zeroing_time_constant [list $time_constant $time_constant] \
        handover_charge {0 0}]
    set scalars [dict merge $scalars [dict remove $overrides zeroing_gain pair_offset drop garble]]

    set values {}
    for {set row 0} {$row < 34} {incr row} {
        for {set column 0} {$column < 21} {incr column} {
            lappend values [expr {-$pair_gm * (-0.02 + 0.002 * $column)}]
        }
    }
    set pair [dict create outer {34 0.0 0.1} inner {21 -0.02 0.002} values $values]
    set values {}
    for {set row 0} {$row < 131} {incr row} {
        for {set column 0} {$column < 12} {incr column} {
            lappend values [expr {-$stage_gm * (1.0 + 0.01 * $row - 1.5)}]
        }
    }
    set stage [dict create outer {131 1.0 0.01} inner {12 0.0 0.3} values $values]
    write_model $path $scalars [list $pair $pair $pair $pair] $stage

    if {[dict exists $overrides pair_offset]} {
        set handle [open $path a]
        puts $handle "pair_offset [dict get $overrides pair_offset]"
        close $handle
    }
    if {[dict exists $overrides garble]} {
        lassign [dict get $overrides garble] name text
        set content [read_file $path]
        regsub -line "^$name .*$" $content "$name $text" content
        write_file $path $content
    }
    if {[dict exists $overrides drop]} {
        set text [read_file $path]
        regsub -line "^[dict get $overrides drop] .*\n" $text "" text
        write_file $path $text
    }
}

# the model and its follower bench, compiled with the sequencer's RTL and the kit's cells
proc parameters::compile_model {root} {
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set sources [list \
        [file join $root model danpong_model.sv] [file join $root model danpong_model_tb.sv] \
        [file join $root rtl danpong_sequencer.sv] [file join $root rtl danpong_sequencer_state.sv] \
        [file join $root rtl danpong_sequencer_phases.sv] \
        [file join $kit sg13g2_stdcell.v] [file join $kit sg13g2_udp.v]]
    foreach path $sources {
        if {![file exists $path]} {
            error "parameters: $path is missing"
        }
    }
    # the kit's models draw many warnings about their timing paths, so they go to a log
    if {[catch {exec iverilog -g2012 -s danpong_model_tb -o danpong_model.vvp {*}$sources \
                    2> danpong_model.iverilog.log} message]} {
        error "parameters: iverilog failed: $message (see danpong_model.iverilog.log)"
    }
    return danpong_model.vvp
}

# one follower record of the model; settings are the bench's plusargs without the '+'
proc parameters::run_model {simulation parameter_file name settings} {
    set plusargs [list +danpong_parameters=$parameter_file +record=$name.txt]
    dict for {key value} $settings {
        lappend plusargs +$key=$value
    }
    if {[catch {exec vvp -n $simulation {*}$plusargs > $name.log 2>@1} message]} {
        error "parameters: the model's $name run failed: $message (see $name.log)"
    }
    foreach line [split [read_file $name.log] \n] {
        if {[regexp -nocase {fatal|error} $line]} {
            error "parameters: the model's $name run: $line"
        }
    }
    return [wave::read $name.txt]
}

# the THD of the second period of a sine record
proc parameters::model_thd {simulation parameter_file name frequency amplitude vdd time_step_ns} {
    set period_ns [expr {1e9 / $frequency}]
    set start_ns 14500.0
    set record_step_ns [expr {$period_ns / 5000.0}]
    set table [run_model $simulation $parameter_file $name [dict create \
        wave sine level [expr {$vdd / 2.0}] amplitude $amplitude frequency $frequency \
        start_ns $start_ns stop_ns [expr {$start_ns + 2.0 * $period_ns + 2.0 * $record_step_ns}] \
        record_step_ns $record_step_ns time_step_ns $time_step_ns]]
    set times [wave::column $table time]
    set start [expr {($start_ns + $period_ns) * 1e-9}]
    if {[lindex $times end] < $start + $period_ns * 1e-9 - 1e-12} {
        error "parameters: the model's $name record ends before its second period does"
    }
    return [analysis::thd_db $times [wave::column $table v(out)] $frequency $start]
}
