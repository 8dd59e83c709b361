source [file join [file dirname [info script]] measure.tcl]

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "post: $name is not set; run this through signoff"
    }
    return $::env($name)
}

proc read_record {file} {
    return [measure::read_table [file join [environment SIGNOFF_DIR] $file]]
}

proc held_record {file {table ""}} {
    if {$table eq ""} {
        set table [read_record $file]
    }
    return [measure::held_samples $table $measure::sampler_columns [expr {[environment SIGNOFF_VDD] / 2.0}]]
}

proc say {name value} {
    puts [format "%s = %.6g" $name $value]
}

# cm_error_mv is the largest output common mode against the reference at the end of a recorded
# hold. cm_unsettled_mv is how far the common mode at the end of a normal hold lies from that at
# the end of a hold eight times longer, which the record's last hold gives.
proc common_mode_rows {samples table} {
    say cm_error_mv [expr {1000.0 * [measure::largest_magnitude [lmap sample $samples {dict get $sample common_mode}]]}]
    lassign [measure::final_hold_common_modes $table $measure::sampler_columns [expr {[environment SIGNOFF_VDD] / 2.0}]] normal long
    say cm_unsettled_mv [expr {1000.0 * abs($normal - $long)}]
}

proc held_values {samples} {
    return [lmap sample $samples {dict get $sample held}]
}

# One run holds the warm-up, the full-scale steps at the normal hold, the same steps at a hold
# eight times longer, the tone's samples at the normal hold, and the tone's next sample held while
# the clock stops low. The tone's samples give the held error and function_common_mode, the last
# hold the tone's settled common mode, and the steps the settling rows. The step time runs from
# phi2 rising to 90% of the last normal hold step.
proc function {} {
    set records 16
    set table [read_record held.txt]
    set samples [held_record held.txt $table]
    if {[llength $samples] < $records + 2} {
        error "post: the record holds [llength $samples] samples, too few for $records of the tone after its steps"
    }
    set shortest [tcl::mathfunc::min {*}[lmap sample $samples {hold_length $sample}]]
    set tone [lrange $samples end-[expr {$records - 1}] end]
    foreach sample [concat [lrange $samples end-$records end-$records] $tone] long [concat 1 [lrepeat $records 0]] {
        if {([hold_length $sample] > 4.0 * $shortest) != $long} {
            error "post: the record's last $records samples are not normal holds after a long one"
        }
    }
    lassign [step_pairs [lrange $samples 0 end-$records]] normal long
    say held_error_mv [expr {1000.0 * [measure::worst_error $tone]}]
    common_mode_rows $tone $table
    say settling_error_mv [expr {1000.0 * [measure::largest_difference [held_values $normal] [held_values $long]]}]
    set normal_modes [lmap sample $normal {dict get $sample common_mode}]
    set long_modes [lmap sample $long {dict get $sample common_mode}]
    say step_cm_error_mv [expr {1000.0 * [measure::largest_magnitude $normal_modes]}]
    say step_cm_unsettled_mv [expr {1000.0 * [measure::largest_difference $normal_modes $long_modes]}]
    set times [measure::column $table time]
    set hold_time [dict get [lindex $normal end] hold_time]
    set rises [measure::crossings $times [measure::column $table v(phi2)] [expr {[environment SIGNOFF_VDD] / 2.0}] rise]
    set start [lindex [lmap rise $rises {expr {$rise < $hold_time ? $rise : [continue]}}] end]
    if {$start eq ""} {
        error "post: no rising edge of phi2 before the last normal hold edge"
    }
    set output [measure::difference [measure::column $table v(outp)] [measure::column $table v(outn)]]
    say step_90_ns [expr {1e9 * [measure::step_time $times $output $start $hold_time 0.1]}]
    set index 0
    foreach sample $tone {
        incr index
        say [format input_%02d_mv $index] [expr {1000.0 * [dict get $sample input]}]
        say [format held_%02d_mv $index] [expr {1000.0 * [dict get $sample held]}]
    }
}

proc hold_length {sample} {
    return [expr {[dict get $sample hold_time] - [dict get $sample sample_time]}]
}

# The samples' last ones: as many normal holds as long ones, each long one the same sample as the
# normal one in its place.
proc step_pairs {samples} {
    set holds [lmap sample $samples {hold_length $sample}]
    set shortest [tcl::mathfunc::min {*}$holds]
    set count [llength [lmap hold $holds {expr {$hold > 4.0 * $shortest ? $hold : [continue]}}]]
    if {$count == 0 || [llength $samples] < 2 * $count} {
        error "post: the record has no long holds after as many normal ones"
    }
    set long [lrange $samples end-[expr {$count - 1}] end]
    set normal [lrange $samples end-[expr {2 * $count - 1}] end-$count]
    set index 0
    foreach hold [lrange $holds end-[expr {2 * $count - 1}] end] {
        if {($hold > 4.0 * $shortest) != ($index >= $count)} {
            error "post: the steps are not normal holds followed by as many long ones"
        }
        incr index
    }
    foreach first $normal second $long {
        if {[dict get $first held] * [dict get $second held] <= 0} {
            error "post: a normal sample and its long one differ in sign, so they are not the same sample"
        }
    }
    return [list $normal $long]
}

# The record is coherent, so the mean of the held values is the offset.
proc spectrum {} {
    set table [read_record held.txt]
    set samples [measure::last_samples [held_record held.txt $table] 64]
    set values [held_values $samples]
    set sfdr [measure::sfdr $values]
    set nonharmonic [measure::largest_nonharmonic $values [measure::carrier_bin $values]]
    say sfdr_dbc $sfdr
    say nonharmonic_dbc $nonharmonic
    say record_floor_margin_db [expr {-$sfdr - $nonharmonic}]
    say offset_mv [expr {1000.0 * [measure::mean $values]}]
    common_mode_rows $samples $table
}

# The supply tone is 25 mV at bin 3 of the 64-sample record.
proc supply_rejection {} {
    set table [read_record held.txt]
    set samples [measure::last_samples [held_record held.txt $table] 64]
    set values [held_values $samples]
    say psrr_db [expr {20.0 * log10(0.025 / [measure::tone_amplitude $values 3])}]
    say offset_mv [expr {1000.0 * [measure::mean $values]}]
    common_mode_rows $samples $table
}

# The ramp ends at 1 us. ready_us waits for the held differential output, cm_ready_us for the
# output common mode, which the switched-capacitor loop brings in more slowly; a record that
# never settles gives its own length as a lower bound.
proc startup {} {
    set samples [held_record held.txt]
    set ramp_end 1e-6
    set after [lmap sample $samples {expr {[dict get $sample sample_time] > $ramp_end ? $sample : [continue]}}]
    if {[llength $after] == 0} {
        error "post: the record has no sample after the supply ramp"
    }
    foreach {name limit quantity} {ready_us 0.005 difference cm_ready_us 0.002 common_mode} {
        if {[catch {measure::ready_time $after $ramp_end $limit $quantity} ready]} {
            puts "startup: $ready, so $name is only a lower bound"
            set ready [expr {[dict get [lindex $after end] hold_time] - $ramp_end}]
        }
        say $name [expr {1e6 * $ready}]
    }
}

if {$argc != 1 || [info procs [lindex $argv 0]] eq "" || [lindex $argv 0] in {environment read_record held_record say common_mode_rows held_values step_pairs hold_length}} {
    puts stderr "usage: tclsh post.tcl function|spectrum|supply_rejection|startup"
    exit 2
}
if {[catch {[lindex $argv 0]} message]} {
    puts stderr "Error: $message"
    exit 1
}
