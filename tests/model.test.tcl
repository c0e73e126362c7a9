# Real-number model: known answers of its equations on linear tables, and bad parameter files

source [file join $here .. model parameters.tcl]

set model_dir [file join $here .. build model_tests]
file mkdir $model_dir
set model_root [file normalize [file join $here ..]]

# mean of OUT - INP over a window, at 5 ns steps
proc follower_error {name overrides settings start stop} {
    upvar #0 model_dir model_dir model_simulation simulation
    set path [file join $model_dir $name.par]
    parameters::linear_model $path $overrides
    set here_before [pwd]
    cd $model_dir
    try {
        set table [parameters::run_model $simulation $path $name [dict merge \
            [dict create time_step_ns 5 record_step_ns 50 start_ns 20000 stop_ns [expr {$stop * 1e9 + 100}]] \
            $settings]]
    } finally {
        cd $here_before
    }
    set times [wave::column $table time]
    set errors [lmap a [wave::column $table v(out)] b [wave::column $table v(inp)] {expr {$a - $b}}]
    return [wave::mean $times $errors $start $stop]
}

set here_before [pwd]
cd $model_dir
set model_simulation [parameters::compile_model $model_root]
set model_simulation [file join $model_dir $model_simulation]
cd $here_before

# offset: every pair +1 mV, zeroing gain 99, so 10 uV remains, above INP
check "model: a 1 mV pair offset leaves offset / (1 + gain) at OUT" {
    near [follower_error offset [dict create zeroing_gain 99 pair_offset {1e-3 1e-3 1e-3 1e-3}] \
        {wave step level 1.65 amplitude 0} 40e-6 50e-6] 10e-6 0.5e-6
}
check "model: a -1 mV pair offset gives -10 uV" {
    near [follower_error offset_negative [dict create zeroing_gain 99 pair_offset {-1e-3 -1e-3 -1e-3 -1e-3}] \
        {wave step level 1.65 amplitude 0} 40e-6 50e-6] -10e-6 0.5e-6
}

# gm: a ramp of 0.1 V/us lags by slope * Cc / gm, 2.5 mV with gm = 2 x 100 uS and Cc = 5 pF
check "model: OUT lags a rising ramp by slope x Cc / gm" {
    near [follower_error ramp {} {wave ramp level 1.0 amplitude 1e5} 25e-6 30e-6] -2.5e-3 0.1e-3
}
check "model: OUT lags a falling ramp by the same" {
    near [follower_error ramp_down {} {wave ramp level 2.3 amplitude -1e5} 25e-6 30e-6] 2.5e-3 0.1e-3
}

# glitch: 50 fC on each nMOS offset capacitor of 5 pF is 10 mV, which through the secondary
# pair's 20 uS against 200 uS reads 1 mV at the input, above INP
check "model: handover charge gives (Q / C) x gm_s / gm at OUT" {
    near [follower_error glitch [dict create handover_charge {50e-15 0}] \
        {wave step level 1.65 amplitude 0} 40e-6 50e-6] 1e-3 0.05e-3
}
check "model: negative handover charge moves OUT down" {
    near [follower_error glitch_negative [dict create handover_charge {0 -50e-15}] \
        {wave step level 1.65 amplitude 0} 40e-6 50e-6] -1e-3 0.05e-3
}

# bad parameter files
check "model: a missing parameter stops the run" {
    fails_with "*model*run*" {follower_error missing [dict create drop miller_capacitance] \
        {wave step level 1.65 amplitude 0} 40e-6 50e-6}
}
check "model: a garbled value stops the run" {
    fails_with "*model*run*" {follower_error garbled [dict create garble {load_resistance 10k}] \
        {wave step level 1.65 amplitude 0} 40e-6 50e-6}
}
check "model: a missing parameter file stops the run" {
    fails_with "*model*run*" {
        cd $model_dir
        try {
            parameters::run_model $model_simulation [file join $model_dir none.par] none {}
        } finally {
            cd $here_before
        }
    }
}

# gm spread of a half from its pair tables
proc spread_pairs {gms} {
    set values {}
    foreach gm $gms {
        foreach difference {-0.002 0 0.002} {
            lappend values [expr {-$gm * $difference}]
        }
    }
    set pair [dict create outer [list [llength $gms] 0.1 0.1] inner {3 -0.002 0.002} values $values]
    set none [dict create outer [list [llength $gms] 0.1 0.1] inner {3 -0.002 0.002} \
        values [lrepeat [expr {3 * [llength $gms]}] 0.0]]
    return [list $pair $none]
}
check "model: a flat gm has no spread" {
    near [parameters::gm_spread_pct [spread_pairs {200e-6 200e-6 200e-6}]] 0.0 1e-9
}
check "model: gm from 100 to 300 uS spreads 50%" {
    near [parameters::gm_spread_pct [spread_pairs {100e-6 300e-6 200e-6}]] 50.0 1e-6
}
check "model: the spread is the same with the extremes swapped" {
    near [parameters::gm_spread_pct [spread_pairs {300e-6 100e-6 200e-6}]] 50.0 1e-6
}
check "model: a difference axis without zero has no spread" {
    fails_with "*no point at zero*" {
        parameters::gm_spread_pct [list [dict create outer {1 0.1 0.1} inner {2 0.001 0.002} values {0 0}]]
    }
}
