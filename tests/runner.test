proc run_runner {tests misses} {
    set folder [file join [run_folder] project]
    file mkdir [file join $folder tests]
    foreach file {run.tcl lib.tcl} {
        file copy [project_file tests/$file] [file join $folder tests $file]
    }
    foreach test $tests {
        file copy [case_file runner/$test] [file join $folder tests $test]
    }
    if {$misses ne ""} {
        file copy [case_file runner/$misses] [file join $folder tests misses]
    }
    set log [file join $folder runner.log]
    set status 0
    if {[catch {exec /bin/sh -c {tclsh "$1" > "$2" 2>&1} sh [file join $folder tests run.tcl] $log} message options]} {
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
    expect_line $lines {listed in tests/misses but passes now}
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
