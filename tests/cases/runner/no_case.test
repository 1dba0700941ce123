proc helper {} {
    return 1
}
