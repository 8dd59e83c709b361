namespace eval measure {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    # The columns of the sampler benches' held records, by role. The common mode is read against
    # the bench's quiet reference, ahead of the resistors that feed the sampler's vcm pin and the
    # next stage.
    variable sampler_columns {time time inputp v(inpsource) inputn v(innsource) outp v(outp) outn v(outn)
        reference v(vcmsource) sample v(xdut.xcore.phi1e) hold v(phi2e)}
    # Held values are read this long before the hold edge, where the next stage's bottom-plate
    # switches have not yet begun to open: for about 50 ps at the edge their charge kicks both
    # outputs, by a level-dependent amount that the next stage's capacitors don't keep.
    variable reading_lead 0.2e-9
}

proc measure::read_table {path} {
    variable number_pattern
    if {![file exists $path]} {
        error "measure: no file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $lines] < 2 || [llength $names] == 0} {
        error "measure: $path holds no data"
    }
    foreach name $names {
        if {[regexp $number_pattern $name]} {
            error "measure: $path has no line of column names"
        }
        set column($name) {}
    }
    set count [llength $names]
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $count} {
            error "measure: $path line $line_number has [llength $words] values for $count columns"
        }
        foreach name $names word $words {
            if {![regexp $number_pattern $word]} {
                error "measure: $path line $line_number: '$word' is not a number"
            }
            lappend column($name) $word
        }
    }
    set table [dict create]
    foreach name $names {
        dict set table $name $column($name)
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: no column $name (there are: [dict keys $table])"
    }
    return [dict get $table $name]
}

