case clean_pass {
}

case clean_listed {
    fail "known failure"
}
