# planted known miss

known_miss "planted failing case" "planted to show that a listed miss is printed and passes the run"
check "planted failing case" {1 + 1 == 3}
check "planted passing case" {1 + 1 == 2}
