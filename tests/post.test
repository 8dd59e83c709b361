package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set post [file join $here .. tcl post.tcl]

proc run_post {folder bench} {
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 1.8
    list [catch {exec [info nameofexecutable] $::post $bench 2>@1} output] $output
}

# A held record like the function bench's: 20 MS/s, a 0.45 V sine at bin 3 of 64, held 1 mV
# high with its common mode 1 mV high. After count periods the clock stops low, and the last
# hold runs on for five periods with the common mode drifting from 1 mV by drift volts over
# the eight times longer hold.
proc write_record {path count {drift 0.0}} {
    set pi [expr {acos(-1)}]
    set channel [open $path w]
    puts $channel "time v(inpsource) v(innsource) v(outp) v(outn) v(vcmsource) v(xdut.xcore.phi1e) v(phi2e)"
    set step 1e-9
    for {set index 0} {$index <= ($count + 5) * 50} {incr index} {
        set time [expr {$index * $step}]
        set period [expr {min($index / 50, $count)}]
        set phase [expr {$index - 50 * $period}]
        set sampled [expr {0.225 * sin(2.0 * $pi * 3 * $period / 64.0)}]
        set held [expr {$sampled + 0.0005}]
        set early [expr {$phase < 24 ? 1.8 : 0.0}]
        set late [expr {$phase >= 26 && ($phase < 48 || $period == $count) ? 1.8 : 0.0}]
        set common [expr {0.001 + ($phase > 48 ? $drift * min(1.0, ($phase - 48) / 150.0) : 0.0)}]
        puts $channel [format "%.9e %.9e %.9e %.9e %.9e 0.9 %.2f %.2f" $time [expr {0.9 + $sampled}] [expr {0.9 - $sampled}] \
            [expr {0.9 + $held + $common}] [expr {0.9 - $held + $common}] $early $late]
    }
    close $channel
}

test post-function {the function bench reads its record and prints the held error and the common mode} -setup {
    set folder [makeDirectory function_run]
    write_record [file join $folder held.txt] 20
} -body {
    lassign [run_post $folder function] code output
    list $code [regexp -line -inline {^held_error_mv = .*$} $output] [regexp -line -inline {^cm_error_mv = .*$} $output] \
        [expr {[regexp -line {^cm_unsettled_mv = (\S+)$} $output -> unsettled] && $unsettled < 1e-6}]
} -cleanup {
    removeDirectory function_run
} -match glob -result {0 {{held_error_mv = 1}} {{cm_error_mv = 1}} 1}

test post-function-unsettled {a common mode that moves by 2 mV over the long hold reads 2 mV unsettled} -setup {
    set folder [makeDirectory function_drift]
    write_record [file join $folder held.txt] 20 0.002
} -body {
    lassign [run_post $folder function] code output
    list $code [regexp -line {^cm_unsettled_mv = (\S+)$} $output -> unsettled] [format %.2f $unsettled]
} -cleanup {
    removeDirectory function_drift
} -result {0 1 2.00}

test post-function-no-long-hold {a record whose last hold ends has no settled figure and fails} -setup {
    set folder [makeDirectory function_short]
    write_record [file join $folder held.txt] 20
    set channel [open [file join $folder held.txt] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set channel [open [file join $folder held.txt] w]
    puts $channel [join [lrange $lines 0 [expr {20 * 50}]] \n]
    close $channel
} -body {
    lassign [run_post $folder function] code output
    list $code [string match "*no long hold*" $output]
} -cleanup {
    removeDirectory function_short
} -result {1 1}

test post-spectrum {the spectrum bench reads 64 samples and prints the offset, held 1 mV high} -setup {
    set folder [makeDirectory spectrum_run]
    write_record [file join $folder held.txt] 70
} -body {
    lassign [run_post $folder spectrum] code output
    list $code [regexp -line {^offset_mv = (\S+)$} $output -> offset] [format %.3f $offset] \
        [expr {[regexp -line {^sfdr_dbc = (\S+)$} $output -> sfdr] && $sfdr > 100}]
} -cleanup {
    removeDirectory spectrum_run
} -result {0 1 1.000 1}

# A settling record: count samples at a 50 ns period held at alternating +-0.5 V, 0.1 mV
# high, with a 1 mV common mode, then the same count at a 225 ns period held exactly, with a
# 1.5 mV common mode. Each period tracks for 24 ns, and phi2e and phi2 are high from 26 ns to
# 2 ns before its end.
proc write_settling_record {path normal long} {
    set channel [open $path w]
    puts $channel "time v(inpsource) v(innsource) v(outp) v(outn) v(vcmsource) v(xdut.xcore.phi1e) v(phi2e) v(phi2)"
    set start 0
    set index 0
    foreach {count length offset common} [list $normal 50 0.0001 0.001 $long 225 0.0 0.0015] {
        for {set period 0} {$period < $count} {incr period} {
            set held [expr {($index % 2 ? -0.5 : 0.5) + $offset}]
            for {set phase 0} {$phase < $length} {incr phase} {
                set early [expr {$phase < 24 ? 1.8 : 0.0}]
                set late [expr {$phase >= 26 && $phase < $length - 2 ? 1.8 : 0.0}]
                set output [expr {$phase >= 26 ? $held : 0.0}]
                puts $channel [format "%.9e 0.9 0.9 %.9e %.9e 0.9 %.2f %.2f %.2f" [expr {1e-9 * ($start + $phase)}] \
                    [expr {0.9 + $common + $output / 2.0}] [expr {0.9 + $common - $output / 2.0}] $early $late $late]
            }
            incr start $length
            incr index
        }
    }
    close $channel
}

test post-settling {normal holds 0.1 mV off the long ones, common modes of 1 and 1.5 mV} -setup {
    set folder [makeDirectory settling_run]
    write_settling_record [file join $folder held.txt] 8 4
} -body {
    lassign [run_post $folder settling] code output
    list $code [lmap name {error_mv cm_error_mv cm_unsettled_mv} {
        regexp -line "^$name = (\\S+)$" $output -> value
        format %.3f $value
    }]
} -cleanup {
    removeDirectory settling_run
} -result {0 {0.100 1.000 0.500}}

test post-settling-unpaired {long holds that start on the other sign fail} -setup {
    set folder [makeDirectory settling_unpaired]
    write_settling_record [file join $folder held.txt] 8 3
} -body {
    lassign [run_post $folder settling] code output
    list $code [string match "*differ in sign*" $output]
} -cleanup {
    removeDirectory settling_unpaired
} -result {1 1}

test post-settling-no-long {a record without long holds fails} -setup {
    set folder [makeDirectory settling_short]
    write_settling_record [file join $folder held.txt] 8 0
} -body {
    lassign [run_post $folder settling] code output
    list $code [string match "*no long holds*" $output]
} -cleanup {
    removeDirectory settling_short
} -result {1 1}

test post-missing {a run folder without its record fails with the file's name} -setup {
    set folder [makeDirectory empty_run]
} -body {
    run_post $folder function
} -cleanup {
    removeDirectory empty_run
} -match glob -result {1 {Error: measure: no file *held.txt*}}

test post-unknown {an unknown bench is refused} -body {
    lindex [run_post [temporaryDirectory] noise] 0
} -result 1

cleanupTests
