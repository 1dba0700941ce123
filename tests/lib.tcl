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

# netlists

set kit_models {sg13_lv_nmos 4 sg13_lv_pmos 4 sg13_hv_nmos 4 sg13_hv_pmos 4 cap_cmim 2}

proc parse_instance {words} {
    set positional {}
    set parameters [dict create]
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $word -> key value]} {
                fail "'$word' is no parameter"
            }
            # a parameter expression such as {wd} is kept as written
            if {[regexp {^\{\w+\}$} $value]} {
                dict set parameters [string tolower $key] $value
            } else {
                dict set parameters [string tolower $key] [spice_number $value]
            }
        } elseif {[dict size $parameters]} {
            fail "'$word' follows the parameters"
        } else {
            lappend positional $word
        }
    }
    if {[llength $positional] < 2} {
        fail "no nodes and model"
    }
    dict create nodes [lrange $positional 0 end-1] model [lindex $positional end] parameters $parameters
}

# names come back in lower case, since SPICE ignores case
proc read_netlist {path} {
    set lines {}
    set number 0
    foreach raw [split [fileutil::cat $path] \n] {
        incr number
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                fail "$path:$number: a continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }

    set cells [dict create]
    set current ""
    foreach entry $lines {
        lassign $entry number line
        set words [string tolower [regexp -all -inline {\S+} $line]]
        switch -glob -- [lindex $words 0] {
            .subckt {
                if {$current ne ""} {
                    fail "$path:$number: .subckt inside $current"
                }
                set current [lindex $words 1]
                if {$current eq "" || [dict exists $cells $current]} {
                    fail "$path:$number: a .subckt with no name or a name used twice"
                }
                dict set cells $current ports [lrange $words 2 end]
                dict set cells $current instances [dict create]
            }
            .ends {
                if {$current eq ""} {
                    fail "$path:$number: .ends with no .subckt"
                }
                set current ""
            }
            .end {
            }
            x* {
                if {$current eq ""} {
                    fail "$path:$number: an instance outside a subcircuit"
                }
                if {[catch {parse_instance $words} instance]} {
                    fail "$path:$number: $instance"
                }
                set name [lindex $words 0]
                if {[dict exists $cells $current instances $name]} {
                    fail "$path:$number: $name is used twice"
                }
                dict set cells $current instances $name $instance
            }
            default {
                fail "$path:$number: '$line' is neither a subcircuit line nor an instance"
            }
        }
    }
    if {$current ne ""} {
        fail "$path: $current has no .ends"
    }

    # models and node counts
    dict for {cell body} $cells {
        dict for {name instance} [dict get $body instances] {
            set model [dict get $instance model]
            if {[dict exists $::kit_models $model]} {
                set count [dict get $::kit_models $model]
            } elseif {[dict exists $cells $model]} {
                set count [llength [dict get $cells $model ports]]
            } else {
                fail "$path: $name in $cell is of an unknown model $model"
            }
            if {[llength [dict get $instance nodes]] != $count} {
                fail "$path: $name in $cell has [llength [dict get $instance nodes]] nodes, $model has $count"
            }
        }
    }
    return $cells
}

# arbtrim

proc load_arbtrim {} {
    if {[catch {package present arbtrim}]} {
        lappend ::auto_path [file join $::root arbtrim]
        package require arbtrim
    }
}

# bin/arbtrim started in a folder of its own, so that its runs/ lands there
proc run_arbtrim {folder arguments {path ""}} {
    set saved $::env(PATH)
    if {$path ne ""} {
        set ::env(PATH) $path
    }
    set out [file join $folder arbtrim.out]
    set err [file join $folder arbtrim.err]
    set here [pwd]
    cd $folder
    try {
        set code [catch {exec [info nameofexecutable] [file join $::root bin arbtrim] {*}$arguments > $out 2> $err} message options]
    } finally {
        cd $here
        set ::env(PATH) $saved
    }
    set status 0
    if {$code} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            fail "bin/arbtrim did not finish: $message"
        }
        set status [lindex $errorcode 2]
    }
    dict create status $status stdout [fileutil::cat $out] stderr [fileutil::cat $err]
}

# text with from replaced by to, where from must occur exactly once
proc replace_once {text from to {what "the text"}} {
    set first [string first $from $text]
    if {$first < 0 || $first != [string last $from $text]} {
        fail "$what does not hold '$from' exactly once"
    }
    string replace $text $first [expr {$first + [string length $from] - 1}] $to
}

# the design file with each edit made exactly once, written as FOLDER/si_memory_cell.tcl
proc design_variant {folder edits} {
    set text [read_text [project_file designs/si_memory_cell.tcl]]
    foreach {from to} $edits {
        set text [replace_once $text $from $to "the design file"]
    }
    write_deck $folder si_memory_cell.tcl $text
}

# every file under a folder with its bytes
proc folder_state {folder} {
    set state [dict create]
    foreach path [lsort [fileutil::find $folder]] {
        if {[file isfile $path]} {
            dict set state $path [fileutil::cat -translation binary $path]
        } else {
            dict set state $path folder
        }
    }
    return $state
}

# sign-off report

proc report_folder {} {
    file join $::root build signoff si_memory
}

