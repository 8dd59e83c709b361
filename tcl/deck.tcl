namespace eval deck {}

proc deck::read_lines {path} {
    if {![file exists $path]} {
        error "deck: no file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    return $lines
}

# .include lines of project files are replaced by the files' lines, relative to the file that
# names them; a file that includes itself, directly or not, is an error.
proc deck::inline {path {open {}}} {
    set path [file normalize $path]
    if {$path in $open} {
        error "deck: $path includes itself"
    }
    lappend open $path
    set result {}
    foreach line [read_lines $path] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> name]} {
            set included [file join [file dirname $path] $name]
            lappend result {*}[inline $included $open]
        } else {
            lappend result $line
        }
    }
    return $result
}

proc deck::subcircuit_names {lines} {
    set names {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    return $names
}

proc deck::drop_subcircuits {lines names} {
    set result {}
    set dropping 0
    foreach line $lines {
        if {!$dropping && [regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name] && [string tolower $name] in $names} {
            set dropping 1
            continue
        }
        if {$dropping} {
            if {[regexp -nocase {^\s*\.ends\M} $line]} {
                set dropping 0
            }
            continue
        }
        lappend result $line
    }
    if {$dropping} {
        error "deck: a subcircuit has no .ends"
    }
    return $result
}

# A bench deck as signoff would run it: its title, the corner's header, the cells' netlist,
# the deck with its includes inlined and its own copies of the cells dropped, then the
# parameters that override the deck's (the last .param of a name is the one ngspice keeps).
proc deck::assemble {deck header netlist {parameters {}}} {
    set lines [inline $deck]
    set title [lindex $lines 0]
    set body [lrange $lines 1 end]
    while {[llength $body] > 0 && [string trim [lindex $body end]] eq ""} {
        set body [lrange $body 0 end-1]
    }
    if {![regexp -nocase {^\s*\.end\s*$} [lindex $body end]]} {
        error "deck: $deck does not end with .end"
    }
    set body [lrange $body 0 end-1]
    set cells [subcircuit_names [read_lines $netlist]]
    if {[llength $cells] == 0} {
        error "deck: $netlist defines no subcircuit"
    }
    set body [drop_subcircuits $body $cells]
    set text [list $title ".include $header" ".include $netlist" {*}$body]
    dict for {name value} $parameters {
        lappend text ".param $name=$value"
    }
    lappend text .end
    return [join $text \n]\n
}

# figures printed as "name = number"
proc deck::figures {log} {
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc deck::figure {figures name source} {
    if {![dict exists $figures $name]} {
        error "deck: $source printed no $name"
    }
    return [dict get $figures $name]
}

# One thread and the compatibility mode of signoff's own runs, without which the amplifier's
# gain at tt read 1 dB higher than in the ota_gain bench. ngspice reads .spiceinit from the
# folder it runs in. The deck is named by its full path, as in signoff's own runs, so that the
# CPU time line that each deck prints can be told from those of the runs beside it. The output
# is copied to run.log as it comes; with a done command, that command is called from the event
# loop with the folder and the result of check once the run has ended.
proc deck::start {folder text {done {}}} {
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $text
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $channel
    if {[auto_execok ngspice] eq ""} {
        error "deck: ngspice is not installed"
    }
    set here [pwd]
    cd $folder
    set failed [catch {open "|ngspice -b [list [file join [pwd] run.sp]] 2>@1" r} run]
    cd $here
    if {$failed} {
        error "deck: ngspice did not start in $folder: $run"
    }
    fconfigure $run -blocking 0
    set log [open [file join $folder run.log] w]
    if {$done ne ""} {
        fileevent $run readable [list deck::copy $folder $run $log $done]
    }
    return [list $run $log]
}

proc deck::copy {folder run log done} {
    puts -nonewline $log [read $run]
    if {[eof $run]} {
        fileevent $run readable {}
        set result [list [catch {check $folder $run $log} output] $output]
        {*}$done $folder {*}$result
    }
}

# Closing the run's channel waits for it to end; a failed run or an error in its log fails.
proc deck::check {folder run log} {
    fconfigure $run -blocking 1
    puts -nonewline $log [read $run]
    close $log
    set failed [catch {close $run} message]
    set channel [open [file join $folder run.log] r]
    set text [read $channel]
    close $channel
    if {$failed} {
        error "deck: ngspice failed in $folder: $message"
    }
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR)\M} $line]} {
            error "deck: ngspice in $folder: [string trim $line]"
        }
    }
    return $text
}

proc deck::finish {folder started} {
    lassign $started run log
    return [check $folder $run $log]
}

proc deck::stop {started} {
    lassign $started run log
    catch {exec kill {*}[pid $run]}
    catch {close $run}
    catch {close $log}
}

proc deck::run {folder text} {
    return [finish $folder [start $folder $text]]
}
