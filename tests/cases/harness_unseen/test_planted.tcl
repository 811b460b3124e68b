# planted listing of a case that never runs

known_miss "planted absent case" "planted to show that a listed case that never runs fails the run"
check "planted passing case" {1 + 1 == 2}
