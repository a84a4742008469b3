# Decks of benches/ run from a command bench, and the figures they print

proc fail {message} {
    puts stderr "[file tail $::argv0]: $message"
    exit 1
}

# Run one deck of benches/ with the corner's header, cells and parameters,
# and return what it printed as a dict
proc deck_figures {deck name {parameters {}}} {
    global dir root env
    set channel [open [file join $root benches $deck] r]
    set lines [split [read $channel] \n]
    close $channel

    set text [list [lindex $lines 0] ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
    dict for {key value} $parameters {
        lappend text ".param $key=$value"
    }
    # ngspice lowers the case of names it reads, so the bench's own include
    # files are copied in with the project's path put in
    foreach line [lrange $lines 1 end] {
        set line [string map [list {$ROOT} $root {$PDK_ROOT} $env(PDK_ROOT)] $line]
        if {[regexp {^\.include\s+(\S+/benches/\S+)$} $line -> path]} {
            set channel [open $path r]
            set line [string map [list {$ROOT} $root] [read $channel]]
            close $channel
        }
        lappend text $line
    }
    set channel [open [file join $dir $name.sp] w]
    puts $channel [join $text \n]
    close $channel

    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $name.sp >& $name.log} message]
    cd $here
    if {$status} {
        error "$name: ngspice failed ($message), see $dir/$name.log"
    }
    set channel [open [file join $dir $name.log] r]
    set log [read $channel]
    close $channel
    if {[regexp -line {^.*(error|Error|ERROR).*$} $log line]} {
        error "$name: $line"
    }
    return [printed_figures $log]
}

proc run_deck {deck name {parameters {}}} {
    if {[catch {deck_figures $deck $name $parameters} printed]} {
        fail $printed
    }
    return $printed
}

proc need {printed keys name} {
    foreach key $keys {
        if {![dict exists $printed $key] || ![is_number [dict get $printed $key]]} {
            fail "$name printed no $key"
        }
    }
}

proc say {name value {format %.6g}} {
    puts "$name = [format $format $value]"
}
