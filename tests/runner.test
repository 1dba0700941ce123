proc run_runner {tests misses {checks {}} {arguments {}}} {
    set folder [file join [run_folder] project]
    file mkdir [file join $folder tests checks]
    foreach file {run.tcl lib.tcl} {
        file copy [project_file tests/$file] [file join $folder tests $file]
    }
    foreach test $tests {
        file copy [case_file runner/$test] [file join $folder tests $test]
    }
    if {$misses ne ""} {
        file copy [case_file runner/$misses] [file join $folder tests misses]
    }
    foreach test $checks {
        set name $test
        if {[file extension $test] eq ".misses"} {
            set name misses
        }
        file copy [case_file runner/$test] [file join $folder tests checks $name]
    }
    set log [file join $folder runner.log]
    set status 0
    set command [list tclsh [file join $folder tests run.tcl] {*}$arguments]
    if {[catch {exec /bin/sh -c {"$@" > "$0" 2>&1} $log {*}$command} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            fail "the runner did not finish: $message"
        }
        set status [lindex $code 2]
    }
    list $status [split [string trimright [read_text $log] \n] \n]
}

proc expect_line {lines pattern} {
    expect {[lsearch -regexp $lines $pattern] >= 0} "no line matches '$pattern' in:\n[join $lines \n]"
}

case runner_mixed_results {
    lassign [run_runner {mixed.test broken.test} mixed.misses] status lines
    expect {$status != 0} "the runner exited 0 with an unlisted failure"
    expect {[lindex $lines end] eq "2 passed, 2 failed"} "the last line is '[lindex $lines end]'"
    expect_line $lines {^FAIL\s+plain_fail\s}
    expect_line $lines {^miss\s+listed_fail\s}
    expect_line $lines {^pass\s+listed_pass\s}
    expect_line $lines {listed as a miss but passes now}
    expect_line $lines {^FAIL\s+\S*broken\.test\s}
}

case runner_listed_miss_only {
    lassign [run_runner {clean.test} clean.misses] status lines
    expect {$status == 0} "the runner exited $status with only a listed miss"
    expect {[lindex $lines end] eq "1 passed, 0 failed"} "the last line is '[lindex $lines end]'"
    expect_line $lines {^miss\s+clean_listed\s}
}

case runner_unlisted_failure {
    lassign [run_runner {clean.test} ""] status lines
    expect {$status != 0} "the runner exited 0 with an unlisted failure"
    expect {[lindex $lines end] eq "1 passed, 1 failed"} "the last line is '[lindex $lines end]'"
}

case runner_garbled_misses {
    lassign [run_runner {clean.test} garbled.misses] status lines
    expect {$status != 0} "the runner exited 0 on a garbled misses row"
    expect_line $lines {^FAIL\s+tests/misses: line 1 needs a case name and a reason}
}

case runner_stale_miss {
    lassign [run_runner {clean.test} mixed.misses] status lines
    expect {$status != 0} "the runner exited 0 with misses that no test defines"
    expect_line $lines {^FAIL\s+tests/misses: listed_fail is listed, but no test defines it}
}

case runner_file_without_case {
    lassign [run_runner {clean.test no_case.test} clean.misses] status lines
    expect {$status != 0} "the runner exited 0 on a test file that defines no case"
    set at [lsearch -regexp $lines {^FAIL\s+\S*no_case\.test\s}]
    expect {$at >= 0 && [string match *defines\ no\ case* [lindex $lines $at+1]]} \
        "no_case.test is not failed for defining no case:\n[join $lines \n]"
}

case runner_case_ending_in_break {
    lassign [run_runner {loose_ends.test} ""] status lines
    expect {$status != 0} "the runner exited 0 on cases that end in break or continue"
    expect {[lindex $lines end] eq "1 passed, 4 failed"} "the last line is '[lindex $lines end]'"
    foreach name {ends_in_break ends_in_continue returns_break returns_continue} {
        expect_line $lines "^FAIL\\s+$name\\s"
    }
}

case runner_checks_folder {
    lassign [run_runner {clean.test} clean.misses {loose_ends.test checks.misses}] status lines
    expect {$status == 0} "the runner exited $status, and the checks folder is not part of a plain run"
    expect {[lindex $lines end] eq "1 passed, 0 failed"} "the last line is '[lindex $lines end]'"

    lassign [run_runner {} "" {loose_ends.test checks.misses} tests/checks] status lines
    expect {$status != 0} "the runner exited 0 on a folder with unlisted failures"
    expect {[lindex $lines end] eq "1 passed, 3 failed"} "the last line is '[lindex $lines end]'"
    expect_line $lines {^miss\s+ends_in_break\s}

    lassign [run_runner {} "" {clean.test checks.misses} tests/checks] status lines
    expect {$status != 0} "the runner exited 0 with a stale row in the folder's misses"
    expect_line $lines {^FAIL\s+tests/checks/misses: ends_in_break is listed, but no test defines it}
}
