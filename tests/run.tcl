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

# a folder runs whole, with its own misses list, and named files run alone
set whole 0
if {![llength $argv]} {
    set argv [list tests]
}
if {[llength $argv] == 1 && [file isdirectory [lindex $argv 0]]} {
    set folder [string trimright [lindex $argv 0] /]
    set whole 1
    set files [lsort [glob -nocomplain [file join $folder *.test]]]
    if {![llength $files]} {
        puts "FAIL  $folder: no test file"
        incr failed
    }
    set folders [list $folder]
} else {
    set files $argv
    set folders [lsort -unique [lmap file $files {file dirname $file}]]
}

set misses [dict create]
foreach folder $folders {
    set path [file join $folder misses]
    if {[catch {read_misses $path} listed]} {
        puts "FAIL  $path: $listed"
        incr failed
        continue
    }
    set misses [dict merge $misses $listed]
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
        report pass $name $seconds "listed as a miss but passes now, so its row can go"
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
if {$whole} {
    dict for {name reason} $misses {
        if {![dict exists $cases $name]} {
            puts "FAIL  [file join $folder misses]: $name is listed, but no test defines it"
            incr failed
        }
    }
}

if {$missed} {
    puts "$missed listed as misses ran and missed"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
