# planted stale listing

known_miss "planted passing case" "planted to show that a listed case that passes fails the run"
check "planted passing case" {1 + 1 == 2}
