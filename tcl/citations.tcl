# A commit is cited by an abbreviated or full hash: seven to forty hexadecimal digits, with at
# least one letter and one digit, so that plain numbers and words are not taken for one.
namespace eval citations {
    variable pattern {\m[0-9a-f]{7,40}\M}
}

proc citations::cited {path} {
    variable pattern
    if {![file exists $path]} {
        error "citations: no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found {}
    foreach word [regexp -all -inline $pattern $text] {
        if {[regexp {[a-f]} $word] && [regexp {[0-9]} $word]} {
            lappend found $word
        }
    }
    return [lsort -unique $found]
}

# the cited hashes that name no commit of the repository at root
proc citations::unknown {root paths} {
    if {[catch {exec git -C $root rev-parse --git-dir} message]} {
        error "citations: $root is not a git repository: $message"
    }
    set missing {}
    foreach path $paths {
        foreach hash [cited $path] {
            if {[catch {exec git -C $root cat-file -t $hash} kind] || $kind ne "commit"} {
                lappend missing "$hash ([file tail $path])"
            }
        }
    }
    return $missing
}
