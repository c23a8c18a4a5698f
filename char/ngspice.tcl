# A single-threaded ngspice session driven through a pipe (ngspice -p).
# Every command is followed by an echoed marker, and the reply is read up to
# that marker, so an error is seen at once and never leaves the driver
# waiting for output that will not come.

namespace eval ngspice {
    variable count 0
}

# Starts ngspice in folder, whose .spiceinit loads the kit's device models.
proc ngspice::open_session {folder} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set here [pwd]
    cd $folder
    set failed [catch {open "|ngspice -p 2>@1" r+} channel]
    cd $here
    if {$failed} {
        error "cannot start ngspice: $channel"
    }
    fconfigure $channel -buffering line -translation lf
    return $channel
}

proc ngspice::close_session {channel} {
    catch {puts $channel quit; flush $channel}
    catch {close $channel}
}

# Lines that ngspice prints when a command or a measure did not work
proc ngspice::is_error {line} {
    return [regexp -nocase {error|failed|no such|unable|unknown|not found|cannot|can't|doesn't exist|singular|timestep too small|aborted} $line]
}

# Sends one or more commands and returns what ngspice printed, without its
# prompts and echoes. Fails on an error line, naming context.
proc ngspice::run {channel commands context} {
    variable count
    set marker "@@rh[incr count]@@"
    foreach command $commands {
        puts $channel $command
    }
    puts $channel "echo $marker"
    flush $channel

    set reply [list]
    set problems [list]
    while {1} {
        if {[gets $channel line] < 0} {
            set tail [join [lrange $reply end-5 end] "\n"]
            error "$context: ngspice ended before it answered\n$tail"
        }
        if {$line eq $marker} {
            break
        }
        if {[regexp {^ngspice [0-9]+ -> } $line]} {
            continue
        }
        lappend reply $line
        if {[is_error $line]} {
            lappend problems $line
        }
    }
    if {[llength $problems] > 0} {
        error "$context: ngspice: [join $problems {; }]"
    }
    return $reply
}

# Values of 'name = number' lines in a reply, as a dict
proc ngspice::values {reply} {
    set values [dict create]
    foreach line $reply {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+)} $line -> name number]
                && [string is double -strict $number]} {
            dict set values [string tolower $name] $number
        }
    }
    return $values
}
