case plain_pass {
    expect {1 + 1 == 2} "sum"
}

case plain_fail {
    fail "deliberate failure"
}

case listed_fail {
    fail "known failure"
}

case listed_pass {
}
