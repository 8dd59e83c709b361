package require tcltest

set here [file dirname [file normalize [info script]]]
close [file tempfile log tcltest.log]
tcltest::configure -testdir $here -file *.test -singleproc 1 -verbose e -outfile $log
tcltest::runAllTests

set channel [open $log r]
set text [read $channel]
close $channel
file delete $log
puts -nonewline $text

set failed [lsort -unique [regexp -all -line -inline {^==== (\S+) FAILED} $text]]
set failed [lmap {line name} $failed {set name}]
set misses {}
set known [file join $here misses]
if {[file exists $known]} {
    set channel [open $known r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\S+)} $line -> name]} {
            lappend misses $name
        }
    }
    close $channel
}
regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total passed skipped failures
if {![info exists total]} {
    puts "tcltest: no summary line was printed"
    exit 1
}
set unlisted [lmap name $failed {expr {$name in $misses ? [continue] : $name}}]
set listed [lmap name $failed {expr {$name in $misses ? $name : [continue]}}]
foreach name $listed {
    puts "listed miss: $name"
}
puts "tcltest: $passed passed, $failures failed"
if {[llength $unlisted] > 0 || $skipped > 0 || $total == 0} {
    exit 1
}
