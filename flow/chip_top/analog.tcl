# Analog nets keep their wire only

foreach pattern {pd* vrst vrdrh vrdrl out} {
    foreach net [get_nets $pattern] {
        set_dont_touch $net
    }
}
