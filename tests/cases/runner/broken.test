case never_run {
}

proc unclosed {} {
