load_arbtrim
source [project_file doc/reports/sizing_report.tcl]

case sizing_csv_reads {
    set rows [sizing::read_csv [case_file sizing/good.csv] {corner a b}]
    expect {[dict keys $rows] eq {tt ff} && [dict get $rows ff b] == 4.0} "the rows read as $rows"
}

case sizing_csv_short_line {
    must_fail {sizing::read_csv [case_file sizing/short_line.csv] {corner a b}} "line 3 cannot be parsed"
}

case sizing_csv_other_header {
    must_fail {sizing::read_csv [case_file sizing/other_header.csv] {corner a b}} "the header is not corner,a,b"
}

case sizing_csv_missing {
    must_fail {sizing::read_csv [file join [run_folder] none.csv] {corner a b}} "cannot read"
}
