case ends_pass {
}

case ends_in_break {
    break
}

case ends_in_continue {
    continue
}

case returns_break {
    return -code break
}

case returns_continue {
    return -code continue
}
