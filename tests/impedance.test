# tools/impedance.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] escal-impedance-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc run {args} {
    set tool [file join $::root tools impedance.tcl]
    if {[catch {exec [info nameofexecutable] $tool {*}$args 2>@1} output options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        return "failed: $output"
    }
    return $output
}

# same layout as ngspice wrdata with wr_singlescale and wr_vecnames
proc wrdata {name header rows} {
    set lines [list " [join [lmap column $header {format %-16s $column}] {}]"]
    foreach row $rows {
        lappend lines " [join [lmap value $row {format {%.8e  } $value}] {}]"
    }
    makeFile [join $lines \n] $name
}

# pull-up 0.2 V at 4 to 6 mA (40 ohm), pull-down 0.25 V above a lifted VSS at -5 mA (50 ohm)
set header {time v(pad) v(vdd) v(vss) i(vpad)}
set rows {
    {0     0.6 1.2 0.0   0.0}
    {1e-9  1.0 1.2 0.0   0.004}
    {2e-9  1.0 1.2 0.0   0.006}
    {3e-9  0.3 1.2 0.05 -0.005}
    {4e-9  0.3 1.2 0.05 -0.005}
}
set driven [wrdata driven.txt $header $rows]

test impedance-1.1 {known pull-up and pull-down} -body {
    run $driven -pu 1e-9 2e-9 -pd 3e-9 4e-9
} -result "zpu_ohm = 40\nzpd_ohm = 50"

test impedance-1.2 {window ends interpolate inside a segment} -body {
    run $driven -pu 1e-9 1.5e-9 -pd 3.25e-9 3.75e-9
} -result "zpu_ohm = 44.4444\nzpd_ohm = 50"

test impedance-1.3 {windows swapped or both on one leg} -body {
    list [run $driven -pu 3e-9 4e-9 -pd 1e-9 2e-9] \
        [run $driven -pu 1e-9 2e-9 -pd 1e-9 2e-9] \
        [run $driven -pu 3e-9 4e-9 -pd 3e-9 4e-9]
} -match glob -result {{failed: *wrong sign*} {failed: *wrong sign*} {failed: *wrong sign*}}

test impedance-1.4 {options in any order} -body {
    run $driven -current i(vpad) -pd 3e-9 4e-9 -vss v(vss) -pu 1e-9 2e-9 -vdd v(vdd) -pad v(pad)
} -result "zpu_ohm = 40\nzpd_ohm = 50"

test impedance-1.5 {other column names} -body {
    set file [wrdata named.txt {time v(io) v(supply) v(ground) i(vprobe)} $rows]
    run $file -pu 1e-9 2e-9 -pd 3e-9 4e-9 -pad v(io) -vdd v(supply) -vss v(ground) -current i(vprobe)
} -result "zpu_ohm = 40\nzpd_ohm = 50"

test impedance-1.6 {pad above VDD in the pull-up window} -body {
    set file [wrdata overshoot.txt $header [lreplace $rows 2 2 {2e-9 1.4 1.2 0.0 0.006}]]
    run $file -pu 1.9e-9 2e-9 -pd 3e-9 4e-9
} -match glob -result {failed: *not positive*}

test impedance-1.7 {suffix on both names} -body {
    run $driven -pu 1e-9 2e-9 -pd 3e-9 4e-9 -suffix _before
} -result "zpu_before_ohm = 40\nzpd_before_ohm = 50"

# missing and garbled input
test impedance-2.1 {missing file} -body {
    run [file join $scratch nothing.txt] -pu 1e-9 2e-9 -pd 3e-9 4e-9
} -match glob -result {failed: *no file*}

test impedance-2.2 {empty file} -body {
    run [makeFile "" empty.txt] -pu 1e-9 2e-9 -pd 3e-9 4e-9
} -match glob -result {failed: *empty*}

test impedance-2.3 {header without rows} -body {
    run [wrdata header.txt $header {}] -pu 1e-9 2e-9 -pd 3e-9 4e-9
} -match glob -result {failed: *fewer than two rows*}

