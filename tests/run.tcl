package require Tcl 8.6
package require fileutil

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

proc read_misses {path} {
    set misses [dict create]
    if {![file exists $path]} {
        return $misses
    }
    set number 0
    foreach line [split [fileutil::cat $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            error "line $number needs a case name and a reason"
        }
        dict set misses $name $reason
    }
    return $misses
}

proc record_case {file name body} {
    global cases
    if {[dict exists $cases $name]} {
        error "case $name is defined twice"
    }
    dict set cases $name [list $file $body]
}

proc report {word name seconds {lines {}}} {
    puts [format "%-5s %s (%.1f s)" $word $name $seconds]
    foreach line [split $lines \n] {
        if {$line ne ""} {
            puts "      $line"
        }
    }
}

set passed 0
set failed 0
set missed 0
set cases [dict create]
set interpreters [dict create]

if {[catch {read_misses [file join tests misses]} misses]} {
    puts "FAIL  tests/misses: $misses"
    set misses [dict create]
    incr failed
}

set files $argv
if {![llength $files]} {
    set files [lsort [glob -nocomplain [file join tests *.test]]]
    if {![llength $files]} {
        puts "FAIL  tests: no test file"
        incr failed
    }
}

# test files
foreach file $files {
    set before [dict size $cases]
    set interpreter [interp create]
    interp hide $interpreter exit
    $interpreter eval [list set ::root $root]
    $interpreter eval [list set ::case ""]
    $interpreter alias case record_case $file
    if {[catch {
        $interpreter eval [list source [file join $root tests lib.tcl]]
        $interpreter eval [list source $file]
    } message]} {
        report FAIL $file 0 $message
        incr failed
        continue
    }
    if {[dict size $cases] == $before} {
        report FAIL $file 0 "defines no case"
        incr failed
        continue
    }
    dict set interpreters $file $interpreter
}

# cases
dict for {name entry} $cases {
    lassign $entry file body
    if {![dict exists $interpreters $file]} {
        continue
    }
    set interpreter [dict get $interpreters $file]
    $interpreter eval [list set ::case $name]
    set started [clock milliseconds]
    set code [catch {$interpreter eval [list apply [list {} $body ::]]} message]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set listed [dict exists $misses $name]
    if {$code == 0 && !$listed} {
        report pass $name $seconds
        incr passed
    } elseif {$code == 0} {
        report pass $name $seconds "listed in tests/misses but passes now, so its row can go"
        incr passed
    } elseif {$listed} {
        report miss $name $seconds "$message\nlisted: [dict get $misses $name]"
        incr missed
    } else {
        report FAIL $name $seconds $message
        incr failed
    }
}

# stale misses
if {![llength $argv]} {
    dict for {name reason} $misses {
        if {![dict exists $cases $name]} {
            puts "FAIL  tests/misses: $name is listed, but no test defines it"
            incr failed
        }
    }
}

if {$missed} {
    puts "$missed listed in tests/misses ran and missed"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
