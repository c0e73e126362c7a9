# Waveform tables written by ngspice's wrdata, and the measurements the benches share

namespace eval wave {}

# Reads a wrdata file written with wr_singlescale and wr_vecnames. Returns a dict
# of column name -> list of values. Any row that is not all numbers is an error.
proc wave::read {path} {
    if {![file exists $path]} {
        error "wave: no waveform file $path"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "wave: $path holds no samples"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [llength $names]
    foreach name $names {
        dict set table $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $columns} {
            error "wave: $path line $row has [llength $values] fields, expected $columns"
        }
        foreach name $names value $values {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "wave: $path line $row: '$value' is not a number"
            }
            dict lappend table $name $value
        }
    }
    return $table
}

proc wave::column {table name} {
    if {![dict exists $table $name]} {
        error "wave: no column '$name' (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# Linear interpolation of samples (times, values) at time t
proc wave::at {times values t} {
    set last [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times $last]} {
        error "wave: time $t outside the record"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Uniform resampling of [start, stop) into count points
proc wave::resample {times values start stop count} {
    set step [expr {($stop - $start) / double($count)}]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [wave::at $times $values [expr {$start + $i * $step}]]
    }
    return $result
}

# Times at which values cross level in the given direction (rise, fall or both)
proc wave::crossings {times values level {direction both}} {
    set result {}
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set rising [expr {$previous_v < $level && $v >= $level}]
        set falling [expr {$previous_v > $level && $v <= $level}]
        if {($rising && $direction ne "fall") || ($falling && $direction ne "rise")} {
            lappend result [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $result
}

# Largest |a - b| over samples with start <= t <= stop
proc wave::max_difference {times a b start stop} {
    set worst -1
    foreach t $times x $a y $b {
        if {$t < $start || $t > $stop} {
            continue
        }
        set difference [expr {abs($x - $y)}]
        if {$difference > $worst} {
            set worst $difference
        }
    }
    if {$worst < 0} {
        error "wave: no samples between $start and $stop"
    }
    return $worst
}

# Time-weighted mean of values over [start, stop], trapezoids on the raw samples
proc wave::mean {times values start stop} {
    if {$stop <= $start} {
        error "wave: empty window $start to $stop"
    }
    set previous_t $start
    set previous_v [wave::at $times $values $start]
    set area 0.0
    foreach t $times v $values {
        if {$t <= $start} {
            continue
        }
        if {$t >= $stop} {
            break
        }
        set area [expr {$area + 0.5 * ($v + $previous_v) * ($t - $previous_t)}]
        set previous_t $t
        set previous_v $v
    }
    set last [wave::at $times $values $stop]
    set area [expr {$area + 0.5 * ($last + $previous_v) * ($stop - $previous_t)}]
    return [expr {$area / ($stop - $start)}]
}