proc measure::crossings {times values level edge} {
    if {$edge ni {rise fall}} {
        error "measure: edge must be rise or fall, not '$edge'"
    }
    set found {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {($edge eq "rise" && $previous_value < $level && $value >= $level)
                || ($edge eq "fall" && $previous_value > $level && $value <= $level)} {
            lappend found [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $found
}

proc measure::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "measure: time $time is outside the record"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set start [lindex $times $low]
    set end [lindex $times $high]
    if {$end == $start} {
        return [lindex $values $high]
    }
    set first [lindex $values $low]
    return [expr {$first + ([lindex $values $high] - $first) * ($time - $start) / ($end - $start)}]
}

proc measure::difference {first second} {
    set result {}
    foreach a $first b $second {
        lappend result [expr {$a - $b}]
    }
    return $result
}

# Pairs each sampling edge (phi1e falling) with the next hold edge (phi2e falling), and reads
# the outputs reading_lead before the hold edge.
# Columns: time, inputp, inputn, outp, outn, reference, sample, hold.
proc measure::held_samples {table names level} {
    variable reading_lead
    foreach role {time inputp inputn outp outn reference sample hold} {
        if {![dict exists $names $role]} {
            error "measure: held_samples needs a column for $role"
        }
        set $role [column $table [dict get $names $role]]
    }
    set input [difference $inputp $inputn]
    set output [difference $outp $outn]
    set sample_edges [crossings $time $sample $level fall]
    set hold_edges [crossings $time $hold $level fall]
    set samples {}
    set next 0
    foreach sample_time $sample_edges following [lrange $sample_edges 1 end] {
        while {$next < [llength $hold_edges] && [lindex $hold_edges $next] <= $sample_time} {
            incr next
        }
        set hold_time [lindex $hold_edges $next]
        if {$hold_time eq "" || ($following ne "" && $following < $hold_time)} {
            continue
        }
        set read [expr {$hold_time - $reading_lead}]
        lappend samples [dict create sample_time $sample_time hold_time $hold_time read_time $read \
            input [value_at $time $input $sample_time] \
            held [expr {[value_at $time $outp $read] - [value_at $time $outn $read]}] \
            common_mode [expr {([value_at $time $outp $read] + [value_at $time $outn $read]) / 2.0
                - [value_at $time $reference $read]}]]
    }
    if {[llength $samples] == 0} {
        error "measure: no sampling edge is followed by a hold edge"
    }
    return $samples
}

# A record that ends in a hold eight times the normal length (the clock stopped low after its
# last track phase) gives the output common mode at the normal hold's reading instant and at the
# long hold's, each against the reference. The normal instant lies as far after the long hold's
# phi2e rise as the last normal reading lies after its own; the long one 3.5 periods later, where
# the hold phase would end if the clock's low phase were eight half periods.
proc measure::final_hold_common_modes {table names level} {
    foreach role {time outp outn reference sample hold} {
        if {![dict exists $names $role]} {
            error "measure: final_hold_common_modes needs a column for $role"
        }
        set $role [column $table [dict get $names $role]]
    }
    set rises [crossings $time $hold $level rise]
    set falls [crossings $time $hold $level fall]
    set samples [crossings $time $sample $level fall]
    if {[llength $falls] < 1 || [llength $rises] < 2 || [llength $samples] < 2} {
        error "measure: the record has no normal hold before its last"
    }
    set start [lindex $rises end]
    set last_fall [lindex $falls end]
    if {$last_fall > $start} {
        error "measure: the record's last hold ends, so it has no long hold"
    }
    set previous [lindex [lmap rise $rises {expr {$rise < $last_fall ? $rise : [continue]}}] end]
    if {$previous eq ""} {
        error "measure: the last normal hold has no start"
    }
    set period [expr {[lindex $samples end] - [lindex $samples end-1]}]
    set normal [expr {$start + $last_fall - $previous}]
    set long [expr {$normal + 3.5 * $period}]
    set modes {}
    foreach instant [list $normal $long] {
        if {$instant > [lindex $time end]} {
            error "measure: the record ends before the long hold's reading instant"
        }
        lappend modes [expr {([value_at $time $outp $instant] + [value_at $time $outn $instant]) / 2.0
            - [value_at $time $reference $instant]}]
    }
    return $modes
}

proc measure::largest_magnitude {values} {
    if {[llength $values] == 0} {
        error "measure: no values"
    }
    return [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]]
}

proc measure::last_samples {samples count} {
    if {[llength $samples] < $count} {
        error "measure: $count samples wanted, the record holds [llength $samples]"
    }
    return [lrange $samples end-[expr {$count - 1}] end]
}

proc measure::worst_error {samples} {
    set worst -1.0
    foreach sample $samples {
        set error [expr {abs([dict get $sample held] - [dict get $sample input])}]
        if {$error > $worst} {
            set worst $error
        }
    }
    if {$worst < 0} {
        error "measure: no samples"
    }
    return $worst
}

proc measure::largest_difference {first second} {
    if {[llength $first] != [llength $second] || [llength $first] == 0} {
        error "measure: records of [llength $first] and [llength $second] values can't be compared"
    }
    set worst 0.0
    foreach a $first b $second {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return $worst
}

proc measure::spectrum {values} {
    set count [llength $values]
    if {$count < 4} {
        error "measure: a spectrum needs at least 4 values, not $count"
    }
    set pi [expr {acos(-1)}]
    set magnitudes {}
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        set real 0.0
        set imaginary 0.0
        set index 0
        foreach value $values {
            set angle [expr {2.0 * $pi * $bin * $index / $count}]
            set real [expr {$real + $value * cos($angle)}]
            set imaginary [expr {$imaginary - $value * sin($angle)}]
            incr index
        }
        set scale [expr {$bin == 0 || 2 * $bin == $count ? 1.0 / $count : 2.0 / $count}]
        lappend magnitudes [expr {$scale * hypot($real, $imaginary)}]
    }
    return $magnitudes
}

proc measure::tone_amplitude {values bin} {
    set magnitudes [spectrum $values]
    if {$bin < 1 || $bin >= [llength $magnitudes]} {
        error "measure: bin $bin is outside the spectrum"
    }
    return [lindex $magnitudes $bin]
}

# SFDR of a coherent record: the largest bin but DC is the carrier, the next largest the spur.
proc measure::sfdr {values} {
    set magnitudes [lrange [spectrum $values] 1 end]
    set sorted [lsort -real -decreasing $magnitudes]
    set carrier [lindex $sorted 0]
    set spur [lindex $sorted 1]
    if {$carrier <= 0} {
        error "measure: the record has no carrier"
    }
    if {$spur <= 0} {
        error "measure: the record has no spur, so its SFDR is unbounded"
    }
    return [expr {20.0 * log10($carrier / $spur)}]
}

# the largest bin but DC
proc measure::carrier_bin {values} {
    set magnitudes [lrange [spectrum $values] 1 end]
    set largest [tcl::mathfunc::max {*}$magnitudes]
    return [expr {[lsearch -exact -real $magnitudes $largest] + 1}]
}

# The largest bin of a coherent record that is neither DC, the carrier at bin nor one of its
# harmonics up to highest, folded into the first Nyquist zone, in dB against the carrier. A
# record's numerical floor shows there.
proc measure::largest_nonharmonic {values bin {highest 7}} {
    set magnitudes [spectrum $values]
    set count [llength $values]
    if {$bin < 1 || $bin >= [llength $magnitudes]} {
        error "measure: bin $bin is outside the spectrum"
    }
    set carrier [lindex $magnitudes $bin]
    if {$carrier <= 0 || $carrier < [tcl::mathfunc::max {*}[lrange $magnitudes 1 end]]} {
        error "measure: bin $bin is not the record's largest, so it is not the carrier"
    }
    set excluded [list 0 $bin]
    for {set order 2} {$order <= $highest} {incr order} {
        set folded [expr {($order * $bin) % $count}]
        lappend excluded [expr {min($folded, $count - $folded)}]
    }
    set largest 0.0
    set index 0
    foreach magnitude $magnitudes {
        if {$index ni $excluded} {
            set largest [expr {max($largest, $magnitude)}]
        }
        incr index
    }
    if {$largest <= 0} {
        error "measure: the record has no bin outside its carrier's harmonics"
    }
    return [expr {20.0 * log10($largest / $carrier)}]
}

proc measure::mean {values} {
    if {[llength $values] == 0} {
        error "measure: no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Time from start until every later sample lies within limit of its input, or with quantity
# common_mode, until every later sample's common mode lies within limit of the reference.
proc measure::ready_time {samples start limit {quantity difference}} {
    if {$quantity ni {difference common_mode}} {
        error "measure: ready_time reads the difference or the common_mode, not '$quantity'"
    }
    set ready ""
    foreach sample $samples {
        if {$quantity eq "difference"} {
            set off [expr {abs([dict get $sample held] - [dict get $sample input])}]
        } else {
            set off [expr {abs([dict get $sample common_mode])}]
        }
        if {$off > $limit} {
            set ready ""
        } elseif {$ready eq ""} {
            set ready [dict get $sample hold_time]
        }
    }
    if {$ready eq ""} {
        error "measure: the last sample is still off by more than $limit"
    }
    return [expr {max(0.0, $ready - $start)}]
}

# Time from start until the values stay within fraction of the step from their value at start
# to their value at end.
proc measure::step_time {times values start end fraction} {
    set initial [value_at $times $values $start]
    set final [value_at $times $values $end]
    set band [expr {$fraction * abs($final - $initial)}]
    set outside $start
    foreach time $times value $values {
        if {$time > $start && $time <= $end && abs($value - $final) > $band} {
            set outside $time
        }
    }
    return [expr {$outside - $start}]
}
