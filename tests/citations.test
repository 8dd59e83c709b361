package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tcl citations.tcl]

proc write_text {name text} {
    set path [makeFile {} $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test cited-hashes {hashes are found, numbers and words are not} -setup {
    set path [write_text cited.txt "run at commit 39cb504 and 0e46eb8; 0001652 fF, a faded decade, 1e-4"]
} -body {
    citations::cited $path
} -cleanup {
    removeFile cited.txt
} -result {0e46eb8 39cb504}

test unknown-hash {a hash of no commit is named, the head's is not} -setup {
    set head [exec git -C $root rev-parse --short=7 HEAD]
    set path [write_text unknown.txt "made at $head, attempt at 0123abc"]
} -body {
    citations::unknown $root [list $path]
} -cleanup {
    removeFile unknown.txt
} -result {{0123abc (unknown.txt)}}

test unknown-missing-file {a missing file fails} -body {
    citations::unknown $root [list [file join $root no_such_file.rst]]
} -returnCodes error -match glob -result {citations: no file *no_such_file.rst}

test unknown-not-repository {a folder outside any repository fails} -setup {
    close [file tempfile probe]
    file delete $probe
    set folder [file join [file dirname $probe] citations_no_repository_[pid]]
    file mkdir $folder
} -body {
    citations::unknown $folder {}
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {citations: * is not a git repository*}

test project-citations {every commit that the documents and the pending list cite is in the repository} -body {
    citations::unknown $root [concat [glob [file join $root doc *.rst]] [list [file join $root README.md] [file join $root signoff pending]]]
} -result {}

cleanupTests