test impedance-2.4 {absent column} -body {
    run $driven -pu 1e-9 2e-9 -pd 3e-9 4e-9 -current i(vload)
} -match glob -result {failed: *no column 'i(vload)'*}

test impedance-2.5 {garbled number} -body {
    set file [makeFile [string map {6.00000000e-03 6.0e-03x} [viewFile driven.txt]] garbled.txt]
    run $file -pu 1e-9 2e-9 -pd 3e-9 4e-9
} -match glob -result {failed: *line 4*not a number*}

test impedance-2.6 {short line} -body {
    set file [makeFile "[viewFile driven.txt]\n 5e-9 0.3 1.2" short.txt]
    run $file -pu 1e-9 2e-9 -pd 3e-9 4e-9
} -match glob -result {failed: *line 7 has 3 fields*}

test impedance-2.7 {window past the data} -body {
    run $driven -pu 1e-9 2e-9 -pd 3e-9 5e-9
} -match glob -result {failed: *pull-down window*outside the data*}

test impedance-2.8 {empty and reversed windows} -body {
    list [run $driven -pu 1e-9 1e-9 -pd 3e-9 4e-9] [run $driven -pu 2e-9 1e-9 -pd 3e-9 4e-9]
} -match glob -result {{failed: *empty*} {failed: *empty*}}

test impedance-2.9 {zero current} -body {
    set file [wrdata idle.txt $header [lmap row $rows {lreplace $row end end 0.0}]]
    run $file -pu 1e-9 2e-9 -pd 3e-9 4e-9
} -match glob -result {failed: *wrong sign or is zero*}

test impedance-2.10 {garbled options} -body {
    list [run $driven -pu 1e-9 2e-9] \
        [run $driven -pu 1e-9 -pd 3e-9 4e-9] \
        [run $driven -pu 1e-9 2e-9 -pd 3e-9 4e-9 -load 50] \
        [run $driven -pu 1e-9 2n -pd 3e-9 4e-9] \
        [run -pu 1e-9 2e-9 -pd 3e-9 4e-9]
} -match glob -result {{failed: *missing -pd*} {failed: *not a number*} {failed: *unknown option*} {failed: *not a number*} {failed: *missing FILE*}}

test impedance-2.11 {suffix missing or not a word} -body {
    list [run $driven -pu 1e-9 2e-9 -pd 3e-9 4e-9 -suffix] \
        [run $driven -pu 1e-9 2e-9 -pd 3e-9 4e-9 -suffix "before window"] \
        [run $driven -pu 1e-9 2e-9 -pd 3e-9 4e-9 -suffix -window]
} -match glob -result {{failed: *-suffix needs*} {failed: *-suffix needs*} {failed: *-suffix needs*}}


test impedance-3.1 {calibration window: in, one leg out, done late} -body {
    list [run $driven -pu 1e-9 2e-9 -pd 3e-9 4e-9 -window 36 52 -cycles 28 40] \
        [run $driven -pu 1e-9 2e-9 -pd 3e-9 4e-9 -window 36 44 -cycles 28 40] \
        [run $driven -pu 1e-9 2e-9 -pd 3e-9 4e-9 -window 45 52 -cycles 28 40] \
        [run $driven -pu 1e-9 2e-9 -pd 3e-9 4e-9 -window 36 52 -cycles 41 40]
} -result [list "zpu_ohm = 40\nzpd_ohm = 50\nin_window = 1" "zpu_ohm = 40\nzpd_ohm = 50\nin_window = 0" \
               "zpu_ohm = 40\nzpd_ohm = 50\nin_window = 0" "zpu_ohm = 40\nzpd_ohm = 50\nin_window = 0"]

test impedance-3.2 {calibration window needs both options and numbers} -body {
    list [run $driven -pu 1e-9 2e-9 -pd 3e-9 4e-9 -window 36 44] \
        [run $driven -pu 1e-9 2e-9 -pd 3e-9 4e-9 -cycles 40] \
        [run $driven -pu 1e-9 2e-9 -pd 3e-9 4e-9 -window 36 44 -cycles done 40]
} -match glob -result {{failed: *go together*} {failed: *needs two numbers*} {failed: *not a number*}}

cleanupTests
file delete -force $scratch
