package require Tcl 8.6
package require fileutil

proc fail {message} {
    return -code error $message
}

proc expect {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        fail $message
    }
}

# expected failures
proc must_fail {script words} {
    if {![catch {uplevel 1 $script} message]} {
        fail "expected a failure saying '$words', and it passed"
    }
    if {[string first [string tolower $words] [string tolower $message]] < 0} {
        fail "expected a failure saying '$words', got: $message"
    }
    return $message
}

proc is_number {text} {
    regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text
}

proc project_file {path} {
    set full [file join $::root $path]
    if {![file isfile $full]} {
        fail "$path is missing"
    }
    return $full
}

proc case_file {path} {
    project_file [file join tests cases $path]
}

proc read_text {path} {
    fileutil::cat $path
}

# run folders

proc run_folder {} {
    set folder [file join $::root runs tests $::case]
    file delete -force $folder
    file mkdir $folder
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file isfile $kit]} {
        fail "the kit has no $kit"
    }
    set init [fileutil::cat $kit]
    fileutil::writeFile [file join $folder .spiceinit] "$init\nset num_threads=1\nset rndseed=1\n"
    return $folder
}

proc write_deck {folder name text} {
    set path [file join $folder $name]
    fileutil::writeFile $path $text
    return $path
}

proc ngspice {folder deck} {
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on PATH"
    }
    set status 0
    set script {cd "$1" && exec ngspice -b "$2" > run.log 2>&1}
    if {[catch {exec /bin/sh -c $script sh $folder [file tail $deck]} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            fail "ngspice did not finish in $folder: $message"
        }
        set status [lindex $code 2]
    }
    set log [file join $folder run.log]
    if {![file isfile $log]} {
        fail "ngspice left no log in $folder"
    }
    return [list $status [fileutil::cat $log]]
}

proc log_tail {log {count 8}} {
    join [lrange [split [string trimright $log] \n] end-[expr {$count - 1}] end] \n
}

# deck edits

proc point_include {text cell_file} {
    set count 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+\S*si_memory_cell\.spice\s*$} $line]} {
            set line ".include $cell_file"
            incr count
        }
        lappend lines $line
    }
    if {$count != 1} {
        fail "expected one .include of si_memory_cell.spice, found $count"
    }
    join $lines \n
}

proc insert_after_include {text addition} {
    set at [lsearch -regexp [split $text \n] {^\s*\.include\s}]
    if {$at < 0} {
        fail "the deck has no .include"
    }
    join [linsert [split $text \n] [expr {$at + 1}] $addition] \n
}

proc replace_let {text name value} {
    set count 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp "^(\\s*)let\\s+$name\\s*=" $line -> indent]} {
            set line "${indent}let $name = $value"
            incr count
        }
        lappend lines $line
    }
    if {$count != 1} {
        fail "expected one 'let $name', found $count"
    }
    join $lines \n
}

proc let_value {text name} {
    set values [regexp -all -inline -line "^\\s*let\\s+$name\\s*=\\s*(\\S+)\\s*$" $text]
    if {[llength $values] != 2} {
        fail "expected one 'let $name' with a plain value"
    }
    spice_number [lindex $values 1]
}

# numbers and printed figures

proc spice_number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$} $text -> mantissa suffix]} {
        fail "'$text' is no number"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scale [string tolower $suffix]]}]
    }
    return $value
}

proc figures {log names} {
    set found [dict create]
    foreach line [split $log \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $found $name]} {
            fail "$name is printed twice"
        }
        if {![is_number $value]} {
            fail "$name is printed as '$value', which is no number"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            fail "$name is not printed"
        }
    }
    return $found
}

proc measures {log name} {
    set values {}
    foreach line [split $log \n] {
        if {![regexp "^\\s*$name\\s+=\\s*(\\S+)" $line -> value]} {
            continue
        }
        if {![is_number $value]} {
            fail "$name is measured as '$value', which is no number"
        }
        lappend values $value
    }
    if {![llength $values]} {
        fail "$name is never measured"
    }
    return $values
}

# sixteen offsets, one per code
proc read_table {path} {
    set values [regexp -all -inline {\S+} [read_text $path]]
    if {[llength $values] != 16} {
        fail "$path holds [llength $values] offsets, not 16"
    }
    foreach value $values {
        if {![is_number $value]} {
            fail "$path holds '$value', which is no number"
        }
    }
    return $values
}

# a bench on the real cell at tt, which must end without error
proc run_cell_deck {bench} {
    set text [read_text [project_file benches/$bench.sp]]
    set text [point_include $text [project_file cells/si_memory_cell.spice]]
    set folder [run_folder]
    lassign [ngspice $folder [write_deck $folder $bench.sp $text]] status log
    expect {$status == 0} "$bench failed at tt (exit $status):\n[log_tail $log]"
    return $log
}

proc bench_errors {log} {
    regexp -all -inline -line {^bench error:.*$} $log
}

# corners

proc corner_deck {text corner} {
    set corners {
        tt {mos_tt 27} tt_cold {mos_tt -40} tt_hot {mos_tt 125}
        ss_cold {mos_ss -40} ss_hot {mos_ss 125}
        ff_cold {mos_ff -40} ff_hot {mos_ff 125}
    }
    if {![dict exists $corners $corner]} {
        fail "no corner is called '$corner'"
    }
    lassign [dict get $corners $corner] section temperature
    set models 0
    set temperatures 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.lib\s+cornerMOSlv\.lib\s+\S+\s*$} $line]} {
            set line ".lib cornerMOSlv.lib $section"
            incr models
        } elseif {[regexp -nocase {^\s*\.temp\s} $line]} {
            set line ".temp $temperature"
            incr temperatures
        }
        lappend lines $line
    }
    if {$models != 1 || $temperatures != 1} {
        fail "expected one .lib cornerMOSlv.lib and one .temp, found $models and $temperatures"
    }
    join $lines \n
}
