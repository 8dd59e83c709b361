package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set post [file join $here .. tcl post.tcl]

proc run_post {folder bench} {
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 1.8
    list [catch {exec [info nameofexecutable] $::post $bench 2>@1} output] $output
}

# a held record like the function bench's: 20 MS/s, a 0.45 V sine at bin 3 of 64, held 1 mV high
proc write_record {path count} {
    set pi [expr {acos(-1)}]
    set channel [open $path w]
    puts $channel "time v(inpsource) v(innsource) v(outp) v(outn) v(vcm) v(xdut.xcore.phi1e) v(phi2e)"
    set step 1e-9
    for {set index 0} {$index <= $count * 50} {incr index} {
        set time [expr {$index * $step}]
        set period [expr {$index / 50}]
        set phase [expr {$index % 50}]
        set sampled [expr {0.225 * sin(2.0 * $pi * 3 * $period / 64.0)}]
        set held [expr {$sampled + 0.0005}]
        set early [expr {$phase < 24 ? 1.8 : 0.0}]
        set late [expr {$phase >= 26 && $phase < 48 ? 1.8 : 0.0}]
        puts $channel [format "%.9e %.9e %.9e %.9e %.9e 0.9 %.2f %.2f" $time [expr {0.9 + $sampled}] [expr {0.9 - $sampled}] \
            [expr {0.9 + $held + 0.001}] [expr {0.9 - $held + 0.001}] $early $late]
    }
    close $channel
}

test post-function {the function bench reads its record and prints the held error and the common mode} -setup {
    set folder [makeDirectory function_run]
    write_record [file join $folder held.txt] 20
} -body {
    lassign [run_post $folder function] code output
    list $code [regexp -line -inline {^held_error_mv = .*$} $output] [regexp -line -inline {^cm_first_mv = .*$} $output] \
        [expr {[regexp -line {^cm_unsettled_mv = (\S+)$} $output -> unsettled] && $unsettled < 1e-6}]
} -cleanup {
    removeDirectory function_run
} -match glob -result {0 {{held_error_mv = 1}} {{cm_first_mv = 1}} 1}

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