# the report must have been made from the files now in the tree
proc expect_report_current {folder paths} {
    package require json
    package require sha256
    set path [file join $folder report.json]
    if {![file isfile $path]} {
        fail "there is no sign-off report at $path; run signoff run signoff/si_memory.toml first"
    }
    if {[catch {json::json2dict [read_text $path]} report]} {
        fail "$path is no JSON: $report"
    }
    if {![dict exists $report inputs]} {
        fail "$path lists no inputs"
    }
    set inputs [dict get $report inputs]
    foreach name $paths {
        if {![dict exists $inputs $name]} {
            fail "$path does not list $name among its inputs"
        }
        set now [sha2::sha256 -hex -file [project_file $name]]
        if {[dict get $inputs $name] ne $now} {
            fail "$name has changed since the sign-off run of $path"
        }
    }
}

# rows of spec/values.csv as a list of {row where value}
proc read_values {path} {
    package require csv
    if {![file isfile $path]} {
        fail "there is no $path"
    }
    set lines [split [string trimright [read_text $path] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path begins with '[lindex $lines 0]', not the header row,where,value,unit,netlist"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            fail "line $number of $path has [llength $fields] fields, not 5"
        }
        lassign $fields row where value
        if {![is_number $value]} {
            fail "line $number of $path holds '$value', which is no number"
        }
        lappend values [list $row $where $value]
    }
    return $values
}

proc row_values {values row} {
    set found {}
    foreach entry $values {
        lassign $entry name where value
        if {$name eq $row} {
            lappend found $where $value
        }
    }
    if {![llength $found]} {
        fail "the report has no value of row $row"
    }
    return $found
}

# the greatest value and where, the first listed on a tie
proc greatest {pairs} {
    if {![llength $pairs] || [llength $pairs] % 2} {
        fail "no values to pick the greatest from"
    }
    lassign $pairs best_where best_value
    foreach {where value} [lrange $pairs 2 end] {
        if {$value > $best_value} {
            set best_where $where
            set best_value $value
        }
    }
    list $best_where $best_value
}

# signoff sim of one bench on the extracted cell, one core per corner
proc signoff_sim {folder config bench corners args} {
    if {[auto_execok signoff] eq ""} {
        fail "signoff is not on PATH"
    }
    set out [file join $folder sim]
    set log [file join $folder sim.log]
    set command [list signoff sim $config $bench --corner [join $corners ,] --samples 0 \
        -j [llength $corners] --out $out {*}$args]
    set status 0
    if {[catch {exec /bin/sh -c {"$@" > "$0" 2>&1} $log {*}$command} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            fail "[join $command] did not finish: $message"
        }
        set status [lindex $code 2]
    }

    # exit 1 also stands for a missed row, which is no fault of the run
    set text [read_text $log]
    if {$status > 1 || [regexp -line {^\S+ \S+: ngspice:} $text]} {
        fail "[join $command] failed (exit $status):\n[log_tail $text]"
    }
    return $out
}

proc bench_log {folder bench corner} {
    set path [file join $folder spec $bench $corner run.log]
    if {![file isfile $path]} {
        fail "$bench left no log at $corner in $folder"
    }
    read_text $path
}

# a sign-off run's cell_trim figures at one corner, tied to its table through the offset row
proc signed_off_figures {report corner names} {
    set figures [figures [bench_log $report cell_trim $corner] $names]
    set values [row_values [read_values [file join $report spec values.csv]] cell_offset]
    if {![dict exists $values $corner]} {
        fail "the report's table has no cell_offset at $corner"
    }
    set listed [dict get $values $corner]
    set logged [dict get $figures offset_na]
    if {abs($listed - $logged) > 1e-3 * abs($logged)} {
        fail "the report lists $listed nA at $corner, and its cell_trim log printed $logged nA"
    }
    return $figures
}

# behavioural stub cells of tests/cases/picks

# offsets in nA that fall or rise through zero between codes
proc offsets_through {zero slope} {
    lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        format %.6g [expr {$slope * ($code - $zero)}]
    }
}

proc nearest_code {offsets} {
    set order [lsort -real -indices [lmap value $offsets {expr {abs($value)}}]]
    set best [lindex $order 0]
    if {abs([lindex $offsets $best]) == abs([lindex $offsets [lindex $order 1]])} {
        fail "two codes lie equally near zero"
    }
    return $best
}

proc stub_parameters {overrides} {
    set parameters [dict create v_mid 0.45 r_in 1e3 gain 0.97 tau_rise 16e-9 tau_fall 10e-9 \
        drift_plus 0.2 drift_minus -0.08 wander_plus -3e6 wander_minus 5e6 wander_zero 0 creep 0 \
        supply_base 40e-6 supply_step 2e-6 offsets [offsets_through 6.1 -80]]
    dict for {name value} $overrides {
        if {![dict exists $parameters $name]} {
            fail "the stub has no parameter $name"
        }
        dict set parameters $name $value
    }
    if {[llength [dict get $parameters offsets]] != 16} {
        fail "the stub takes 16 offsets, not [llength [dict get $parameters offsets]]"
    }
    return $parameters
}

# a bench of benches/ on a stub, with the stub's parameters after the include
proc stub_deck {bench stub parameters} {
    set lines {}
    dict for {name value} $parameters {
        if {$name ne "offsets"} {
            lappend lines ".param $name=$value"
        }
    }
    set code 0
    foreach value [dict get $parameters offsets] {
        lappend lines ".param offset$code=$value"
        incr code
    }
    set text [read_text [project_file benches/$bench.sp]]
    set text [point_include $text [case_file picks/$stub]]
    insert_after_include $text [join $lines \n]
}
